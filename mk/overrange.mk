# the S/H after samples beyond full scale over mismatch draws at tt, outside CI
OVERRANGE_DRAWS ?= 5
.PHONY: overrange
overrange: setup extracted
	signoff sim mk/overrange.toml sh_overrange --corner tt --samples $(OVERRANGE_DRAWS) -j $(JOBS) --out build/overrange
	$(PYTHON) -m measure.overrange --report --from 50 --commit $$(git rev-parse --short HEAD) \
		build/overrange/spec/sh_overrange/tt_sample_* > doc/overrange-mismatch.md

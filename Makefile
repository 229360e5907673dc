BASE_PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
PYTHON := .venv/bin/python
CONFIG := signoff/emmpipe.toml
CONFIGS := signoff/emmpipe.toml signoff/sh_core.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# at most six simulations side by side, since each run's processor time grows with the runs beside it
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
BENCH ?= staircase
CORNER ?= tt

.PHONY: all setup test pytest signoff pending sim switches cputime records layout extracted picture plots flow logic clean
all: rtl

include mk/rtl.mk
include mk/crossings.mk
include mk/overrange.mk

setup: .venv/ready
.venv/ready: requirements.txt
	$(BASE_PYTHON) -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# pytest, then the whole sign-off of each configuration; the open list is printed whatever the verdicts
test: setup rtl layout pytest
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest: extracted
	$(PYTHON) -m pytest -q tests

signoff: setup rtl extracted
	for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

# the drawn core and its two cells, from the kit's generators; Magic's exit status says nothing, so the files are checked
LAYOUT := build/gds/sh_core.gds build/gds/ota_sh.gds build/gds/sh_network.gds
layout: $(LAYOUT)
$(LAYOUT) &: layout/sh_core.tcl layout/ota_sh.tcl layout/sh_network.tcl layout/draw.tcl
	@mkdir -p build/gds
	rm -f $(LAYOUT)
	$(MAGIC) layout/sh_core.tcl < /dev/null > build/gds/magic.log 2>&1 || true
	@for file in $(LAYOUT); do test -s $$file || { echo "Magic wrote no $$file, see build/gds/magic.log"; exit 1; }; done

# flat extractions of the drawn cells in build/extracted, through the sign-off's own extraction and LVS,
# and the core and its amplifier with their parallel fingers merged, which the channel's benches simulate
MERGED := build/extracted/sh_core.merged.spice build/extracted/ota_sh.merged.spice
extracted: $(MERGED)
$(MERGED) &: $(LAYOUT) layout/merge_parallel.py | setup
	signoff extract signoff/sh_core.toml
	for cell in sh_core ota_sh; do $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; done

# picture of the drawn core for the README
picture: layout
	$(KLAYOUT_PYTHON) doc/layout.py build/gds/sh_core.gds doc/layout_sh_core.png

# the datasheet's curves from a finished sign-off run, by default the last one here
RUN ?= build/signoff/emmpipe/spec
plots: setup
	PYTHONPATH=. $(PYTHON) doc/plots.py $(RUN)

# the correction logic's bench and its flow alone, each with the row it feeds
logic: setup
	signoff sim $(CONFIG) logic --out build/logic
flow: setup
	signoff sim $(CONFIG) flow --out build/flow

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim: setup rtl extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# on-resistance at ss_cold and leakage at ff_hot of every signal-path switch
switches: setup extracted
	signoff sim $(CONFIG) switches --corner ss_cold --out build/switches_ss_cold
	signoff sim $(CONFIG) switches --corner ff_hot --out build/switches_ff_hot

# processor time of one staircase run at tt, on one core
cputime: setup rtl extracted
	/usr/bin/time -f "staircase at tt: %U s user, %S s system, %e s elapsed" \
	  signoff sim $(CONFIG) staircase --corner tt -j 1 --out build/cputime

# long records of the model outside CI: more mismatch draws at each corner, noisy histograms and a sine test
DRAWS ?= 20
records: setup extracted
	signoff sim $(CONFIG) linearity --corner tt,ss_cold,ff_hot --samples $(DRAWS) -j $(JOBS) --out build/records/linearity || true
	signoff sim $(CONFIG) sh_noise --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/records/noise
	$(PYTHON) -m model.records build/records/linearity build/records/noise doc/model-records.md

clean:
	rm -rf build

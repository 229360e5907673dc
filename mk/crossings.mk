# shortest bench of each block at each crossing of the ranges, outside CI
CROSSING_CORNERS := ss_hot_high ss_cold_high ff_hot_low ff_cold_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := sh_loop stage_loop bias_start ladder_check comparator_check clkgen_check sh_gain stage_residue
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).out))

.PHONY: crossings
crossings: setup rtl extracted
	rm -rf build/crossings && mkdir -p build/crossings
	printf '%s\n' $(CROSSING_RUNS) | xargs -P $(JOBS) -I{} $(MAKE) --no-print-directory {}
	$(PYTHON) doc/crossings.py build/crossings > doc/crossings.md

# a run that fails still leaves its output, which the report prints as a failure
build/crossings/%.out:
	@bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	signoff sim mk/crossings.toml $$bench --corner $$corner --out build/crossings/$* > $@ 2>&1; \
	echo "exit status $$?" >> $@

# correction logic for the d_cosim benches and the RTL tests
IVERILOG ?= iverilog

build/emmpipe_correct.vvp: rtl/emmpipe_correct.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

.PHONY: rtl
rtl: build/emmpipe_correct.vvp

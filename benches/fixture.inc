* whole-channel fixture
.include ../circuits/channel.spice
.include correct.inc

.include board.inc
.include column.inc

* rising staircase as a ramp less a sawtooth, so that each step has a 100 ps edge
vbase srcn 0 {vrefl_level}
vramp ramp srcn PWL(0 {first} {start} {first} {stop} {first + step*(stop - start)/period})
vsaw ramp srcp PULSE(0 {step} {start} {period - 0.1n} 0.1n 0 {period})

* logic reset
vrst rst_n 0 PWL(0 0 60n 0 60.1n {vddd})

xchannel vdda vddd 0 vinp vinn vrefh vrefl clk en s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0 channel
xlogic vddd 0 clk rst_n s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0 code4 code3 code2 code1 code0 correct_logic

.control
save v(clk) v(en) v(vinp) v(vinn) v(vrefh) v(vrefl) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupa) i(vsupd) i(vsrefh) i(vsrefl)
run
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(clk) v(en) v(vinp) v(vinn) v(vrefh) v(vrefl) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupa) i(vsupd) i(vsrefh) i(vsrefl)
.endc

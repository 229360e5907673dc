* whole-channel fixture
.include ../circuits/channel.spice
.include correct.inc

.include board.inc
* With xtrtol=7 (an init line of the configuration), reltol=1e-3 and a 0.5 ns step, the staircase at tt
* took a quarter of the processor time of trtol=1, reltol=1e-4 and 0.1 ns. 69 of its 70 codes were the
* same, and the other step lay 9 uV above an ideal transition, where either code is right.
.option reltol=1e-3
.include column.inc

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

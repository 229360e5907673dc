correction logic through d_cosim
.include "$ROOT/benches/correct.inc"

* rising edges at 10 ns + n x 50 ns
vddd vddd 0 1.2
vclk clk 0 pulse(0 1.2 10n 100p 100p 24.9n 50n)
vrst rst_n 0 pwl(0 0 30n 0 30.1n 1.2)

* decisions of sample n change 1 ns after their analog times, with bubbles
* stage 1 after t(n+1), stage 2 after t(n+1) + T/2, stage 3 after t(n+2), flash after t(n+2) + T/2
* the patterns give codes 0 to 31 with three missing in 60 samples
vs1_1 s1_1 0 pulse(0 1.2 111n 100p 100p 99.9n 150n)
vs1_0 s1_0 0 pulse(0 1.2 111n 100p 100p 49.9n 100n)
vs2_1 s2_1 0 pulse(0 1.2 186n 100p 100p 49.9n 150n)
vs2_0 s2_0 0 pulse(0 1.2 236n 100p 100p 149.9n 250n)
vs3_1 s3_1 0 pulse(0 1.2 161n 100p 100p 49.9n 100n)
vs3_0 s3_0 0 pulse(0 1.2 211n 100p 100p 49.9n 150n)
vf2 f2 0 pulse(0 1.2 436n 100p 100p 149.9n 350n)
vf1 f1 0 pulse(0 1.2 436n 100p 100p 149.9n 350n)
vf0 f0 0 pulse(0 1.2 286n 100p 100p 99.9n 200n)

xlogic vddd 0 clk rst_n s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0 code4 code3 code2 code1 code0 correct_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 3.3u
wrdata correct_cosim.txt v(clk) v(s1_1) v(s1_0) v(s2_1) v(s2_0) v(s3_1) v(s3_0) v(f2) v(f1) v(f0) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end

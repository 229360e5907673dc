* emmpipe staircase at 20 MS/s, then samples beyond full scale
.param vrefl_level=0.3 period=50n ncycles=1000 step=0.5m first=-1.25m start=610n steps=70
.param beyond={start + steps*period} stop={beyond + 27*period}
* the first counted step comes about 150 ns after the phases start, once the bias has settled at every corner, since the wake row judges the start
.include fixture.inc
ven en 0 PWL(0 0 20n {vddd})

* rising staircase as a ramp less a sawtooth, so that each step has a 100 ps edge, for 70 steps
vbase srcn 0 {vrefl_level}
vramp ramp srcn PWL(0 {first} {start} {first} {beyond} {first + step*steps} {beyond + 0.1n} 0)
vsaw ramp level PULSE(0 {step} {start} {period - 0.1n} 0.1n 0 {period} {steps})

* then one level a conversion, changed just after the clock rises, from -0.3 V to +0.3 V with the dark
* level at 0.3 V. Each sample beyond full scale follows one near the end of the range that puts the
* sample-and-hold output in p1 furthest outside the residue window, and is followed by one near either
* end or the middle. The source holds its first level before td, so that level is 0.
vbeyond srcp level PWL(
+ 0n 0 0.1n 2.5m 50n 2.5m 50.1n 300m 100n 300m
+ 100.1n 2.5m 150n 2.5m 150.1n 200m 200n 200m
+ 200.1n 30.5m 250n 30.5m 250.1n -300m 300n -300m
+ 300.1n 30.5m 350n 30.5m 350.1n -200m 400n -200m
+ 400.1n 16.5m 450n 16.5m 450.1n 30.5m 500n 30.5m
+ 500.1n -100m 550n -100m 550.1n 2.5m 600n 2.5m
+ 600.1n 120m 650n 120m 650.1n 16.5m 700n 16.5m
+ 700.1n 2.5m 750n 2.5m 750.1n 64m 800n 64m
+ 800.1n 30.5m 850n 30.5m 850.1n -40m 900n -40m
+ 900.1n 2.5m 950n 2.5m 950.1n 40m 1000n 40m
+ 1000.1n 30.5m 1050n 30.5m 1050.1n -8m 1100n -8m
+ 1100.1n 16.5m
+ ) td={beyond}
.tran 0.5n {stop}
.end

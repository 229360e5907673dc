* emmpipe staircase at 20 MS/s, then samples beyond full scale
.param vrefl_level=0.3 period=50n ncycles=1000 step=0.5m first=-1.25m start=610n steps=70
.param beyond={start + steps*period} stop={beyond + 25*period}
* the first counted step comes about 150 ns after the phases start, once the bias has settled at every corner, since the wake row judges the start
.include fixture.inc
ven en 0 PWL(0 0 20n {vddd})

* rising staircase as a ramp less a sawtooth, so that each step has a 100 ps edge, for 70 steps
vbase srcn 0 {vrefl_level}
vramp ramp srcn PWL(0 {first} {start} {first} {beyond} {first + step*steps} {beyond + 0.1n} 0)
vsaw ramp level PULSE(0 {step} {start} {period - 0.1n} 0.1n 0 {period} {steps})

* then one level a conversion, changed just after the clock rises
* Each sample beyond full scale, far below zero or far above 32 mV, is followed by one far from it,
* which puts the sample-and-hold output in p1 furthest outside the residue window.
vbeyond srcp level PWL(
+ 0n 0 0.1n 16.5m 100n 16.5m 100.1n 64m 150n 64m 150.1n 2.5m 200n 2.5m 200.1n 16.5m
+ 250n 16.5m 250.1n 64m 300n 64m 300.1n 30.5m 350n 30.5m 350.1n 16.5m 400n 16.5m 400.1n -16m
+ 450n -16m 450.1n 30.5m 500n 30.5m 500.1n 16.5m 550n 16.5m 550.1n -16m 600n -16m 600.1n 2.5m
+ 650n 2.5m 650.1n 16.5m 700n 16.5m 700.1n 48m 750n 48m 750.1n 16.5m 800n 16.5m 800.1n -8m
+ 850n -8m 850.1n 16.5m 900n 16.5m 900.1n 40m 950n 40m 950.1n 16.5m 1000n 16.5m 1000.1n 64m
+ 1050n 64m 1050.1n 16.5m
+ ) td={beyond}
.tran 0.5n {stop}
.end

* emmpipe staircase at 25 MS/s
.param vrefl_level=0.3 period=40n ncycles=1000 step=1m first=-1.5m start=550n stop=2110n
* the first counted step comes about 170 ns after the phases start, once the bias has settled at every corner, since the wake row judges the start
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd})
* A largest step of 1 ns in place of 0.5 ns took 10% fewer iterations on the first 1.5 us at tt, and
* each conversion's input moved by less than 1 uV.
.tran 0.5n {stop} 0 1n
.end

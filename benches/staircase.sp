* emmpipe staircase at 20 MS/s
.param vrefl_level=0.3 period=50n ncycles=1000 step=0.5m first=-1.25m start=510n stop=4170n
* the first step comes about 500 ns after the supply ramp, once the bias has settled, since the wake row judges the start
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 5n {vddd})
.tran 0.5n {stop}
.end

* emmpipe staircase at 20 MS/s
.param vrefl_level=0.3 period=50n ncycles=1000 step=0.5m first=-1.25m start=610n stop=4270n
* the first counted step comes about 150 ns after the phases start, once the bias has settled at every corner, since the wake row judges the start
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd})
.tran 0.5n {stop}
.end

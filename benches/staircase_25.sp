* emmpipe staircase at 25 MS/s
.param vrefl_level=0.3 period=40n ncycles=1000 step=1m first=-1.5m start=470n stop=2030n
* the first counted step comes just after the phases start, about 400 ns after the enable at this rate, since the wake row judges the start
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd})
.tran 0.5n {stop}
.end

* emmpipe staircase at 20 MS/s
.param vrefl_level=0.3 period=50n ncycles=1000 step=0.5m first=-1.25m start=210n stop=3870n
.include fixture.inc
ven en 0 PWL(0 0 5n {vddd})
.tran 0.1n {stop}
.end

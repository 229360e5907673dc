* emmpipe staircase at 25 MS/s
.param vrefl_level=0.3 period=40n ncycles=1000 step=1m first=-1.5m start=170n stop=1730n
.include fixture.inc
ven en 0 PWL(0 0 5n {vddd})
.tran 0.1n {stop}
.end

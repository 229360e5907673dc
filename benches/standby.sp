* emmpipe standby with the enable low and the clock stopped
.param vrefl_level=0.3 period=50n ncycles=8 step=0 first=16.25m start=10n stop=1510n
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd} 310n {vddd} 310.1n 0)
.tran 0.5n {stop}
.end

* emmpipe agreement staircase in 0.25 mV steps
.param vrefl_level=0.3 period=50n ncycles=1000 step=0.25m first=-1.125m start=610n stop=7670n
* measure.transitions sets first and stop for each segment. As written, the deck runs all 138 levels at once.
* The first counted step comes about 150 ns after the phases start, as in the staircase.
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd})
.tran 0.5n {stop}
.end

* emmpipe staircase at 25 MS/s
.param vrefl_level=0.3 period=40n ncycles=1000 step=2m first=-1.5m start=550n stop=1350n
* the first counted step comes about 170 ns after the phases start, once the bias has settled at every corner, since the wake row judges the start
* Steps of 2 mV read every other code at its middle, from 0.5 mV to 36.5 mV, in 20 conversions where
* steps of 1 mV took 39, for a stretch row that gates nothing.
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd})
.tran 0.5n {stop}
.end

* emmpipe staircase at 25 MS/s
.param vrefl_level=0.3 period=40n ncycles=1000 step=2m first=-1.5m start=550n stop=1470n
* the first counted step comes about 170 ns after the phases start, once the bias has settled at every corner, since the wake row judges the start
* Steps of 2 mV read every other code near its middle, with 19 conversions counted from -1.5 mV to
* 34.5 mV where steps of 1 mV took about twice as many, for a stretch row that gates nothing.
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 20n {vddd})
.tran 0.5n {stop}
.end

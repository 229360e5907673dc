* emmpipe sample-and-hold offset, alternate full-scale samples from a settled start
.param vrefl_level=0.3 period=50n low=1m high=31m start=5n change={start + period} edge=35p
* The clock generator's drivers give edges of about 35 ps from 10 to 90%. With the 0.1 ns edges of the
* block bench, the stored offset read 0.02 mV higher at tt.
.include settled.inc
.include column.inc

* the clock that the bench phases are timed from, for the measure alone
vclk clk 0 PULSE(0 {vddd} {start} 0.1n 0.1n {period/2 - 0.1n} {period})

.include sample_hold.inc

* the signal level alternates each cycle, changed as the clock rises
vdark srcn 0 {vrefl_level}
vsig srcp srcn PULSE({low} {high} {change} 0.1n 0.1n {period - 0.1n} {2*period})

* The shunt gives the switched islands a path to ground at the operating point, as in the block bench.
.option reltol=3e-4 rshunt=1e12
.tran 0.5n {start + 9*period}
.end

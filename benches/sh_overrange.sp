* emmpipe sample-and-hold after samples beyond full scale, from a settled start
.param vrefl_level=0.3 period=50n start=5n change={start + period} edge=35p
.include settled.inc
.include column.inc

* the clock that the bench phases are timed from, for the measure alone
vclk clk 0 PULSE(0 {vddd} {start} 0.1n 0.1n {period/2 - 0.1n} {period})

.include sample_hold.inc

* A mid-scale sample after a mid-scale one is the reference for the same level read after a sample
* 0.3 V above the dark level and after one 0.3 V below it. A restore that stored the island at vrefl in
* place of the amplifier's offset would move the followers by about 1.5 times that offset.
vdark srcn 0 {vrefl_level}
vsig srcp srcn PWL(0 16.5m {change} 16.5m {change + 2*period} 16.5m {change + 2*period + 0.1n} 300m
+ {change + 3*period} 300m {change + 3*period + 0.1n} 16.5m {change + 5*period} 16.5m
+ {change + 5*period + 0.1n} -300m {change + 6*period} -300m {change + 6*period + 0.1n} 16.5m)

* The shunt gives the switched islands a path to ground at the operating point, as in the block bench.
.option reltol=3e-4 rshunt=1e12
.tran 0.5n {start + 10*period}
.end

* emmpipe sample-and-hold gain and offset, alternate full-scale samples
.param vrefl_level=0.3 period=50n ncycles=1000 low=1m high=31m change=60n
.include board.inc
.include column.inc
ven en 0 PWL(0 0 20n {vddd})
xclock vddd 0 clk en p1 p1e p2 p2e run p1eb p2eb clkgen
.include sample_hold.inc

* the signal level alternates each cycle, changed as the clock rises
vdark srcn 0 {vrefl_level}
vsig srcp srcn PULSE({low} {high} {change} 0.1n 0.1n {period - 0.1n} {2*period})

* reltol 3e-4 and a 0.5 ns step, as in the stage benches
.option reltol=3e-4
.tran 0.5n 960n
.end

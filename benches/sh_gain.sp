* emmpipe sample-and-hold gain and offset, alternate full-scale samples
.param vrefl_level=0.3 period=50n ncycles=1000 low=1m high=31m
.include ../circuits/stage.spice
.include board.inc
.include column.inc
ven en 0 PWL(0 0 20n {vddd})

* the signal level alternates each cycle
vdark srcn 0 {vrefl_level}
vsig srcp srcn PULSE({low} {high} 60n 0.1n 0.1n {period - 0.1n} {2*period})

* sample-and-hold with the cells it needs and stage 1 as its load
xclock vddd 0 clk en p1 p1e p2 p2e run p1eb p2eb clkgen
xbias vdda 0 en vbp vcp vcn bias
xladder vrefh vrefl l2 l3 l4 l5 l6 en 0 ladder
xsh vdda 0 vinp vinn vrefl sh p1 p1e p2 p2e run vbp vcp vcn sh_core
xstage1 vdda vddd 0 sh r1 vrefh vrefl l3 l5 t1 t0 p2 p2e p1 p2eb vbp vcp vcn stage
xwsh sh 0 cparasitic c=15f
xwr1 r1 0 cparasitic c=40f

* reltol 3e-4 and a 0.5 ns step, as in the stage benches
.option reltol=3e-4
.tran 0.5n 960n
.control
save v(clk) v(vinp) v(vinn) v(vrefl) v(sh)
run
set wr_singlescale
set wr_vecnames
wrdata sh.txt v(clk) v(vinp) v(vinn) v(vrefl) v(sh)
.endc
.end

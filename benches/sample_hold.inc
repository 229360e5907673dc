* sample-and-hold with the cells it needs, its restore, and stage 1 as its load
.include ../circuits/stage.spice
xbias vdda 0 en vbp vcp vcn bias
xladder vrefh vrefl l2 l3 l4 l5 l6 en 0 ladder
xsh vdda 0 vinp vinn vrefl sh p1 p1e p2 p2e hold vbp vcp vcn sh_core
xrestore vdda vddd 0 sh vrefh vrefl l2 l6 p1 p2 p2eb run hold vbp restore
xstage1 vdda vddd 0 sh r1 vrefh vrefl l3 l5 t1 t0 p2 p2e p1 p2eb vbp vcp vcn stage
xwsh sh 0 cparasitic c=15f
xwr1 r1 0 cparasitic c=40f

.control
save v(clk) v(vinp) v(vinn) v(vrefl) v(sh)
run
set wr_singlescale
set wr_vecnames
wrdata sh.txt v(clk) v(vinp) v(vinn) v(vrefl) v(sh)
.endc

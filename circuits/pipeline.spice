* pipeline
.include stage.spice
.include flash.spice
.include restore.spice
.subckt pipeline vdda vddd vss vinp vinn vrefh vrefl en p1 p1e p2 p2e run p1eb p2eb s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0

* shared cells
xbias vdda vss en vbp vcp vcn bias
xladder vrefh vrefl l2 l3 l4 l5 l6 en vss ladder

* signal path
xsh vdda vss vinp vinn vrefl sh p1 p1e p2 p2e hold vbp vcp vcn sh_core
xstage1 vdda vddd vss sh r1 vrefh vrefl l3 l5 s1_1 s1_0 p2 p2e p1 p2eb vbp vcp vcn stage
xstage2 vdda vddd vss r1 r2 vrefh vrefl l3 l5 s2_1 s2_0 p1 p1e p2 p1eb vbp vcp vcn stage
xstage3 vdda vddd vss r2 r3 vrefh vrefl l3 l5 s3_1 s3_0 p2 p2e p1 p2eb vbp vcp vcn stage
xflash vdda vddd vss r3 l2 l4 l6 f2 f1 f0 p1eb vbp flash

* restore after a sample beyond full scale
xrestore vdda vddd vss sh vrefh vrefl l2 l6 p1 p2 p2eb run hold vbp restore

* estimated wiring along the column foot
xwsh sh vss cparasitic c=15f
xwr1 r1 vss cparasitic c=10f
xwr2 r2 vss cparasitic c=10f
xwr3 r3 vss cparasitic c=10f
xwl2 l2 vss cparasitic c=8f
xwl3 l3 vss cparasitic c=15f
xwl4 l4 vss cparasitic c=8f
xwl5 l5 vss cparasitic c=15f
xwl6 l6 vss cparasitic c=8f
xwp1 p1 vss cparasitic c=40f
xwp2 p2 vss cparasitic c=40f
xwp1e p1e vss cparasitic c=30f
xwp2e p2e vss cparasitic c=30f
xwp1eb p1eb vss cparasitic c=20f
xwp2eb p2eb vss cparasitic c=20f
xwvbp vbp vss cparasitic c=30f
.ends pipeline

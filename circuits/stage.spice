* stage
.subckt stage vdda vddd vss in out vrefh vrefl llow lhigh t1 t0 ps pse pa lat vbp vcp vcn
xmdac vdda vss in out vrefh vrefl t0 t1 ps pse pa vbp vcp vcn mdac
xlow vdda vddd vss in llow t0 lat vbp comparator
xhigh vdda vddd vss in lhigh t1 lat vbp comparator

* estimated wiring
xwt0 t0 vss cparasitic c=3f
xwt1 t1 vss cparasitic c=3f
.ends stage

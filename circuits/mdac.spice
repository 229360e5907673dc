* mdac
.subckt mdac vdda vss in out vrefh vrefl t0 t1 ps pse pa vbp vcp vcn
xamp vdda vss dark sum out vbp vcp vcn ota_st
xnetwork vss in out vrefh vrefl sum dark t0 t1 ps pse pa vdda mdac_network

* estimated wiring of the joint
xwsum sum vss cparasitic c=3f
xwdark dark vss cparasitic c=3f
xwout out vss cparasitic c=6f
.ends mdac

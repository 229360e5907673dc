* two cells with fingers drawn both ways round, as Magic writes them
.subckt pair vdd vss in out bias
X0 tail bias vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 vdd bias tail vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X2 out in tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.16u pre_layout=0
X3 out in tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.16u pre_layout=0
X4 out in tail vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X5 out bias vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
C0 out vss 1.5f
.ends
.subckt other a b
X0 a b b b sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
.ends

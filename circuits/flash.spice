* flash
.subckt flash vdda vddd vss in l2 l4 l6 f2 f1 f0 lat vbp
xf0 vdda vddd vss in l2 f0 lat vbp comparator
xf1 vdda vddd vss in l4 f1 lat vbp comparator
xf2 vdda vddd vss in l6 f2 lat vbp comparator
.ends flash

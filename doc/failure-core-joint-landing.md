# The core's first joint shorted the bias pins to vss

The first sh_core put metal3 and metal4 with a via between them on every pin it reached, so that a joint on either layer would meet the pin. LVS of the core then found vbp, vcp, vcn and vss shorted, and xm, xp and out shorted, although each cell alone matched. The amplifier's bias pins are metal4 squares lying over its metal3 vss rail along the bottom edge, and its inn and out pins are metal4 over metal3 wiring of other nets, so the via in each landing joined them. A landing now puts a via only on a metal3 pin and nothing under a metal4 pin, and a port of the core is labelled on its pin's own layer.

A second fault of the same first cut had no effect on LVS. The out lane and the xp lane of the joint ran 22 um side by side, 0.5 um apart, and coupled 2.5 fF from out to xp against 0.5 fF from out to xm. Coupling onto the dark island feeds the output back positively, since xm follows xp. A vss lane between them now leaves 0.5 fF from out to each island. The first cut's extraction had given an S/H gain of 4.019 at tt and 4.020 at ff_hot, against 3.970 and 3.961 on the schematic. Both cells were also redrawn before the next runs, so that change is not the lane's alone. The present core gives 3.966 at tt, 3.937 to 3.941 at ss_cold and 3.961 at ff_hot (`signoff sim` runs of sh_gain recorded with commit c6d6fe9).

* emmpipe wake after a standby that left every floating node at a rail
.param vrefl_level=0.3 period=50n ncycles=1000 step=1m first=0.5m start=210n stop=1710n
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 200n 0 200.1n {vddd})

* A long standby lets every node that no switch or amplifier holds drift, so each starts at a rail,
* the opposite one from its partner on the other input. Nodes that the resting phase holds are
* preset too, and the supply ramp shows that the rest state pulls them back. The core is its flat
* extraction, whose inner nets keep the schematic's names with the instance joined on, xnetwork_bs.
.ic v(xchannel.xsh.xm)=0 v(xchannel.xsh.xp)={vdd} v(xchannel.sh)={vdd}
+ v(xchannel.xsh.xnetwork_bs)=0 v(xchannel.xsh.xnetwork_bd)={vdd} v(xchannel.xsh.xnetwork_bh)={vdd}
+ v(xchannel.xsh.xnetwork_bf)=0 v(xchannel.xsh.xnetwork_bfd)={vdd}
+ v(xchannel.xstage1.xmdac.sum)=0 v(xchannel.xstage1.xmdac.dark)={vdd} v(xchannel.r1)={vdd}
+ v(xchannel.xstage2.xmdac.sum)={vdd} v(xchannel.xstage2.xmdac.dark)=0 v(xchannel.r2)=0
+ v(xchannel.xstage3.xmdac.sum)=0 v(xchannel.xstage3.xmdac.dark)={vdd} v(xchannel.r3)={vdd}
.tran 0.5n {stop}
.end

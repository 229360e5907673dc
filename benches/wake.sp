* emmpipe wake after a standby that left every floating node at a rail
.param vrefl_level=0.3 period=50n ncycles=1000 step=1m first=0.5m start=210n stop=1710n
.include fixture.inc
.include ramp.inc
ven en 0 PWL(0 0 200n 0 200.1n {vddd})

* A long standby lets every node that no switch or amplifier holds drift, so each starts at a rail,
* the opposite one from its partner on the other input. Nodes that the resting phase holds are
* preset too, and the supply ramp shows that the rest state pulls them back. The core is its flat
* extraction, whose inner nets keep the schematic's names with the instance joined on, xnetwork_bs.
.ic v(xchannel.xpipeline.xsh.xm)=0 v(xchannel.xpipeline.xsh.xp)={vdd} v(xchannel.xpipeline.sh)={vdd}
+ v(xchannel.xpipeline.xsh.xnetwork_bs)=0 v(xchannel.xpipeline.xsh.xnetwork_bd)={vdd} v(xchannel.xpipeline.xsh.xnetwork_bh)={vdd}
+ v(xchannel.xpipeline.xsh.xnetwork_bf)=0 v(xchannel.xpipeline.xsh.xnetwork_bfd)={vdd}
+ v(xchannel.xpipeline.xstage1.xmdac.sum)=0 v(xchannel.xpipeline.xstage1.xmdac.dark)={vdd} v(xchannel.xpipeline.r1)={vdd}
+ v(xchannel.xpipeline.xstage2.xmdac.sum)={vdd} v(xchannel.xpipeline.xstage2.xmdac.dark)=0 v(xchannel.xpipeline.r2)=0
+ v(xchannel.xpipeline.xstage3.xmdac.sum)=0 v(xchannel.xpipeline.xstage3.xmdac.dark)={vdd} v(xchannel.xpipeline.r3)={vdd}
.tran 0.5n {stop}
.end

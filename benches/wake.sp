* emmpipe wake from standby with discharged summing nodes
.param vrefl_level=0.3 period=50n ncycles=1000 step=1m first=0.5m start=10n stop=1510n
.include fixture.inc
ven en 0 PWL(0 0 20n 0 20.1n {vddd})

* every summing node starts discharged, as after a long standby
.ic v(xchannel.xsh.xm)=0 v(xchannel.xsh.xp)=0
+ v(xchannel.xstage1.xmdac.sum)=0 v(xchannel.xstage2.xmdac.sum)=0 v(xchannel.xstage3.xmdac.sum)=0
.tran 0.1n {stop}
.end

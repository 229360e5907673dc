* emmpipe block figures for the model, pipeline under bench phases
* measure.blocks includes this body after the corner's header and netlist. The comparators on servo loops,
* benches/trips.sp, are a second circuit of the same run, so that they cost no time at the pipeline's steps.
.param vrefl_level=0.3 period=50n start=5n edge=0.1n
.include ../circuits/pipeline.spice

.include settled.inc

* One signal level a conversion, applied 10 ns into p1 through the column model. The first
* conversion lets the sample-and-hold's memory of its ties fade. The levels give every decision of every
* stage at least two inputs 6 mV or more from the ideal thresholds, and the steps between them vary in size
* so that the sample-and-hold's step term can be told from its gain. Stage 1's comparators decide with part of
* the previous sample, up to 13 mV after a step of about 50 mV at the sample-and-hold output, so two of
* the inputs of stage 1's middle decision follow a level near them.
vdark srcn 0 {vrefl_level}
vsig srcp srcn PWL(0 16m
+ {start + 1*period + 10n} 16m {start + 1*period + 10.1n} 15.4m
+ {start + 2*period + 10n} 15.4m {start + 2*period + 10.1n} 2.3m
+ {start + 3*period + 10n} 2.3m {start + 3*period + 10.1n} 28.05m
+ {start + 4*period + 10n} 28.05m {start + 4*period + 10.1n} 0.9m
+ {start + 5*period + 10n} 0.9m {start + 5*period + 10.1n} 31.5m
+ {start + 6*period + 10n} 31.5m {start + 6*period + 10.1n} 4.15m
+ {start + 7*period + 10n} 4.15m {start + 7*period + 10.1n} 29.85m
+ {start + 8*period + 10n} 29.85m {start + 8*period + 10.1n} 1.05m
+ {start + 9*period + 10n} 1.05m {start + 9*period + 10.1n} 31.6m
+ {start + 10*period + 10n} 31.6m {start + 10*period + 10.1n} 4.5m
+ {start + 11*period + 10n} 4.5m {start + 11*period + 10.1n} 28.5m
+ {start + 12*period + 10n} 28.5m {start + 12*period + 10.1n} 16.6m
+ {start + 13*period + 10n} 16.6m {start + 13*period + 10.1n} 16m)
rcolp srcp vinp 2k
ccolp vinp 0 1p
rcoln srcn vinn 2k
ccoln vinn 0 1p

xpipeline vdda vddd 0 vinp vinn vrefh vrefl en p1 p1e p2 p2e run p1eb p2eb
+ s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0 pipeline

* A 100 Gohm shunt on every node gives the switched islands a path to ground, without which no way to the
* operating point converged at ss_cold in one draw. It leaks 3 pA, 1.5 uV on 50 fF over half a period.
* With the comparators' second stage, 1 Tohm lost the operating point of ss_cold draw 8 in one circuit or
* the other, and 100 Gohm found both.
.option reltol=3e-4 rshunt=1e11
.tran 0.5n {start + 16*period}
.control
save v(p1e) v(p2e) v(vinp) v(vinn) v(vrefh) v(vrefl) v(xpipeline.xrestore.beyond) v(xpipeline.sh) v(xpipeline.r1) v(xpipeline.r2) v(xpipeline.r3) v(xpipeline.l2) v(xpipeline.l3) v(xpipeline.l4) v(xpipeline.l5) v(xpipeline.l6) v(s1_1) v(s1_0) v(s2_1) v(s2_0) v(s3_1) v(s3_0)
run
set wr_singlescale
set wr_vecnames
wrdata blocks.txt v(p1e) v(p2e) v(vinp) v(vinn) v(vrefh) v(vrefl) v(xpipeline.xrestore.beyond) v(xpipeline.sh) v(xpipeline.r1) v(xpipeline.r2) v(xpipeline.r3) v(xpipeline.l2) v(xpipeline.l3) v(xpipeline.l4) v(xpipeline.l5) v(xpipeline.l6) v(s1_1) v(s1_0) v(s2_1) v(s2_0) v(s3_1) v(s3_0)
* The trip circuit's header sets no seed, so its mismatch draws follow the pipeline's in the same sequence,
* as when both stood in one circuit.
source trips.cir
save v(p1e) v(p2e) v(xtrip1low.inp) v(t3) v(xtrip1high.inp) v(t5) v(xtrip2low.inp) v(xtrip2high.inp) v(xtrip3low.inp) v(xtrip3high.inp) v(xtripf0.inp) v(t2) v(xtripf1.inp) v(t4) v(xtripf2.inp) v(t6) v(xtripflaghigh.inp) v(tvrefh) v(xtripflaglow.inp) v(tvrefl) v(q1low) v(q1high) v(q2low) v(q2high) v(q3low) v(q3high) v(qf0) v(qf1) v(qf2) v(qflaghigh) v(qflaglow)
run
wrdata trips.txt v(p1e) v(p2e) v(xtrip1low.inp,t3) v(xtrip1high.inp,t5) v(xtrip2low.inp,t3) v(xtrip2high.inp,t5) v(xtrip3low.inp,t3) v(xtrip3high.inp,t5) v(xtripf0.inp,t2) v(xtripf1.inp,t4) v(xtripf2.inp,t6) v(xtripflaghigh.inp,tvrefh) v(xtripflaglow.inp,tvrefl) v(q1low) v(q1high) v(q2low) v(q2high) v(q3low) v(q3high) v(qf0) v(qf1) v(qf2) v(qflaghigh) v(qflaglow)
.endc

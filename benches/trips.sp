* emmpipe comparator trips for the model, the comparators and the restore's flags on servo loops under bench phases
* measure.blocks writes this body as the second circuit of the block run.
.param vrefl_level=0.3 period=50n start=5n edge=0.1n

.include settled.inc

* Nine more comparators, clocked as the stages' and the flash's, each on its own servo loop. A current
* into 1 pF moves the input against the last decision, by 12 mV in the first period and 0.75 times less
* in each after. The input reaches about 30 mV from the tap and ends within 0.1 mV of where the comparator
* trips, which is 0.003 LSB at the flash. A reach of 15 mV was too short for some draws at ff_hot.
vtrefh trefh 0 {vrefl_level + 0.128}
vtrefl trefl 0 {vrefl_level}
rtrefh trefh tvrefh 200
rtrefl trefl tvrefl 200
ctrefh tvrefh 0 2p
ctrefl tvrefl 0 2p
xtladder tvrefh tvrefl t2 t3 t4 t5 t6 en 0 ladder
xtbias vdda 0 en tvbp tvcp tvcn bias
brate rate 0 v = time < start ? 0 : 12m*1p/period*pow(0.75, (time - start)/period)
.subckt servo vdda vddd vss tap q lat vbp rate
bpush vss trim i = v(rate)*(1 - 2*v(q, vss)/v(vddd, vss))
ctrim trim vss 1p
rtrim trim vss 1g
etarget target vss vol = 'v(tap, vss) + v(trim, vss)'
rtarget target inp 500
xcomparator vdda vddd vss inp tap q lat vbp comparator
.ends servo
xtrip1low vdda vddd 0 t3 q1low p2eb tvbp rate servo
xtrip1high vdda vddd 0 t5 q1high p2eb tvbp rate servo
xtrip2low vdda vddd 0 t3 q2low p1eb tvbp rate servo
xtrip2high vdda vddd 0 t5 q2high p1eb tvbp rate servo
xtrip3low vdda vddd 0 t3 q3low p2eb tvbp rate servo
xtrip3high vdda vddd 0 t5 q3high p2eb tvbp rate servo
xtripf0 vdda vddd 0 t2 qf0 p1eb tvbp rate servo
xtripf1 vdda vddd 0 t4 qf1 p1eb tvbp rate servo
xtripf2 vdda vddd 0 t6 qf2 p1eb tvbp rate servo

* The restore's two flags, clocked as stage 1, each on a servo that starts from the flag's nominal
* threshold, a quarter of the way from near to end beyond end, so that the servo's reach is centred there.
.subckt flag_servo_high vdda vddd vss end near q lat vbp rate
bpush vss trim i = v(rate)*(1 - 2*v(q, vss)/v(vddd, vss))
ctrim trim vss 1p
rtrim trim vss 1g
etarget target vss vol = 'v(end, vss) + (v(end, vss) - v(near, vss))/4 + v(trim, vss)'
rtarget target inp 500
xflag vdda vddd vss inp end near q lat vbp flag_high
.ends flag_servo_high
.subckt flag_servo_low vdda vddd vss end near q lat vbp rate
bpush vss trim i = v(rate)*(1 - 2*v(q, vss)/v(vddd, vss))
ctrim trim vss 1p
rtrim trim vss 1g
etarget target vss vol = 'v(end, vss) + (v(end, vss) - v(near, vss))/4 + v(trim, vss)'
rtarget target inp 500
xflag vdda vddd vss inp end near q lat vbp flag_low
.ends flag_servo_low
xtripflaghigh vdda vddd 0 tvrefh t6 qflaghigh p2eb tvbp rate flag_servo_high
xtripflaglow vdda vddd 0 tvrefl t2 qflaglow p2eb tvbp rate flag_servo_low

* clock load of the pipeline's comparators
* These clock lines carried that load while both circuits were one. A comparator's clock takes 7.2 fC at tt for a 1.2 V edge, about 6 fF, so the pipeline's six on p2eb,
* four in the stages and two in the flags, and five on p1eb load them with about 36 and 30 fF.
cp1eb p1eb 0 30f
cp2eb p2eb 0 36f

* At the pipeline's reltol of 3e-4 this circuit alone stopped with too small a time step at a latch in 2 of
* the 30 draws, even with the clock load. At 1e-4 both of them ran through, in about 40 s of processor
* time each. The shunt is the pipeline circuit's.
.option reltol=1e-4 rshunt=1e11
.tran 0.5n {start + 16*period}

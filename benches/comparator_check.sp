* comparator offset, delay, kickback and current
.param vcl=0.332 vch=0.396 phase=0 vos=0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsense vdda pre 0
* bias stand-in
ibias vbp 0 2u
xmbias vbp vbp vdda vdda sg13_lv_pmos w=1u l=1u
* latch clock, rising at 10 ns and every 50 ns
vlat lat 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
* first run: a rising ramp of -8 to +8 mV about vcl, then a falling one about vch, 0.2 mV a decision
* second run: 1 mV either side of the measured trip point about vcl, changed 5 ns after each latch fall
vinn inn_src 0 pwl(0 {vcl} 4u {vcl} 4.001u {vch} 8u {vch})
vramp inp_base 0 pwl(0 {vcl-8m*(1-phase)} 4u {vcl+8m*(1-phase)} 4.001u {vch+8m} 8u {vch-8m})
vstep inp_src inp_base pulse({phase*(vos-1m)} {phase*(vos+1m)} 40n 1n 1n 49n 100n)
rinp inp_src inp 2k
rinn inn_src inn 2k
xdut pre vddd 0 inp inn q lat vbp comparator
* next logic input
cq q 0 10f
.control
tran 1n 8u
* trip points, half a ramp step removed
let din = 1000*(v(inp_src)-v(inn_src))
let qn = v(q)/v(vddd)
meas tran up find din when qn=0.5 rise=1 from=20n to=4u
meas tran down find din when qn=0.5 fall=1 from=4.02u to=8u
let offset_low = up-0.1
let offset_high = down+0.1
echo offset_low_mv = $&offset_low
echo offset_high_mv = $&offset_high
let offset = (offset_low + offset_high)/2
echo offset_mv = $&offset
let trip = offset/1000
alterparam phase = 1
alterparam vos = $&trip
reset
tran 1n 0.3u
* decision delay at 1 mV overdrive
let latn = v(lat)/v(vddd)
let qn = v(q)/v(vddd)
* windows open after the reset decision so that only the overdriven decision counts
meas tran rise_s trig latn val=0.5 td=55n rise=1 targ qn val=0.5 td=55n rise=1
meas tran fall_s trig latn val=0.5 td=105n rise=1 targ qn val=0.5 td=105n fall=1
let delay_rise = 1e9*rise_s
let delay_fall = 1e9*fall_s
echo delay_rise_ns = $&delay_rise
echo delay_fall_ns = $&delay_fall
* kickback on the 2 kOhm sources over one latch rise and fall with steady inputs
let kickp = 1000*abs(v(inp)-v(inp_src))
let kickn = 1000*abs(v(inn)-v(inn_src))
let kickd = 1000*abs(v(inp)-v(inp_src)-v(inn)+v(inn_src))
meas tran kick_inp_mv max kickp from=155n to=189n
meas tran kick_inn_mv max kickn from=155n to=189n
meas tran kick_diff_mv max kickd from=155n to=189n
* preamplifier gain from the two overdrives
let dout = v(xdut.outp)-v(xdut.outn)
meas tran outplus find dout at=59n
meas tran outminus find dout at=109n
let gain = (outplus-outminus)/2m
echo preamp_gain = $&gain
* currents over two periods
let ipre = 1e6*i(vsense)
let ilatch = -1e6*i(vddd)
meas tran ipre_ua avg ipre from=50n to=250n
meas tran ilatch_ua avg ilatch from=50n to=250n
.endc
.end

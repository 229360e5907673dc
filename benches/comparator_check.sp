* comparator offset, delay, kickback and current
.param vcl=0.332 vch=0.396 phase=0 vr=0 vf=0 first=-1m od=1m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsense vdda pre 0
* the product's bias cell, enabled
ven en 0 {vdd}
xbias vdda 0 en vbp vcp vcn bias
* latch clock, rising at 10 ns and every 50 ns
vlat lat 0 pulse(0 {vddd} 10n 100p 100p 24.9n 50n)
* first run: a rising ramp of -8 to +8 mV about vcl, then a falling one about vch, 0.2 mV a decision
* later runs: a first decision 1 mV from the trip point, since one from the operating point is unreliable,
* then od above the trip point after a low decision (vr) and below it after a high one (vf),
* changed 5 ns after each latch fall
vinn inn_src 0 pwl(0 {vcl} 4u {vcl} 4.001u {vch} 8u {vch})
vramp inp_base 0 pwl(0 {vcl-8m*(1-phase)} 4u {vcl+8m*(1-phase)} 4.001u {vch+8m} 8u {vch-8m})
vstep inp_src inp_base pwl(0 {phase*(vr+first)} 40n {phase*(vr+first)} 41n {phase*(vr+od)} 90n {phase*(vr+od)}
+ 91n {phase*(vf-od)} 140n {phase*(vf-od)} 141n {phase*(vr+od)} 190n {phase*(vr+od)}
+ 191n {phase*(vf-od)} 240n {phase*(vf-od)} 241n {phase*(vr+od)})
rinp inp_src inp 2k
rinn inn_src inn 2k
xdut pre vddd 0 inp inn q lat vbp comparator
* next logic input
cq q 0 10f
* the set-reset latch starts low, not in its balanced operating point, so that every run starts alike
.ic v(q)=0 v(xdut.qb)={vddd}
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
let halfv = v(vddd)[0]/2
set half = $&halfv
* trip points about vcl to 0.1 uV by bisection, after a low decision (first=-1m) and after a high one
* The default reltol leaves about 0.1 mV of numerical noise on the latch inputs, which made the decisions
* within 80 uV of the trip point random at ss_cold, so the near-threshold runs use a tighter one after each reset.
set offset = $&offset
alterparam phase = 1
alterparam od = 0
foreach side -1 1
  let firstv = $side*1m
  alterparam first = $&firstv
  let lower = $offset/1000 - 0.3m
  let upper = $offset/1000 + 0.3m
  set lower = $&lower
  set upper = $&upper
  repeat 12
    let middle = ($lower + $upper)/2
    set middle = $&middle
    alterparam vr = $middle
    reset
    option reltol=1e-6 vntol=1e-8
    tran 1n 100n
    meas tran qend find v(q) at=98n
    if qend > 0.6
      set upper = $middle
    else
      set lower = $middle
    end
  end
  let trip = ($lower + $upper)/2
  if $side < 0
    set trip_low = $&trip
  else
    set trip_high = $&trip
  end
end
let trip_after_low_uv = 1e6*$trip_low
let trip_after_high_uv = 1e6*$trip_high
echo trip_after_low_uv = $&trip_after_low_uv
echo trip_after_high_uv = $&trip_after_high_uv
* near-threshold delays, each after a decision 1 mV the other way as in the bisection
alterparam first = -1m
alterparam vr = $trip_low
alterparam od = 10u
reset
option reltol=1e-6 vntol=1e-8
tran 1n 100n
meas tran t_rise trig v(lat) val=$half rise=2 targ v(q) val=$half rise=1 td=55n
let delay = 1e9*t_rise
echo delay_10uv_rise_ns = $&delay
alterparam first = 1m
alterparam vr = $trip_high
alterparam od = -10u
reset
option reltol=1e-6 vntol=1e-8
tran 1n 100n
meas tran t_fall trig v(lat) val=$half rise=2 targ v(q) val=$half fall=1 td=55n
let delay = 1e9*t_fall
echo delay_10uv_fall_ns = $&delay
alterparam first = -1m
alterparam vr = $trip_low
alterparam od = 0.1m
reset
option reltol=1e-6 vntol=1e-8
tran 1n 100n
meas tran t_rise trig v(lat) val=$half rise=2 targ v(q) val=$half rise=1 td=55n
let delay = 1e9*t_rise
echo delay_100uv_rise_ns = $&delay
alterparam first = 1m
alterparam vr = $trip_high
alterparam od = -0.1m
reset
option reltol=1e-6 vntol=1e-8
tran 1n 100n
meas tran t_fall trig v(lat) val=$half rise=2 targ v(q) val=$half fall=1 td=55n
let delay = 1e9*t_fall
echo delay_100uv_fall_ns = $&delay
* decision delay at 1 mV overdrive, kickback, gain and current
alterparam first = -1m
alterparam vr = $trip_low
alterparam vf = $trip_high
alterparam od = 1m
reset
tran 1n 0.3u
let latn = v(lat)/v(vddd)
let qn = v(q)/v(vddd)
meas tran rise_s trig latn val=0.5 td=55n rise=1 targ qn val=0.5 td=55n rise=1
meas tran fall_s trig latn val=0.5 td=105n rise=1 targ qn val=0.5 td=105n fall=1
let delay_rise = 1e9*rise_s
let delay_fall = 1e9*fall_s
echo delay_1mv_rise_ns = $&delay_rise
echo delay_1mv_fall_ns = $&delay_fall
* q holds its decision while the latch is reset
meas tran held_high_min min qn from=62n to=109n
meas tran held_low_max max qn from=112n to=159n
* kickback on the 2 kOhm sources over one latch rise and fall with steady inputs
let kickp = 1000*abs(v(inp)-v(inp_src))
let kickn = 1000*abs(v(inn)-v(inn_src))
let kickd = 1000*abs(v(inp)-v(inp_src)-v(inn)+v(inn_src))
meas tran kick_inp_mv max kickp from=155n to=189n
meas tran kick_inn_mv max kickn from=155n to=189n
meas tran kick_diff_mv max kickd from=155n to=189n
* preamplifier gain from the two overdrives
let dout = v(xdut.outp)-v(xdut.outn)
let din = v(inp_src)-v(inn_src)
meas tran outplus find dout at=59n
meas tran outminus find dout at=109n
meas tran inplus find din at=59n
meas tran inminus find din at=109n
let gain = (outplus-outminus)/(inplus-inminus)
echo preamp_gain = $&gain
* currents over two periods
let ipre = 1e6*i(vsense)
let ilatch = -1e6*i(vddd)
meas tran ipre_ua avg ipre from=50n to=250n
meas tran ilatch_ua avg ilatch from=50n to=250n
.endc
.end

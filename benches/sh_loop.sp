sh_loop
.include ../circuits/stage.spice

* supplies, enable and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vdd}
Vrefl vrefl 0 0.3
Vrefh vrefh 0 0.428

* One phase of the sample-and-hold, frozen with its gates at the rails. The loop is broken between
* ota_sh and sh_network by the probe at the amplifier output. Stage 1 loads the output as in the channel.
.subckt frozen vdda vddd en vrefl vrefh params: phase1=0 vac=0 iac=0 hold=1
Xbias vdda 0 en vbp vcp vcn bias
Xladder vrefh vrefl l2 l3 l4 l5 l6 en 0 ladder
Vp1 p1 0 {phase1*vdd}
Vp2 p2 0 {(1 - phase1)*vdd}
Vrun run 0 {hold*vdd}
Xota vdda 0 xp xm amp vbp vcp vcn runb ota_sh
Vz out amp dc 0 ac {vac}
Iz 0 out dc 0 ac {iac}
Xnetwork 0 vinp vinn vrefl out xm xp p1 p1 p2 p2 run vdda runb sh_network
* Both cells are their own extractions, which leave out the joint of the drawn sh_core. The joint's
* wiring is added here as measure.joint gives it from the extracted core, each net's total to every
* other net put to ground, and tests/test_joint.py holds these values to the present extraction. The last line is the column-foot wiring of the channel.
Xjointxm xm 0 cparasitic c=3.0f
Xjointxp xp 0 cparasitic c=5.2f
Xjointout out 0 cparasitic c=3.3f
Xwsh out 0 cparasitic c=15f
* DC paths for the floating summing nodes, far above the capacitors' impedance at the crossover
Rdcm out xm 1e7
Rdcp xp vrefl 1e7
* column model
Rcolp columnp vinp 2k
Ccolp vinp 0 1p
Vcolp columnp 0 0.3
Rcoln columnn vinn 2k
Ccoln vinn 0 1p
Vcoln columnn 0 0.3
* Stage 1 samples in p2. In p1 its input switches are open, and its reset switch is held closed
* instead of amplifying, which loads the output alike and gives its summing node a DC level.
* Its comparators sit latched, because with the latch clock low their set-reset latches settle at
* the metastable point, whose gain feeds back to the inputs and corrupts the loop gain.
Xstage vdda vddd 0 out r1 vrefh vrefl l3 l5 t1 t0 p2 vdda 0 vddd vbp vcp vcn stage
* The restore's flags load the output in both phases and sit latched like the comparators.
Xrestore vdda vddd 0 out vrefh vrefl l2 l6 p1 p2 vddd run restored vbp restore
.ends

* With the restore cell's latches and the restore loop in place, the operating point at ss_cold was
* lost without a 100 Gohm shunt on every node, far above every impedance of the loops.
.option rshunt=1e11

* open loop copy for dc gain and unity-gain frequency into 630 fF
* every copy has its own bias cell and ladder, so no injected signal reaches another copy through the bias lines or taps
Xbias vdda 0 en vbp vcp vcn bias
Vopen supply 0 {vdd}
Xopen supply 0 open_inp open_inn open_out vbp vcp vcn 0 ota_sh
Vin open_inp 0 dc 0.3 ac 1
Ropen open_out open_inn 1e7
Copen open_inn 0 1
Cload open_out 0 630f

* open loop copies with the output held at 0.22 V, 0.47 V and 0.65 V
.subckt swing vdda en params: shift=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 inp inn out vbp vcp vcn 0 ota_sh
Vin inp 0 dc 0.3 ac 1
Vshift out level {shift}
Rdc level inn 1e7
Cac inn 0 1
Cload out 0 630f
.ends
Xlow vdda en swing shift=-0.08
Xhigh vdda en swing shift=0.35
Xtop vdda en swing shift=0.17

* each loop twice, voltage and current injection
Xp2v vdda vddd en vrefl vrefh frozen phase1=0 vac=1
Xp2i vdda vddd en vrefl vrefh frozen phase1=0 iac=1
Xp1v vdda vddd en vrefl vrefh frozen phase1=1 vac=1
Xp1i vdda vddd en vrefl vrefh frozen phase1=1 iac=1
* the restore window after a flagged sample, p1 with the ties and the short closed
Xrv vdda vddd en vrefl vrefh frozen phase1=1 hold=0 vac=1
Xri vdda vddd en vrefl vrefh frozen phase1=1 hold=0 iac=1

.control
op
let vbp_v = v(vbp)
let vcp_v = v(vcp)
let vcn_v = v(vcn)
let ota_ua = -i(vopen)*1e6
let out_v = v(open_out)
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"
echo "ota_current_ua = $&ota_ua"
echo "open_out_v = $&out_v"
ac dec 50 1 10g
* open loop
let a = mag(v(open_out))
meas ac a_dc find a at=1
meas ac ugf when a=1 fall=1
let gain = 20*log10(a_dc)
let ugf_mhz = ugf/1e6
echo "gain_db = $&gain"
echo "ugf_mhz = $&ugf_mhz"
let alow = mag(v(xlow.out))
let ahigh = mag(v(xhigh.out))
let atop = mag(v(xtop.out))
meas ac a_top find atop at=1
let gain_top = 20*log10(a_top)
meas ac a_low find alow at=1
meas ac a_high find ahigh at=1
let gain_low = 20*log10(a_low)
let gain_high = 20*log10(a_high)
echo "gain_at_0v22_db = $&gain_low"
echo "gain_at_0v47_db = $&gain_top"
echo "gain_at_0v65_db = $&gain_high"
* loop gain by double injection
let tv2 = -v(xp2v.amp)/v(xp2v.out)
let ti2 = i(v.xp2i.vz)/(1 - i(v.xp2i.vz))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t2mag = mag(t2)
let t2ph = 180*cph(t2)/pi
meas ac p2_fc when t2mag=1 fall=1
meas ac p2_ph find t2ph when t2mag=1 fall=1
meas ac p2_t find t2mag at=1k
let tv1 = -v(xp1v.amp)/v(xp1v.out)
let ti1 = i(v.xp1i.vz)/(1 - i(v.xp1i.vz))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t1mag = mag(t1)
let t1ph = 180*cph(t1)/pi
meas ac p1_fc when t1mag=1 fall=1
meas ac p1_ph find t1ph when t1mag=1 fall=1
meas ac p1_t find t1mag at=1k
let tvr = -v(xrv.amp)/v(xrv.out)
let tir = i(v.xri.vz)/(1 - i(v.xri.vz))
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let trmag = mag(tr)
let trph = 180*cph(tr)/pi
meas ac restore_t find trmag at=1k
let restore_peak = vecmax(trmag)
let pm2 = 180 + p2_ph
let pm1 = 180 + p1_ph
let fc2 = p2_fc/1e6
let fc1 = p1_fc/1e6
let lg2 = 20*log10(p2_t)
let lg1 = 20*log10(p1_t)
echo "pm_deg = $&pm2"
echo "p2_crossover_mhz = $&fc2"
echo "p2_loop_gain_db = $&lg2"
echo "pm_deg = $&pm1"
echo "p1_crossover_mhz = $&fc1"
echo "p1_loop_gain_db = $&lg1"
* The ties load the amplifier so heavily that the restore loop's gain can stay below 1 at every
* frequency. Such a loop has no crossover and cannot ring, so its phase margin is judged only where
* the gain reaches 1, and its peak gain is printed at every corner.
if restore_peak > 1
  meas ac restore_fc when trmag=1 fall=1
  meas ac restore_ph find trph when trmag=1 fall=1
  let pmr = 180 + restore_ph
  let fcr = restore_fc/1e6
  echo "pm_deg = $&pmr"
  echo "restore_crossover_mhz = $&fcr"
end
let lgr = 20*log10(restore_t)
let pgr = 20*log10(restore_peak)
echo "restore_loop_gain_db = $&lgr"
echo "restore_peak_gain_db = $&pgr"
.endc
.end

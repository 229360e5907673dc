stage_loop
.include ../circuits/stage.spice

* supplies, enable and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vdd}
Vrefl vrefl 0 0.3
Vrefh vrefh 0 0.428

* One phase of a stage, frozen with its gates at the rails, with one comparator fired. The loop is
* broken between ota_st and mdac_network by the probe at the amplifier output. The previous stage's
* output drives the input, and the next stage with its comparators loads the output as in the channel.
.subckt frozen vdda vddd en vrefl vrefh params: amplify=0 vac=0 iac=0
Xbias vdda 0 en vbp vcp vcn bias
Xladder vrefh vrefl l2 l3 l4 l5 l6 en 0 ladder
Vsample sample 0 {(1 - amplify)*vdd}
Vamplify amplified 0 {amplify*vdd}
Vfired fired 0 {vdd}
Xota vdda 0 dark sum amp vbp vcp vcn ota_st
Vz out amp dc 0 ac {vac}
Iz 0 out dc 0 ac {iac}
Xnetwork 0 in out vrefh vrefl sum dark fired 0 sample sample amplified vdda mdac_network
* the joint's estimated wiring, as in mdac, and the wiring between stages of the channel
Xwsum sum 0 cparasitic c=3f
Xwdark dark 0 cparasitic c=3f
Xwout out 0 cparasitic c=6f
Xwnext out 0 cparasitic c=10f
* DC paths for the floating summing and dark nodes, far above the capacitors' impedance at the crossover
Rdcs out sum 1e7
Rdcd dark vrefl 1e7
* previous stage output
Vprevious in 0 0.35
* The next stage samples while this one amplifies. While this one resets, the next one's input switches
* are open and its reset switch is held closed instead of amplifying, which loads the output alike and
* gives its summing node a DC level. Its comparators sit latched, because with the latch clock low their
* set-reset latches settle at the metastable point, whose gain feeds back to the inputs.
Xnext vdda vddd 0 out next vrefh vrefl l3 l5 t1 t0 amplified vdda 0 vddd vbp vcp vcn stage
.ends

* open loop copy for dc gain and unity-gain frequency into 170 fF
* every copy has its own bias cell and ladder, so no injected signal reaches another copy through the bias lines or taps
Xbias vdda 0 en vbp vcp vcn bias
Vopen supply 0 {vdd}
Xopen supply 0 open_inp open_inn open_out vbp vcp vcn ota_st
Vin open_inp 0 dc 0.3 ac 1
Ropen open_out open_inn 1e7
Copen open_inn 0 1
Cload open_out 0 170f

* open loop copies with the output held at the ends of the residue window
.subckt swing vdda en params: shift=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 inp inn out vbp vcp vcn ota_st
Vin inp 0 dc 0.3 ac 1
Vshift out level {shift}
Rdc level inn 1e7
Cac inn 0 1
Cload out 0 170f
.ends
Xlow vdda en swing shift=-0.04
Xtop vdda en swing shift=0.17

* each loop twice, voltage and current injection
Xav vdda vddd en vrefl vrefh frozen amplify=1 vac=1
Xai vdda vddd en vrefl vrefh frozen amplify=1 iac=1
Xrv vdda vddd en vrefl vrefh frozen amplify=0 vac=1
Xri vdda vddd en vrefl vrefh frozen amplify=0 iac=1

* With the comparators' second stage, the operating point at ss_cold was lost without a 100 Gohm shunt on
* every node, which moves no loop figure that the bench prints by a visible amount.
.option rshunt=1e11

.control
op
let ota_ua = -i(vopen)*1e6
let out_v = v(open_out)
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
let atop = mag(v(xtop.out))
meas ac a_low find alow at=1
meas ac a_top find atop at=1
let gain_low = 20*log10(a_low)
let gain_top = 20*log10(a_top)
echo "gain_at_0v26_db = $&gain_low"
echo "gain_at_0v47_db = $&gain_top"
* loop gain by double injection
let tva = -v(xav.amp)/v(xav.out)
let tia = i(v.xai.vz)/(1 - i(v.xai.vz))
let ta = (tva*tia - 1)/(tva + tia + 2)
let tamag = mag(ta)
let taph = 180*cph(ta)/pi
meas ac amp_fc when tamag=1 fall=1
meas ac amp_ph find taph when tamag=1 fall=1
let tvr = -v(xrv.amp)/v(xrv.out)
let tir = i(v.xri.vz)/(1 - i(v.xri.vz))
let tr = (tvr*tir - 1)/(tvr + tir + 2)
let trmag = mag(tr)
let trph = 180*cph(tr)/pi
meas ac reset_fc when trmag=1 fall=1
meas ac reset_ph find trph when trmag=1 fall=1
let pma = 180 + amp_ph
let pmr = 180 + reset_ph
let fca = amp_fc/1e6
let fcr = reset_fc/1e6
echo "pm_deg = $&pma"
echo "amplify_crossover_mhz = $&fca"
echo "pm_deg = $&pmr"
echo "reset_crossover_mhz = $&fcr"
.endc
.end

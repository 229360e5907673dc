stage_loop
* supplies, enable and references
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Vrefl vrefl 0 0.3

* amplify: Cf from the output to inn, Cs to vrefl through the reference switches
.subckt amplify vdda en vrefl params: vac=0 iac=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 vrefl xm amp vbp vcp vcn ota_st
Vz out amp dc 0 ac {vac}
Iz 0 out dc 0 ac {iac}
Rdc out xm 1e7
XCf xm out cap_cmim w=5.72u l=5.72u
XCs1 xm plate1 cap_cmim w=4.03u l=4.03u
XCs2 xm plate2 cap_cmim w=4.03u l=4.03u
XMr1 plate1 vdda vrefl 0 sg13_lv_nmos w=0.15u l=0.13u $ reference switch, 15 kOhm at ss_cold
XMr2 plate2 vdda vrefl 0 sg13_lv_nmos w=0.15u l=0.13u $ reference switch, 15 kOhm at ss_cold
* next stage sampling capacitors through its switch, comparators and wiring
XMs out vdda sample 0 sg13_lv_nmos w=0.6u l=0.2u $ sampling switch, 9 kOhm at 0.47 V at ss_cold
XCn1 sample vrefl cap_cmim w=4.03u l=4.03u
XCn2 sample vrefl cap_cmim w=4.03u l=4.03u
Xwire out 0 cparasitic c=30f
.ends

* unity-gain reset: output to inn through a short switch, own sampling capacitors on inn
.subckt reset vdda en vrefl params: vac=0 iac=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 vrefl xm amp vbp vcp vcn ota_st
Vz out amp dc 0 ac {vac}
Iz 0 out dc 0 ac {iac}
XMu out vdda xm 0 sg13_lv_nmos w=1u l=0.13u $ short reset switch, 2.2 kOhm at ss_cold
* sampling capacitors, far side at the previous stage output
XCp1 xm previous cap_cmim w=4.03u l=4.03u
XCp2 xm previous cap_cmim w=4.03u l=4.03u
XCp3 xm previous cap_cmim w=4.03u l=4.03u
XCp4 xm previous cap_cmim w=4.03u l=4.03u
Vprevious previous 0 0.3
* next stage sampling capacitors through its switch, comparators and wiring
XMs out vdda sample 0 sg13_lv_nmos w=0.6u l=0.2u $ sampling switch, 9 kOhm at 0.47 V at ss_cold
XCn1 sample vrefl cap_cmim w=4.03u l=4.03u
XCn2 sample vrefl cap_cmim w=4.03u l=4.03u
Xwire out 0 cparasitic c=30f
.ends

* open loop copy for dc gain and unity-gain frequency into 170 fF
* every copy has its own bias cell, so no injected signal reaches another copy through the bias lines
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
Xav vdda en vrefl amplify vac=1
Xai vdda en vrefl amplify iac=1
Xrv vdda en vrefl reset vac=1
Xri vdda en vrefl reset iac=1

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

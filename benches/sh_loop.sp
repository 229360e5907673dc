sh_loop
* supplies, enable and references
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Vrefl vrefl 0 0.3

* transfer phase p2: Cs to the column on inn, Cf to the output, Ch and stage 1 on the output
.subckt transfer vdda en vrefl params: vac=0 iac=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 vrefl xm amp vbp vcp vcn ota_sh
Vz out amp dc 0 ac {vac}
Iz 0 out dc 0 ac {iac}
Rdc out xm 1e7
* sampling capacitor and input switch to the column model
XCs1 xm plate cap_cmim w=8.11u l=8.11u
XCs2 xm plate cap_cmim w=8.11u l=8.11u
XCs3 xm plate cap_cmim w=8.11u l=8.11u
XCs4 xm plate cap_cmim w=8.11u l=8.11u
XMin plate vdda vinn 0 sg13_lv_nmos w=0.8u l=0.2u $ input switch, 2.4 kOhm at ss_cold
Ccol vinn 0 1p
Rcol vinn column 2k
Vcol column 0 0.3
* feedback capacitor
XCf xm out cap_cmim w=8.11u l=8.11u
* holding capacitor to vrefl
XCh1 out vrefl cap_cmim w=8.11u l=8.11u
XCh2 out vrefl cap_cmim w=8.11u l=8.11u
XCh3 out vrefl cap_cmim w=8.11u l=8.11u
XCh4 out vrefl cap_cmim w=8.11u l=8.11u
* stage 1 sampling capacitors through its switch, comparators and wiring
XMs out vdda sample 0 sg13_lv_nmos w=0.6u l=0.2u $ sampling switch, 9 kOhm at 0.47 V at ss_cold
XCn1 sample vrefl cap_cmim w=4.03u l=4.03u
XCn2 sample vrefl cap_cmim w=4.03u l=4.03u
Xwire out 0 cparasitic c=50f
.ends

* holding phase p1: Ch from the output to inn, Cs to the column and Cf to vrefl on inn
.subckt hold vdda en vrefl params: vac=0 iac=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 vrefl xm amp vbp vcp vcn ota_sh
Vz out amp dc 0 ac {vac}
Iz 0 out dc 0 ac {iac}
Rdc out xm 1e7
* holding capacitor through the short summing node switch
XCh1 out top cap_cmim w=8.11u l=8.11u
XCh2 out top cap_cmim w=8.11u l=8.11u
XCh3 out top cap_cmim w=8.11u l=8.11u
XCh4 out top cap_cmim w=8.11u l=8.11u
XMh top vdda xm 0 sg13_lv_nmos w=4u l=0.13u $ short summing node switch, 0.6 kOhm at ss_cold
* sampling capacitor and input switch to the column model
XCs1 xm plate cap_cmim w=8.11u l=8.11u
XCs2 xm plate cap_cmim w=8.11u l=8.11u
XCs3 xm plate cap_cmim w=8.11u l=8.11u
XCs4 xm plate cap_cmim w=8.11u l=8.11u
XMin plate vdda vinp 0 sg13_lv_nmos w=0.8u l=0.2u $ input switch, 2.4 kOhm at ss_cold
Ccol vinp 0 1p
Rcol vinp column 2k
Vcol column 0 0.3
* feedback capacitor to vrefl
XCf xm bottom cap_cmim w=8.11u l=8.11u
XMf bottom vdda vrefl 0 sg13_lv_nmos w=1u l=0.13u $ short switch at vrefl, 2.2 kOhm at ss_cold
* comparators and wiring
Xwire out 0 cparasitic c=50f
.ends

* open loop copy for dc gain and unity-gain frequency into 630 fF
* every copy has its own bias cell, so no injected signal reaches another copy through the bias lines
Xbias vdda 0 en vbp vcp vcn bias
Vopen supply 0 {vdd}
Xopen supply 0 open_inp open_inn open_out vbp vcp vcn ota_sh
Vin open_inp 0 dc 0.3 ac 1
Ropen open_out open_inn 1e7
Copen open_inn 0 1
Cload open_out 0 630f

* open loop copies with the output held at 0.22 V, 0.47 V and 0.65 V
.subckt swing vdda en params: shift=0
Xbias vdda 0 en vbp vcp vcn bias
Xota vdda 0 inp inn out vbp vcp vcn ota_sh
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
Xp2v vdda en vrefl transfer vac=1
Xp2i vdda en vrefl transfer iac=1
Xp1v vdda en vrefl hold vac=1
Xp1i vdda en vrefl hold iac=1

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
.endc
.end

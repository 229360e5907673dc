bias_start
* supply ramp from zero in 1 us with en tied high, then en cycled low and high twice
Vdda vdda 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd} 3u {vdd} 3.002u 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0 9u 0 9.002u {vdd})
Vrefl vrefl 0 0.3

* the cell on its own supply pin so that its current can be read
Vcell cell_supply vdda 0
Xbias cell_supply 0 en vbp vcp vcn bias

* loads on the bias lines: ota_sh, three ota_st, and an estimate for the comparator tails
Xsh vdda 0 vrefl sh_out sh_out vbp vcp vcn 0 ota_sh
XCsh sh_out vrefl cap_cmim w=20.4u l=20.4u
Xst1 vdda 0 vrefl st1_out st1_out vbp vcp vcn ota_st
Xst2 vdda 0 vrefl st2_out st2_out vbp vcp vcn ota_st
Xst3 vdda 0 vrefl st3_out st3_out vbp vcp vcn ota_st
XCst1 st1_out vrefl cap_cmim w=10.6u l=10.6u
XCst2 st2_out vrefl cap_cmim w=10.6u l=10.6u
XCst3 st3_out vrefl cap_cmim w=10.6u l=10.6u
Xtails vbp vdda cparasitic c=150f

* one unit of the vbp convention reads the branch current
Xprobe probe vbp vdda vdda sg13_lv_pmos w=1u l=1u $ one unit of the vbp convention
Vprobe probe 0 0

.control
tran 2n 11u
let unit = i(vprobe)*1e6
let own = -i(vcell)*1e6
meas tran settled find unit at=2.9u
meas tran ramp find unit at=1.4u
meas tran first find unit at=5.4u
meas tran second find unit at=9.4u
meas tran cell_current find own at=2.9u
meas tran standby_a find own at=4.9u
meas tran standby_b find own at=8.9u
let loads = -i(vdda)*1e9 - own*1000
meas tran loads_off find loads at=8.9u
let s1 = ramp >= 0.5*settled
let s2 = first >= 0.5*settled
let s3 = second >= 0.5*settled
let standby = 1000*max(abs(standby_a), abs(standby_b))
echo "started = $&s1"
echo "started = $&s2"
echo "started = $&s3"
echo "unit_current_ua = $&settled"
echo "bias_current_ua = $&cell_current"
echo "standby_na = $&standby"
echo "loads_standby_na = $&loads_off"
.endc
.end

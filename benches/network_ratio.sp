network_ratio
* Capacitive gain of the drawn sample-and-hold network alone, held in its amplify phase with both
* islands at a fixed level: the charge that the input moves onto xm, mostly through Cs, over the
* charge that the output moves onto it, mostly through Cf, the extracted wiring included. The
* sources are the measurement's, ideal at 1 MHz, where no switch resistance matters.

* supplies and levels
Vdda vdda 0 {vdd}
Vrefl vrefl 0 0.3

* the input drives the sampling plates, the output held still
Vina vinn_a 0 dc 0.3 ac 1
Vouta out_a 0 0.3
Vxma xm_a 0 0.3
Vxpa xp_a 0 0.3
Xa 0 vinp vinn_a vrefl out_a xm_a xp_a 0 0 vdda vdda vdda vdda runb_a sh_network

* the output drives the feedback plate, the input held still
Vinb vinn_b 0 0.3
Voutb out_b 0 dc 0.3 ac 1
Vxmb xm_b 0 0.3
Vxpb xp_b 0 0.3
Xb 0 vinp vinn_b vrefl out_b xm_b xp_b 0 0 vdda vdda vdda vdda runb_b sh_network

Vinp vinp 0 0.3

.control
set num_threads=1
ac lin 1 1meg 1meg
let input_charge = mag(i(vxma))
let output_charge = mag(i(vxmb))
let ratio = input_charge/output_charge
let cs_ff = input_charge/(2*pi*1e6)*1e15
let cf_ff = output_charge/(2*pi*1e6)*1e15
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ratio = $&ratio"
.endc
.end

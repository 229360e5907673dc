.subckt correct_logic vddd vss clk rst_n s1_1 s1_0 s2_1 s2_0 s3_1 s3_0 f2 f1 f0 code4 code3 code2 code1 code0
* The RTL draws nothing from vddd, so the logic's own power is not in a bench's supply currents.
* Bridges and d_cosim switch in 100 ps instead of their 1 ns default, so a code follows its clock edge closely.

* inputs sliced at half of 1.2 V
acorrect_in [%vd(clk vss) %vd(rst_n vss) %vd(s1_1 vss) %vd(s1_0 vss) %vd(s2_1 vss) %vd(s2_0 vss)
+ %vd(s3_1 vss) %vd(s3_0 vss) %vd(f2 vss) %vd(f1 vss) %vd(f0 vss)]
+ [clk_d rst_n_d s1_1_d s1_0_d s2_1_d s2_0_d s3_1_d s3_0_d f2_d f1_d f0_d] correct_slicer
.model correct_slicer adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* Icarus takes the inputs, then the outputs, in the module's port order, most significant bit first
acorrect [clk_d rst_n_d s1_1_d s1_0_d s2_1_d s2_0_d s3_1_d s3_0_d f2_d f1_d f0_d]
+ [code4_d code3_d code2_d code1_d code0_d] correct_rtl
.model correct_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/emmpipe_correct.vvp"] delay=100p

* code bits between 0 V and 1.2 V
acorrect_out [code4_d code3_d code2_d code1_d code0_d]
+ [%vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] correct_driver
.model correct_driver dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

.ends correct_logic

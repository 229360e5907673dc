* ota_st
.subckt ota_st vdda vss inp inn out vbp vcp vcn
* input stage
XMT tail vbp vdda vdda sg13_lv_pmos w=10u l=1u ng=10 $ 20 uA at 2 uA per um
XM1 upper_diode inp tail vdda sg13_lv_pmos w=18u l=0.13u ng=4 $ weak inversion, wide enough for the unity-gain frequency at ss_cold
XM2 upper_out inn tail vdda sg13_lv_pmos w=18u l=0.13u ng=4 $ matches xm1
XM3 mirror vcp upper_diode upper_diode sg13_lv_pmos w=6.7u l=0.2u ng=2 $ 1.5 uA per um, own well lowers vsg so vcp stays above ground
XM4 out gate_p upper_out upper_out sg13_lv_pmos w=6.7u l=0.2u ng=2 $ matches xm3
XM5 mirror vcn lower_diode vss sg13_lv_nmos w=5.3u l=0.3u ng=2 $ same density as ota_sh for the shared vcn
XM6 out gate_n lower_out vss sg13_lv_nmos w=5.3u l=0.3u ng=2 $ matches xm5
XM7 lower_diode mirror vss vss sg13_lv_nmos w=3.6u l=0.3u $ 2.8 uA per um, short for a high mirror pole
XM8 lower_out mirror vss vss sg13_lv_nmos w=3.6u l=0.3u $ matches xm7
* local nmos bias
XMB1 bias_n vbp vdda vdda sg13_lv_pmos w=0.5u l=1u $ 1 uA reference
XMB2 bias_n bias_n vss vss sg13_lv_nmos w=1u l=1u $ 1 uA per um for the booster sinks
* booster supply
XMS aux_supply vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=2 $ 4 uA capacity, works in triode, cuts booster leakage in standby
* n booster, folded
XMA1 aux_tail_n vbp vdda vdda sg13_lv_pmos w=0.5u l=1u $ 1 uA tail
XMA2 fold_diode lower_diode aux_tail_n vdda sg13_lv_pmos w=0.5u l=0.3u $ well at vdda raises the pair above the booster output
XMA3 fold_out lower_out aux_tail_n vdda sg13_lv_pmos w=0.5u l=0.3u $ matches xma2
XMA4 fold_diode bias_n vss vss sg13_lv_nmos w=0.75u l=1u $ 0.75 uA sink
XMA5 fold_out bias_n vss vss sg13_lv_nmos w=0.75u l=1u $ matches xma4
XMA6 load_n vcn fold_diode vss sg13_lv_nmos w=0.5u l=0.3u $ folding cascode at the main cascode bias
XMA7 gate_n vcn fold_out vss sg13_lv_nmos w=0.5u l=0.3u $ matches xma6
XMA8 load_n load_n aux_supply vdda sg13_lv_pmos w=0.25u l=0.5u $ load pole well above the booster crossover
XMA9 gate_n load_n aux_supply vdda sg13_lv_pmos w=0.25u l=0.5u $ matches xma8
* p booster, folded
XMC1 aux_tail_p bias_n vss vss sg13_lv_nmos w=2u l=1u $ 2 uA tail
XMC2 fold_p_diode upper_diode aux_tail_p vss sg13_lv_nmos w=1u l=0.5u $ senses the diode side drain as the reference
XMC3 fold_p_out upper_out aux_tail_p vss sg13_lv_nmos w=1u l=0.5u $ matches xmc2
XMC4 fold_p_diode vbp vdda vdda sg13_lv_pmos w=0.75u l=1u $ 1.5 uA, the pair's 1 uA and 0.5 uA for the cascode
XMC5 fold_p_out vbp vdda vdda sg13_lv_pmos w=0.75u l=1u $ matches xmc4
XMC6 load_p vcp fold_p_diode vdda sg13_lv_pmos w=0.5u l=0.3u $ folding cascode at the main cascode bias
XMC7 gate_p vcp fold_p_out vdda sg13_lv_pmos w=0.5u l=0.3u $ matches xmc6
XMC8 load_p load_p vss vss sg13_lv_nmos w=0.5u l=2u $ long load for booster gain
XMC9 gate_p load_p vss vss sg13_lv_nmos w=0.5u l=2u $ matches xmc8
XCC gate_p vss cap_cmim w=4.5u l=4.5u $ 31 fF keeps 69 degrees in the unity-gain reset loop
* An output pinned at a rail through the amplify phase after a sample beyond full scale drove gate_n to
* the supply, from where the booster's 0.75 uA brought it back at about 35 mV/ns, too late for the next
* sampling phase at ff_hot. The clamp holds gate_n within a pmos threshold of vcn and is off in operation.
XCL vss vcn gate_n gate_n sg13_lv_pmos w=0.5u l=0.13u $ own well, so its threshold does not rise with the body
.ends

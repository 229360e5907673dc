* ota_sh
.subckt ota_sh vdda vss inp inn out vbp vcp vcn
* input stage
XMT tail vbp vdda vdda sg13_lv_pmos w=90u l=1u ng=90 $ 180 uA at 2 uA per um, one micron fingers keep the density exact
XM1 upper_diode inp tail vdda sg13_lv_pmos w=150u l=0.13u ng=38 $ weak inversion for 1.7 mS at ss_cold
XM2 upper_out inn tail vdda sg13_lv_pmos w=150u l=0.13u ng=38 $ matches xm1
XM3 mirror vcp upper_diode upper_diode sg13_lv_pmos w=60u l=0.2u ng=15 $ own well lowers vsg so vcp stays above ground
XM4 out gate_p upper_out upper_out sg13_lv_pmos w=60u l=0.2u ng=15 $ matches xm3, gate driven by the p booster
XM5 mirror vcn lower_diode vss sg13_lv_nmos w=48u l=0.3u ng=12 $ 1.9 uA per um, density copied by the bias cell
XM6 out gate_n lower_out vss sg13_lv_nmos w=48u l=0.3u ng=12 $ matches xm5, gate driven by the n booster
XM7 lower_diode mirror vss vss sg13_lv_nmos w=32u l=0.3u ng=8 $ short mirror keeps its pole high, near triode for swing
XM8 lower_out mirror vss vss sg13_lv_nmos w=32u l=0.3u ng=8 $ matches xm7
* local nmos bias
XMB1 bias_n vbp vdda vdda sg13_lv_pmos w=1u l=1u $ 2 uA reference
XMB2 bias_n bias_n vss vss sg13_lv_nmos w=2u l=1u $ 1 uA per um for the booster sinks
* booster supply
XMS aux_supply vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=8 $ 16 uA capacity, works in triode, cuts booster leakage in standby
* n booster, folded
XMA1 aux_tail_n vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=4 $ 8 uA tail
XMA2 fold_diode lower_diode aux_tail_n vdda sg13_lv_pmos w=8u l=0.3u ng=2 $ weak inversion quiets the booster, well at vdda raises the pair above its output
XMA3 fold_out lower_out aux_tail_n vdda sg13_lv_pmos w=8u l=0.3u ng=2 $ matches xma2
XMA4 fold_diode bias_n vss vss sg13_lv_nmos w=5u l=1u $ 5 uA sink
XMA5 fold_out bias_n vss vss sg13_lv_nmos w=5u l=1u $ matches xma4
XMA6 load_n vcn fold_diode vss sg13_lv_nmos w=2u l=0.3u $ folding cascode at the main cascode bias
XMA7 gate_n vcn fold_out vss sg13_lv_nmos w=2u l=0.3u $ matches xma6
XMA8 load_n load_n aux_supply vdda sg13_lv_pmos w=1u l=1u $ long load for booster gain, its pole still above the booster crossover
XMA9 gate_n load_n aux_supply vdda sg13_lv_pmos w=1u l=1u $ matches xma8
* p booster with a source follower
XMC1 aux_tail_p bias_n vss vss sg13_lv_nmos w=4u l=1u $ 4 uA tail
XMC2 pair_diode upper_diode aux_tail_p vss sg13_lv_nmos w=2u l=0.5u $ senses the diode side drain as the reference
XMC3 pair_out upper_out aux_tail_p vss sg13_lv_nmos w=2u l=0.5u $ matches xmc2
XMC4 pair_diode pair_diode aux_supply vdda sg13_lv_pmos w=1u l=1u $ long load for booster gain
XMC5 pair_out pair_diode aux_supply vdda sg13_lv_pmos w=1u l=1u $ matches xmc4
XMC6 aux_supply pair_out gate_p vss sg13_lv_nmos w=2u l=0.2u $ shifts the booster output down to the cascode gate
XMC7 gate_p bias_n vss vss sg13_lv_nmos w=4u l=1u $ 4 uA follower sink
XCC pair_out vss cap_cmim w=7u l=7u $ sets the booster crossover near 100 MHz, below the follower pole
.ends

* ota_sh
.subckt ota_sh vdda vss inp inn out vbp vcp vcn runb
* input stage
XMT tail vbp vdda vdda sg13_lv_pmos w=90u l=1u ng=90 $ 180 uA at 2 uA per um, one micron fingers keep the density exact
XM1 upper_diode inp tail vdda sg13_lv_pmos w=180u l=0.16u ng=36 $ weak inversion for gm at ss_cold, a little above minimum length for output resistance and less flicker
XM2 upper_out inn tail vdda sg13_lv_pmos w=180u l=0.16u ng=36 $ matches xm1
XM3 mirror vcp upper_diode upper_diode sg13_lv_pmos w=90u l=0.2u ng=18 $ wide for a low saturation voltage at the top of the window, own well lowers vsg so vcp stays above ground
XM4 out gate_p upper_out upper_out sg13_lv_pmos w=90u l=0.2u ng=18 $ matches xm3, gate driven by the p booster
XM5 mirror vcn lower_diode vss sg13_lv_nmos w=48u l=0.3u ng=12 $ 1.9 uA per um, density copied by the bias cell
XM6 out gate_n lower_out vss sg13_lv_nmos w=48u l=0.3u ng=12 $ matches xm5, gate driven by the n booster
XM7 lower_diode mirror vss vss sg13_lv_nmos w=32u l=0.4u ng=8 $ long enough for output resistance and less noise, short enough to keep its pole high
XM8 lower_out mirror vss vss sg13_lv_nmos w=32u l=0.4u ng=8 $ matches xm7
* local nmos bias
XMB1 bias_n vbp vdda vdda sg13_lv_pmos w=1u l=1u $ 2 uA reference
XMB2 bias_n bias_n vss vss sg13_lv_nmos w=2u l=1u $ 1 uA per um for the booster sinks
* booster supply
XMS aux_supply vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=8 $ 16 uA capacity, works in triode, cuts booster leakage in standby
* n booster, folded
XMA1 aux_tail_n vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=4 $ 8 uA tail
XMA2 fold_diode lower_diode aux_tail_n vdda sg13_lv_pmos w=12u l=0.3u ng=3 $ weak inversion quiets the booster, well at vdda raises the pair above its output
XMA3 fold_out lower_out aux_tail_n vdda sg13_lv_pmos w=12u l=0.3u ng=3 $ matches xma2
XMA4 fold_diode bias_n vss vss sg13_lv_nmos w=5u l=1u $ 5 uA sink
XMA5 fold_out bias_n vss vss sg13_lv_nmos w=5u l=1u $ matches xma4
XMA6 load_n vcn fold_diode vss sg13_lv_nmos w=2u l=0.3u $ folding cascode at the main cascode bias
XMA7 gate_n vcn fold_out vss sg13_lv_nmos w=2u l=0.3u $ matches xma6
XMA8 load_n load_n aux_supply vdda sg13_lv_pmos w=1u l=1u $ long load for booster gain, its pole still above the booster crossover
XMA9 gate_n load_n aux_supply vdda sg13_lv_pmos w=1u l=1u $ matches xma8
* p booster, folded
XMC1 aux_tail_p bias_n vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 8 uA tail
XMC2 fold_p_diode upper_diode aux_tail_p vss sg13_lv_nmos w=4u l=0.5u $ senses the diode side drain as the reference
XMC3 fold_p_out upper_out aux_tail_p vss sg13_lv_nmos w=4u l=0.5u $ matches xmc2
XMC4 fold_p_diode vbp vdda vdda sg13_lv_pmos w=3u l=1u ng=3 $ 6 uA, the pair's 4 uA and 2 uA for the cascode
XMC5 fold_p_out vbp vdda vdda sg13_lv_pmos w=3u l=1u ng=3 $ matches xmc4
XMC6 load_p vcp fold_p_diode vdda sg13_lv_pmos w=2u l=0.3u $ folding cascode at the main cascode bias, well at vdda lifts the fold nodes
XMC7 gate_p vcp fold_p_out vdda sg13_lv_pmos w=2u l=0.3u $ matches xmc6
XMC8 load_p load_p vss vss sg13_lv_nmos w=2u l=2u $ long load for booster gain, works at the 0.13 to 0.2 V of the cascode gate
XMC9 gate_p load_p vss vss sg13_lv_nmos w=2u l=2u $ matches xmc8
XCC gate_p vss cap_cmim w=6u l=6u $ 55 fF damps the booster, which peaked near 150 MHz and cut the unity-gain frequency
* While the S/H is held (standby and the restore window) the booster outputs are reset.
* An output pinned at a rail for a phase drives them to their rails, from where gate_n came back at about
* 30 mV/ns and left the amplifier off balance when p1e opened after a sample 0.3 V below zero. gate_n goes
* to a local diode rather than vcn, since its charge moved the shared vcn by up to 0.2 V.
XMB3 replica_n vbp vdda vdda sg13_lv_pmos w=1u l=1u $ 2 uA
XMB4 replica_n replica_n vss vss sg13_lv_nmos w=1.07u l=0.3u $ cascode density, sits a resistor drop below vcn
XRN gate_n runb replica_n vss sg13_lv_nmos w=2u l=0.13u $ off in operation, where gate_n sits about 0.1 V above replica_n
XRP gate_p runb vcp vss sg13_lv_nmos w=1u l=0.13u $ vcp's 1 pF takes gate_p's charge, a local replica was dragged to ground
.ends

# Little gain at the top of the residue window at ff_hot

At ff_hot the open-loop gain falls to 47 dB for both OTAs with the output at 0.47 V, while it is 61 to 64 dB at 0.22 V to 0.3 V. The input pair source sits at about 0.72 V at ff_hot, where the constant-gm bias gives 1.4 times the tt current, so the input device and the PMOS cascode share only about 0.25 V above a 0.47 V output. The vcp divider already lowers vcp to 0.17 V at ff_hot to keep the input pair near saturation. This is not fixed yet; a smaller current rise at the hot corner or a narrower window would help.

The fix was headroom from the p booster and the cascode bias, not less current. vcp now comes from 4 uA into an rppd resistor, so it runs from 0.12 V at ss_cold to 0.196 V at ff_hot, and the p booster is a folded stage with a gain of 61 to 72 at ff_hot. The open-loop copies of sh_loop and stage_loop then gave 65.6 dB for ota_sh and 59.0 dB for ota_st with the output at 0.47 V at ff_hot. The trials on the way are in the notes "Moving headroom between the input pair and the cascode left 56 dB at the top" and "The p booster with a source follower had a gain of only 9 to 13".

# Moving headroom between the input pair and the cascode left 56 dB at the top

At ff_hot with the output held at 0.47 V, the first ota_sh had its tail node at 0.70 V, so the input device and the PMOS cascode shared 0.23 V, and the open-loop copy of sh_loop gave 47.2 dB. The p booster holds the output-side drain at the level of the diode-side drain, which vcp sets, so a narrower pair only moved the pair's source. With a 75 um pair the tail rose to 0.733 V, all of it went to the input device, and the gain at 0.47 V was 47.6 dB while the unity-gain frequency at ss_cold fell to 242 MHz. Forcing vcp between 0.17 V and 0.25 V at ff_hot, with pairs of 50 to 150 um, gave at most 56 dB, and each step up in vcp pushed the pair toward triode and cost unity-gain frequency at ss_cold. A divider with a resistor added under its diode (vcp 0.19 V at ff_hot, 0.24 V at ss_cold) gave 49.7 dB at the top, 60.6 dB at 0.22 V and 11.7 nV per root hertz of noise at tt and 85 C. What the top needed was a p booster with real gain; the old one reached only 9 to 12, as the note "The p booster with a source follower had a gain of only 9 to 13" records.

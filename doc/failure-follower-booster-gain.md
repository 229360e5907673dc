# The p booster with a source follower had a gain of only 9 to 13

The gain-boosting loop of the PMOS cascode in ota_sh, measured as the cascode gate voltage over the difference of the two pair drains, was 9.2 to 10 at ff_hot and 13 at ss_cold, so the boosted cascode gave only 0.22 MOhm at the top of the window at ff_hot. Its NMOS pair (2/0.5 um) reached a gm over gds of only 14 with the 0.19 V of drain voltage that the follower's level shift leaves it. Longer pairs (2/2, 4/1 and 8/4 um) and a follower with a larger level shift (0.5/1 um) raised the gain to at most 19 and cost unity-gain frequency at ss_cold, down to 214 MHz for the 8/4 um pair. A folded booster now drives the cascode gate directly. Its NMOS pair sits with 0.4 V across it, the PMOS folding cascodes take vcp as their gate, and long NMOS loads work at the 0.13 to 0.2 V of the cascode gate. Its gain is 61 to 72 at ff_hot, the boosted cascode gives 2.0 MOhm at the top of the window there, and the open-loop copies of sh_loop give 65.6 dB at 0.47 V.

# The noise estimate held the S/H away from its operating point

sh_noise freezes each phase of the extracted core for .noise. The islands and Ch's plate have no DC path in a frozen phase, and the estimate gave them one through 1 GOhm resistors, from the far side of the xm switch to the output in p1, and from the output to xm and from xp to vrefl in p2. The gate current of ota_sh's input pair flows through these resistors and moved the operating point far from the channel's. With the levels printed, the estimate of commit 5f45488 put the S/H output in p1 at 0.217 V at tt, 0.275 V at ss_cold and 0.090 V at ff_hot, where xm sat 11.6 mV from xp and the amplifier was out of its operating region, and the islands in p2 at 0.367, 0.323 and 0.476 V. In the channel the p1 output is vrefl + 5 old - new, from 0.27 V to 0.46 V for in-range samples, and the islands stay at vrefl. That estimate gave 270.8, 267.1 and 244.6 uV at tt, ss_cold and ff_hot.

## Cause

The estimate now holds the output and both islands through noiseless inductors of 1e9 H, which carry the gate current at DC and are open across the sweep, and runs p1 with the output at vrefl and at 0.16 V above it, the top of its range for in-range samples. It fails when the output or an island sits more than 3 mV from the level it was given. On the core of commit 57ef9b3, before any change to the circuit, it gave 290.0, 272.6 and 312.5 uV (`signoff sim` of sh_noise at that commit), so the row was missed at ff_hot. There the p1 charge on the islands gave 282.8 uV of it. The split below takes each device's density from the same p1 deck with the output at vrefl, on the core of that commit and on the core with the fix of this note (commit 08b7868).

| Source | Before the fix (uV) | With the fix (uV) |
|---|---|---|
| xsxp, the dark island's switch | 131.0 | 138.1 |
| p booster | 120.7 | 97.6 |
| input pair | 119.9 | 87.8 |
| NMOS mirror | 96.7 | 64.6 |
| xsxm, the xm island's switch | 76.0 | 84.3 |
| n booster | 69.4 | 49.6 |
| cascodes | 66.0 | 41.4 |
| dark bottom-plate switches | 63.0 | 56.8 |
| the amplifier's local bias | 54.3 | 43.6 |
| signal bottom-plate switches | 41.9 | 34.7 |
| load switch | | 27.8 |
| p1 charge, root sum of squares of all | 282.8 | 243.5 |

About 64% of the power came from the amplifier, whose noise the p1 holding loop freezes on the islands with a power that falls as the capacitance on the output in p1 rises. The rest is the kT/C of the two islands through their switches.

## Trials

Each trial changed one thing in the frozen decks of the same extraction at ff_hot, run through the estimate's own code. The load trials added elements to the p1 deck alone.

| Change | Estimate at ff_hot (uV) |
|---|---|
| none | 312.5 |
| a fifth Ch unit | 319.8 |
| three Ch units | 302.1 |
| 400 fF and 1 pF from Ch's plate to vrefl | 307.6 and 301.7 |
| 450 fF more on the dark island | 287.1 |
| twice the p booster's damping capacitor | 304.0 |
| 500 fF and 1 pF from the output to ground in p1 | 295.0 and 282.9 |
| 1, 1.5 and 2 pF from the output to a plate that a 2/0.13 um switch ties to vrefl in p1 | 275.5, 266.6 and 261.9 |
| ten cap_cmim units on such a plate, with 15 fF of wiring on it | 277.5 |

A larger Ch raises the holding loop's feedback more than its load, and capacitance on Ch's plate adds the xm switch's own noise. More capacitance on the dark island lowers its kT/C, but its switch would have to grow with it to keep the two injections equal, and it helps less than the load.

## Fix

Ten cap_cmim units (1 pF at tt) join the S/H output to a plate, bl, that a 2/0.13 um switch ties to vrefl in p1. In p2 the plate floats, so the load adds only the plate's wiring there, and the p2 transfer that sets the gain sees about 20 fF more in the extraction. The units sit in two rows of five above the network's vdda rail, with the switch beside them on a vss strip of its own. In sh_loop the p1 loop's crossover falls from 125.3, 118.2 and 119.4 MHz to 65.4, 60.3 and 68.7 MHz at tt, ss_cold and ff_hot, and its phase margin at ss_cold rises from 66.7 to 80.1 degrees (clean-clone runs at commits 089782c and e9ec7f7). After a sample 0.3 V below zero the floating plate falls to -0.34 V in p2 in the over-range bench without mismatch at tt, where the load switch and its junction conduct a little. The restore that follows empties the load and ties the plate again.

With the load alone, the sample after a restore sat 0.49 mV below an unrestored one at the S/H output in sh_gain at tt (commit 098c829), since the plate held the level of the p1 before the window and pulled the output towards it when the loop had least time to settle. The gain bench's 31 mV sample set the upper flag at tt, so every other sample there followed a restore, and its gain rose from 3.971 to 4.009 at tt. The bench now holds the flags' references beyond the range. A switch like xshort, xshortl, now empties the load with Ch in the restore window. The sample after a restore then sits 0.12 mV below an unrestored one at tt (commit 08b7868), where the core without the load (commit 5f45488) put it 0.62 mV above, and the restore loop's gain stays below 1 at every frequency at every corner.

The load still slows the p1 loop in the 16 ns that follow a restore window. `make overrange` at commit 2fc7dcc gives shifts of up to 0.512 mV after a sample 0.3 V beyond the dark level over five mismatch draws at tt, where commit 5a66e38 gave 0.163 mV, against the 1 mV that its configuration allows. Without mismatch at tt, the shift after +0.3 V is -0.37 mV with the load and -0.13 mV without it. Six units in place of ten gave -0.27 mV, a load switch of 0.5 um -0.30 mV and the load without its short -0.52 mV, each from that bench's deck with the extraction changed to match.

The datasheet's memory of a full-scale previous sample, which comes from the step term that the model fits to the block runs, rose from 0.179 to 0.317 LSB at tt in the mean of 10 draws between the clean-clone runs at commits 089782c and e9ec7f7. With alternate samples of 1 mV and 25 mV, none of which is restored, the gain bench gave 3.967 to 3.970 at tt with the load and 3.963 to 3.964 without it, and 3.932 to 3.937 and 3.932 to 3.935 at ss_cold (`signoff sim` runs of that deck at commits e9ec7f7 and 5f45488), so the S/H carries no more of an unrestored previous sample than before. Part of the rise came from the block runs themselves, whose restore latches flagged levels near either end in most draws, while the fit took the conversion after each as following the previous sample's step. With those conversions left out, the mean at tt is 0.227 LSB in the clean-clone run at commit f80eff8, as the design note "Samples beyond full scale read wrong codes and corrupt the next one" describes. The rest of the rise from 0.179 LSB was not traced, and the run at commit 089782c recorded no flag.

## Result

On the core with both switches, sh_noise gave 255.1, 237.1 and 276.8 uV at tt, ss_cold and ff_hot (`signoff sim` at commit 08b7868). The island switches and the bottom-plate switches alone give 175 uV of the p1 charge at ff_hot, and with the p2 term of 126.1 uV they come to 216 uV, so the 200 uV stretch row stays out of reach without larger islands.

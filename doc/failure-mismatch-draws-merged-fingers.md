# New mismatch draws after the core's fingers were merged

The channel's benches simulate the drawn sample-and-hold core. Magic writes each finger of a drawn transistor as a device of its own, so the core's extraction held 297 transistors where its schematic holds 45, and a linearity draw took about 30% longer for them. layout/merge_parallel.py (`make extracted`) merges the fingers that share model, sizes, gate, bulk and their other two nodes in either order into one device with m set to their number. Each node keeps the junction area and perimeter of its fingers, every wiring capacitance stays as extracted, and the sign-off's LVS matches the merged netlist to the schematic. The core then holds 46 transistors. The same script merges the amplifier's own extraction for the loop bench.

At a corner without mismatch the merged netlist is the same circuit. On the first 1.5 us of the staircase at tt the input of each conversion agreed within 10 nV and every code was the same, and in the clean-clone run at commit 3713379 the staircase's 91 codes at every corner are those of commit 0e8489a, with each conversion's input within 0.21 uV. The sample-and-hold's gain, noise and loop figures, the wake, standby and power are those of the run at commit ffaccfa to the digits of the results table. model_agreement moved from 0.1238 to 0.1248 LSB, through the trip circuit below.

Under mismatch the figures moved, because the draws are new. The kit draws one threshold and one mobility spread for each device, scaled by one over the square root of m·w·l, so a merged device has the spread of its fingers' mean, as a multi-finger device of a schematic has. Fewer devices take fewer numbers from the seed's sequence, so every device after the core gets a new draw. The kit's width and length spread is not scaled with m, as for a schematic's multi-finger device. The comparator offsets show the same spread as before.

| Figure | Before, commit ffaccfa | After, commit 3713379 |
|---|---|---|
| sh_offset, mean minus and plus 3 sigma over 30 samples at tt (mV) | 0.239 to 0.383 | 0.229 to 0.406 |
| comparator trip offset over the nine servo comparators, tt (mV) | 4.2 sigma | 4.0 rms |
| comparator trip offset over the nine servo comparators, ff_hot (mV) | 7.2 sigma | 7.4 rms |
| dnl, worst of 10 draws at tt, ss_cold and ff_hot (LSB) | 0.633, 0.443, 0.985 | 0.440, 0.364, 0.987 |
| inl, worst of 10 draws at tt, ss_cold and ff_hot (LSB) | 0.651, 0.482, 1.009 | 0.440, 0.364, 0.992 |

The sigmas before are those of the trial runs in the design note "Comparator offsets under mismatch far above the plan's budget". The rms figures after are those of the 90 trips that the sign-off's ten draws printed at each corner, whose mean lies within 0.4 mV of zero. The worst draws at tt and ss_cold now lie within 0.5 LSB in these ten draws, but the comparator offsets that the design note names as the cause come from the same spread, and ff_hot still misses by about 0.49 LSB.

The servo comparators of the linearity bench became a second circuit of the same ngspice run, after the pipeline's, so that they no longer take a step at every one of the pipeline's. That circuit's header sets no seed, so its draws follow the pipeline's in the same sequence, as they did while both stood in one circuit. On tt draw 1 and ff_hot draw 8 of the merged netlist, the one-circuit deck of commit 0e8489a and the two circuits of commit bb6da11 gave trips within 0.32 mV of each other, a little more than the servo's last step of 0.16 mV, and stage offsets within 0.04 mV. dnl moved from 0.182 to 0.199 LSB and from 0.636 to 0.626 LSB, inl from 0.171 to 0.186 LSB and from 0.599 to 0.589 LSB. The trip circuit carries 25 fF on each comparator clock for the pipeline's comparators that it no longer holds, and runs at reltol 1e-4, since at 3e-4 it stopped with too small a time step at a latch in 2 of 30 draws.

# Samples beyond full scale read wrong codes and corrupt the next one

The channel takes the column's swing as differences of -0.3 V to +0.3 V about a dark level of 0.3 V. A sample more than 4 LSB beyond full scale, below -4 mV or above 36 mV, must read its end code, 0 or 31, and the in-range sample after it must read within 1 LSB of its ideal code. The non-resetting S/H carries five times the previous sample into p1, where its output is vrefl + 5 old - new, so after such a sample the output leaves ota_sh's range in p1 or p2. The staircase at every corner now ends with samples of -0.3 V to +0.3 V, each after an in-range sample near one end of the range and followed by in-range samples near both ends and the middle.

## Causes found by simulation

A sample about 100 mV below zero read 31. In the p1 that samples it, the output must rise by five times the old sample plus 100 mV, and ota_sh pinned it near 0.75 V. The p2 transfer then starts there, where the NMOS feedback switch xsfo has about 0.4 V of gate drive and is all but off at ss_cold, so Cf was not in the loop and the output crept down on the amplifier's small-signal current alone, ending p2 above the top of the window.

The sample after one of 120 or 200 mV read 31 where 16.5 mV was right. In the next p1 the output must reach about 0.3 + 5 x 0.2 V, above the supply, so it sat at ota_sh's top rail for the whole phase. xm was not at virtual ground when p1e opened, and that error stayed on Cf and Ch for the next transfer. The same happens, smaller, after the 64 mV sample of the earlier bench, whose p1 output of about 0.62 V ota_sh cannot reach at ff_hot. With the output pinned, the gain boosters of ota_sh also drive their outputs to a rail, from where gate_n came back at about 30 mV/ns, so the amplifier was still off balance at the end of the following p1 even where the output itself had returned.

A sample 40 mV below zero and the samples after it were traced at ff_hot on the circuits of commit 8edc7fa, before any fix, on the schematic and on the extracted core, after samples of 30.5 mV and of 2.5 mV. The -40 mV sample read 0 in each of these runs, so the design review's reading of 16 for it was not reproduced. Its p2 output stopped at ota_sh's bottom rail, 0.16 V where 0.14 V is right, with xm 2.3 mV from xp. The next p1 must bring the output to about 0.08 V, below that rail, so xm was 6.2 mV from xp when p1e opened, and the 16.5 mV sample that followed gave 0.274 V at the S/H output where 0.366 V is right, and read 0. This is the case above in the other direction. After -100 mV, xm was 32 mV from xp at the end of the next p1, and the two samples after it read 0.

Once the S/H was restored, the sample after -0.2 V still read 5 LSB high at ff_hot. Measured inside the channel, the S/H output was right and stage 1's residue was 0.2883 V at the end of its amplify phase where 0.300 V was right. In the phase before, stage 1's residue sat pinned near 15 mV, and ota_st's n booster drove gate_n to 1.26 V, from where its 0.75 uA brought it back at about 35 mV/ns, 1.21 V to 0.80 V by the end of the next phase, too slowly. The follower read 16.5 mV as 21. Stages 2 and 3 see the same, divided by the stage gain.

## Fixes

- A PMOS, xsfop, closes the feedback path beside xsfo on p2b, with its twin xsfdop on the dark side, so that the p2 loop closes from any output level. It is off in the residue window.
- The restore cell flags a sample beyond the guard band with two flag comparators on the S/H output, which decide at the end of p2 with stage 1 and trip about half the guard band beyond vrefh and vrefl, as the design note "In-range samples near either end were restored" describes. Each loads the output with about 18 fF, which sh_gain, sh_loop and the noise deck count. After a flagged sample, a window of about 7 ns from the rise of p1, set by an rppd resistor and a 100 fF capacitor, puts the S/H in its wake state: the ties hold xm and xp at vrefl, xshort empties Ch, and ota_sh's boosters are reset, gate_n to a local diode replica and gate_p to vcp. When the window closes, the normal p1 loop stores the amplifier's offset on Cf again, so the next sample starts with no memory of the one beyond full scale. The island switch stays closed in the window, so the short, the island switch and the ties close a resistive loop round ota_sh that brings its output near vrefl whatever Ch held. The ties are about 1 kOhm at ss_cold, which keeps that loop's feedback near 0.2, where the design review's hand estimate for ota_sh in unity gain on the whole island through the two switches gave about 46 degrees. sh_loop judges it as its restore case at every corner.
- A clamp PMOS, XCL, holds ota_st's gate_n within a threshold of vcn. It is off in operation, and moved the stage loop's phase margins by no more than 0.3 degrees.

Fifteen ways of resetting ota_sh's boosters were simulated with the S/H alone. Resetting gate_n to vcn itself pumped the shared bias up by 0.2 V, and no reset left 16.7 mV of error at tt. A faster slew of the boosters, transmission gates, an exact replica of vcn through rppd, gate_p to ground, no reset of gate_p, a local replica for gate_p, shorts across the boosters' inputs and cuts of their tails each left 0.55 mV to 4.3 mV where the run finished, or moved vcn. The local diode for gate_n with gate_p to vcp moved the S/H's figure after a sample beyond full scale by -0.17 to 0.13 mV at tt, -0.22 to -0.09 mV at ss_cold and -0.30 to 0.23 mV at ff_hot, input-referred.

The reset of gate_p pulls vcp by 45 to 60 mV at ff_hot, which recovers in about 50 ns, before the next transfer.

## Result

In the clean-clone run at commit 089782c, every sample beyond the guard band read its end code at tt, ss_cold and ff_hot, and the sample after each read within 1 LSB, so overrange_code and overrange_recovery hold at every corner. The S/H gain at ss_cold fell from 3.937 to 3.931 at its lowest, with the flag latches, the feedback PMOS and the redrawn core, 0.011 above its limit, and the noise estimate is 270.8 uV at tt. sh_loop's restore case keeps a gain below 1 at every frequency at tt and ff_hot, so it has no crossover there, and has 131.4 degrees of phase margin at ss_cold. `make overrange` records the shift after a sample beyond full scale over five mismatch draws at tt, at most 0.163 mV at commit 5a66e38.

With the restore's short closed in standby, the S/H output is joined to vrefl while the amplifier's bias decays, and the standby figure at tt rose from 0.044 uA to 0.315 uA, still falling at the end of the bench, most of it drawn from vrefl.

A window gated by the flag, so that its capacitor charges only after a flagged sample, left sh_loop without an operating point at tt in the clean-clone run at commit 7cc6a77, and the window is charged from p1 in every cycle again.

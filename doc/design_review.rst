Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan and the specification followed. The first channel on transistors was then reviewed with its benches, and the changed plan once more (cases R11 to R26), and the landed project twice more (R27 to R45), whose cases of work not landed yet are left out. R46 and R47 were found after those reviews. The table keeps each fault found, its severity, the fix now in the design and the bench or run that covers it. Bench names are those of the sign-off configuration, and a run at every corner means tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With a holding capacitor equal to Cf the output in p1 swings to vrefl minus 128 mV on a full-scale step, below the cascode mirror floor at ss_cold.
     - Ch is four units and returns to vrefl in p2, so the output in p1 is vrefl plus five times the previous sample less the new one.
     - sh_gain at ss_cold prints out_p1_min_v and out_p1_max_v.
   * - R2
     - high
     - The finite-gain error follows the p2 step, and the constant-gm bias gives the lowest OTA gain at the hot corner.
     - The gain budget uses the fivefold step and asks for 62 dB at the hot corner. The gain bench feeds alternate full-scale samples.
     - sh_gain at every corner.
   * - R3
     - medium
     - The switch and the 2 kOhm, 1 pF column add a slow mode, so the S/H settles to 0.4% instead of 0.1%.
     - ota_sh is sized for its real 630 fF load with the switch and column poles in the budget.
     - sh_gain and staircase drive the input through the column model, and sh_gain judges the settling.
   * - R4
     - high
     - After a long standby xm leaks to an arbitrary level and the OTA clamps at wake, so codes settle only after 1.1 to 1.3 us.
     - xm and xp are tied to vrefl while run is low. run rises at the first p1e after the synchronised enable.
     - wake starts with both summing nodes discharged to ground.
   * - R5
     - medium
     - The two summing-node switches see different far-side capacitances, so their injected charges split differently and give up to 2.4 mV of offset.
     - Both are short devices of the same size at vrefl, driven by the sharp p1e edge, with the systematic offset budgeted at 0.5 mV. They are 1/0.13 um, because at 0.5 um their pole with Ch left the p1 loop under 60 degrees at ss_cold.
     - sh_offset prints the mean and sigma over 30 mismatch samples.
   * - R6
     - medium
     - A common mode made from a PMOS replica rises to 0.7 V at ff_hot, where summing-node switches lose overdrive and long switches leak about 10 nA.
     - Every OTA input common mode is vrefl, and summing-node switches are short devices.
     - ``make switches`` prints each switch's on-resistance at ss_cold and leakage at ff_hot, listed in the README.
   * - R7
     - medium
     - The p1 holding loop samples OTA noise with a referral factor of 1.56, so the noise is 245 to 290 uV, not 195 uV.
     - The budget counts the p1 term this way. If the 300 uV row misses, the p1 loop gets more load.
     - sh_noise prints its p1 charge, p2, flicker and leakage terms at every corner (see R17).
   * - R8
     - high
     - At about 10 s of CPU per conversion the runs of CI need 215 to 260 core-minutes, and the agreement staircase alone fills the default time limit.
     - The first landed staircase is timed and CI is budgeted from it. The 25 MS/s staircase uses 1 mV steps. The agreement staircase runs in two segments side by side. Each of the 30 linearity draws drives the pipeline from sources with the clock generator's edges, which saves the clock generator and the wake.
     - ``make cputime`` times one staircase at tt, and .ci/run prints its own time.
   * - R9
     - low
     - A signed sum of supply currents cancels a current from vrefh to vrefl through the ladder.
     - The standby figure sums the magnitudes of the currents into vdda, vrefh and vrefl.
     - standby prints istandby_ua from a transient.
   * - R10
     - low
     - The stage OTA's feedback factor ignores the input pair's capacitance, so 52 dB gives 0.76% of gain error.
     - ota_st is budgeted at 56 dB with a feedback factor of 0.33.
     - stage_loop at every corner.
   * - S1
     - medium
     - The noise estimate leaves out the kT/C of the xp island, which is frozen when p1e falls while xm has followed it only within the p1 loop's bandwidth, so it does not cancel.
     - The p1 term is taken from the charge difference of the two islands, q_xm less q_xp scaled by their capacitance ratio, so the part of the xp sample that xm did not follow is counted and the part it followed cancels.
     - sh_noise prints ratio_xm_xp and the p1 charge term.
   * - R11
     - high
     - The MDAC reset switch opens on a single-ended summing node, so every residue of stage 1 sat 8.5 mV high at tt and the codes 2 above the ideal.
     - Each stage is pseudo-differential. ota_st's other input sits on a dark node of four units, reset to vrefl by a switch identical to the reset switch on the same phase, so the two charges cancel as common mode.
     - stage_residue prints each stage's residue gain, reference step and offset at every corner, and staircase and wake judge the codes.
   * - R12
     - high
     - sh_loop and stage_loop were hand copies with other switch sizes and loads, which overstated the phase margins.
     - sh_core and mdac are levels that place an OTA and its network, sh_network and mdac_network. The loop benches instance those cells, break each loop at the amplifier output, give each copy its own bias cell and ladder, and load it with the next stage and its comparators as instances.
     - sh_loop and stage_loop at every corner.
   * - R13
     - medium
     - The comparator clocks crossed mid-rail before the early phases fell, so the latch kick reached capacitors still being sampled.
     - Each comparator clock is made from its driven early phase by a NOR2 and a buf_8.
     - clkgen_check prints early_to_latch_1_ps and early_to_latch_2_ps at every corner.
   * - R14
     - medium
     - clkgen_check stopped at its operating point at ss_cold and compared edges of different cycles.
     - The bench ramps its supply and takes every edge pair from one settled cycle.
     - clkgen_check at every corner.
   * - R15
     - medium
     - The summing-node ties released before the first p1, so the first p2 transferred bottom plates that had floated, and the wake bench tested no standby.
     - The clock generator rests in p1 while en is low, so every bottom plate of the S/H sits on its input or on vrefl while the ties hold xm and xp. The ties release just after the first p1e fall of the running phases.
     - wake presets every floating node to a rail before the enable rises and prints settled, at every corner.
   * - R16
     - medium
     - ota_sh and ota_st fell to about 47 dB with the output at 0.47 V at ff_hot, and the S/H gain to 3.875.
     - vcp comes from 4 uA into an rppd resistor, so the input pair gets the headroom when cold and the output cascode when hot. Both p boosters are folded stages with a gain of 61 to 72 at ff_hot, the input pair of ota_sh is 180/0.16 um, and the supply currents stay at 204 uA for ota_sh and 25.5 uA for ota_st at tt.
     - sh_loop and stage_loop print gain_at_0v47_db at every corner, and sh_gain judges the S/H gain.
   * - R17
     - medium
     - The noise estimate took the p1 term from the voltage on xm, counted switch noise twice and integrated flicker without the double sampling, about twice the physical value.
     - sh_noise takes the p1 term from the charge through the two summing-node switches, the p2 term from the output with both islands frozen, and flicker weighted by 4 sin²(πfT) with T = 25 ns, each source once. The boosters of ota_sh and their bias were made quieter and the NMOS mirror given about 30 mV more drain voltage, which cut the amplifier's input-referred density between 1 and 20 MHz by 28% at tt and 85 C.
     - sh_noise at every corner, with known-answer tests of the charge probe, the cancellation, the flicker weighting and the referral.
   * - R18
     - medium
     - The MDAC's Cf was one square against two Cs squares of equal area, so edge bias moved the stage gain.
     - Cf is two units identical to the Cs halves, on one bottom plate.
     - stage_residue prints the residue gain of each stage.
   * - R19
     - low
     - The comparator's input pair and latch inputs were single fingers of 16 um and 8 um.
     - The input pair has fingers of 4 um and the latch inputs of 4 um.
     - comparator_check at every corner.
   * - R20
     - low
     - The staircase took 1596 s of processor time at tt and CI took 41 minutes.
     - Whole-channel benches run with xtrtol=7, reltol=1e-3 and a 0.5 ns step, and sh_gain and stage_residue with reltol=3e-4 and 0.5 ns. The board ramps its supplies over 20 ns, since reltol=1e-3 stopped in a 5 ns ramp at ff_hot.
     - ``make cputime`` and the comparison of codes in the README, and .ci/run prints its own time.
   * - R21
     - high
     - Cutting the S/H OTA's current at the hot corner lowers its gain at the top of the window instead of restoring it.
     - The fix of R16 gives headroom and keeps the current.
     - As R16.
   * - R22
     - medium
     - With only leaf cells listed, the joint of sh_core is never drawn into a checked, extracted cell, and listing sh_core leaves the loop benches nothing to break.
     - sh_core is the drawn cell that places ota_sh and sh_network, listed with its layout, so every bench that holds it simulates its flat extraction, joint included. The loop bench uses the two cells' own extractions with the joint's extracted wiring added, which measure.joint takes from the extracted core and tests/test_joint.py holds to it.
     - sh_loop, and signoff/sh_core.toml, which runs DRC, LVS and extraction on the three drawn cells and judges the network's capacitor ratio.
   * - R23
     - medium
     - At ss_cold a decision near threshold reached the reference switches after the amplify phase had begun.
     - The latch tail was doubled and the set-reset pull-downs widened, which cut the delay at 10 uV at ss_cold from 1.49 ns to 1.25 ns. The lateness that remains is shown harmless in the stage's own residue.
     - stage_residue steps stage 1's input across its upper threshold in 0.1 mV steps and prints late_decision_ns with the residue error of that sample, late_error_mv.
   * - R24
     - low
     - The noise budget's terms added to 251 uV, over its own 250 uV.
     - The p1 white term is 210 uV and the total 246 uV.
     - The plan's budget table.
   * - R25
     - medium
     - The ties released xm before the bias cell had settled, the case of R4.
     - A two-flop synchroniser and a count of eight cycles hold the phases at rest, so they start about 479 ns after en rises.
     - clkgen_check prints phases_after_enable_ns and run_after_enable_ns, and wake judges the first valid code.
   * - R26
     - medium
     - After a sample beyond full scale the S/H output in p1 left the OTA's range, and the next sample read up to 4 LSB low.
     - A restore flags a sample beyond full scale with two flags on the S/H output and puts the S/H in its wake state for about 7 ns from the rise of the next p1, after which the p1 loop stores the amplifier's offset again, as the design note "Samples beyond full scale read wrong codes and corrupt the next one" describes.
     - The staircase at every corner ends with samples of -0.3 V to +0.3 V between in-range ones and prints after_overrange_error_lsb, judged by the project's own row overrange_recovery. In the clean-clone run at commit 089782c it was 1 LSB at tt, ss_cold and ff_hot.
   * - R27
     - high
     - The comparators' offsets were 4.2 mV rms at tt and 7.2 mV at ff_hot, nearly all from the latch, which the gain-4 preamplifier hardly divided and whose kick cut off the preamplifier's cascodes as it decided, so the model's DNL and INL missed 0.5 LSB at ff_hot.
     - A second resistor-loaded stage between the preamplifier and the latch takes the kick and divides the latch's offset by a gain of about 12 at tt and 7 at ff_hot in all, as the design note "Comparator offsets under mismatch far above the plan's budget" records with the offset of each device group.
     - Each servo comparator's trip has a row of the project's own over the linearity bench's 10 draws at every corner, and dnl and inl are judged over the same draws. In the clean-clone run at commit 709a8be the worst mean plus or minus 3 sigma was 5.04 mV in the stages and 5.40 mV in the flash, both at ff_hot, and the worst DNL and INL 0.253 and 0.230 LSB.
   * - R28
     - high
     - Samples far beyond full scale failed at every corner. A sample about 100 mV below zero read 31, the sample after one of 120 or 200 mV read 31 for 16.5 mV, and a sample after one of -40 mV read low, and the project's bench spanned only -16 mV to 64 mV.
     - A PMOS beside the S/H's NMOS feedback switch closes the p2 loop from the 0.75 V where ota_sh pins the output after a sample far below zero. The restore of R26 clears what a pinned p1 stored. A clamp holds ota_st's n booster within a threshold of vcn, since after a stage output pinned through its amplify phase the booster came back too slowly for the next phase at ff_hot. The design note of R26 gives the cause of each case.
     - The staircase's samples of -0.3 V to +0.3 V, each after an in-range sample near one end and followed by one near either end or the middle, judged by overrange_code, the end code of every sample more than 4 LSB beyond full scale, and by overrange_recovery. In the clean-clone run at commit 089782c they gave 0 LSB and 1 LSB at every corner.
   * - R29
     - medium
     - The planted fault that moves a figure of the model, a stage Cf unit drawn large, was caught by residue_error, because dnl failed without it.
     - With dnl and inl met, the fault is aimed at inl. A row fault would rerun all 30 draws, so it runs two draws at tt through signoff sim.
     - The faults check, which caught it in the clean-clone run at commit 709a8be.
   * - R31
     - high
     - Ties holding xm and xp at vrefl through the next p1 cannot restore the S/H: they are too slow against an amplifier still saturated by Ch's charge, and where they win they store the island at vrefl in place of the amplifier's offset.
     - The ties, a short across Ch and resets of ota_sh's boosters act only in a window of about 7 ns from the rise of p1 after a flagged sample, set by an rppd resistor and 100 fF. The p1 loop then stores the offset on Cf for the rest of p1. The sample about 100 mV below zero had a cause of its own, the feedback switch of R28.
     - ``make overrange`` runs the S/H after samples of +0.3 V and -0.3 V over five mismatch draws at tt and records the shift of the next sample in "Sample-and-hold after samples beyond full scale, under mismatch". At commit 5a66e38 the largest shift was 0.163 mV, input-referred, against the 1 mV the target allows.
   * - R32
     - high
     - Flag comparators on the S/H output load it, and sh_gain at ss_cold had 0.017 of margin.
     - Each flag's input pair is 8/0.5 um, about 20 fF on the output, the least that holds its trip within the guard band (R48). The S/H benches place the flags with stage 1 as the output's load, and sh_loop and the noise deck load the output with them too.
     - sh_gain at every corner. In the clean-clone run at commit bddc532 it was 3.924 to 3.930 at ss_cold, 0.004 above its limit.
   * - R33
     - medium
     - The comparator budget allowed 2 mV of systematic offset with a 4 mV sigma, so mean plus 3 sigma could reach 14 mV against 12 mV, and a bench on comparator_check would bias from an ideal source rather than the bias cell.
     - The rows take the trips that the linearity bench's nine servo comparators measure with the product's bias cell in every draw, and judge mean plus and minus 3 sigma within 12 mV in the stages and 6 mV in the flash. signoff judges a statistic over one value a draw, so each comparator has its row over the 10 draws, in place of one row for the 60 stage trips and one for the 30 flash trips of a corner.
     - The offset rows in the linearity bench's runs, at every corner.
   * - R30
     - medium
     - A clean-clone .ci/run took 348 minutes of processor time, over the 240 minutes that fit 30 minutes on 8 cores, and on fewer cores it runs past CI's limit. sh_offset reran the six-sample gain bench 30 times, each with the bias start-up and the clock generator's count.
     - sh_offset has its own bench, which starts at full supply from an operating point under bench phases with the clock generator's delays and edges at tt, and counts six samples from the third conversion. Each change of a bench is compared with the old figures at every corner it runs.
     - .ci/run prints the processor time of the whole run, and doc/runtime.py the run time of each bench group.
   * - R34
     - medium
     - A row asking for the end code on every sample beyond full scale clashes with code_error, which lets -0.25 mV read 1 and 32.25 mV read 30.
     - overrange_code judges against the end code only the samples more than 4 LSB beyond full scale, below -4 mV and above 36 mV, and code_error applies inside that guard band. The datasheet states the band.
     - The staircase's samples at -8 mV and 40 mV lie just beyond the band, and tests/test_channel.py holds the band's edges to the measure.
   * - R35
     - high
     - 200 processor-minutes is below what the rows already need once the known cuts are made.
     - The cap is 240 processor-minutes with 200 as the aim. The samples beyond full scale follow the staircase in its own run, the agreement staircase runs in two segments in place of four, and clkgen_check steps at most 0.5 ns. The channel's benches simulate the core with its parallel fingers merged, and the linearity bench runs its servo comparators as a second circuit of the same run, as the design note "New mismatch draws after the core's fingers were merged" describes.
     - As R30. The clean-clone run at commit 3713379 printed 174.7 minutes of processor time.
   * - R38
     - low
     - The channel carries part of a full-scale previous sample into the next, the S/H step term, but no document stated it.
     - The datasheet states the memory of the previous sample at each corner from the step term of the sign-off's block runs, through ``python -m model.memory``. A model test reads a level just below a transition after a high and after a low sample.
     - tests/test_model.py and tests/test_memory.py, and the datasheet's figures from the clean-clone run at commit 089782c.
   * - R40
     - medium
     - The noise estimate's 1 GOhm DC paths pulled the S/H off its operating point. Held there, it gave 312.5 uV at ff_hot.
     - Ten cap_cmim units load the output in p1 only.
     - sh_noise at every corner, both p1 levels.
   * - R41
     - medium
     - sh_noise's deck loaded the S/H output with stage 1's 150 fF in both phases, where stage 1 samples in p2 only.
     - The noise deck loads the output with stage 1 frozen in the state of each phase, its comparators, the restore's flags and the column-foot wiring, as sh_loop loads it, and leaves the loads' own devices out of the noise.
     - sh_noise at every corner prints load_p1_ff and load_p2_ff, the channel's loads without the core's own.
   * - R44
     - high
     - A restore that shorts Ch's plates while the island switch is closed puts ota_sh in unity gain on the whole island, about 46 degrees at ss_cold by hand.
     - The ties, about 1 kOhm at ss_cold, hold the island near vrefl in the window, so the short and the island switch close a loop with a feedback near 0.2 in place of unity.
     - sh_loop breaks that loop as its restore case at every corner. It judges the phase margin where the loop's gain reaches 1 and prints its peak gain everywhere. With the p1 load emptied in the window as well, the loop's gain stays below 1 at every corner, peaking at -8.69, -5.52 and -9.95 dB at tt, ss_cold and ff_hot in the clean-clone run at commit e9ec7f7.
   * - R46
     - low
     - The datasheet put the flags' threshold at the guard band, but the latches compare the S/H output with vrefh and vrefl, so in-range samples near 0 and 32 mV are restored.
     - The flags now trip beyond the range (R48).
     - linearity prints how many levels each draw flagged as sh_restored.
   * - R47
     - medium
     - The latches flagged in-range samples in sh_gain, sh_offset and the block runs, whose S/H fit took the sample after each as a normal step.
     - The flags now trip beyond the range (R48), and the fit leaves out the samples after a flag.
     - sh_gain and sh_offset, and linearity at every corner.
   * - R48
     - medium
     - Latches restored in-range samples near either end, which then read low, and the model left that out.
     - Flags trip half the guard band beyond each end, and the model restores at their trips.
     - flag_high_trip, flag_low_trip, dnl and inl.

# emmpipe

emmpipe is a 5-bit, 20 MS/s pipelined ADC channel for the column foot of a monolithic active pixel sensor, on IHP SG13G2 sg13_lv devices at 1.14 to 1.26 V and -20 to 85 C. A gain-4 non-resetting pseudo-differential sample-and-hold feeds three 1.5-bit stages and a 2-bit flash, SystemVerilog logic aligns and corrects the decisions, and a bias cell sleeps between beam trains. Every analog block is hand-written SPICE on the kit's transistors, resistors and capacitors. The sample-and-hold core is drawn from the kit's device generators by a Magic script, and every bench that holds it simulates its extraction, with the fingers of each transistor merged into one device. The other blocks are simulated from their schematics. doc/datasheet.md gives the pins, the operating conditions, the results at each corner, the power by block, the area and the main curves, and what changed from the published 0.35 um design.

```
 vinp ─┐  ┌── sh_core ───────────┐  sh   ┌── stage ×3 ─────────────────┐ r3 ┌──────────┐
 vinn ─┴─►│ sh_network ⇄ ota_sh  ├──────►│ mdac_network ⇄ ota_st,      ├───►│ flash 2b │
          └──────────────────────┘       │ two comparators             │    └────┬─────┘
                                         └──────────────┬──────────────┘      f[2:0]
  vrefh, vrefl ─► ladder (taps l2 to l6)      s1[1:0], s2[1:0], s3[1:0]          │
  clk, en ─► clkgen (p1 p1e p2 p2e run p1eb p2eb)        └───► emmpipe_correct ◄──┘ ─► code[4:0]
  en ─► bias (vbp vcp vcn)
```
Each stage is pseudo-differential like the sample-and-hold: ota_st's other input sits on a dark node that is reset by a switch identical to the summing node's, so the two switch charges cancel. The clock generator rests in p1 while the enable is low, with the summing nodes of the sample-and-hold tied to vrefl, and starts the phases about 480 ns after the enable rises, once the bias has settled.

## Results

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone at commit bddc532, at the corner each column names (tt at 1.2 V and 27 C, ss_cold at 1.14 V and -20 C, ff_hot at 1.26 V and 85 C). The netlist column says what each row's benches simulate. "Extracted core" means the flat extraction of the drawn sample-and-hold core, capacitance only, with every other block on its schematic. layout/merge_parallel.py merges the parallel fingers of that extraction into one device each, with their junctions and every wiring capacitance kept, which the sign-off's LVS matches to the schematic. The loop bench of the sample-and-hold uses the extractions of its two cells with the joint's extracted wiring added. The correction logic runs in Icarus through d_cosim and draws no simulated power, so the power figure leaves it out. The noise is an estimate from .noise of each phase frozen, at 85 C, with the S/H output and both islands held at their channel levels and the output loaded as the channel loads it in each phase. That run's verdict was SIGNOFF PASS for signoff/emmpipe.toml and for signoff/sh_core.toml. signoff/pending holds the pooled comparator row that signoff cannot judge and CI's processor time, which misses its aim and its cap, as the section on processor time gives.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|---|
| all_codes | at least 32 codes | extracted core | 32 | | | met |
| monotonic | no reversal | extracted core | 0 | | | met |
| code_error | at most 1 LSB | extracted core | 1 | 1 | 1 | met, 0 LSB to spare |
| power | at most 900 uW | extracted core | 548 | | | 352 uW |
| standby | at most 1.0 uA | extracted core | 0.317 | 0.276 | 0.247 | 0.683 uA at tt |
| wake, settling time | at most 1000 ns | extracted core | 660 | 660 | 660 | 340 ns |
| sh_gain | 3.92 to 4.08 | extracted core | 3.958 to 3.961 | 3.924 to 3.930 | 3.943 | 0.004 at ss_cold |
| sh_noise at 85 C | at most 300 uV | extracted core | 254.7 | 236.8 | 275.9 | 24.1 uV at ff_hot |
| sh_offset, 30 samples at tt | within 3 mV, mean and 3 sigma | extracted core | 0.221 to 0.464 mV | | | 2.5 mV |
| sh_phase_margin | at least 60 deg | extracted cells and joint | 79.6 | 80.0 | 78.6 | 18.6 deg at ff_hot |
| stage_phase_margin | at least 60 deg | schematic | 80.7 | 65.3 | 86.2 | 5.3 deg at ss_cold |
| bias_start | started | schematic | yes | yes | yes | met |
| code_error_25msps, stretch | at most 1 LSB | extracted core | 0 | 0 | 1 | met |
| sh_noise_low, stretch | at most 200 uV | extracted core | 254.7 | 236.8 | 275.9 | missed by 75.9 uV |
| overrange_recovery, own row | at most 1 LSB | extracted core | 1 | 0 | 1 | met, 0 LSB to spare |
| overrange_code, own row | at most 0 LSB | extracted core | 0 | 0 | 0 | met |
| residue_error, own row | within 2 mV | schematic | 0.36 | 0.45 | 0.55 | 1.45 mV at ff_hot |
| latch_after_early_p1 and p2, own rows | at least 100 ps | schematic | 206.7 | 285.8 | 153.0 | 53 ps at ff_hot |
| dnl, 10 draws at each corner | within 0.5 LSB | model, see below | 0.137 | 0.109 | 0.233 | 0.267 LSB at ff_hot |
| inl, 10 draws at each corner | within 0.5 LSB | model, see below | 0.108 | 0.090 | 0.210 | 0.290 LSB at ff_hot |
| model_agreement | within 0.5 LSB | model against the extracted core | 0.320 | | | 0.180 LSB |
| stage comparator offsets, six own rows | mean and 3 sigma within 12 mV | schematic, 10 draws | 3.98 | 4.09 | 5.58 | 6.42 mV at ff_hot |
| flash comparator offsets, three own rows | mean and 3 sigma within 6 mV | schematic, 10 draws | 2.71 | 2.83 | 4.98 | 1.02 mV at ff_hot |
| flag_high_trip, own row | 32 to 36 LSB, mean and 3 sigma | schematic flags, extracted core's S/H, 10 draws | 32.44 to 35.58 | 32.33 to 35.40 | 32.46 to 35.88 | 0.12 LSB at ff_hot |
| flag_low_trip, own row | -4 to 0 LSB, mean and 3 sigma | schematic flags, extracted core's S/H, 10 draws | -3.37 to -1.01 | -3.13 to -0.85 | -3.65 to -1.19 | 0.35 LSB at ff_hot |
| logic_bench | no mismatch | Icarus, RTL | 0 | | | met |
| logic_reset | no unknown output | Icarus, RTL | 0 | | | met |
| logic_setup_slack, slow and fast | at least 0 ns | routed netlist | 13.957 | | | 13.957 ns |
| logic_hold_slack, slow and fast | at least 0 ns | routed netlist | 0.157 | | | 0.157 ns |
| logic_route | no violation | routed layout | 0 | | | met |

The stage residue offsets of the same run are 0.21, 0.16 and -0.16 mV at tt, 0.25, 0.31 and -0.04 mV at ss_cold and 0.26, 0.13 and -0.49 mV at ff_hot, for stages 1 to 3. The latest decision of stage 1, from an input stepped across its upper threshold in 0.2 mV steps, comes 0.56 ns before the amplify phase begins at ss_cold, and that sample's residue is 0.14 mV from the ideal. Stage 1's comparators decide with part of the previous sample, within the stage's redundancy, as the design note "Stage 1's comparators decide with part of the previous sample" describes.

The noise estimate holds the S/H output and both islands at the channel's levels through noiseless inductors, and takes the worse of two p1 states, with the output at vrefl and 0.16 V above it. At ff_hot, the worst corner, it is made of a p1 charge term of 243.4 uV, a p2 term of 124.7 uV, flicker after the double sampling of 36.7 uV and gate leakage of 3.9 uV, with the output at vrefl in p1 and 370.8 fF of the channel's loads on it in p1 and 496.0 fF in p2. The core's own load of ten cap_cmim units on the output in p1 alone brought it there from 312.5 uV, as the design note "The noise estimate held the S/H away from its operating point" describes. The amplifiers in the loop benches of the same run give the following. The restore loop of sh_loop, the S/H in the restore window, keeps a gain below 1 at every frequency at every corner, peaking at -8.69, -5.52 and -9.95 dB at tt, ss_cold and ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_sh DC gain with the output at 0.47 V (dB) | 76.9 | 80.3 | 65.3 |
| ota_sh unity-gain frequency into 630 fF (MHz) | 303.0 | 275.4 | 322.8 |
| S/H p2 and p1 crossovers (MHz) | 33.5, 65.4 | 33.3, 60.4 | 33.0, 68.3 |
| ota_st DC gain with the output at 0.47 V (dB) | 64.6 | 65.0 | 58.9 |
| stage amplify and reset crossovers (MHz) | 33.5, 104.3 | 37.7, 99.6 | 31.9, 101.6 |
| ota_sh and ota_st supply currents (uA) | 206.0, 25.5 | 146.7, 17.9 | 287.7, 36.0 |

Samples beyond full scale follow the staircase's 70 conversions in the same run, from 4135 ns: -0.3 V to +0.3 V in both directions, each after an in-range sample near one end and followed by one near either end or the middle. Two flags compare the S/H output at the end of p2 with thresholds about 8 mV beyond vrefh and vrefl, the middle of the guard band at the output, and flag every such sample. On a slow ramp they trip within the guard band at every corner over the 10 draws, which the project's own rows flag_high_trip and flag_low_trip hold, so no in-range sample is restored. After a flagged sample the restore cell puts the S/H in its wake state for about 7 ns at the start of the next p1, with Ch and the p1 load emptied, as the design note "Samples beyond full scale read wrong codes and corrupt the next one" describes. `make overrange` runs the S/H alone after samples of +0.3 V and -0.3 V over five mismatch draws at tt, since a restore that stored the wrong level shows only under mismatch, and records the shift of the next sample in "Sample-and-hold after samples beyond full scale, under mismatch", 0.512 mV at most at commit 2fc7dcc, where the core without the p1 load gave 0.163 mV. The transfer curve at tt, the DNL and INL of every draw and the S/H settling at tt are drawn by doc/plots.py from the same run, into doc/ beside the datasheet. doc/crossings.md holds each block's shortest bench at six crossings of the ranges, from the `make crossings` run recorded at commit 79ec5e5 with the extracted core, where all 48 runs worked and met their rows.

The sample-and-hold's offset under mismatch has a bench of its own, benches/sh_offset.sp. It starts at full supply from an operating point under bench phases with the clock generator's delays and 35 ps edges at tt, and counts six samples from the third conversion, so a sample took about 23 s of one core in place of the gain bench's 125 s before the core's fingers were merged. Its 30 samples gave 0.239 to 0.383 mV where the gain bench gave 0.232 to 0.376 mV, as the design note "Offset bench phases with slow edges" describes.

## Processor time

The clean-clone run of .ci/run at commit bddc532 took 4563 s of wall time and 396.0 minutes of processor time (23651 s user, 109 s system), with the sign-off's simulations on 6 workers on 8 cores, over the cap of 240 minutes and the aim of 215 minutes that leaves room for the drawn MDAC. The one at commit 8cd67a9, whose circuits differ only in the amplifier's strap widths and whose noise deck then held the flags' latches latched, took 4203 s and 363.5 minutes (21712 s user, 96 s system), with the model group at 153.0 minutes and the whole channel at 128.2, where neither group's benches changed, so the machine's state moves the total by about a tenth. The clean-clone run at commit 6c72558, which adds only a change to the layout test and to comparator_check, which no row runs, gave every figure of the table equal and printed 421.3 minutes (25171 s user, 109 s system) in 4798 s, with the model group at 180.1 minutes. The restore's two flags, each two resistor-loaded stages and a latch where a small latch stood, and the two flag servos of the linearity bench run in every bench that holds the pipeline, and the model group took 163.9 minutes where it took 107.2. The run at commit f80eff8, before the flags, took 3076 s and 273.1 minutes (16309 s user, 76 s system). Its analog bench groups took 1.2 to 1.4 times as long as in the clean-clone run at commit 089782c, before the p1 load, and the correction logic's bench and flow, which no circuit change touches, 1.0 minutes as in that run. The one at commit 1ef6bb3, whose changes from it are in documents alone, gave every figure equal and printed 245.3 minutes (14648 s user, 71 s system) in 2801 s. The one at commit 2ff8699, on the same circuits without the benches' changes, printed 289.6 minutes in 3283 s, and those at commits e9ec7f7 and e17234a printed 397.3 and 409.7 minutes in 4351 s and 4604 s, when the machine ran far slower and the correction logic took 1.8 minutes. Run side by side on the same machine, the staircase at tt took 1790 s of processor time on the circuits of commit 08b7868 and 1778 s on those of commit 5f45488, before the p1 load (`make cputime`), and two linearity draws at tt 494 s and 485 s, so the load costs 1 to 2%. sh_noise runs three decks where it ran two. The restore cell runs in every bench that holds the pipeline. On two linearity draws at tt, run side by side on the circuits of commit 8e4dc0a, the pair took 254 s of processor time where a copy of the pipeline without the restore took 219 s. Those draws differ, since the restore's devices move the mismatch sequence, and single draws of one netlist spread by 20% in the sign-off, so the figure says only that the restore costs on the order of 10 to 20%. The 25 MS/s staircase then moved to 2 mV steps and the late-decision sweep of stage_residue to 0.2 mV steps, and `make test` runs at most six simulations side by side. The run time of each bench group in the run above, the time from the first to the last file of each run folder summed by doc/runtime.py, is given below. Each run is one ngspice process on a worker of its own, except the agreement bench, whose two segments and block run go side by side and are counted one at a time, and the flow, which runs Yosys and OpenROAD on one core. The planted inl fault's two runs of two linearity draws write outside the sign-off's folder and are not in the table.

| Bench group | Runs | Run time (min) |
|---|---|---|
| whole channel (staircase, staircase_25, standby, wake) | 12 | 143.0 |
| sample-and-hold (sh_gain, sh_offset, sh_noise) | 36 | 25.3 |
| model (linearity, agreement) | 31 | 163.9 |
| stability, start-up and block checks | 15 | 43.0 |
| correction logic (logic, flow) | 2 | 1.3 |
| planted faults | 5 | 5.1 |

Before the p1 load, the clean-clone run at commit 089782c printed 224.8 minutes (13427 s user, 61 s system) in 2624 s on 6 workers, with bench groups of 86.8, 13.9, 88.6, 23.0, 1.0 and 2.9 minutes in the order of the table, and the one at commit c885d1f, whose 25 MS/s staircase counts three more steps, to 34.5 mV, printed 258.5 minutes (15442 s user, 70 s system) in 2956 s, with every figure equal and its staircase, linearity and agreement 11 to 15% slower. The clean-clone run at commit 7cc6a77 printed 264.7 minutes on 8 workers, with the 25 MS/s staircase still in 1 mV steps and a restore window gated by the flag, which lost sh_loop's operating point at tt and was taken back. Its staircase, 25 MS/s staircase, linearity and agreement took 11 to 18% longer than in the run at commit 8e4dc0a, which failed on a linearity draw, and stage_residue, which holds no restore, 11% longer than its shortened sweep would give, so the total also moves with the machine's state by about that much. The clean-clone run at commit 65358c0 took 193.3 minutes (11546 s user, 52 s system) in 2269 s of wall time on 8 workers. The clean-clone run at commit 709a8be, with the comparators' second stage, printed 206.5 minutes (12335 s user, 56 s system) in 1877 s of wall time, and one at a6dea6a with the same simulations 216.1 minutes. The same analog simulations as at 65358c0 took 174.7 minutes in the clean-clone run at commit 3713379 and 199.6 minutes in the one at commit 181764e, with every figure equal, so the total moves with the machine's load. The correction logic's bench, flow and planted fault add about one minute. The clean-clone run at commit ffaccfa had taken 334.0 minutes with the same analog rows, corners, samples and draws. Two changes made most of the difference.

- The channel's benches simulate the core from its extraction with the parallel fingers merged, 46 transistors in place of 297. Run side by side on tt draw 1, a linearity draw took 129 s in place of 184 s, and the first 1.5 us of the staircase at tt took 201 s in place of 254 s. At every corner the staircase's 91 codes, samples beyond full scale included, are those of commit 0e8489a, and each conversion's input moved by at most 0.21 uV. The mismatch draws are new, as the design note "New mismatch draws after the core's fingers were merged" describes.
- The linearity bench runs its nine servo comparators as a second circuit after the pipeline's, in the same ngspice run, so that they no longer take every one of the pipeline's time steps. On tt draw 1 before the merge, run side by side, the pipeline alone took 138 s and the comparators alone 23 s, where the one circuit had taken 205 s.

The 30 linearity draws took 47.0 minutes in the run at commit 65358c0, 94 s a draw, where the run at commit ffaccfa spent 235 s a draw. Eight heavy runs side by side cost each run about a third more processor time than three do, so the figure depends on how many runs share the machine.

These trials were not kept.

- The transient operating point alone, without gmin and source stepping, took 10 s in place of 38 s on tt draw 1 of the block deck, but it failed in 4 of the 30 draws of the pipeline circuit. For sh_offset its 30 offsets in the clean-clone run at commit bb6da11 lay within 0.11 uV of those above, but the sign-off noted that a node may be left unsettled, so that bench keeps ngspice's usual order too.
- A largest step of 1 ns for the staircases took 10% fewer iterations on the first 1.5 us at tt, but stopped the staircase and staircase_25 at ff_hot at 7.7 ns, in the supply ramp.
- The trip circuit at the pipeline's reltol of 3e-4 stopped with too small a time step at a latch in 2 of the 30 draws, both without the clock load and with it. With the load, a largest step of 0.25 ns still stopped one of those two, and reltol 1e-4 ran both through.
- Before these changes, a transient operating point with the supplies ramped over 1 us took 9 to 18 s but failed in 4 of the 30 draws, and over 5 us in the same 4. On tt draw 1, a node set on the latches, one on the bias lines with a higher iteration limit, a higher iteration limit alone, more gmin steps and no first iteration did not help. KLU and trap integration were within 3% on the first 500 ns of the old gain deck.

The staircase at tt took 923 s of processor time in `make cputime` at commit 79ec5e5, before the samples beyond full scale were appended, with the extracted core, xtrtol=7, reltol=1e-3 and a 0.5 ns step. On the schematic core it had taken 662 s with the same settings, and 2724 s without xtrtol, so that the digital bridges hold trtol at 1, with reltol=1e-4 and a 0.1 ns step, when 69 of its 70 codes were identical to the fast run's. The other step lay 9 uV above an ideal transition and read 20 in the slow run and 21 in the fast one. With a largest step of 2 ns in place of 0.5 ns, the staircase at tt had reached 4.06 of its 5.36 us after 846 s of processor time, no faster than with 0.5 ns, and was stopped there, and a largest step of 5 ns stopped the standby bench with too small a time step at ss_cold and ff_hot.

## Model

model/emmpipe.py gives the code of each input from the figures of the blocks. The sample-and-hold gives x1 = G·Δ − k·(Δ − Δprevious) + offset, where the step term k carries the finite-gain and settling error that follows the p2 step. Each stage decides d = (x > low) + (x > high) against its ladder tap plus its comparator's trip offset, and gives the residue g·x + offset(d), with one gain for the stage and one offset for each decision, as the design note "Stage gain fitted at each decision" explains. The flash counts its three comparators, and the code is 8 d1 + 4 d2 + 2 d3 + f, as in the RTL. Transition levels come from a ramp of 1000 points an LSB by the histogram method, and DNL and INL from them with an endpoint fit. Noise enters only the long records.

The linearity bench (measure.linearity) simulates the blocks of its run's corner and mismatch draw in one ngspice run of two circuits. The first, benches/blocks.sp, places the product's pipeline cell, which is the channel without its clock generator, and drives the phases from sources with the clock generator's edges and delays at tt, so that no wake is simulated. Its levels give every decision of every stage, and two of stage 1's middle inputs follow a level near them, since its comparators decide with part of the previous sample. The conversion after a flagged level starts from the restored S/H, so the S/H fit leaves it out and each draw prints how many it left out as sh_restored, 0 in every draw of the run named above. The second, benches/trips.sp, holds nine more comparators and the restore's two flags on servo loops under the same phases, which give the trip offsets and the flags' thresholds. The model restores the sample after every level beyond a flag's threshold, as if from vrefl, and measure.linearity prints each flag's trip referred to the input on a slow ramp as flag_high_lsb and flag_low_lsb. It sets no seed of its own, so its mismatch draws follow the pipeline's as if both were one circuit, as the design note "New mismatch draws after the core's fingers were merged" describes. The agreement bench (measure.agreement) runs the whole channel, clock generator and correction RTL included, on a 0.25 mV staircase from -1.125 mV in two segments side by side, beside the same block simulations, and compares the two sets of transition levels in the channel's LSB. The 0.25 mV step places each transistor level within 0.13 LSB.

The dnl and inl figures in the table are the worst of the 10 draws at each corner in the clean-clone run at commit bddc532, and the worst figures at ff_hot come from draws 3 and 1. The restore's flags change every mismatch draw from those of earlier runs. Each comparator now has a second resistor-loaded gain stage between its preamplifier and its latch, which takes the latch kick and divides the latch's offset by the gain of both stages. The nine servo comparators' trips of the same run have an rms of 0.92 mV in the stages and 0.83 mV in the flash at tt, and 1.41 mV and 1.25 mV at ff_hot, where both kinds together had 4.0 mV at tt and 7.4 mV at ff_hot before the second stage. The design note "Comparator offsets under mismatch far above the plan's budget" gives the trials and the offset of each device group. Each comparator's trip has a row of the project's own over the 10 draws at every corner, and the table gives the worst mean plus or minus 3 sigma of each kind. One row over all 60 stage trips and one over the 30 flash trips of a corner were planned, but signoff judges a statistic over one value a draw, so that item stays on the pending list with a reason that starts with 'tool:'. model_agreement comes from the same run. It was 0.125 LSB before the second stage, 0.294 LSB in the clean-clone run at commit 709a8be, before the restore and the block bench's new order of levels, 0.337 LSB in the one at commit 089782c, before the p1 load, and 0.291 LSB in the one at commit e9ec7f7, before the S/H fit left out the conversions after a flagged level. doc/model-records.md holds `make records` at commit a5ac2d7, 20 draws at each corner with noisy histograms and a sine test, made on the netlist before the core's fingers were merged and before the second stage, so its figures are not those of the present comparator. A `make records` run on the comparator with its second stage, made before the block runs' shunt was raised to 100 Gohm, lost draws to a line that the bench printed twice at the time and one to a lost operating point, and was not repeated.

The planted stage capacitor fault, one Cf unit drawn 4.63 um square in place of 4.03 um, moves the stage gain and reference step that the model uses, and with them its linearity. The unit was 4.43 um square until the restore changed the mismatch draws, when its two draws at tt gave an INL of only 0.48 LSB. In the faults check of the clean-clone run at commit f80eff8, its two draws at tt gave a worst DNL of 0.464 LSB and INL of 0.742 LSB, where the sign-off's same draws gave 0.109 and 0.127 LSB, so the fault is aimed at inl, which it misses by 0.242 LSB. A row fault would rerun all 30 draws, so its entry runs those two draws through signoff sim on signoff/emmpipe.benches.toml, the cells, benches and specification rows without the project's own, since the comparator offset rows' 3 sigma over two draws says nothing and missed there. signoff sim exits non-zero on a missed row, and the faults check of that run caught it.

## Correction logic

rtl/emmpipe_correct.sv adds each sample's decisions as they arrive, stages 1 and 3 on the falling edge of clk and stage 2 and the flash on the rising edge, and registers the code at t(n+3). Its bench, benches/logic_tb.sv, runs in Icarus (measure.logic, `make logic`) on 4672 vectors that model/vectors.py writes, each with the model's code. They are the 512 words of s1, s2, s3 and f, bubbles included, 64 samples from 6 LSB below zero to 6 LSB above full scale, and a record of 4096 random samples from -8 mV to 40 mV with the model's noise after a fixed seed. The bench drives each decision at its analog time and checks each code just after t(n+3) and just before t(n+4).

The same bench is the reset test. Every input is unknown until reset falls, with the clock stopped. The inputs become known during reset, and reset is released a quarter period before the clock restarts. A register left without reset shows at the output only when the clock restarts with the edge that reads it before the one that writes it, so the bench runs twice, with the clock restarting falling and then rising, and its figures are the sums of both runs. At the end of the record it resets the logic again between edges and checks that the code clears at once. Any check that finds an unknown or high-impedance bit in the code after reset counts one unknown output, and tests/test_logic.py shows that a register without its reset is counted. The planted fault tests/faults/stage2_wrong_edge.patch captures stage 2 on the falling edge, and logic_bench must fail with it. In the faults check of the clean-clone run at commit 65358c0 it gave 13168 mismatches, 6584 in each of the two runs.

flow/ takes the logic through the kit's stock OpenROAD flow scripts in one run (measure.flow, `make flow`). flow/config.mk loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries of the kit's cells together, so that repair sees setup at the one and hold at the other. flow/constraint.sdc sets the clock at 40 ns, which is 25 MS/s, a 5% derate early and late on cells and nets, inputs that change 0.3 ns to 5 ns after their edge (s1, s3 and rst_n after the rise, s2 and f after the fall), and code due 10 ns before the next rise into 10 fF. The port delays count from the built clock tree's mean arrival, so the SDC is read again after clock tree synthesis. The flow's final report gives only the worst slack over both corners, so flow/corner_slack.tcl reports each corner's, and the route violations come from the detailed router's metrics. The routed logic has 69 cells with 1210 um2 of cell area, in a die of 145 um square that the kit's power ring sets. One run takes about 50 s of one core.

## Layout

![The drawn sample-and-hold core](doc/layout_sh_core.png)

layout/sh_core.tcl draws the core from the kit's generators, by one Magic session that sources the drawing of each cell (`make layout`). The network sits above the amplifier. Its 36 cap_cmim units form a 6 x 6 array, whose inner 4 x 4 holds Cs, Cf and Ch of both sides in a common-centroid pattern inside a ring of dummies. The switches of the signal side mirror those of the dark side about the vertical axis, and the clock lines run on metal1 beyond the switch row, on the side away from the array. The ten units of the p1 load sit in two rows of five beyond the vdda rail, with their switch and short beside them on a vss strip of their own. The amplifier's input pair is an ABBA row of four 18-finger units with dummies at both ends. The joint between the cells crosses a 6 um gap on metal3 lanes, with a vss lane between the output and the dark island's lane. signoff/sh_core.toml runs the kit's DRC, LVS and extraction on the three drawn cells, all clean in the clean-clone run at commit bddc532, whose verdict for it was SIGNOFF PASS, and judges the drawn network's capacitor ratio alone, 3.992 at tt, 3.993 at ss_cold and 3.992 at ff_hot against 3.98 to 4.02. The kit's deck runs the rules for space beside a wide metal line (M1.e and Mn.e), yet passes a wide metal3 strap 0.21 um from its neighbours in these cells, so tests/test_layout.py checks those rules on metal1 to metal5 of the three cells with KLayout's Python module and finds no such space. The picture is drawn by doc/layout.py from the GDS (`make picture`).

| Cell | Size (um) | Area (um2) |
|---|---|---|
| ota_sh | 57.6 x 45.0 | 2592 |
| sh_network | 60.4 x 113.0 | 6822 |
| sh_core | 66.4 x 168.0 | 11152 |

The plan's target width was 43 um, and the design note "The drawn core is 66.4 um wide, not 43 um" gives the reason it is missed. The extraction of the same run gives these wiring capacitances, each the sum over every other net, beside the estimated loads that the schematics carried before the core was drawn.

| Net | Estimate on the schematic (fF) | Extracted (fF) |
|---|---|---|
| xm, the signal island | 4 | 45.9 |
| xp, the dark island | 4 | 47.2 |
| out | 10 | 134.8 |
| bs, Cs bottom plates | 12 | 48.4 |
| bd, dark Cs bottom plates | 12 | 32.5 |
| bf, Cf bottom plate | 3 | 18.0 |
| bfd, dark Cf bottom plate | 3 | 20.6 |
| bh, Ch top plates | 12 | 33.6 |
| bl, p1 load top plates | | 18.2 |

The estimates on the islands and on out stood for the joint alone, whose extracted share is 3.0 fF on xm, 5.2 fF on xp and 3.3 fF on out (measure.joint). On those three nets the rest of the extracted figure is wiring inside the two cells, which the schematics had not estimated. Of the figure on out, 11.3 fF lies between out and bl, beside the load itself. The island wiring raised the noise estimate by about 6 uV at tt over the schematic's, after a first cut had raised it by 22 uV, as the design note "The first drawn core missed the noise limit at tt" describes.

## Use

```
make setup      # Python environment and the correction logic's simulation build
make layout     # the drawn core and its two cells, into build/gds
make extracted  # their extractions through the sign-off's own LVS, and the core's and amplifier's with fingers merged
make picture    # doc/layout_sh_core.png from the drawn core, with KLayout's Python module
make plots      # the datasheet's curves from a finished sign-off run, RUN=build/signoff/emmpipe/spec by default
make logic      # the correction logic's bench and reset test in Icarus
make flow       # the correction logic through the stock OpenROAD flow
make test       # pytest, then the sign-off runs of both configurations, then the open list
make crossings  # the shortest bench of each block at the crossings of the ranges, into doc/crossings.md
make cputime    # processor time of one staircase at tt on one core
make switches   # on-resistance at ss_cold and leakage at ff_hot of every signal-path switch
make records    # the model over 20 draws at each corner, into doc/model-records.md
make overrange  # the S/H after samples beyond full scale over five mismatch draws at tt, into doc/overrange-mismatch.md
```

## Tools

The project needs ngspice with the kit's OSDI models, Icarus Verilog, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3 with the packages of requirements.txt, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints. `make picture` also needs a Python with the klayout module, PYTHON_EXE by default.

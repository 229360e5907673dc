# emmpipe datasheet

emmpipe is one column channel of a 5-bit, 20 MS/s pipelined ADC for the column foot of a monolithic active pixel sensor, on IHP SG13G2 sg13_lv devices. It converts the correlated-double-sampled difference vinp − vinn, with a 1 mV LSB and a 32 mV full scale, through a gain-4 non-resetting pseudo-differential sample-and-hold, three 1.5-bit stages and a 2-bit flash. Its correction logic, emmpipe_correct, aligns the decisions and gives code = 8·d1 + 4·d2 + 2·d3 + f. The analog part sleeps while en is low, and its bias cell restarts it within 1 us.

Every figure below names the run that made it. "The sign-off" is the `signoff run` that `.ci/run` made on a clean clone at commit bddc532, whose verdict was SIGNOFF PASS. "Extracted" means the drawn sample-and-hold core simulated from its extraction, capacitance only, with every other block on its schematic. "Schematic" means that no drawn block is in the bench, and "model" means model/emmpipe.py fed from block simulations of the same run.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 1.14 to 1.26 V | amplifiers, preamplifiers, bias cell |
| vddd | supply | equal to vdda | latches, clock generator, correction logic |
| vss | supply | 0 V | ground |
| vinp | analog input | 0.30 V common mode, column source of 2 kOhm and 1 pF | signal sample of the column |
| vinn | analog input | as vinp | dark sample of the column |
| vrefh | reference | vrefl + 128 mV, through 200 Ohm with 2 pF | top of the range, ladder |
| vrefl | reference | 0.30 V, through 200 Ohm with 2 pF | bottom of the range, level of every summing node |
| clk | digital input | 0 to vddd, 50% duty, 20 MHz | conversion clock, p1 while high |
| en | digital input | 0 to vddd | high to convert, low for standby |
| rst_n | digital input | 0 to vddd | asynchronous reset of the correction logic, low to clear |
| code[4:0] | digital output | 0 to vddd | output code, registered on the rising edge of clk |

The code of the sample taken at the fall of clk in cycle n leaves the register at the rising edge t(n+3). The ideal code is floor((vinp − vinn)/LSB) limited to 0 and 31, with LSB = (vrefh − vrefl)/128 taken at the pins.

## Operating conditions

| Corner | Process | vdda and vddd | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_cold | slow | 1.14 V | -20 C | worst |
| ff_hot | fast | 1.26 V | 85 C | best |

## Results

Rows marked with a limit are the specification's. The noise is an estimate from .noise of each phase frozen, at 85 C at every corner, with the S/H output and both islands held at the channel's levels and the output loaded as the channel loads it in each phase, since ngspice has no periodic noise analysis. Its p1 state is taken with the output at vrefl and 0.16 V above it, and the worse is given.

| Figure | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| distinct codes on a 0.5 mV staircase | at least 32 | extracted | 32 | | |
| code reversals on the staircase | none | extracted | 0 | | |
| largest code error at 20 MS/s (LSB) | at most 1 | extracted | 1 | 1 | 1 |
| largest code error at 25 MS/s, 2 mV steps to 34.5 mV (LSB) | at most 1, stretch | extracted | 0 | 0 | 1 |
| power at 20 MS/s (uW) | at most 900 | extracted | 548 | | |
| analog standby current (uA) | at most 1 | extracted | 0.317 | 0.276 | 0.247 |
| wake, en rising to codes within 1 LSB (ns) | at most 1000 | extracted | 660 | 660 | 660 |
| S/H gain | 3.92 to 4.08 | extracted | 3.958 to 3.961 | 3.924 to 3.930 | 3.943 |
| S/H input noise at 85 C (uV rms) | at most 300, stretch 200 | extracted | 254.7 | 236.8 | 275.9 |
| S/H offset, mean and 3 sigma of 30 samples (mV) | within 3 | extracted | 0.221 to 0.464 | | |
| S/H amplifier phase margin (deg) | at least 60 | extracted cells and joint | 79.6 | 80.0 | 78.6 |
| stage amplifier phase margin (deg) | at least 60 | schematic | 80.7 | 65.3 | 86.2 |
| bias cell starts | started | schematic | yes | yes | yes |
| DNL, worst of 10 draws (LSB) | within 0.5 | model | 0.137 | 0.109 | 0.233 |
| INL, worst of 10 draws (LSB) | within 0.5 | model | 0.108 | 0.090 | 0.210 |
| stage comparator offset, worst mean and 3 sigma of 10 draws (mV) | within 12 | schematic | 3.98 | 4.09 | 5.58 |
| flash comparator offset, worst mean and 3 sigma of 10 draws (mV) | within 6 | schematic | 2.71 | 2.83 | 4.98 |
| model against transistors on a 0.25 mV staircase (LSB) | within 0.5 | model and extracted | 0.320 | | |
| logic against the model, mismatches | none | Icarus | 0 | | |
| unknown logic outputs after reset | none | Icarus | 0 | | |
| logic setup slack, slow and fast, 25 MS/s, 5% derate (ns) | at least 0 | routed | 13.957 | | |
| logic hold slack, slow and fast (ns) | at least 0 | routed | 0.157 | | |
| logic route violations | none | routed | 0 | | |

The comparators' trip offsets have an rms of 0.92 mV in the stages and 0.83 mV in the flash at tt, and 1.41 mV and 1.25 mV at ff_hot, over the linearity bench's servo comparators, which are biased by the product's bias cell. The logic figures come from the logic bench's Icarus runs and the stock OpenROAD flow in the sign-off, whose slow and fast corners are the kit's cell libraries at 1.08 V and 125 C and at 1.32 V and -40 C.

## Power by block

The channel's power at tt is the sign-off's 548.2 uW, counted at the pins of vdda, vddd and both references. The split below comes from each block's own bench at tt, with the block alone and its bench's loads, so its sum differs from the channel's. The sign-off's benches give the amplifiers, the bias cell and the clock generator. The restore's two flags, each two resistor-loaded stages of about 4 uA and a latch, and its gates have no bench of their own and are left out of the split. The comparator comes from a `signoff sim` run of comparator_check at tt on the circuits of commit 4eba4b0, with the product's bias cell, and the ladder from one of ladder_check at tt on those of commit 65358c0.

| Block | Count | Current each (uA) | Power at 1.2 V (uW) |
|---|---|---|---|
| ota_sh | 1 | 206.0 | 247.2 |
| ota_st | 3 | 25.5 | 91.7 |
| comparator, two gain stages and latch | 9 | 11.46 | 123.8 |
| clock generator and switch drivers on vddd | 1 | 40.7 | 48.9 |
| bias cell | 1 | 10.2 | 12.2 |
| ladder | 1 | 4.0 | 4.8 |
| sum | | | 528.6 |

The correction logic draws no power in the channel's benches, where it runs in Icarus. OpenROAD's report of the routed logic gives 38 uW at its default switching activity, which is not a measured figure.

## Area

| Part | Size (um) | Area (um2) | Source |
|---|---|---|---|
| sh_core, drawn | 66.4 x 168.0 | 11152 | Magic layout, DRC and LVS clean in the sign-off |
| correction logic, 69 cells | | 1210 of cells | OpenROAD flow in the sign-off, placed in a 145 um square die that the kit's power ring sets |

The stages, comparators, ladder, clock generator and bias cell are not drawn, so the channel's area is not known. The plan's width of 43 um for the core is missed, as the design note "The drawn core is 66.4 um wide, not 43 um" explains.

## Standby, wake and samples beyond full scale

With en low and clk stopped, the bias cell, the amplifiers and the ladder are off, and the analog current is the standby row above. That figure is the mean over the last 200 ns of a 1.2 us standby, and it was still falling, most of it drawn from vrefl, which the restore's shorts join to the S/H output while the amplifier's bias decays. When en rises with clk running, the clock generator holds p1 and the summing-node ties for about 480 ns while the bias settles, and codes are within 1 LSB from the wake figure above.

The input range is a difference vinp − vinn of -0.3 V to +0.3 V with the dark level at 0.3 V. Within 4 LSB of full scale, from -4 mV to 0 and from 32 mV to 36 mV, the code error row applies. Beyond that guard band a sample reads 0 below zero and 31 above full scale. Two flags compare the S/H output at the end of p2 with thresholds about 8 mV beyond vrefh and vrefl, the middle of the guard band at the output. Each is a first stage, whose second input pair on vrefh and the ladder tap l6 or on vrefl and l2 sets the threshold, a second stage and a small dynamic latch. Referred to the input on a slow ramp, they trip within the guard band as the table below gives, so they restore no in-range sample and every sample beyond the guard band. After a flagged sample the S/H is restored for about 7 ns at the start of the next p1, with Ch and the p1 load emptied, so the next sample starts with no memory of the flagged one and reads within the overdrive recovery below. The design notes "Samples beyond full scale read wrong codes and corrupt the next one" and "In-range samples near either end were restored" give the causes and the fix. The memory is the shift of a sample's reading after a full-scale previous sample against a zero one, from the S/H step term of the sign-off's 10 block runs at each corner (`python -m model.memory`), whose fit leaves out the conversions after a flagged level.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| end code error beyond the guard band, samples of -0.3 V to +0.3 V (LSB) | 0 | 0 | 0 |
| upper flag's trip on a slow input, mean and 3 sigma of 10 draws (LSB) | 32.44 to 35.58 | 32.33 to 35.40 | 32.46 to 35.88 |
| lower flag's trip on a slow input, mean and 3 sigma of 10 draws (LSB) | -3.37 to -1.01 | -3.13 to -0.85 | -3.65 to -1.19 |
| overdrive recovery, code error of the sample after one beyond full scale (LSB) | 1 | 0 | 1 |
| memory of a full-scale previous sample, mean of 10 draws (LSB) | 0.284 | 0.572 | 0.174 |
| memory of a full-scale previous sample, worst of 10 draws (LSB) | 0.313 | 0.693 | 0.266 |

## Curves

The curves are drawn by doc/plots.py from the sign-off's run folders (`make plots RUN=...`), and the layout by doc/layout.py from the drawn GDS (`make picture`).

![Transfer curve at tt](staircase_tt.png)

![DNL of every draw](dnl_draws.png)

![INL of every draw](inl_draws.png)

![S/H output settling at tt](sh_settling_tt.png)

![Drawn sample-and-hold core](layout_sh_core.png)

## What changed from the 0.35 um design, and why

The published design (Design of a very low power pipeline ADC for CMOS monolithic active pixel sensors dedicated to particle physics and biomedical imaging, sections 2 to 4) ran on 3.3 V in a 0.35 um process, at 25 MS/s and 1.7 mW a channel. Its architecture is kept. At 1.14 V the signal path has room only near 0.3 V, so every node of the sample-and-hold and the stages stays within a window about 200 mV wide above vrefl, the amplifiers have PMOS input pairs, and the four points below were budgeted again.

| Point | 0.35 um, 3.3 V design | emmpipe at 1.14 to 1.26 V | Reason |
|---|---|---|---|
| Switch charge injection | controlled by non-overlapping clocks of several phases, with the amplifier offset stored on the feedback capacitor of a symmetric pseudo-differential S/H (section 2.1) | the same, with every signal switch matched by one on the dark side, the input switches of both samples equal, early phases that open the summing-node switches 0.3 ns first, and a dark node in each stage reset by a switch identical to the summing node's | a 2 x 0.13 um input switch holds about 1.5 fC in its channel at tt by hand estimate, about 2 mV if half of it lands on 400 fF, which is above the 1 mV LSB, so it must cancel between the two sides rather than be made small |
| kT/C noise | 400 fF of sampling capacitance, 0.1 mV rms (section 2.2) | the same four 100 fF units and a 1 pF load on the output in p1 alone, with an estimate of 276.8 uV at ff_hot and 85 C, of which the p1 holding charge gives 243.5 uV and the p2 transfer 126.1 uV | the non-resetting S/H adds the noise of its holding loop in p1, which the kT/C of the sampling capacitance leaves out, and the load lowers the amplifier's share of it |
| OTA gain | telescopic cascode, 50 dB and 100 MHz into 1 pF (section 2.3) | telescopic cascode with a low-voltage NMOS cascode mirror and gain boosters, ota_sh 76.9, 80.3 and 65.3 dB at tt, ss_cold and ff_hot with its output at 0.47 V, and 275 to 323 MHz into 630 fF | the p2 step is five times the change of the sample, so the gain error needs 62 dB at the hot corner, where the constant-gm bias gives the least gain |
| Switch on-resistance | switch type and size not given in the paper | NMOS switches only, 0.13 um long where the node sits near vrefl and 0.2 um long where it rises to 0.47 V, where the longer device has the lower threshold | at 1.14 V, -20 C and slow, a PMOS or transmission gate is off at these levels, and a short NMOS nearly off at the top of the window |

The switches bench (`make switches`) gives each signal-path switch's on-resistance at ss_cold and its leakage at ff_hot, at the highest level its node reaches in operation. The figures below come from `signoff sim` runs of it on the circuits of commit 65358c0, and those of the p1 load's switch from runs on the circuits of commit 2fc7dcc.

| Switch | Node level (V) | On-resistance at ss_cold (kOhm) | Off leakage at ff_hot (pA) |
|---|---|---|---|
| S/H input, vinp and vinn to the Cs bottom plates | 0.333 | 1.20 | 1.19 |
| S/H output to Cf in p2 | 0.468 | 2.36 | 1.85 |
| S/H Cf to vrefl in p1 | 0.468 | 9.62 | 0.93 |
| S/H p1 load plate to vrefl | 0.300 | 0.99 | 1.33 |
| stage input to Cs and Cf, stage Cf to output | 0.468 | 2.36 | 1.85 |
| stage reference, series pair | 0.468 and 0.428 | 5.38 and 3.90 | 0.93 and 0.79 |
| stage summing node to output | 0.468 | 23.6 | 0.48 |

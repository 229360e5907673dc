# emmpipe

emmpipe is a 5-bit, 20 MS/s pipelined ADC channel for the column foot of a monolithic active pixel sensor, on IHP SG13G2 sg13_lv devices at 1.14 to 1.26 V and -20 to 85 C. A gain-4 non-resetting pseudo-differential sample-and-hold feeds three 1.5-bit stages and a 2-bit flash, SystemVerilog logic aligns and corrects the decisions, and a bias cell sleeps between beam trains. Every analog block is hand-written SPICE on the kit's transistors, resistors and capacitors. Nothing is laid out yet.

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

Every figure below comes from the schematic, in the `signoff run` that `.ci/run` made on a clean clone in this session, at the corner each column names (tt at 1.2 V and 27 C, ss_cold at 1.14 V and -20 C, ff_hot at 1.26 V and 85 C). The correction logic runs in Icarus through d_cosim and draws no simulated power, so the power figure leaves it out. The noise is an estimate from .noise of each phase frozen, at 85 C. Rows that miss are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Margin at the worst corner |
|---|---|---|---|---|---|
| all_codes | at least 32 codes | 32 | | | met |
| monotonic | no reversal | 0 | | | met |
| code_error | at most 1 LSB | 1 | 1 | 1 | met, 0 LSB to spare |
| power | at most 900 uW | 476 | | | 424 uW |
| standby | at most 1.0 uA | 0.041 | 0.031 | 0.115 | 0.885 uA at ff_hot |
| wake, settling time | at most 1000 ns | 660 | 660 | 610 | 340 ns at tt and ss_cold |
| sh_gain | 3.92 to 4.08 | 3.970 to 3.971 | 3.951 to 3.953 | 3.960 to 3.961 | 0.031 at ss_cold |
| sh_noise at 85 C | at most 300 uV | 278.9 | 290.5 | 240.3 | 9.5 uV at ss_cold |
| sh_offset, 30 samples at tt | within 3 mV, mean and 3 sigma | 0.055 to 0.205 mV | | | 2.8 mV |
| sh_phase_margin | at least 60 deg | 76.1 | 67.2 | 82.7 | 7.2 deg at ss_cold |
| stage_phase_margin | at least 60 deg | 80.5 | 65.0 | 86.1 | 5.0 deg at ss_cold |
| bias_start | started | yes | yes | yes | met |
| code_error_25msps, stretch | at most 1 LSB | 0 | 0 | 0 | met |
| sh_noise_low, stretch | at most 200 uV | 278.9 | 290.5 | 240.3 | missed by 90.5 uV |
| overrange_recovery, own row | at most 1 LSB | 6 | 2 | 14 | missed, on the pending list |
| residue_error, own row | within 2 mV | 0.36 | 0.46 | 0.58 | 1.42 mV at ff_hot |
| latch_after_early_p1 and p2, own rows | at least 100 ps | 206.7 | 285.9 | 153.0 | 53 ps at ff_hot |

The stage residue offsets of the same run are 0.23, 0.13 and -0.13 mV at tt, 0.29, 0.30 and 0.00 mV at ss_cold and 0.32, 0.11 and -0.39 mV at ff_hot, for stages 1 to 3. The latest decision of stage 1, from an input stepped across its upper threshold in 0.1 mV steps, comes 0.09 ns after the amplify phase has begun at ss_cold, and that sample's residue is 0.14 mV from the ideal.

The noise at ss_cold is made of a p1 charge term of 254.7 uV, a p2 term of 134.9 uV, flicker after the double sampling of 36.0 uV and gate leakage of 1.2 uV. The amplifiers in the loop benches of the same run give the following.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_sh DC gain with the output at 0.47 V (dB) | 76.9 | 80.4 | 65.6 |
| ota_sh unity-gain frequency into 630 fF (MHz) | 317.5 | 289.5 | 335.5 |
| S/H p2 and p1 crossovers (MHz) | 37.4, 149.0 | 37.3, 141.5 | 37.1, 138.5 |
| ota_st DC gain with the output at 0.47 V (dB) | 64.6 | 65.0 | 59.0 |
| stage amplify and reset crossovers (MHz) | 33.5, 104.5 | 37.7, 99.7 | 31.9, 101.6 |
| ota_sh and ota_st supply currents (uA) | 204.0, 25.5 | 145.2, 17.9 | 284.8, 36.0 |

A sample far above full scale still corrupts the next one: after a 64 mV sample the S/H output in p1 must reach about 0.62 V, which ota_sh cannot, as the design note "A sample far above full scale corrupts the next one at ff_hot" describes. The transfer curve at tt is doc/staircase_tt.png, drawn by doc/plots.py from the same run. doc/crossings.md holds each block's shortest bench at six crossings of the ranges, where every block worked and met its rows.

The staircase at tt took 662 s of processor time in `make cputime` in this session, with xtrtol=7, reltol=1e-3 and a 0.5 ns step. The same staircase without xtrtol, so that the digital bridges hold trtol at 1, with reltol=1e-4 and a 0.1 ns step, took 2724 s in a `signoff sim` run of this session. 69 of its 70 codes are identical to the fast run's. The other step lies 9 uV above an ideal transition, since the LSB at the pins is 0.987 mV, and it reads 20 in the slow run and 21 in the fast one. The last clean-clone run of .ci/run took 1328 s in all, with the sign-off's simulations on 8 workers and nothing else running on the machine. It gave every figure above unchanged from the earlier clean-clone run.

## Use

```
make setup      # Python environment and the correction logic's simulation build
make test       # pytest, then the whole sign-off run, then the open list
make crossings  # the shortest bench of each block at the crossings of the ranges, into doc/crossings.md
make cputime    # processor time of one staircase at tt on one core
make switches   # on-resistance at ss_cold and leakage at ff_hot of every signal-path switch
```

## Tools

The project needs ngspice with the kit's OSDI models, Icarus Verilog, Python 3 with the packages of requirements.txt, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make test` prints.

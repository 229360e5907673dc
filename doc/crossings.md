# Crossings of the ranges

The shortest bench of each block was run once at each crossing of the specification's ranges, by `make crossings` with the corners of mk/crossings.toml. sh_gain holds the extracted sample-and-hold core and sh_loop the extractions of its two cells, and every other block is its schematic. The sign-off's row text says schematic wherever any block of a bench is one. This file is written by doc/crossings.py from those runs, failures included.

Of 48 runs, 0 failed, and 0 row figures missed their limits.

| Corner | Conditions |
|---|---|
| ss_hot_high | ss, 1.26 V, 85 C, passives wcs |
| ss_cold_high | ss, 1.26 V, -20 C, passives wcs |
| ff_hot_low | ff, 1.14 V, 85 C, passives bcs |
| ff_cold_low | ff, 1.14 V, -20 C, passives bcs |
| ss_cold_fast_passives | ss, 1.14 V, -20 C, passives bcs |
| ff_hot_slow_passives | ff, 1.26 V, 85 C, passives wcs |

## sh_loop

| Corner | gain_at_0v47_db | ugf_mhz | p2_crossover_mhz | p1_crossover_mhz | Rows |
|---|---|---|---|---|---|
| ss_hot_high | 76.695 | 279.49 | 30.926 | 117.75 | sh_phase_margin met on the schematic, 79.7722 deg (at least 60) |
| ss_cold_high | 80.921 | 288.09 | 36.13 | 134.49 | sh_phase_margin met on the schematic, 70.9532 deg (at least 60) |
| ff_hot_low | 62.07 | 306.45 | 33.622 | 114.34 | sh_phase_margin met on the schematic, 79.3968 deg (at least 60) |
| ff_cold_low | 73.18 | 320.82 | 39.975 | 136.97 | sh_phase_margin met on the schematic, 70.9826 deg (at least 60) |
| ss_cold_fast_passives | 80.526 | 311.06 | 40.288 | 130.84 | sh_phase_margin met on the schematic, 65.9556 deg (at least 60) |
| ff_hot_slow_passives | 64.98 | 284.18 | 30.741 | 117.55 | sh_phase_margin met on the schematic, 82.6011 deg (at least 60) |

## stage_loop

| Corner | gain_at_0v47_db | ugf_mhz | amplify_crossover_mhz | reset_crossover_mhz | Rows |
|---|---|---|---|---|---|
| ss_hot_high | 64.42 | 146.94 | 28.573 | 89.027 | stage_phase_margin met on the schematic, 84.9705 deg (at least 60) |
| ss_cold_high | 65.493 | 152.74 | 38.98 | 106.48 | stage_phase_margin met on the schematic, 70.5261 deg (at least 60) |
| ff_hot_low | 56.69 | 148.75 | 30.685 | 94.767 | stage_phase_margin met on the schematic, 83.6713 deg (at least 60) |
| ff_cold_low | 63.456 | 171.59 | 42.185 | 122.82 | stage_phase_margin met on the schematic, 72.2778 deg (at least 60) |
| ss_cold_fast_passives | 66.04 | 167.09 | 43.1 | 118.07 | stage_phase_margin met on the schematic, 66.2594 deg (at least 60) |
| ff_hot_slow_passives | 58.805 | 140.62 | 27.608 | 84.605 | stage_phase_margin met on the schematic, 86.3676 deg (at least 60) |

## bias_start

| Corner | unit_current_ua | standby_na | Rows |
|---|---|---|---|
| ss_hot_high | 2.173 | 8.0634 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ss_cold_high | 1.5682 | 3.6646 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ff_hot_low | 2.7431 | 16.853 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ff_cold_low | 1.9882 | 5.0919 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ss_cold_fast_passives | 1.8108 | 3.5572 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ff_hot_slow_passives | 2.346 | 18.665 | bias_start met on the schematic, 1 1 = started (at least 1) |

## ladder_check

| Corner | tap3_err_mv | tap5_err_mv | iladder_ua | Rows |
|---|---|---|---|---|
| ss_hot_high | 0.067641 | 0.040582 | 3.631 | none judged |
| ss_cold_high | 0.062721 | 0.03763 | 3.6904 | none judged |
| ff_hot_low | 0.087466 | 0.052477 | 4.4109 | none judged |
| ff_cold_low | 0.083039 | 0.049821 | 4.4811 | none judged |
| ss_cold_fast_passives | 0.11846 | 0.071073 | 4.4791 | none judged |
| ff_hot_slow_passives | 0.056345 | 0.033804 | 3.6315 | none judged |

## comparator_check

| Corner | offset_mv | delay_10uv_rise_ns | delay_10uv_fall_ns | kick_diff_mv | Rows |
|---|---|---|---|---|---|
| ss_hot_high | 0.00092313 | 0.87064 | 0.92266 | 0.050089 | none judged |
| ss_cold_high | 0.0008891 | 0.86237 | 0.91505 | 0.025439 | none judged |
| ff_hot_low | 0.0008987 | 0.67284 | 0.71982 | 0.042192 | none judged |
| ff_cold_low | 0.00087773 | 0.6593 | 0.70745 | 0.025192 | none judged |
| ss_cold_fast_passives | 0.00087395 | 1.2829 | 1.3677 | 0.01698 | none judged |
| ff_hot_slow_passives | 0.00091962 | 0.55482 | 0.59291 | 0.051904 | none judged |

## clkgen_check

| Corner | nonoverlap_12_ns | nonoverlap_21_ns | early_to_latch_1_ps | early_to_latch_2_ps | Rows |
|---|---|---|---|---|---|
| ss_hot_high | 0.9254 | 0.9252 | 232.3 | 232.5 | latch_after_early_p1 met on the schematic, 232.3 ps (at least 100); latch_after_early_p2 met on the schematic, 232.5 ps (at least 100) |
| ss_cold_high | 0.8339 | 0.8338 | 222.2 | 222.2 | latch_after_early_p1 met on the schematic, 222.2 ps (at least 100); latch_after_early_p2 met on the schematic, 222.2 ps (at least 100) |
| ff_hot_low | 0.7673 | 0.7672 | 182.2 | 182.2 | latch_after_early_p1 met on the schematic, 182.2 ps (at least 100); latch_after_early_p2 met on the schematic, 182.2 ps (at least 100) |
| ff_cold_low | 0.705 | 0.7049 | 181.2 | 181.3 | latch_after_early_p1 met on the schematic, 181.2 ps (at least 100); latch_after_early_p2 met on the schematic, 181.3 ps (at least 100) |
| ss_cold_fast_passives | 1.0454 | 1.0452 | 285.9 | 286.1 | latch_after_early_p1 met on the schematic, 285.9 ps (at least 100); latch_after_early_p2 met on the schematic, 286.1 ps (at least 100) |
| ff_hot_slow_passives | 0.6595 | 0.6596 | 153 | 153 | latch_after_early_p1 met on the schematic, 153 ps (at least 100); latch_after_early_p2 met on the schematic, 153 ps (at least 100) |

## sh_gain

| Corner | offset_mv | out_p1_min_v | out_p1_max_v | Rows |
|---|---|---|---|---|
| ss_hot_high | 0.44501 | 0.2601 | 0.45411 | sh_gain met on the schematic, 3.93822 V/V (at least 3.92, at most 4.08) |
| ss_cold_high | 0.25589 | 0.25904 | 0.45467 | sh_gain met on the schematic, 3.96727 V/V (at least 3.92, at most 4.08) |
| ff_hot_low | 0.451 | 0.26087 | 0.45381 | sh_gain met on the schematic, 3.94438 V/V (at least 3.92, at most 4.08) |
| ff_cold_low | 0.23223 | 0.2595 | 0.45453 | sh_gain met on the schematic, 3.98075 V/V (at least 3.92, at most 4.08) |
| ss_cold_fast_passives | 0.23201 | 0.26644 | 0.45557 | sh_gain met on the schematic, 3.9773 V/V (at least 3.92, at most 4.08) |
| ff_hot_slow_passives | 0.49358 | 0.25306 | 0.45353 | sh_gain met on the schematic, 3.93056 V/V (at least 3.92, at most 4.08) |

## stage_residue

| Corner | stage1_gain | stage1_offset_mv | stage2_offset_mv | late_decision_ns | late_error_mv | Rows |
|---|---|---|---|---|---|---|
| ss_hot_high | 1.982 | 0.57328 | 0.31106 | -0.38382 | -0.23401 | residue_error met on the schematic, 0.852985 mV (at least -2, at most 2) |
| ss_cold_high | 1.994 | 0.16794 | 0.19981 | -0.21009 | 0.074583 | residue_error met on the schematic, 0.291669 mV (at least -2, at most 2) |
| ff_hot_low | 1.9881 | 0.35333 | 0.1183 | -0.38728 | -0.22058 | residue_error met on the schematic, 0.60992 mV (at least -2, at most 2) |
| ff_cold_low | 1.9965 | 0.057654 | 0.055756 | -0.25303 | -0.01905 | residue_error met on the schematic, -0.204633 mV (at least -2, at most 2) |
| ss_cold_fast_passives | 1.997 | 0.076273 | 0.014141 | -0.074806 | 0.026585 | residue_error met on the schematic, -0.184703 mV (at least -2, at most 2) |
| ff_hot_slow_passives | 1.9849 | 0.44271 | 0.34023 | -0.34525 | -0.25285 | residue_error met on the schematic, 0.74323 mV (at least -2, at most 2) |

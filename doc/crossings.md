# Crossings of the ranges

The shortest bench of each block was run once at each crossing of the specification's ranges, by `make crossings` with the corners of mk/crossings.toml, on the schematic. This file is written by doc/crossings.py from those runs, failures included.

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
| ss_hot_high | 76.699 | 295.29 | 33.066 | 135.65 | sh_phase_margin met on the schematic, 79.7236 deg (at least 60) |
| ss_cold_high | 80.922 | 305.01 | 38.578 | 156.18 | sh_phase_margin met on the schematic, 70.9432 deg (at least 60) |
| ff_hot_low | 62.381 | 318.9 | 35.578 | 129.04 | sh_phase_margin met on the schematic, 80.4995 deg (at least 60) |
| ff_cold_low | 73.31 | 337.39 | 42.268 | 156.91 | sh_phase_margin met on the schematic, 71.9541 deg (at least 60) |
| ss_cold_fast_passives | 80.526 | 328.71 | 43.257 | 152.43 | sh_phase_margin met on the schematic, 66.9123 deg (at least 60) |
| ff_hot_slow_passives | 65.268 | 298.03 | 32.441 | 133.14 | sh_phase_margin met on the schematic, 83.1047 deg (at least 60) |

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
| ss_hot_high | 2.173 | 7.9845 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ss_cold_high | 1.5682 | 3.3725 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ff_hot_low | 2.743 | 17.18 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ff_cold_low | 1.9882 | 4.9217 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ss_cold_fast_passives | 1.8108 | 3.2444 | bias_start met on the schematic, 1 1 = started (at least 1) |
| ff_hot_slow_passives | 2.346 | 18.888 | bias_start met on the schematic, 1 1 = started (at least 1) |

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
| ss_hot_high | 0.24484 | 0.23913 | 0.45399 | sh_gain met on the schematic, 3.94919 V/V (at least 3.92, at most 4.08) |
| ss_cold_high | 0.073628 | 0.23604 | 0.45437 | sh_gain met on the schematic, 3.97424 V/V (at least 3.92, at most 4.08) |
| ff_hot_low | 0.26574 | 0.2378 | 0.45362 | sh_gain met on the schematic, 3.9462 V/V (at least 3.92, at most 4.08) |
| ff_cold_low | 0.070491 | 0.23531 | 0.45425 | sh_gain met on the schematic, 3.97962 V/V (at least 3.92, at most 4.08) |
| ss_cold_fast_passives | 0.041099 | 0.24532 | 0.45499 | sh_gain met on the schematic, 3.98108 V/V (at least 3.92, at most 4.08) |
| ff_hot_slow_passives | 0.31047 | 0.22886 | 0.45334 | sh_gain met on the schematic, 3.93618 V/V (at least 3.92, at most 4.08) |

## stage_residue

| Corner | stage1_gain | stage1_offset_mv | stage2_offset_mv | late_decision_ns | late_error_mv | Rows |
|---|---|---|---|---|---|---|
| ss_hot_high | 1.982 | 0.57328 | 0.31106 | -0.38382 | -0.23401 | none judged |
| ss_cold_high | 1.994 | 0.16794 | 0.19981 | -0.21009 | 0.074583 | none judged |
| ff_hot_low | 1.9881 | 0.35333 | 0.1183 | -0.38728 | -0.22058 | none judged |
| ff_cold_low | 1.9965 | 0.057654 | 0.055756 | -0.25303 | -0.01905 | none judged |
| ss_cold_fast_passives | 1.997 | 0.076273 | 0.014141 | -0.074806 | 0.026585 | none judged |
| ff_hot_slow_passives | 1.9849 | 0.44271 | 0.34023 | -0.34525 | -0.25285 | none judged |

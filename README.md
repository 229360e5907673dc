# emmpipe

emmpipe is a 5-bit, 20 MS/s pipelined ADC channel for the column foot of a monolithic active pixel sensor, on IHP SG13G2 sg13_lv devices at 1.14 to 1.26 V and -20 to 85 C. A gain-4 non-resetting pseudo-differential sample-and-hold feeds three 1.5-bit stages and a 2-bit flash, SystemVerilog logic aligns and corrects the decisions, and a bias cell sleeps between beam trains. Every analog block is hand-written SPICE on the kit's transistors, resistors and capacitors. Nothing is laid out yet.

```
 vinp ─┐  ┌─────────┐  sh   ┌────────┐ r1 ┌────────┐ r2 ┌────────┐ r3 ┌────────┐
 vinn ─┴─►│  S/H ×4 ├──────►│stage 1 ├───►│stage 2 ├───►│stage 3 ├───►│flash 2b│
          └─────────┘       └───┬────┘    └───┬────┘    └───┬────┘    └───┬────┘
  vrefh, vrefl ─► ladder                  s1[1:0]      s2[1:0]     s3[1:0]  f[2:0]
  clk, en ─► clkgen (p1 p1e p2 p2e run)      └──────────┬──┴────────────┘
  en ─► bias (vbp vcp vcn)                       emmpipe_correct ─► code[4:0]
```

## Results

Every figure below comes from the schematic, in the `signoff run` that `.ci/run` made on a clean clone in this session, with the staircases starting after the bias has settled. The correction logic runs in Icarus through d_cosim and draws no simulated power, so the power figure leaves it out. Rows that miss are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| all_codes | at least 32 codes | 32 | | |
| monotonic | no reversal | 0 | | |
| code_error | at most 1 LSB | 2 | 2 | 3 |
| power | at most 900 uW | 464 | | |
| standby | at most 1.0 uA | 0.040 | 0.029 | 0.106 |
| wake | at most 1000 ns | 1490 | 1490 | 1490 |
| sh_gain | 3.92 to 4.08 | 3.956 to 3.961 | 3.947 to 3.962 | 3.875 to 3.876 |
| sh_offset, 30 samples | within 3 mV, mean and 3 sigma | -0.04 to 0.46 mV | | |
| sh_noise at 85 C | at most 300 uV | 584 | 612 | 567 |
| sh_phase_margin | at least 60 deg | 86 | 91 | 85 |
| stage_phase_margin | at least 60 deg | 69 | 69 | 69 |
| bias_start | started | yes | yes | yes |

The channel reads about 2 LSB high, as the design note "Codes sit two above the ideal" describes, and code 0 appears only at the lowest staircase step. The transfer curve is doc/staircase_tt.png, drawn by doc/plots.py from an earlier sign-off run of this session.

Switch figures come from `make switches` in this session. The worst on-resistance at ss_cold is 23.6 kOhm for the MDAC reset switch, and the sampling switches give 1.2 kOhm. The worst leakage into a summing node at ff_hot is 1.84 pA, against the 0.2 nA of the design review.

## Use

```
make setup      # Python environment and the correction logic's simulation build
make test       # pytest, then the whole sign-off run, then the open list
```

`make cputime` times one staircase at tt on one core. The whole sign-off run in the clean-clone CI run of this session took 41 minutes on 8 workers.

## Tools

The project needs ngspice with the kit's OSDI models, Icarus Verilog, Python 3 with the packages of requirements.txt, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

# emmpipe

emmpipe is a 5-bit, 20 MS/s pipelined ADC channel for the column foot of a monolithic active pixel sensor, on IHP SG13G2 sg13_lv devices at 1.14 to 1.26 V and -20 to 85 C. A gain-4 non-resetting pseudo-differential sample-and-hold feeds three 1.5-bit stages and a 2-bit flash, SystemVerilog logic aligns and corrects the decisions, and a bias cell sleeps between beam trains. Every analog block is hand-written SPICE on the kit's transistors, resistors and capacitors. Nothing is laid out yet.

```
          ┌──────────────── sh_core ────────────────┐
 vinp ─┐  │ ┌────────────┐  xm, xp  ┌────────┐      │  sh   ┌─────────────── stage ×3 ───────────────┐
 vinn ─┴─►│ │ sh_network ├─────────►│ ota_sh ├──────┼──────►│ mdac_network ⇄ ota_st, two comparators │─► ... ─► flash 2b
          │ └────────────┘◄─────────┴────────┘ out  │       └───────────────────┬────────────────────┘
          └─────────────────────────────────────────┘                     s1, s2, s3[1:0]     f[2:0]
  vrefh, vrefl ─► ladder (taps l2 to l6)                                        └──────┬───────────┘
  clk, en ─► clkgen (p1 p1e p2 p2e run p1eb p2eb)                          emmpipe_correct ─► code[4:0]
  en ─► bias (vbp vcp vcn)
```

Each stage is pseudo-differential like the sample-and-hold: ota_st's other input sits on a dark node that is reset by a switch identical to the summing node's, so the two switch charges cancel. The clock generator rests in p1 while the enable is low, with the summing nodes of the sample-and-hold tied to vrefl, and starts the phases about 480 ns after the enable rises, once the bias has settled.

## Results

RESULTS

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

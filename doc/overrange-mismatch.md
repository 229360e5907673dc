# Sample-and-hold after samples beyond full scale, under mismatch

`make overrange` at commit 2fc7dcc wrote this page through `python -m measure.overrange --report`. It ran the extracted S/H core with the restore cell and stage 1's load at tt over 5 mismatch draws. Each figure is the input-referred shift of a 16.5 mV sample after one 0.3 V beyond the dark level, against the same sample after an in-range one. A restore that stored the island at the reference in place of the amplifier's offset would move it by about 1.5 times that draw's offset.

| Draw | Shift after +0.3 V (mV) | Shift after -0.3 V (mV) |
|---|---|---|
| tt_sample_1 | -0.369 | -0.173 |
| tt_sample_2 | -0.307 | -0.170 |
| tt_sample_3 | -0.263 | -0.123 |
| tt_sample_4 | -0.512 | -0.243 |
| tt_sample_5 | -0.410 | -0.232 |

The largest shift is 0.512 mV, against the 1 mV that mk/overrange.toml allows.

# ota_sh unity-gain frequency at ss_cold misses 340 MHz

The unity-gain frequency of ota_sh into 630 fF is 275 MHz at ss_cold, 301 MHz at tt and 331 MHz at ff_hot, against 340 MHz asked at ss_cold. The beta multiplier gives 0.72 times the tt tail current at ss_cold, the input pair already works at a gm/Id of 25 there, the output carries 110 to 160 fF of its own capacitance, and the cascode losses above the booster bandwidths lower the transconductance by 20% at 300 MHz. A trial with a 220 uA tail at tt and a 180 um input pair reached 325 MHz, so about 240 uA would meet the target. That change is not made, because the plan sets the tail at 180 uA. The p2 loop crosses over at 56 MHz at ss_cold, above the 54 MHz that the settling budget assumes.

With the 180/0.16 um input pair and the folded p booster, the open-loop copy of sh_loop gives 289.5 MHz at ss_cold, still short of 340 MHz. In the sh_loop built on sh_network, with stage 1 and its comparators as the load, the p2 loop crosses over at about 37 MHz at every corner, under the 54 MHz that the settling budget assumes, and sh_gain gives 3.951 at ss_cold, 1.2% low and within the 2% of the specification. How much of that 1.2% is incomplete settling has not been separated from the other errors.

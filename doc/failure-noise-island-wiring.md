# The first drawn core missed the noise limit at tt

The first cut of the drawn core, simulated from its extraction, gave a noise estimate at 85 C of 301.4 uV at tt, 299.2 uV at ss_cold and 251.4 uV at ff_hot (`signoff sim` runs of sh_noise recorded with commit c6d6fe9), against 300 uV. On the schematic the same estimate had been 278.9, 290.5 and 240.3 uV. The rise was all in the p1 charge term, 241.2 to 267.0 uV at tt, which grows with the capacitance on the two summing nodes. The schematic had carried 4 fF of estimated joint wiring there. The extraction put 42.9 fF on the amplifier's inn and 41.2 fF on its inp, most of it from the pair's two full-length gate lanes beside the drain straps and the vdda ring, and 50.5 fF on xm and 44.2 fF on xp in the network, most of it from TopMetal1 channels running the length of the array over dummy plates tied to vss.

The amplifier's gates are now contacted on the top row only and reached by one via each, with the long metal3 gate lanes gone, which left 14.3 fF on inn and 15.0 fF on inp. In the network xm runs on TopMetal2 straps joined straight to its top plates, and xp's units are bridged on TopMetal1 where they touch, which left 27.9 fF on xm and 26.3 fF on xp. xp was given about 2 fF of extra run to stay within 2 fF of xm. With both cells redrawn the estimate is 286.5 uV at tt, 284.5 uV at ss_cold and 240.3 uV at ff_hot, in the later `signoff sim` runs recorded with the same commit.

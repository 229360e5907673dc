# The p1 holding loop had 55 degrees at ss_cold

Once sh_loop broke the loops of sh_network itself, with stage 1 and its comparators as the load, the p1 holding loop gave a phase margin of 55.8 degrees at ss_cold with the first ota_sh, and 54.4 degrees with the quieter ota_sh, against 60 asked. The other loops kept 65 degrees or more there. The 0.5/0.13 um summing-node switch xsxm sits in series between Ch and the xm island, and with the capacitance around it, its resistance at ss_cold made the path from out to xm lag about 40 degrees at 120 MHz, near the p1 crossover. Putting the input pair back to 150/0.13 um gave 57.3 degrees but cut the noise reduction at ff_hot to 21%. Widening xsxm, and xsxp with it so that the two sides still match, to 1/0.13 um gave 67.2 degrees at ss_cold, 76.1 at tt and 82.7 at ff_hot. It raised the noise estimate at 85 C from 267.5 to 278.9 uV at tt and from 286.7 to 290.5 uV at ss_cold, and the 30-sample offset stayed within 0.21 mV.

# Stage gain fitted at each decision

The first fit of the linearity bench gave each stage a gain and an offset at each decision, from the two to five samples that fall in each. At tt without mismatch, the gains of stage 1 came out at 1.985, 1.967 and 1.996, and those of stage 2 at 1.993, 2.017 and 1.993. The decision 1 samples span only 6 to 12 mV at the stage input, so a read error of 0.1 mV moves that gain by about 1%, and the spread was the fit's, not the circuit's.

Every decision flips the same Cf round the same amplifier, so the stage's gain does not depend on the decision, which sets only the reference charge. The bench now fits one gain for each stage and one offset for each decision. The gains are then 1.989, 1.994 and 2.001, and no sample lies more than 0.43 mV from its line at a stage output, 0.05 LSB at the input.

# Stage 1's comparators decide with part of the previous sample

The block bench of the linearity run drives the pipeline with one level a conversion and fits each stage's gain and offsets from the decisions the stage made, so every decision of every stage must occur. In the clean-clone run at commit 8e4dc0a, ss_cold draw 5 failed with "stage 2 never made decision 1", and the sign-off failed on it.

Measured in that run's block tables, stage 1 gave the middle decision to none of its three middle inputs in that draw. An S/H output of 59.4 mV above vrefl after one of 6.8 mV read as decision 0, and outputs of 68.1 mV and 65.6 mV after 116.9 mV and 111.7 mV read as decision 2, where the thresholds sit near 47 mV and 79 mV. Over the 10 draws of each corner, 12 of stage 1's decisions at ss_cold and 5 at tt differed from the ideal one, each toward the previous sample, and none at ff_hot. On the circuits of commit 8edc7fa, before the restore, two draws at ss_cold read the 68 mV input after 117 mV as decision 2 as well, and the 60 mV input after 7 mV as decision 1, so the effect is older than the restore. Where in the comparator the previous sample is held was not traced.

Every such decision lies inside the stage's redundancy: decision 0 is right up to 64 mV and decision 2 from 64 mV, so the residues stay in range and the codes do not move, as the staircase and the model's linearity show. A step from further away, ending near 64 mV, could take a decision past that point, and no bench looks for such a case yet.

The block bench now orders its levels so that two of stage 1's middle inputs follow a level near them, which gave every decision in all 30 draws of the clean-clone run at commit 089782c. The comparator itself is unchanged and stays open for the comparator work that follows.

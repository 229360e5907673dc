# A sample far above full scale corrupts the next one at ff_hot

The overrange bench at ff_hot (`signoff sim signoff/emmpipe.toml overrange --corner ff_hot`) read a sample that followed a 64 mV one as 17 where 3 is right (the input settled to 3.0 mV of its 2.5 mV step), 14 LSB high, and one after 48 mV 1 LSB high. At tt and ss_cold the largest error after a sample beyond full scale was 1 LSB, and samples after -16 mV read right at every corner. In p1 the output is vrefl + 5 times the previous sample less the new one, so after 64 mV it must reach about 0.62 V, above the range of ota_sh at ff_hot. xm is then not at virtual ground when p1e opens, and the error stays on Cf for the next transfer. The fix planned is to restore the islands after such a sample: two comparators on the S/H output against vrefh and vrefl flag a sample beyond full scale at the end of p2, and the ties then hold xm and xp at vrefl through the next p1 and release at the fall of p1e, as they do after the enable. It is not built yet, so the row overrange_recovery is on the pending list. With the drawn core extracted, the clean-clone CI run gives 13 LSB at ff_hot, 5 at tt and 1 at ss_cold.

The samples beyond full scale now follow the 70 conversions of the staircase in the same run, from 4135 ns, in place of a run of their own from power-up. The staircase's codes stayed the same at every corner, and so did every code of the samples beyond full scale and their followers, except two. At tt the sample of 3.2 mV after the first 64 mV one reads 9 where it read 8, and 3 is right, so after_overrange_error_lsb at tt went from 5 to 6 LSB. At ss_cold the first 16.5 mV sample, which now follows the staircase's last level of 33.25 mV, reads 17 where it read 16. The error after a sample far above full scale depends on what the islands held before it, so the two histories give different errors until the restore is built.

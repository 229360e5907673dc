Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan and the specification followed. The table keeps each fault found, its severity, the fix now in the design and the bench or run that covers it. Bench names are those of the sign-off configuration, and a run at every corner means tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With a holding capacitor equal to Cf the output in p1 swings to vrefl minus 128 mV on a full-scale step, below the cascode mirror floor at ss_cold.
     - Ch is four units and returns to vrefl in p2, so the output in p1 is vrefl plus five times the previous sample less the new one.
     - sh_gain at ss_cold prints out_p1_min_v and out_p1_max_v.
   * - R2
     - high
     - The finite-gain error follows the p2 step, and the constant-gm bias gives the lowest OTA gain at the hot corner.
     - The gain budget uses the fivefold step and asks for 62 dB at the hot corner. The gain bench feeds alternate full-scale samples.
     - sh_gain at every corner.
   * - R3
     - medium
     - The switch and the 2 kOhm, 1 pF column add a slow mode, so the S/H settles to 0.4% instead of 0.1%.
     - ota_sh is sized for its real 630 fF load with the switch and column poles in the budget.
     - sh_gain and staircase drive the input through the column model, and sh_gain judges the settling.
   * - R4
     - high
     - After a long standby xm leaks to an arbitrary level and the OTA clamps at wake, so codes settle only after 1.1 to 1.3 us.
     - xm and xp are tied to vrefl while run is low. run rises at the first p1e after the synchronised enable.
     - wake starts with both summing nodes discharged to ground.
   * - R5
     - medium
     - The two summing-node switches see different far-side capacitances, so their injected charges split differently and give up to 2.4 mV of offset.
     - Both are 0.5/0.13 um devices at vrefl, driven by the sharp p1e edge, with the systematic offset budgeted at 0.5 mV.
     - sh_offset prints the mean and sigma over 30 mismatch samples.
   * - R6
     - medium
     - A common mode made from a PMOS replica rises to 0.7 V at ff_hot, where summing-node switches lose overdrive and long switches leak about 10 nA.
     - Every OTA input common mode is vrefl, and summing-node switches are short devices.
     - ``make switches`` prints each switch's on-resistance at ss_cold and leakage at ff_hot, listed in the README.
   * - R7
     - medium
     - The p1 holding loop samples OTA noise with a referral factor of 1.56, so the noise is 245 to 290 uV, not 195 uV.
     - The budget counts the p1 term this way. If the 300 uV row misses, the p1 loop gets more load.
     - sh_noise prints its kT/C, p1 and p2 terms. The row misses at every corner and is on the pending list with its figures.
   * - R8
     - high
     - At about 10 s of CPU per conversion the runs of CI need 215 to 260 core-minutes, and the agreement staircase alone fills the default time limit.
     - The first landed staircase is timed and CI is budgeted from it. The 25 MS/s staircase uses 1 mV steps.
     - ``make cputime`` times one staircase at tt, and .ci/run prints its own time.
   * - R9
     - low
     - A signed sum of supply currents cancels a current from vrefh to vrefl through the ladder.
     - The standby figure sums the magnitudes of the currents into vdda, vrefh and vrefl.
     - standby prints istandby_ua from a transient.
   * - R10
     - low
     - The stage OTA's feedback factor ignores the input pair's capacitance, so 52 dB gives 0.76% of gain error.
     - ota_st is budgeted at 56 dB with a feedback factor of 0.33.
     - stage_loop at every corner.
   * - S1
     - medium
     - The noise estimate leaves out the kT/C of the xp island, which is frozen when p1e falls while xm has followed it only within the p1 loop's bandwidth, so it does not cancel.
     - The xp island's kT/C is added to the estimate as an uncorrelated term with the same input referral as the xm island.
     - sh_noise prints kt_xp_uv.

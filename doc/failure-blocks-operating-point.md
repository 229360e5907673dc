# Block bench without an operating point in one draw

The linearity bench drives the pipeline from sources with the clock generator's edges, so that each draw needs no wake of about 600 ns. It starts at full supply from an operating point, where the bias cell sits started. In the first trial run of two draws at each corner, ss_cold draw 1 found no operating point. Gmin stepping, source stepping and the transient operating point all failed, the last with a time step too small at the first point, and the run gave no figures. The same deck at tt had needed the transient operating point as well, after about 20 s of failed stepping.

Two starts without an operating point were tried at tt. With `uic` and the bias lines preset, the summing nodes of the sample-and-hold were released after one phase from a state that no phase had defined, and the sample-and-hold's gain came out at -7.7. With the supplies ramped over 20 ns and the bias capacitors preset, the bias cell fell back to its zero-current state and took about 700 ns to restart, longer than a wake.

A 1 Tohm shunt from every node to ground (`rshunt`) gives the switched islands a DC path. With it, dynamic gmin stepping converges at once, and all six draws of the next trial run gave their figures. The shunt leaks 0.3 pA, which moves a 50 fF node by 0.3 uV in a period. reltol 1e-3 in place of 3e-4 lost the operating point again at tt, so the bench keeps 3e-4.

# Loop benches on the product networks read 1 to 2 degrees

The first sh_loop built on sh_network and ota_sh, with stage 1 as the load, found no operating point: in the p1 copies stage 1 amplifies, so its summing node and dark node had no DC level, and ngspice fell back to a transient operating point that left the 1 F coupling capacitors of the open-loop copies uncharged. Holding stage 1's reset switch closed in p1 gives those nodes their level and loads the output alike, since its input switches are open in either state. The bench then converged but gave phase margins of 1 to 2 degrees at every corner, with the voltage and current injections disagreeing by 100 degrees at the crossover. A 1 mV step at the break point of the same frozen p2 network settled in a transient without ringing, so the loop itself was sound. The four copies shared one ladder, and the comparators of stage 1 carried the injected signal through their input pairs onto the shared taps and into the other copies. Each copy now has its own ladder as it has its own bias cell, and sh_loop at tt then gave 86 degrees in p2 and 65 in p1, with the first ota_sh and 0.5 um summing-node switches. The set-reset latches of the comparators also settled at their metastable point (q and qb both at 0.585 V at tt) with the latch clock low, so the comparators in the loop benches sit latched.

# Comparator trip point lost in the simulator's tolerance

With the sign-off reltol of 1e-4, comparator_check at ss_cold found no fall of q at 10 uV below the trip point after a high decision. A trial run of the same deck showed why. After a high decision, inputs of 50, 66, 76 and 86 uV above the earlier trip decided low, high, low and high, so the bisection had settled on noise. The tolerance leaves about 0.1 mV of numerical error on the latch nodes, which is more than 10 uV times the preamplifier gain of 4. With reltol 1e-6 and vntol 10 nV set after each reset, the same inputs decide monotonically, and the bench gives its trip points and near-threshold delays from those runs.

# The whole channel had no operating point

The first staircase at tt stopped before its first time point. Gmin stepping, source stepping and the transient operating point all failed, and every node of the channel came out as not a number. The channel holds floating summing nodes, dynamic latches and the bias cell's two stable states, so a DC solution at full supply has many candidates and no good starting guess. The board now ramps vdda, vddd, both references and the enable from zero to their levels in 5 ns. The operating point is then the trivial one with every source at zero, and the circuit finds its own state as the supplies rise. The clock starts at 10 ns and the logic reset ends at 60 ns, so the ramp is over before either.

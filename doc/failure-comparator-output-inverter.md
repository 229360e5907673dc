# Wider set-reset drivers did not speed up the comparator

Doubling the inverters that turn decp and decn into setb and resetb, with the same ratio, and the pull-ups of the set-reset latch, made the decision at 1 mV 20 ps slower at ss_cold (0.97 ns against 0.95 ns, in a trial deck made from comparator_check's ss_cold run). The inverters switch near 0.7 V so that the losing node's bump of 0.56 V does not reach them, and the winning node rises slowly through that range, so the time was in the latch, not in the drivers. A latch tail of 2 um instead of 1 um took 0.14 ns off the same decision, and it stays. The inverter pull-downs went from 0.3 to 0.45 um, which lowers their threshold a little and took about 60 ps off a decision at 10 uV in the same trial deck, while resetb still stayed above 0.68 V during the bump.

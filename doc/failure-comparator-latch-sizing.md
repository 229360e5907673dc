# Wider latch and set-reset devices left the near-threshold delay unchanged

After the latch tail went to 2 um, three more trials aimed at the 1.33 ns fall delay at 10 uV in comparator_check at ss_cold. A regenerative PMOS pair of 3 um instead of 2 um gave 1.38 ns, because its own capacitance offsets its gain. An NMOS pair of 1.5 um instead of 1 um gave 1.32 ns. Series pull-downs of 2 um in the q gate and a 2 um pull-up on qb balanced rise and fall at 1.30 and 1.31 ns but moved the trip points apart, to -81 and +41 uV, because setb and resetb then carry unequal loads. None of them is kept.

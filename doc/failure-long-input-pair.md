# Longer input devices raised the top gain but slowed the p2 loop

A longer input pair in ota_sh gives more output resistance and a higher source, and the open-loop copies of sh_loop at ff_hot gave 56.4 dB at 0.47 V with 150/0.3 um and 59.6 dB with 250/0.5 um. The gate capacitance of those pairs on the summing node lowered the feedback factor, and sh_loop at ss_cold gave p2 crossovers of 46.3 MHz and 31.7 MHz against 55.8 MHz before, with the p1 crossover at 180 MHz and 114 MHz. A 150/0.2 um pair still gave 52.7 MHz. The pair is now 180/0.16 um, which kept the p2 crossover at 56.2 MHz at ss_cold in sh_loop as it stood before it was rebuilt on sh_network, and lowers the pair's flicker noise between 1 and 20 MHz.

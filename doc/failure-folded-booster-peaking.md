# The folded p booster peaked and cut the unity-gain frequency to 255 MHz

Without a capacitor on its output, the folded booster of ota_sh peaked at ss_cold: the swing of the cascode gate rose from 0.7 to 2.9 times the input between 20 MHz and 158 MHz. The open-loop gain times frequency of ota_sh into 630 fF fell from 336 MHz below 60 MHz to 250 MHz at 300 MHz, and the unity-gain frequency at ss_cold was 255 MHz against 275 MHz before. A cap_cmim of 6 by 6 um (55 fF) from the cascode gate to ground damps it, and with the final sizes the open-loop copy gives 289.5 MHz at ss_cold, and the p2 crossover was 56.2 MHz in sh_loop as it stood before it was rebuilt on sh_network with stage 1 as its load. A 4 by 4 um capacitor left 275 MHz, and an 8 by 8 um one gave 289 MHz but lowered the p2 crossover to 55.0 MHz. The same booster in ota_st keeps 69 degrees in the unity-gain reset loop at ss_cold with 4.5 by 4.5 um (31 fF), against 63 degrees with 2 by 2 um.

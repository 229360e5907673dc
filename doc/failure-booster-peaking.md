# The PMOS cascode booster peaked and left 7 degrees in the p1 loop

The first sh_loop run gave a phase margin of 7 degrees in the p1 holding loop at tt and a negative one at ss_cold, and the open-loop gain of ota_sh rose again between 30 MHz and 100 MHz. The booster of the PMOS cascode crossed over near 1 GHz, above the pole of its source follower at the cascode gate, so its own loop rang. A 75 fF capacitor on the booster output (XCC) moves its crossover to about 100 MHz, and the p1 loop now has 91 to 95 degrees at every corner. Halving that capacitor changed the unity-gain frequency by less than 1% and cost up to 7 degrees, so it was kept.

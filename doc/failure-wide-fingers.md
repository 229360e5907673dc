# A 90 um single-finger PMOS carried almost no current

A trial ota_sh tail drawn as one sg13_lv_pmos with w=90u and l=1u carried 3 uA instead of 170 uA. The kit's PSP model gives wrong currents when the width of one finger is far above 10 um, and a 15 um finger already carried less per micron than a 1 um finger. Every device now uses fingers of at most 5 um, and the tails use fingers of 1 um so that the 2 uA per um convention of vbp holds exactly.

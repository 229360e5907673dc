# Noise trials that cost speed or broke the n booster

At tt and 85 C the first ota_sh had 10.9 nV per root hertz of input noise averaged over 1 to 20 MHz, with the n booster (6.1) nearly as loud as the input pair (6.4), because the mirror sat near triode and passed the booster's input noise to the output through its drain conductance. A mirror of 64/0.6 um lowered the total to 10.5 but cut the unity-gain frequency at ss_cold to 245 MHz. Sinks of 2/2 um in the n booster could not carry their 7.8 uA at the 0.17 V the folding cascodes leave them, the booster stopped working and the gain at ff_hot fell to 24 to 28 dB. Twice the n booster current with a 16 um pair gave 9.6 but 256 MHz at ss_cold and 61.7 dB at 0.22 V at ff_hot. The noise came down instead from the mirror drains raised by 30 mV (rppd of xr2 at 125 um), a 32/0.4 um mirror, a 12 um pair in the n booster, a vcp that is lower when cold, the folded p booster and a 180/0.16 um input pair: 7.83 at tt and 7.51 at ff_hot, with the input pair at 57% of the total.

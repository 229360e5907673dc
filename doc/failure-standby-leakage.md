# Bias cell and booster leakage in standby at ff_hot

With en low the bias cell drew 918 nA at ff_hot, and one ota_sh drew 140 nA. An sg13_lv_nmos of l=1u leaks about 12 nA per um at 85 C with its full drain voltage, and the 160 um core device of the beta multiplier and the 4 um sinks of the PMOS booster saw that voltage. A series switch at the foot of the core resistor and a small divider switch now cut those paths, and the booster loads and follower take their supply from a PMOS gated by vbp, which turns off with the tails. The cell now draws 18 nA at ff_hot in standby, and one ota_sh with three ota_st draw 33 nA.

# Undecoupled cascode gates cut the OTA transconductance at high frequency

With vcp and vcn taken straight from the bias cell, the transconductance of ota_sh fell by 30% between 1 MHz and 300 MHz and its unity-gain frequency into 630 fF was 236 MHz at ss_cold. The divider that makes vcp has an output resistance of about 30 kOhm, so the gate of the diode-side PMOS cascode followed its source through Cgs and the cascode source looked inductive. The bias cell now holds vcp with 1 pF and vcn with 0.5 pF of cap_cmim, which raised the unity-gain frequency to 270 MHz at ss_cold. Before that, doubling the NMOS booster current had removed about 100 fF of apparent output capacitance, which came from the cascode gate-drain capacitance multiplied by the mirror conductance over the booster transconductance.

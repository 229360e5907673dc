# The charge probe read the input pair's gate current as charge

The first run of the charge estimate gave 298 uV at tt and 85 C on the ota_sh then in the work tree, with a p1 term of 252 uV and a p2 term of 156 uV. The probe integrates the current through the summing-node switches, but the gate tunnelling current of the OTA input pair enters the islands directly. In p1 the loop returns that current through the switches, so the probe turned its shot noise into a charge whose density rose as 1/f², and about 16% of the p1 variance lay below 10 kHz. In p2 the frozen islands integrated it down to the corner of their 1 GOhm DC paths, and it made 22% of the p2 output's variance. In the circuit an island integrates it only while it is held, for 25 ns.

The estimate now leaves PSP's gate current sources (igs, igd, igb) out of both phase terms and prints them as leak_uv, the current's density read from the p2 output at 100 kHz and integrated over 25 ns. That term is 1 to 4 uV, and the figure at tt fell to 267 uV with the same circuit.

# First loop benches measured nonsense loop gains

The first sh_loop gave crossovers below 1 MHz and phases near 180 degrees. Three faults in the bench caused it. All OTA copies shared one bias cell, so the injected signals of one copy reached the others through vbp, vcp and vcn. Switch gates written as {vdd} became a floating node named after the parameter instead of the supply. The 100 GOhm path that gives the summing node its DC level dropped 64 mV at tt and more at ff_hot because of the gate leakage of the 150 um input pair. Every copy now has its own bias cell, switch gates tie to vdda, and the DC path is 10 MOhm, far above the impedance of the capacitors at the crossover.

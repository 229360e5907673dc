* board around the channel

* Supplies ramp up in 20 ns, since the whole channel has no operating point that ngspice finds at full supply.
* A 5 ns ramp stopped with too small a time step at about 2 ns at ff_hot in the stage and overrange benches.
vsupa vdda 0 PWL(0 0 20n {vdd})
vsupd vddd 0 PWL(0 0 20n {vddd})

* references through their board network
vsrefh refh 0 PWL(0 0 20n {vrefl_level + 0.128})
vsrefl refl 0 PWL(0 0 20n {vrefl_level})
rrefh refh vrefh 200
rrefl refl vrefl 200
crefh vrefh 0 2p
crefl vrefl 0 2p

* clock with 100 ps edges through a driver resistance
vclk clksrc 0 PULSE(0 {vddd} 10n 0.1n 0.1n {period/2 - 0.1n} {period} {ncycles})
rclk clksrc clk 100

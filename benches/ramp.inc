* rising staircase as a ramp less a sawtooth, so that each step has a 100 ps edge
vbase srcn 0 {vrefl_level}
vramp ramp srcn PWL(0 {first} {start} {first} {stop} {first + step*(stop - start)/period})
vsaw ramp srcp PULSE(0 {step} {start} {period - 0.1n} 0.1n 0 {period})

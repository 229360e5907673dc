# Faster latch clock doubled the comparator's kick

Doubling the inverter that makes latchb from the latch clock took about 55 ps off the decision at 1 mV (0.76 ns against 0.81 ns), but raised the kick on each 2 kOhm source from 1.82 mV to 3.39 mV in comparator_check at ss_cold. The half copies of the latch inputs that cancel part of the kick are driven by latchb, and a faster latchb makes them inject before the latch inputs do. The inverter keeps its first size.

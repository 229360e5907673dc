* supplies, enable, phases and references of a settled start

* The phases come from sources with the clock generator's delays at tt (clkgen_check), taken from the
* rise of clk at start + n period to the middle of each edge, whose length is the deck's edge. Without the
* clock generator the supplies can stand at full level from the operating point, where the bias cell sits
* started, so no wake is simulated.
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
ven en 0 {vddd}
vrun runsrc 0 PWL(0 0 {start + 25.69n} 0 {start + 25.79n} {vddd})
vp1 p1src 0 PULSE(0 {vddd} {start + 1.6n - edge/2} {edge} {edge} {24.24n - edge} {period})
vp1e p1esrc 0 PULSE(0 {vddd} {start + 1.6n - edge/2} {edge} {edge} {23.89n - edge} {period})
vp2 p2src 0 PULSE({vddd} 0 {start + 0.79n - edge/2} {edge} {edge} {25.86n - edge} {period})
vp2e p2esrc 0 PULSE({vddd} 0 {start + 0.44n - edge/2} {edge} {edge} {26.21n - edge} {period})
vp1eb p1ebsrc 0 PULSE({vddd} 0 {start + 1.8n - edge/2} {edge} {edge} {23.9n - edge} {period})
vp2eb p2ebsrc 0 PULSE(0 {vddd} {start + 0.65n - edge/2} {edge} {edge} {26.2n - edge} {period})
* output resistance of the clock generator's drivers
rrun runsrc run 200
rp1 p1src p1 30
rp1e p1esrc p1e 30
rp2 p2src p2 30
rp2e p2esrc p2e 30
rp1eb p1ebsrc p1eb 60
rp2eb p2ebsrc p2eb 60

* references through their board network
vsrefh refh 0 {vrefl_level + 0.128}
vsrefl refl 0 {vrefl_level}
rrefh refh vrefh 200
rrefl refl vrefl 200
crefh vrefh 0 2p
crefl vrefl 0 2p

* clock generator phases, edges, enable and current
vddd vddd 0 {vddd}
* 20 MHz clock with 100 ps edges, stopped low after 1.1 us
vraw raw 0 pulse(0 {vddd} 5n 100p 100p 24.9n 50n)
bclk clk 0 v = time < 1.1u ? v(raw) : 0
* enable rises between clock edges and falls at 1 us
ven en 0 pwl(0 0 102n 0 102.1n {vddd} 1002n {vddd} 1002.1n 0)
xdut vddd 0 clk en p1 p1e p2 p2e run p1eb p2eb clkgen
* switch gates and wiring, comparator clocks, the S/H enable logic
cp1 p1 0 150f
cp1e p1e 0 150f
cp2 p2 0 150f
cp2e p2e 0 150f
cp1eb p1eb 0 60f
cp2eb p2eb 0 60f
crun run 0 20f
.tran 10p 1.6u
* non-overlap and early fall in a settled cycle
.meas tran t12 trig v(p1) val={vddd/2} td=500n fall=1 targ v(p2) val={vddd/2} td=500n rise=1
.meas tran t21 trig v(p2) val={vddd/2} td=500n fall=1 targ v(p1) val={vddd/2} td=540n rise=1
.meas tran t1e trig v(p1e) val={vddd/2} td=500n fall=1 targ v(p1) val={vddd/2} td=500n fall=1
.meas tran t2e trig v(p2e) val={vddd/2} td=500n fall=1 targ v(p2) val={vddd/2} td=500n fall=1
.meas tran nonoverlap12_ns param='1e9*t12'
.meas tran nonoverlap21_ns param='1e9*t21'
.meas tran advance1_ns param='1e9*t1e'
.meas tran advance2_ns param='1e9*t2e'
* comparator clock against the early phase it complements
.meas tran s1 trig v(p1e) val={vddd/2} td=500n fall=1 targ v(p1eb) val={vddd/2} td=500n rise=1
.meas tran s2 trig v(p2e) val={vddd/2} td=500n fall=1 targ v(p2eb) val={vddd/2} td=500n rise=1
.meas tran skew1_ps param='1e12*s1'
.meas tran skew2_ps param='1e12*s2'
* edges from 10% to 90%
.meas tran r1 trig v(p1) val={0.1*vddd} td=500n rise=1 targ v(p1) val={0.9*vddd} td=500n rise=1
.meas tran f1 trig v(p1) val={0.9*vddd} td=500n fall=1 targ v(p1) val={0.1*vddd} td=500n fall=1
.meas tran r1e trig v(p1e) val={0.1*vddd} td=500n rise=1 targ v(p1e) val={0.9*vddd} td=500n rise=1
.meas tran f1e trig v(p1e) val={0.9*vddd} td=500n fall=1 targ v(p1e) val={0.1*vddd} td=500n fall=1
.meas tran r2 trig v(p2) val={0.1*vddd} td=500n rise=1 targ v(p2) val={0.9*vddd} td=500n rise=1
.meas tran f2 trig v(p2) val={0.9*vddd} td=500n fall=1 targ v(p2) val={0.1*vddd} td=500n fall=1
.meas tran r2e trig v(p2e) val={0.1*vddd} td=500n rise=1 targ v(p2e) val={0.9*vddd} td=500n rise=1
.meas tran f2e trig v(p2e) val={0.9*vddd} td=500n fall=1 targ v(p2e) val={0.1*vddd} td=500n fall=1
.meas tran r1eb trig v(p1eb) val={0.1*vddd} td=500n rise=1 targ v(p1eb) val={0.9*vddd} td=500n rise=1
.meas tran f1eb trig v(p1eb) val={0.9*vddd} td=500n fall=1 targ v(p1eb) val={0.1*vddd} td=500n fall=1
.meas tran r2eb trig v(p2eb) val={0.1*vddd} td=500n rise=1 targ v(p2eb) val={0.9*vddd} td=500n rise=1
.meas tran f2eb trig v(p2eb) val={0.9*vddd} td=500n fall=1 targ v(p2eb) val={0.1*vddd} td=500n fall=1
.meas tran edge_p1_ps param='1e12*max(r1,f1)'
.meas tran edge_p1e_ps param='1e12*max(r1e,f1e)'
.meas tran edge_p2_ps param='1e12*max(r2,f2)'
.meas tran edge_p2e_ps param='1e12*max(r2e,f2e)'
.meas tran edge_p1eb_ps param='1e12*max(r1eb,f1eb)'
.meas tran edge_p2eb_ps param='1e12*max(r2eb,f2eb)'
* enable: run after the second clock rise, then a whole p2 and a whole p1
.meas tran trun trig v(clk) val={vddd/2} td=150n rise=1 targ v(run) val={vddd/2} rise=1
.meas tran run_delay_ns param='1e9*trun'
.meas tran wp1 trig v(p1) val={vddd/2} rise=1 targ v(p1) val={vddd/2} fall=1
.meas tran wp2 trig v(p2) val={vddd/2} rise=1 targ v(p2) val={vddd/2} fall=1
.meas tran wp1s trig v(p1) val={vddd/2} td=500n rise=1 targ v(p1) val={vddd/2} td=500n fall=1
.meas tran first_p1_ns param='1e9*wp1'
.meas tran first_p2_ns param='1e9*wp2'
.meas tran settled_p1_ns param='1e9*wp1s'
* phases and comparator clocks stay low while run is low
.meas tran idle_before_v max par('max(max(max(v(p1),v(p2)),max(v(p1e),v(p2e))),max(v(p1eb),v(p2eb)))') from=0 to=150n
.meas tran idle_after_v max par('max(max(max(v(p1),v(p2)),max(v(p1e),v(p2e))),max(v(p1eb),v(p2eb)))') from=1005n to=1.6u
* supply current running at 20 MHz, and with en low and the clock stopped
.meas tran ivddd_ua avg par('-1e6*i(vddd)') from=500n to=1000n
.meas tran istandby_na avg par('-1e9*i(vddd)') from=1.4u to=1.6u
.end

* clock generator phases, edges, enable sequence and current
* supply ramped from zero, so the operating point is trivial at every corner
vddd vddd 0 pwl(0 0 20n {vddd})
* 20 MHz clock with 100 ps edges, stopped low after 950 ns
vraw raw 0 pulse(0 {vddd} 5n 100p 100p 24.9n 50n)
bclk clk 0 v = time < 950n ? v(raw) : 0
* enable rises between clock edges and falls in a phase 2 at 852 ns
ven en 0 pwl(0 0 102n 0 102.1n {vddd} 852n {vddd} 852.1n 0)
xdut vddd 0 clk en p1 p1e p2 p2e run p1eb p2eb clkgen
* switch gates and wiring, comparator clocks, the S/H enable logic
cp1 p1 0 150f
cp1e p1e 0 150f
cp2 p2 0 150f
cp2e p2e 0 150f
cp1eb p1eb 0 60f
cp2eb p2eb 0 60f
crun run 0 20f
* A 0.1 ns step in place of 20 ps moved no figure by more than 1 ps at tt, in a quarter of the time.
.control
tran 0.1n 1.05u 0 0.5n
let half = vecmax(v(vddd))/2
let low = 0.1*vecmax(v(vddd))
let high = 0.9*vecmax(v(vddd))
* one settled cycle, from the clock fall after 720 ns to the next clock fall
meas tran clock_fall when v(clk)=$&half fall=1 from=720n
meas tran clock_rise when v(clk)=$&half rise=1 from=$&clock_fall
meas tran p1e_fall when v(p1e)=$&half fall=1 from=$&clock_fall
meas tran p1_fall when v(p1)=$&half fall=1 from=$&clock_fall
meas tran p1eb_rise when v(p1eb)=$&half rise=1 from=$&clock_fall
meas tran p2_rise when v(p2)=$&half rise=1 from=$&clock_fall
meas tran p2e_fall when v(p2e)=$&half fall=1 from=$&clock_rise
meas tran p2_fall when v(p2)=$&half fall=1 from=$&clock_rise
meas tran p2eb_rise when v(p2eb)=$&half rise=1 from=$&clock_rise
meas tran p1_rise when v(p1)=$&half rise=1 from=$&clock_rise
let nonoverlap_12_ns = 1e9*(p2_rise-p1_fall)
let nonoverlap_21_ns = 1e9*(p1_rise-p2_fall)
let early_to_late_1_ns = 1e9*(p1_fall-p1e_fall)
let early_to_late_2_ns = 1e9*(p2_fall-p2e_fall)
let early_to_latch_1_ps = 1e12*(p1eb_rise-p1e_fall)
let early_to_latch_2_ps = 1e12*(p2eb_rise-p2e_fall)
let clock_to_p1e_fall_ps = 1e12*(p1e_fall-clock_fall)
let clock_to_p2e_fall_ps = 1e12*(p2e_fall-clock_rise)
echo nonoverlap_12_ns = $&nonoverlap_12_ns
echo nonoverlap_21_ns = $&nonoverlap_21_ns
echo early_to_late_1_ns = $&early_to_late_1_ns
echo early_to_late_2_ns = $&early_to_late_2_ns
echo early_to_latch_1_ps = $&early_to_latch_1_ps
echo early_to_latch_2_ps = $&early_to_latch_2_ps
echo clock_to_p1e_fall_ps = $&clock_to_p1e_fall_ps
echo clock_to_p2e_fall_ps = $&clock_to_p2e_fall_ps
* edges from 10% to 90% in the same cycle
meas tran fall_p1 trig v(p1) val=$&high fall=1 td=$&clock_fall targ v(p1) val=$&low fall=1 td=$&clock_fall
meas tran rise_p1 trig v(p1) val=$&low rise=1 td=$&clock_rise targ v(p1) val=$&high rise=1 td=$&clock_rise
meas tran fall_p1e trig v(p1e) val=$&high fall=1 td=$&clock_fall targ v(p1e) val=$&low fall=1 td=$&clock_fall
meas tran rise_p1e trig v(p1e) val=$&low rise=1 td=$&clock_rise targ v(p1e) val=$&high rise=1 td=$&clock_rise
meas tran rise_p2 trig v(p2) val=$&low rise=1 td=$&clock_fall targ v(p2) val=$&high rise=1 td=$&clock_fall
meas tran fall_p2 trig v(p2) val=$&high fall=1 td=$&clock_rise targ v(p2) val=$&low fall=1 td=$&clock_rise
meas tran rise_p2e trig v(p2e) val=$&low rise=1 td=$&clock_fall targ v(p2e) val=$&high rise=1 td=$&clock_fall
meas tran fall_p2e trig v(p2e) val=$&high fall=1 td=$&clock_rise targ v(p2e) val=$&low fall=1 td=$&clock_rise
meas tran rise_p1eb trig v(p1eb) val=$&low rise=1 td=$&clock_fall targ v(p1eb) val=$&high rise=1 td=$&clock_fall
meas tran fall_p1eb trig v(p1eb) val=$&high fall=1 td=$&clock_rise targ v(p1eb) val=$&low fall=1 td=$&clock_rise
meas tran fall_p2eb trig v(p2eb) val=$&high fall=1 td=$&clock_fall targ v(p2eb) val=$&low fall=1 td=$&clock_fall
meas tran rise_p2eb trig v(p2eb) val=$&low rise=1 td=$&clock_rise targ v(p2eb) val=$&high rise=1 td=$&clock_rise
let edge_p1_ps = 0.5e12*(rise_p1+fall_p1+abs(rise_p1-fall_p1))
let edge_p1e_ps = 0.5e12*(rise_p1e+fall_p1e+abs(rise_p1e-fall_p1e))
let edge_p2_ps = 0.5e12*(rise_p2+fall_p2+abs(rise_p2-fall_p2))
let edge_p2e_ps = 0.5e12*(rise_p2e+fall_p2e+abs(rise_p2e-fall_p2e))
let edge_p1eb_ps = 0.5e12*(rise_p1eb+fall_p1eb+abs(rise_p1eb-fall_p1eb))
let edge_p2eb_ps = 0.5e12*(rise_p2eb+fall_p2eb+abs(rise_p2eb-fall_p2eb))
echo edge_p1_ps = $&edge_p1_ps
echo edge_p1e_ps = $&edge_p1e_ps
echo edge_p2_ps = $&edge_p2_ps
echo edge_p2e_ps = $&edge_p2e_ps
echo edge_p1eb_ps = $&edge_p1eb_ps
echo edge_p2eb_ps = $&edge_p2eb_ps
* start after enable
meas tran enable_rise when v(en)=$&half rise=1
meas tran first_p1e_fall when v(p1e)=$&half fall=1 from=$&enable_rise
let before_first = first_p1e_fall-50n
meas tran first_clock_fall when v(clk)=$&half fall=1 from=$&before_first
meas tran first_p2_rise when v(p2)=$&half rise=1 from=$&enable_rise
meas tran first_p2e_rise when v(p2e)=$&half rise=1 from=$&enable_rise
meas tran run_rise when v(run)=$&half rise=1 from=$&enable_rise
let phases_after_enable_ns = 1e9*(first_p1e_fall-enable_rise)
let run_after_enable_ns = 1e9*(run_rise-enable_rise)
let first_fall_after_clock_ps = 1e12*(first_p1e_fall-first_clock_fall)
let run_after_first_fall_ps = 1e12*(run_rise-first_p1e_fall)
let run_before_first_p2_ns = 1e9*(first_p2_rise-run_rise)
echo phases_after_enable_ns = $&phases_after_enable_ns
echo run_after_enable_ns = $&run_after_enable_ns
echo first_fall_after_clock_ps = $&first_fall_after_clock_ps
echo run_after_first_fall_ps = $&run_after_first_fall_ps
echo run_before_first_p2_ns = $&run_before_first_p2_ns
* no latch clock between the start and the first p2
meas tran start_p2eb_max_v max v(p2eb) from=$&enable_rise to=$&first_p2e_rise
* return to rest after en falls in a phase 2
meas tran enable_fall when v(en)=$&half fall=1
meas tran p1_back when v(p1)=$&half rise=1 from=$&enable_fall
meas tran run_back when v(run)=$&half fall=1 from=$&enable_fall
let rest_after_disable_ns = 1e9*(p1_back-enable_fall)
let run_low_after_disable_ns = 1e9*(run_back-enable_fall)
echo rest_after_disable_ns = $&rest_after_disable_ns
echo run_low_after_disable_ns = $&run_low_after_disable_ns
* rest state: p1 and p1e high, the rest low, before enable and from 5 ns after it falls
let rest_high = (v(p1)+v(p1e)-abs(v(p1)-v(p1e)))/2
let low2 = (v(p2)+v(p2e)+abs(v(p2)-v(p2e)))/2
let lowb = (v(p1eb)+v(p2eb)+abs(v(p1eb)-v(p2eb)))/2
let low4 = (low2+lowb+abs(low2-lowb))/2
let rest_low = (low4+v(run)+abs(low4-v(run)))/2
meas tran rest_before_high_min_v min rest_high from=25n to=$&enable_rise
let start_end = first_p1e_fall-1n
meas tran rest_before_low_max_v max rest_low from=25n to=$&start_end
let rest_start = enable_fall+5n
meas tran rest_after_high_min_v min rest_high from=$&rest_start to=1.05u
meas tran rest_after_low_max_v max rest_low from=$&rest_start to=1.05u
* supply current over two settled periods, and with en low and the clock stopped
let ivddd = -i(vddd)
let two_periods = clock_fall+100n
meas tran running_avg avg ivddd from=$&clock_fall to=$&two_periods
meas tran standby_avg avg ivddd from=1u to=1.05u
let ivddd_running_ua = 1e6*running_avg
let ivddd_standby_na = 1e9*standby_avg
echo ivddd_running_ua = $&ivddd_running_ua
echo ivddd_standby_na = $&ivddd_standby_na
.endc
.end

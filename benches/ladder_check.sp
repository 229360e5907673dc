* ladder taps, current and standby
vddd vddd 0 {vddd}
* references through the package model
vh vrefh_src 0 0.428
rh vrefh_src vrefh 200
ch vrefh 0 2p
vl vrefl_src 0 0.300
rl vrefl_src vrefl 200
cl vrefl 0 2p
ven en 0 pwl(0 {vddd} 300n {vddd} 300.1n 0)
xdut vrefh vrefl l2 l3 l4 l5 l6 en 0 ladder
.tran 0.1n 600n
.meas tran vh_pin find v(vrefh) at=250n
.meas tran vl_pin find v(vrefl) at=250n
.meas tran v2 find v(l2) at=250n
.meas tran v3 find v(l3) at=250n
.meas tran v4 find v(l4) at=250n
.meas tran v5 find v(l5) at=250n
.meas tran v6 find v(l6) at=250n
.meas tran tap2_err_mv param='1000*(v2-vl_pin-2/8*(vh_pin-vl_pin))'
.meas tran tap3_err_mv param='1000*(v3-vl_pin-3/8*(vh_pin-vl_pin))'
.meas tran tap4_err_mv param='1000*(v4-vl_pin-4/8*(vh_pin-vl_pin))'
.meas tran tap5_err_mv param='1000*(v5-vl_pin-5/8*(vh_pin-vl_pin))'
.meas tran tap6_err_mv param='1000*(v6-vl_pin-6/8*(vh_pin-vl_pin))'
.meas tran iladder_ua avg par('-1e6*i(vh)') from=200n to=250n
.meas tran ileak_na avg par('-1e9*i(vh)') from=550n to=600n
.end

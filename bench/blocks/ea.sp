* ab_ea block deck: the preset while RUN is low, the start at RUN's rise, a +20 mV step of VOUT
* RUN rises at 3 us with VOUT at 4.2 V (VERR should start near 0.45 V, the floor duty, and stay below the
* floor tap's ramp level, 0.6 V); VOUT steps +20 mV at 12 us (VERR should jump by the mid-band gain and then
* integrate up). Printed: verr_hold and vc1_hold (C1's voltage) at 2.9 us; verr_min and verr_max from RUN's
* rise to the step; verr_rest at 11.9 us; tset_us, the time from RUN's rise until VERR stays within 10 mV
* of verr_rest; verr_pp_mv over 9.9-11.9 us (ringing or drift at rest); after the step: step_mv (VERR at
* 12.5 us less verr_rest), ovs_mv (VERR's peak over 12-14 us less its value at 14 us: 0 when the response
* rises monotonically), slope_mv_us (29 us against 15 us); iea_ua (VDD, with IB's 10 uA, at rest in RUN).
vdd vdd 0 {vdd}
vref vref 0 1.2
ib vdd ib 10u
vout vout 0 dc 4.2 pwl(0 4.2 12u 4.2 12.01u 4.22 30u 4.22)
vrun run 0 dc 0 pwl(0 0 3u 0 3.01u {vdd})
xea vout vref run ib vdd 0 verr ab_ea
* the comparator's input (ab_pwm) and the wire to it (est.)
cl verr 0 0.5p
.option method=gear
.tran 5n 30u
.meas tran verr_hold find v(verr) at=2.9u
.meas tran vc1_hold find par('v(xea.c1t)-v(xea.x)') at=2.9u
.meas tran verr_min min v(verr) from=3u to=11.99u
.meas tran verr_max max v(verr) from=3u to=11.99u
.meas tran verr_rest find v(verr) at=11.9u
.meas tran vhi max v(verr) from=9.9u to=11.9u
.meas tran vlo min v(verr) from=9.9u to=11.9u
.meas tran verr_pp_mv param='1000*(vhi-vlo)'
.meas tran v125 find v(verr) at=12.5u
.meas tran step_mv param='1000*(v125-verr_rest)'
.meas tran vpk max v(verr) from=12u to=14u
.meas tran v14 find v(verr) at=14u
.meas tran ovs_mv param='1000*(vpk-v14)'
.meas tran v15 find v(verr) at=15u
.meas tran v29 find v(verr) at=29u
.meas tran slope_mv_us param='1000*(v29-v15)/14'
.meas tran iavg avg i(vdd) from=9.9u to=11.9u
.meas tran iea_ua param='-1e6*iavg'
.meas tran vfb find v(xea.vfb) at=29u
.meas tran vx find v(xea.x) at=29u
.control
run
meas tran vrest find v(verr) at=11.9u
let vset = vrest - 0.01
meas tran tset when v(verr)=$&vset cross=last
let tset_us = 1e6*(tset - 3u)
echo tset_us = $&tset_us
quit
.endc
.end

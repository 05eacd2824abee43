* ab_ea block deck: the preset while RUN is low, the start at RUN's rise, the DC transfer around 4.2 V
* RUN rises at 3 us with VOUT at 4.2 V (VERR should start near 0.45 V, the floor duty), VOUT steps +20 mV at
* 4 us (VERR integrates up). Printed: verr_hold (2.9 us), verr_run (3.5 us), verr_5u, verr_20u, iea_ua.
vdd vdd 0 {vdd}
vref vref 0 1.2
ib vdd ib 10u
vout vout 0 dc 4.2 pwl(0 4.2 4u 4.2 4.01u 4.22 20u 4.22)
vrun run 0 dc 0 pwl(0 0 3u 0 3.01u {vdd})
xea vout vref run ib vdd 0 verr ab_ea
cl verr 0 0.5p
.option method=gear
.tran 5n 20u
.meas tran verr_hold find v(verr) at=2.9u
.meas tran vc1_hold find par('v(xea.c1t)-v(xea.x)') at=2.9u
.meas tran verr_run find v(verr) at=3.5u
.meas tran verr_5u find v(verr) at=5u
.meas tran verr_20u find v(verr) at=19.9u
.meas tran iea_ua avg i(vdd) from=3.5u to=3.9u
.meas tran vfb find v(xea.vfb) at=19.9u
.meas tran vx find v(xea.x) at=19.9u
.end

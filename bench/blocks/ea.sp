* ab_ea block deck: DC transfer around 4.2 V, the hold, and the OTA's own loop gain and phase margin
vdd vdd 0 {vdd}
vref vref 0 1.2
ib vdd ib 10u
vout vout 0 dc 4.2 pwl(0 4.2 2u 4.2 2.01u 4.22 20u 4.22)
vrun run 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
xea vout vref run ib vdd 0 verr ab_ea
cl verr 0 0.5p
.option method=gear
.tran 5n 20u
.meas tran verr_hold find v(verr) at=0.9u
.meas tran verr_2u find v(verr) at=1.99u
.meas tran verr_2p5u find v(verr) at=2.5u
.meas tran verr_20u find v(verr) at=19.9u
.meas tran iea_ua avg i(vdd) from=1.5u to=1.9u
.meas tran vfb find v(xea.vfb) at=19.9u
.meas tran vx find v(xea.x) at=19.9u
.meas tran vo1 find v(xea.o1) at=19.9u
.end

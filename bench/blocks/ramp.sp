* ab_ramp block deck: ramp from RRST pulses at 13.56 MHz (both P0 edges)
vdd vdd 0 {vdd}
ib vdd ib 10u
vr rr 0 pulse(0 {vdd} 10n 100p 100p 2n 73.745n)
rr rr rrst 100
xr rrst ib vdd 0 ramp ab_ramp
xl1 ramp 0 0 vdd vdd o1 sky130_fd_sc_hd__inv_1
.tran 20p 400n
.meas tran vpk max v(ramp) from=230n to=300n
.meas tran vmin min v(ramp) from=230n to=300n
.meas tran v40 find v(ramp) at=272.5n
.meas tran iramp_ua avg i(vdd) from=231.2n to=378.7n
.end

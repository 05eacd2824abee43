* pwm: ab_pwm crossing delay and supply current at VERR = 0.4, 0.9 and 1.3 V
*
* Three copies of ab_pwm share one RAMP source (0.2 V to 1.4 V in 72.2 ns, 16.6 mV/ns, reset in
* 1.5 ns, period 73.7 ns: half of T) and each has its own VERR. Each copy has its own measured
* supply branch feeding its VDD pin and its 10 uA IB, and drives two kit gates (nand2_1 inputs).
* delay_<v>_ns: from RAMP crossing VERR upward to PWMO rising through VDD/2 (second ramp).
* idd_<v>_ua: average current of that copy's supply branch (block plus IB) over one ramp period.
* delay_ns and idd_ua: the worst of the three.

Vdd VDD 0 {vdd}
Vramp RAMP 0 pulse(0.2 1.4 5n 72.2n 1.5n 0 73.7n)

Ve1 VE1 0 0.4
Ve2 VE2 0 0.9
Ve3 VE3 0 1.3
Vm1 VDD VD1 0
Vm2 VDD VD2 0
Vm3 VDD VD3 0
Ib1 VD1 IB1 10u
Ib2 VD2 IB2 10u
Ib3 VD3 IB3 10u
x1 RAMP VE1 IB1 VD1 0 P1 ab_pwm
x2 RAMP VE2 IB2 VD2 0 P2 ab_pwm
x3 RAMP VE3 IB3 VD3 0 P3 ab_pwm
* loads: two kit gate inputs each
xl1a P1 VDD 0 0 VDD VDD L1A sky130_fd_sc_hd__nand2_1
xl1b P1 VDD 0 0 VDD VDD L1B sky130_fd_sc_hd__nand2_1
xl2a P2 VDD 0 0 VDD VDD L2A sky130_fd_sc_hd__nand2_1
xl2b P2 VDD 0 0 VDD VDD L2B sky130_fd_sc_hd__nand2_1
xl3a P3 VDD 0 0 VDD VDD L3A sky130_fd_sc_hd__nand2_1
xl3b P3 VDD 0 0 VDD VDD L3B sky130_fd_sc_hd__nand2_1

.save v(ramp) v(p1) v(p2) v(p3) v(vdd) i(vm1) i(vm2) i(vm3)

.control
tran 20p 160n
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran d1 trig v(ramp) val=0.4 rise=2 targ v(p1) val=$vhs rise=2
meas tran d2 trig v(ramp) val=0.9 rise=2 targ v(p2) val=$vhs rise=2
meas tran d3 trig v(ramp) val=1.3 rise=2 targ v(p3) val=$vhs rise=2
meas tran i1 avg i(vm1) from=78.7n to=152.4n
meas tran i2 avg i(vm2) from=78.7n to=152.4n
meas tran i3 avg i(vm3) from=78.7n to=152.4n
let delay_0p4_ns = d1*1e9
let delay_0p9_ns = d2*1e9
let delay_1p3_ns = d3*1e9
let idd_0p4_ua = i1*1e6
let idd_0p9_ua = i2*1e6
let idd_1p3_ua = i3*1e6
let delay_ns = max(delay_0p4_ns, max(delay_0p9_ns, delay_1p3_ns))
let idd_ua = max(idd_0p4_ua, max(idd_0p9_ua, idd_1p3_ua))
echo "delay_0p4_ns = $&delay_0p4_ns"
echo "delay_0p9_ns = $&delay_0p9_ns"
echo "delay_1p3_ns = $&delay_1p3_ns"
echo "idd_0p4_ua = $&idd_0p4_ua"
echo "idd_0p9_ua = $&idd_0p9_ua"
echo "idd_1p3_ua = $&idd_1p3_ua"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
.endc
.end

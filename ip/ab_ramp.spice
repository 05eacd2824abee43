* ab_ramp: PWM sawtooth. A PMOS mirror of IB charges a kit MIM capacitor; RRST (a ~2 ns pulse at every P0
* edge, so twice a period) discharges it to VSS.
*   RAMP = 0 V at the reset, then (1.92 * IB / C) * t: 19 uA into the 1 pF MIM (about 1.15 pF with its
*   fringe) gives about 16.5 mV/ns, 1.2 V at T/2.
*   D = VERR / 1.2 V up to the floor tap; the slope depends only on IB (an input from the reference)
*   and the MIM capacitance (+-~10 % over corners), so the modulator gain spreads far less than 1.5x.
*   The architecture's 0.2 V pedestal is dropped: a reset to VSS needs no low-impedance 0.2 V level, and
*   while RAMP is below 0.2 V it is below every VERR the loop uses, so PWMO is low there whatever ab_pwm's
*   input range (its NMOS and PMOS pairs were simulated for VERR 0.4 to 1.3 V).
* Ports: RRST IB VDD VSS RAMP.  Budget <= 60 uA (here 10 uA IB + 10 uA mirror + 19 uA ramp).
.subckt ab_ramp RRST IB VDD VSS RAMP
* IB (10 uA in) -> NMOS diode -> PMOS diode -> ramp mirror
xn1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, long L for matching
xn2 PD IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, 10 uA into the PMOS diode
xp1 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ PMOS diode, long L: output resistance of the mirror
xp2 RAMP PD VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=2 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ 1.92x = 19 uA ramp current; L = 2 keeps it flat to RAMP = 1.3 V at VDD 1.62 V (Vsd 0.3 V > Vdsat)
xc1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.0 pF ramp capacitor (2 fF/um2)
* reset: discharges 1 pF from 1.2 V in well under 2 ns (Ron ~250 Ohm)
xn3 RAMP RRSTB2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reset switch, tau ~0.3 ns
xbuf RRST VSS VSS VDD VDD RRSTB2 sky130_fd_sc_hd__buf_2 $ drives the switch gate (~20 fF)
* wire load (est.)
Cwire_ramp RAMP VSS 10f
.ends ab_ramp

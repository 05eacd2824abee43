* ab_bridge: the receiver's full bridge, four thick-oxide switches.
* Leg A on AC1: QPA (pfet_g5v0d10v5, source VOUT) and QNA (nfet_g5v0d10v5, source PGND); leg B on AC2:
* QPB and QNB. Gates GPA/GNA/GPB/GNB come from ab_driver (0 V / VOUT swing). A leg's pulse is QNA off,
* QPA on; outside pulses both low sides conduct. Every edge is a zero-voltage commutation.
* Ports: AC1 AC2 VOUT PGND GPA GNA GPB GNB.
* Budget (typical, 0.42 A peak): R_on about 0.10 Ohm (N) and 0.17 Ohm (P); switch loss near the
* conduction / gate-charge optimum.
* Sizing, from the kit at Vgs = 4.2 V, Vds = 0 (simulated, tt 27 C): nfet 1.85 kOhm um, pfet 5.65 kOhm um;
* gate charge 0 -> 4.2 V at Vds = 0: nfet 6.8 fC/um, pfet 5.85 fC/um. With I_rms^2 = 0.088 A^2, P on for
* about 47% of a period per leg and 1.3x gate charge for the buffers, loss per type is
* a/W + b*W, minimum at W_N = 18.5 mm, W_P = 33 mm (N about 19 mW, P about 28 mW for both legs).
* Corner spread of R_on (simulated): nfet 1.46 (ff_cold) to 2.40 (ss_hot) kOhm um, pfet 4.42 to 7.11.
* L = 0.5 um (thick-oxide minimum); fingers of 10 um (a model bin) with m.
* Simulated (bench/bridge.sp, with two ab_driver, 0.4 A forced, at the switch terminals):
*   corner    R_on N     R_on P     gate charge both legs / cycle (from VOUT, drivers included)
*   tt        104 mOhm   174 mOhm   0.666 nC (19.0 mW at 6.78 MHz)
*   ss_cold    87        148        0.646
*   ss_hot    136        219        0.667
*   ff_cold    82        136        0.672
* The drivers add only about 6% to the switches' own gate charge, so the optimum moves to about 20.6 and
* 36 mm; the loss difference is about 0.3 mW, and the sizes stay. Not simulated: gate and metal
* resistance of the arrays, mismatch, hard switching.
.subckt ab_bridge AC1 AC2 VOUT PGND GPA GNA GPB GNB
* leg A
xqpa AC1 GPA VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3300 $ 33 mm: 0.17 Ohm at 4.2 V, 193 pC
xqna AC1 GNA PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1800 $ 18 mm: 0.10 Ohm at 4.2 V, 122 pC
* leg B (same sizes)
xqpb AC2 GPB VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3300 $ 33 mm, as QPA
xqnb AC2 GNB PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1800 $ 18 mm, as QNA
* wire load (est.): gate buses across the switch arrays (about 1 mm of metal each)
Cwire_gpa GPA VOUT 300f
Cwire_gna GNA PGND 200f
Cwire_gpb GPB VOUT 300f
Cwire_gnb GNB PGND 200f
.ends ab_bridge

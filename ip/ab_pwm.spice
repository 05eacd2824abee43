* ab_pwm: PWM comparator, RAMP against VERR.
*
* PWMO (1.8 V logic, drives two kit gates) is high when RAMP > VERR. RAMP is ab_ramp's sawtooth
* (0.2 V to ~1.4 V over 73.7 ns, reset within 2 ns, twice a period); VERR is the error amplifier's
* slow output, 0.2 to 1.6 V.
*
* Ports (in order):
*   RAMP  sawtooth input (a MIM cap node: no DC load here, gates only)
*   VERR  error voltage input (gates only)
*   IB    10 uA bias current flowing into the pin (from ab_bias)
*   VDD   1.8 V control rail (1.62 to 1.98 V)
*   VSS   0 V
*   PWMO  1.8 V logic output
*
* Input range: at 1.62 V the kit's pfet_01v8 needs |Vgs| ~1.1 V and nfet_01v8 ~0.65 V, so no single
* pair covers 0.2-1.6 V. Two pairs work in parallel: an NMOS pair (common mode above ~0.8 V) and a
* PMOS pair (below ~0.5 V at ss/1.62 V, ~0.75 V at tt). Their currents are summed by mirrors
* into one push-pull output node:
*   OUT sourced by PA = i(N1, RAMP) + i(P2, VERR); OUT sunk by NA = i(P1, RAMP) + i(N2, VERR).
* A pair whose tail has collapsed adds nothing (no false decision). Between the two ranges at the
* ss corners both tails are partly starved: slower there (see the bench).
*
* Budget: delay <= 5 ns from the crossing to PWMO at VDD/2, current <= 120 uA (with IB).
* Wire loads below are estimates (Cwire_*), to be replaced by extraction once drawn.

.subckt ab_pwm RAMP VERR IB VDD VSS PWMO

* ---------------- bias ----------------
* reference diode, 10 uA, L=1 for mirror accuracy
xmn0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS tail: 2x the reference, 20 uA (kept low: its PMOS loads need the least Vsg at high VERR)
xmnt TN IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 uA into the PMOS reference diode (quarter unit)
xmn1 PBI IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0 PBI PBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS tail: 8x, 20 uA
xmpt TP PBI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- NMOS pair (upper input range) ----------------
* W/L=33, weak inversion: lowest Vgs for the lowest common mode
xmn_r PA RAMP TN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn_e PB2 VERR TN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------- PMOS pair (lower input range) ----------------
xmp_r NA RAMP TP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp_e NB2 VERR TP VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------- summing mirrors ----------------
* PA: PMOS diode, carries i(N1) + i(P2). The PMOS diodes are wide (W/L=40, weak inversion) for
* the least Vsg: their drains must stay above the NMOS pair's source at VERR = 1.3 V and 1.62 V
xmpa PA PA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PB2: PMOS diode for i(N2); its copy pushes i(N2) into NA
xmpb PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpbc NA PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* NA: NMOS diode, carries i(P1) + i(N2)
xmna NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NB2: NMOS diode for i(P2); its copy pulls i(P2) out of PA
xmnb NB2 NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbc PA NB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- output stage ----------------
* push-pull, 1:1 copies: OUT high when RAMP > VERR
xmpo OUT PA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmno OUT NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two inverters to logic levels; inv_2 drives the two kit gates
xi1 OUT VSS VSS VDD VDD OUTB sky130_fd_sc_hd__inv_1
xi2 OUTB VSS VSS VDD VDD PWMO sky130_fd_sc_hd__inv_2

* ---------------- wire loads ----------------
* wire load (est.)
Cwire_PA PA VSS 5f
* wire load (est.)
Cwire_NA NA VSS 5f
* wire load (est.)
Cwire_OUT OUT VSS 5f
* wire load (est.)
Cwire_PWMO PWMO VSS 10f

.ends ab_pwm

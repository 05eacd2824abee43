* ab_ovp: output over-voltage comparator.
*
* OVP goes high when VOUT rises above 4.26 V and low when it falls below 4.24 V. Both low sides
* are then forced on (through ab_timing / ab_driver) whatever EN, LOCK or TMODE, which also bounds
* VOUT at light load (burst). No enable: always on while VDD is up.
*
* Ports (in order):
*   VOUT  receiver output, 2.5 to 5.5 V (only the poly divider touches it)
*   VREF  1.2 V reference (gate load only)
*   IB    10 uA bias current flowing into the pin (from ab_bias, which must keep it on with EN low)
*   VDD   1.8 V control rail (1.62 to 1.98 V)
*   VSS   0 V
*   OVP   1.8 V logic output
*
* Structure:
*   - Divider VOUT - R1 - CIN - R2 - NL - RD - VSS of kit high-resistance poly (about 0.25 MOhm,
*     ~17 uA at 4.25 V; wide strips for ratio matching). CIN = 1.2 V at VOUT = 4.26 V with RD
*     shorted (OVP low), at VOUT = 4.24 V with RD in the string (OVP high).
*   - The hysteresis is in the divider, not in the comparator, so it does not move with the
*     comparator's corners. (A tap-select transmission gate at 1.2 V does not conduct at ff_cold
*     with the kit's thresholds and body effect: the switch sits at the bottom, source at VSS.)
*   - Comparator: NMOS pair at 1.2 V common mode (the kit's pfet needs |Vgs| ~1.1 V, so a PMOS
*     pair has no room at 1.62 V) with poly resistor loads (drains stay ~0.5 V below VDD, so the
*     pair stays saturated at every corner), then an NMOS pair with a PMOS mirror to single-ended,
*     then inverters.
*
* Budget: <= 40 uA total with the divider and IB. Trip error (divider and offset) +/-20 mV on VOUT
* at 3 sigma, i.e. 5.6 mV at the comparator input: pair W=20 L=2, divider strips 1.41 um wide.
* Wire loads below are estimates (Cwire_*), to be replaced by extraction once drawn.

.subckt ab_ovp VOUT VREF IB VDD VSS OVP

* ---------------- divider (res_high_po, ~325 Ohm/sq) ----------------
* w=1.41 throughout: the kit's poly mismatch is 2.06 %/sqrt(w*l um2), and the ratio must hold to
* ~0.08 % (1 sigma); 0.35 um wide strips of this length gave ~0.17 %.
* R1: 772 um of w=1.41 in four segments (the top one sees up to 5.5 V to substrate)
xr1a VOUT R1B VSS sky130_fd_pr__res_high_po_1p41 l=193
xr1b R1B R1C VSS sky130_fd_pr__res_high_po_1p41 l=193
xr1c R1C R1D VSS sky130_fd_pr__res_high_po_1p41 l=193
xr1d R1D CIN VSS sky130_fd_pr__res_high_po_1p41 l=193
* R2: 302.02 um of w=1.41 in two segments
xr2a CIN R2B VSS sky130_fd_pr__res_high_po_1p41 l=151.01
xr2b R2B NL VSS sky130_fd_pr__res_high_po_1p41 l=151.01
* RD: the hysteresis step at the bottom of the string, ~0.125% of it (~0.3 kOhm, one square)
xrd NL VSS VSS sky130_fd_pr__res_high_po_2p85 l=3.0

* ---------------- hysteresis switch ----------------
* OVP low: MSW shorts RD, the tap reads R2/(R1+R2) (trips up at 4.26 V); OVP high: RD in the
* string, the tap fraction rises 0.125% (trips down at 4.24 V). Source at VSS so the switch has
* full gate drive at every corner; W=20 (~40 Ohm) leaves ~0.5 mV of trip error on VOUT.
xmsw NL OVPB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* C_IN: 1 pF MIM (22.4 um square) on the tap: with the divider (~54 kOhm Thevenin) a pole near
* 3 MHz, filtering VOUT ripple at 6.78 MHz and the switch's step
xcin CIN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---------------- bias ----------------
* reference diode, 10 uA
xmn0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 1 tail 5 uA, stage 2 tail 2.5 uA
xmt1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- stage 1: NMOS pair, poly loads ----------------
* pair: separate instances, W=20 L=2 (40 um2, sigma(Vt) ~0.53 mV each) for offset, weak inversion
xm1 D1 CIN T1 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 D2 VREF T1 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loads: 200 kOhm each (215 um of w=0.35), 0.5 V drop at 2.5 uA; gain gm*R ~ 14
xrl1 VDD D1 VSS sky130_fd_pr__res_high_po_0p35 l=215
xrl2 VDD D2 VSS sky130_fd_pr__res_high_po_0p35 l=215

* ---------------- stage 2: NMOS pair, PMOS mirror ----------------
* O2 low when CIN > VREF (D2 high pulls O2 down, the mirror follows D1 low)
xm3 D3 D1 T2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 O2 D2 T2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 D3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 O2 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- logic ----------------
xi1 O2 VSS VSS VDD VDD OVPI sky130_fd_sc_hd__inv_1
xi2 OVPI VSS VSS VDD VDD OVPB sky130_fd_sc_hd__inv_1
xi3 OVPB VSS VSS VDD VDD OVP sky130_fd_sc_hd__inv_2

* ---------------- wire loads ----------------
* wire load (est.)
Cwire_NL NL VSS 10f
* wire load (est.)
Cwire_CIN CIN VSS 5f
* wire load (est.)
Cwire_O2 O2 VSS 5f
* wire load (est.)
Cwire_OVP OVP VSS 20f

.ends ab_ovp

* ab_tapmux: feedback tap select of the Alert-Bridge PLL.
*
* 16:1 select FBTAP = P[(16-k) mod 16], k = PH3..PH0 (PH0 the LSB), as a balanced two-level tree of
* kit mux4_1 cells: every code passes through exactly two mux4_1 and one buf_2, and every tap sees one
* mux4 data input (equal tap loads). First level: S0 = PH0, S1 = PH1; second level: S0 = PH2, S1 = PH3.
*   code  0..3  -> P0  P15 P14 P13      code  8..11 -> P8 P7 P6 P5
*   code  4..7  -> P12 P11 P10 P9       code 12..15 -> P4 P3 P2 P1
* The remaining skew between codes is the difference between the mux4 data inputs A0..A3.
*
* Ports: P0..P15 (VCO taps, 1.8 V logic), PH0..PH3 (phase code), VDD, VSS, FBTAP (to the gate-path
*        replica, a long route: buf_2).
* Budget: skew between codes <= 0.1 ns. Simulated (bench/blocks/pll_tapmux.sp, all 16 codes, tt only):
* tap to FBTAP 0.527 .. 0.539 ns rising, skew 0.011 ns rising and 0.008 ns falling. Other corners not run.
*
.subckt ab_tapmux P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 PH0 PH1 PH2 PH3 VDD VSS FBTAP
* first level: codes 4j+i, i = PH1 PH0
xm0 P0 P15 P14 P13 PH0 PH1 VSS VSS VDD VDD q0 sky130_fd_sc_hd__mux4_1
xm1 P12 P11 P10 P9 PH0 PH1 VSS VSS VDD VDD q1 sky130_fd_sc_hd__mux4_1
xm2 P8 P7 P6 P5 PH0 PH1 VSS VSS VDD VDD q2 sky130_fd_sc_hd__mux4_1
xm3 P4 P3 P2 P1 PH0 PH1 VSS VSS VDD VDD q3 sky130_fd_sc_hd__mux4_1
* second level: j = PH3 PH2
xm4 q0 q1 q2 q3 PH2 PH3 VSS VSS VDD VDD q4 sky130_fd_sc_hd__mux4_1
* output buffer: FBTAP drives the route to the replica
xb q4 VSS VSS VDD VDD FBTAP sky130_fd_sc_hd__buf_2
* wire load (est.)
Cwire_q0 q0 VSS 5f
Cwire_q1 q1 VSS 5f
Cwire_q2 q2 VSS 5f
Cwire_q3 q3 VSS 5f
Cwire_q4 q4 VSS 3f
.ends ab_tapmux

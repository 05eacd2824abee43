* ab_ovp: output over-voltage comparator
*
* OVP goes high when VOUT rises above 4.26 V and low when it falls below 4.24 V. Both low sides
* are then forced on (through ab_timing / ab_driver) whatever EN, LOCK or TMODE, which also bounds
* VOUT at light load (burst). No enable: always on while VDD is up.
*
* Ports (in order):
*   VOUT  receiver output, 2.5 to 5.5 V (only the poly divider touches it)
*   VREF  1.2 V reference (gate load only, ~2 pF)
*   IB    10 uA bias current flowing into the pin (from ab_bias, which keeps it on with EN low)
*   VDD   1.8 V control rail (1.62 to 1.98 V)
*   VSS   0 V
*   OVP   1.8 V logic output
*
* Trip error budget: +/-20 mV on VOUT at mean +/- 3 sigma and over the corners. The divider takes
* VOUT to the comparator by k = 1.2/4.26 = 20/71, so every mV of offset at CIN is 3.55 mV on VOUT;
* that gain cannot go (VREF is 1.2 V and CIN cannot sit above VDD), so each source is made small:
*   - divider: 71 equal units of res_high_po w=2.85 (51 above the tap, 20 below), so the ratio is
*     20/71 whatever the sheet, head resistance, temperature or res corner; body mismatch
*     2.06 %/sqrt(w*l um2) over ~12 000 um2 and the units' heads (6.3 %/sqrt(w) each) give
*     ~1.3 mV (1 sigma) on VOUT;
*   - input pair W=32 L=8 (256 um2, 3.356 mV*um/sqrt(WL): 0.21 mV per device) ~1.05 mV on VOUT;
*   - stage-1 loads 240 kOhm of w=0.69 poly, stage 2 with L=4 devices, divided by stage 1's gain
*     (~17): ~0.5 mV on VOUT together.
* The hysteresis is in the divider, not in the comparator, so it does not move with the
* comparator's corners. (A tap-select transmission gate at 1.2 V does not conduct at ff_cold
* with the kit's thresholds and body effect: the switch sits at the bottom, source at VSS.)
* Comparator: NMOS pair at 1.2 V common mode (the kit's pfet needs |Vgs| ~1.1 V, so a PMOS pair
* has no room at 1.62 V) with poly resistor loads, then an NMOS pair with a PMOS mirror to
* single-ended, then inverters.
* Current: divider ~8.6 uA at 4.26 V, IB 10 uA, stages 5 + 2.5 uA: ~26 uA (budget 40 uA).
* Simulated (schematic with the wire estimates below, IB from ab_bias with EN low; bench/blocks/ovp.sp:
* VOUT at 0.5 mV/us, so the trip points include the tap filter's lag):
*   corner   trip up / down    hysteresis  tap share vs 20/71  current   OVP delay at 1 mV/ns up / down
*   tt       4.2611 / 4.2408 V  20.3 mV    +61 ppm             24.9 uA   290 / 350 ns
*   ss_cold  4.2605 / 4.2401    20.4       +41                 22.9      310 / 430
*   ss_hot   4.2609 / 4.2407    20.2       +72                 23.4      350 / 470
*   ff_cold  4.2620 / 4.2417    20.3       +37                 26.7      230 / 258
* Mismatch (bench/blocks/ovp.sp, 10 fixed-seed samples a corner), trip error up / down, mean and sigma:
*   tt +1.18 / +0.89 mV, sigma 2.31 / 2.33 mV (mean +/- 3 sigma -6.1 to +8.1 mV);
*   ss_cold +0.57 / +0.12, 2.27 / 2.29; ss_hot +0.98 / +0.79, 2.33 / 2.35;
*   ff_cold +3.09 / +3.07, 2.90 / 3.11 (-6.3 to +12.4 mV, the worst of the four).
* VOUT over 2.5 to 5.5 V (same bench): OVP on the right side at every corner; current at 5.5 V
* 27.1 uA (tt), 23.8 (ss_cold), 24.6 (ss_hot), 29.8 uA (ff_cold).
* Not simulated: the layout (not drawn: extracted divider and tap wiring), VREF's own error.
* Wire loads below are estimates (Cwire_*), to be replaced by extraction once drawn.

.subckt ab_ovp VOUT VREF IB VDD VSS OVP

* ---------------- divider: 71 units of res_high_po_2p85, l=60 (~7.0 kOhm each) ----------------
* Equal units (same w, same l, same heads) so the ratio is counted, not sized: 20/71 exactly.
* Drawn as one array with the 20 R2 units interleaved among the R1 units (common centroid),
* dummies at both ends; the top units see up to 5.5 V to substrate (field oxide under poly).
* R1: 51 units, VOUT to CIN
xru01 VOUT U01 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru02 U01 U02 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru03 U02 U03 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru04 U03 U04 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru05 U04 U05 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru06 U05 U06 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru07 U06 U07 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru08 U07 U08 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru09 U08 U09 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru10 U09 U10 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru11 U10 U11 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru12 U11 U12 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru13 U12 U13 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru14 U13 U14 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru15 U14 U15 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru16 U15 U16 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru17 U16 U17 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru18 U17 U18 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru19 U18 U19 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru20 U19 U20 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru21 U20 U21 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru22 U21 U22 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru23 U22 U23 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru24 U23 U24 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru25 U24 U25 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru26 U25 U26 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru27 U26 U27 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru28 U27 U28 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru29 U28 U29 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru30 U29 U30 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru31 U30 U31 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru32 U31 U32 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru33 U32 U33 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru34 U33 U34 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru35 U34 U35 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru36 U35 U36 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru37 U36 U37 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru38 U37 U38 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru39 U38 U39 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru40 U39 U40 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru41 U40 U41 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru42 U41 U42 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru43 U42 U43 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru44 U43 U44 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru45 U44 U45 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru46 U45 U46 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru47 U46 U47 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru48 U47 U48 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru49 U48 U49 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru50 U49 U50 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru51 U50 CIN VSS sky130_fd_pr__res_high_po_2p85 l=60
* R2: 20 units, CIN to NL
xru52 CIN U52 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru53 U52 U53 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru54 U53 U54 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru55 U54 U55 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru56 U55 U56 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru57 U56 U57 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru58 U57 U58 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru59 U58 U59 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru60 U59 U60 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru61 U60 U61 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru62 U61 U62 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru63 U62 U63 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru64 U63 U64 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru65 U64 U65 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru66 U65 U66 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru67 U66 U67 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru68 U67 U68 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru69 U68 U69 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru70 U69 U70 VSS sky130_fd_pr__res_high_po_2p85 l=60
xru71 U70 NL VSS sky130_fd_pr__res_high_po_2p85 l=60
* RD: the hysteresis step at the bottom of the string, 0.131 unit (~0.9 kOhm): with RD in the
* string the tap fraction rises 0.47 %, so OVP falls at 4.24 V
xrd NL VSS VSS sky130_fd_pr__res_high_po_2p85 l=6.8

* ---------------- hysteresis switch ----------------
* OVP low: MSW shorts RD, the tap reads 20/71 (trips up at 4.26 V); OVP high: RD in the string
* (trips down at 4.24 V). Source at VSS so the switch has full gate drive at every corner;
* W=40 (~20 Ohm against RD's 0.9 kOhm) leaves ~0.2 mV of trip shift on VOUT.
xmsw NL OVPB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* C_IN: 1 pF MIM (22.4 um square) on the tap: with the divider (~100 kOhm Thevenin) and the pair's
* gate a pole near 0.6 MHz, filtering VOUT ripple at 6.78 MHz and the switch's step
xcin CIN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---------------- bias ----------------
* reference diode, 10 uA
xmn0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 1 tail 5 uA, stage 2 tail 2.5 uA (ratios of the diode's W at equal L)
xmt1 T1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 T2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- stage 1: NMOS pair, poly loads ----------------
* pair: separate instances, W=32 L=8 (256 um2, sigma(Vt) 0.21 mV each), weak inversion at 2.5 uA
xm1 D1 CIN T1 VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2 D2 VREF T1 VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* loads: 240 kOhm each (508 um of w=0.69, 0.12 % mismatch each), 0.6 V drop at 2.5 uA: gain ~17;
* the drop keeps stage 2's pair below its PMOS mirror's diode at 1.62 V and ss_cold
xrl1 VDD D1 VSS sky130_fd_pr__res_high_po_0p69 l=508
xrl2 VDD D2 VSS sky130_fd_pr__res_high_po_0p69 l=508

* ---------------- stage 2: NMOS pair, PMOS mirror ----------------
* O2 low when CIN > VREF (D2 high pulls O2 down, the mirror follows D1 low)
* pair W=8 L=4 (0.59 mV each), mirror W=16 L=4 (0.73 mV each): ~0.1 mV at CIN after stage 1's gain;
* L=4 for the stage's gain, so the inverter's threshold needs little input
xm3 D3 D1 T2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 O2 D2 T2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 D3 D3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 O2 D3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---------------- logic ----------------
xi1 O2 VSS VSS VDD VDD OVPI sky130_fd_sc_hd__inv_1
xi2 OVPI VSS VSS VDD VDD OVPB sky130_fd_sc_hd__inv_1
xi3 OVPB VSS VSS VDD VDD OVP sky130_fd_sc_hd__inv_2

* ---------------- wire loads ----------------
* wire load (est.): NL runs along the array to the switch
Cwire_NL NL VSS 15f
* wire load (est.): tap from the array's centre to the pair
Cwire_CIN CIN VSS 10f
* wire load (est.)
Cwire_D1 D1 VSS 5f
* wire load (est.)
Cwire_D2 D2 VSS 5f
* wire load (est.)
Cwire_O2 O2 VSS 5f
* wire load (est.)
Cwire_OVP OVP VSS 20f

.ends ab_ovp

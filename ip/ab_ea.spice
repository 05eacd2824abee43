* ab_ea: output-voltage error amplifier
*
* Two-stage Miller OTA (NMOS input) with a poly divider from VOUT and a type-II network, non-inverting:
*     VERR = VFB + (VFB - VREF) * Zf / Rin,   VFB = VOUT / 3.5,   Zf = (R2 + 1/sC1) || 1/sC2
* The receiver regulates above the peak of P(D), where a longer pulse delivers less power, so VOUT high
* raises VERR (longer pulse) (DR2). Mid-band gain 1 + R2/Rin = 21 (VOUT to VERR 2/7 x 21 = 6.0); zero R2 C1
* 3.9 kHz; pole R2 C2 128 kHz. The measured modulator gains (-0.08 to -0.57 A/V) are below the plan's -0.5 to
* -1.5 A/V, so the gain is twice the first 11 and the zero half as high: the loop crosses at 5-23 kHz with
* 62-72 deg (ss_cold's gain is the lowest; with gain 11 and the zero at 7.7 kHz it crossed at 3.4 kHz, under
* the zero, with 37.6 deg). Rin and R2 are the same poly and width (R2's units twice Rin's length), so the
* gain holds over corners; the zero and pole follow R and C.
* The block figures below (ea_ac, ea) were simulated with the network before, R2 10 x 49 kOhm and C2 2.7 pF;
* CI's ea_ac run gives this network's.
* Preset (DR11): while RUN is low the second stage is off and VERR and C1's far plate are held at VFLR,
* so C1 is charged to VFLR - VREF, VFLR = 3/8 VREF = 0.45 V from a divider that draws only then; at RUN's
* rise, with VOUT at 4.2 V, VERR starts at VFB + VFLR - VREF = 0.45 V, below the ramp at the floor tap
* (0.6 V): RUN starts at the floor duty with an integrator that holds it there.
* Simulated, schematic, tt / ss_cold / ss_hot / ff_cold:
*   bench/blocks/ea_ac.sp (OTA's gain in its circuit, V(VERR) / (V(VFB) - V(X)), VERR held at 0.9 V):
*   OTA DC gain 74.4 / 73.9 / 73.0 / 75.2 dB, unity gain 7.1 / 7.6 / 5.3 / 9.3 MHz, phase margin
*   79 / 87 / 81 / 77 deg (at VERR 0.45 V: 72.2 / 72.5 / 70.3 / 73.3 dB, 78 / 86 / 80 / 76 deg);
*   network zero 7.8 / 6.5 / 6.0 / 10.2 kHz, pole 129 / 107 / 100 / 170 kHz, |VERR/VOUT| 2.88 / 2.89 /
*   2.88 / 2.88 at sqrt(fz fp); offset VFB - VREF -0.21 / -0.20 / -0.15 / -0.27 mV; VDD 47.6-48.5 uA
*   (with IB's 10 uA), VOUT 10.4-14.8 uA (divider). Mismatch, 10 samples at tt: VFB - VREF -2.1 to +2.3 mV
*   (sigma 1.4 mV), the VOUT at which the EA balances 4.186-4.209 V (sigma 7.1 mV).
*   bench/blocks/ea.sp: VERR 0.452 / 0.452 / 0.453 / 0.452 V before RUN, C1 at -0.75 V; at RUN's rise the
*   second stage comes on and VERR dips to 0.04 / 0.00 / 0.06 / 0.03 V, then rises without overshoot
*   (the dip's charge on C2 returns through R2 with the pole's 1.2 us), within 10 mV of its rest
*   (0.446 / 0.441 / 0.447 / 0.445 V) 3.9 / 4.9 / 4.6 / 3.2 us after RUN; never above 0.453 V, below the
*   floor tap's 0.6 V. VOUT +20 mV: VERR +20 / +19 / +17 / +24 mV in 0.5 us, no overshoot, then
*   integrates up at 3.2 / 2.9 / 2.8 / 3.8 mV/us. VDD 46.4-47.1 uA at rest in RUN.
* Regulation loop by hand, L = -dI/dVERR * H * Z_out, H = VERR/VOUT of bench/blocks/ea_ac.sp at the corner,
* Z_out = R_load || (10 mOhm + 1/sC_OUT) || 1/g_out, C_OUT 22 uF, g_out 0.8 A/V; crossover kHz / PM deg:
*   dI/dVERR (A/V)   -0.2       -0.5       -0.75      -1.0       -1.26      -1.5       -1.8
*   tt      42 Ohm   4.7/84     10.9/81    16.0/80    20.9/79    26.0/78    30.6/76    36.1/74
*           210 Ohm  4.8/83     11.0/81    16.0/80    21.0/79    26.0/77    30.6/76    36.2/74
*   ss_cold 42 Ohm   4.2/88     10.4/85    15.5/83    20.5/80    25.6/78    30.1/76    35.5/74
*           210 Ohm  4.3/88     10.5/85    15.6/82    20.6/80    25.6/78    30.1/76    35.5/74
*   ss_hot  42 Ohm   4.0/90     10.2/86    15.3/83    20.3/80    25.2/78    29.7/75    34.9/73
*           210 Ohm  4.0/89     10.3/86    15.4/83    20.3/80    25.3/77    29.7/75    34.9/73
*   ff_cold 42 Ohm   5.6/76     11.9/75    16.8/76    21.8/76    26.9/76    31.5/76    37.3/75
*           210 Ohm  5.6/76     11.9/75    16.9/76    21.8/76    26.9/76    31.6/75    37.3/75
* 12-30 kHz needs dI/dVERR within -0.50 to -1.51 A/V at every corner and load (PM 75-86 deg there); the
* crossover is about 20 kHz per A/V, and the load hardly moves it (C_OUT dominates Z_out above 6 kHz).
* bench/rectifier.sp at tt (schematic, ab_zcd extracted; Rin 49 kOhm, the divider and pair before their
* widening): dI/dVERR -1.12 A/V, dI/dVOUT -0.87 A/V, pm_deg 79.6 at 23.1 kHz (with Rin 6 kOhm, CI's rectifier run
* at tt of the release before: 42.4 deg at 93 kHz).
.subckt ab_ea VOUT VREF RUN IB VDD VSS VERR
* divider 5:2 of equal units (49 kOhm each, res_high_po 1.41 x 210 um: wide units, so the ratio's mismatch
* stays a few mV at VOUT): VFB = VOUT * 2/7 = 1.2 V at 4.2 V
xrt1 VOUT DT1 VSS sky130_fd_pr__res_high_po_1p41 l=210 $ top, unit 1 of 5
xrt2 DT1 DT2 VSS sky130_fd_pr__res_high_po_1p41 l=210 $ top, unit 2
xrt3 DT2 DT3 VSS sky130_fd_pr__res_high_po_1p41 l=210 $ top, unit 3
xrt4 DT3 DT4 VSS sky130_fd_pr__res_high_po_1p41 l=210 $ top, unit 4
xrt5 DT4 VFB VSS sky130_fd_pr__res_high_po_1p41 l=210 $ top, unit 5
xrb1 VFB DB1 VSS sky130_fd_pr__res_high_po_1p41 l=210 $ bottom, unit 1 of 2
xrb2 DB1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=210 $ bottom, unit 2
* type-II network
xrin VREF X VSS sky130_fd_pr__res_high_po_0p35 l=48 $ Rin one 49 kOhm unit, R2's poly and width: mid-band gain 1 + R2/Rin = 21
xr21 VERR R2A VSS sky130_fd_pr__res_high_po_0p35 l=96 $ R2 = 10 units of 98 kOhm (twice Rin's length), about 980 kOhm
xr22 R2A R2B VSS sky130_fd_pr__res_high_po_0p35 l=96
xr23 R2B R2C VSS sky130_fd_pr__res_high_po_0p35 l=96
xr24 R2C R2D VSS sky130_fd_pr__res_high_po_0p35 l=96
xr25 R2D R2E VSS sky130_fd_pr__res_high_po_0p35 l=96
xr26 R2E R2F VSS sky130_fd_pr__res_high_po_0p35 l=96
xr27 R2F R2G VSS sky130_fd_pr__res_high_po_0p35 l=96
xr28 R2G R2H VSS sky130_fd_pr__res_high_po_0p35 l=96
xr29 R2H R2I VSS sky130_fd_pr__res_high_po_0p35 l=96
xr2a R2I C1T VSS sky130_fd_pr__res_high_po_0p35 l=96
xc1 C1T X sky130_fd_pr__cap_mim_m3_1 w=145 l=145 $ C1 ~42 pF: zero R2 C1 at 3.9 kHz
xc2 VERR X sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9 $ C2 ~1.35 pF: pole R2 C2 at 128 kHz
* bias
xn0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB diode
xnt TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 10 uA
* first stage: pair and mirror of 40 and 32 um2 for offset (w 10 / 8, l 1 gave sigma 3.0 mV, VOUT 21 mV)
xna O1 VFB TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ + input
xnb M1 X TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ - input
xpa O1 M1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror load, low-Vt: leaves the input pair 0.4 V of Vds at VDD = 1.62 V
xpb M1 M1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror diode, low-Vt
* second stage: PMOS common source, 30 uA sink; Vsg equal to the load's keeps the systematic offset small
xp2 VERR O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 6x the load's W/L at 30 uA (6x its 5 uA): equal Vsg, small systematic offset; l 1 keeps O1's load small
xn2 VERR IB N2S VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 uA sink
xn2s N2S RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink off while RUN is low (preset); ~10 mV drop at 30 uA
* Miller compensation with a nulling resistor (~1/gm2)
xrz O1 CZ VSS sky130_fd_pr__res_high_po_0p35 l=3 $ Rz ~3 kOhm
xcc CZ VERR sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ Cc 2 pF: GBW ~ gm1/(2 pi Cc) ~ 8 MHz
* preset while RUN is low: second stage off (xoff, xn2s), VERR and C1 held at VFLR
xrunb RUN VSS VSS VDD VDD RUNB sky130_fd_sc_hd__inv_1
xoff O1 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ O1 to VDD: xp2 off
xrf1 VREF F1 VSS sky130_fd_pr__res_high_po_0p35 l=6 $ divider 5:3 of 6 kOhm units: VFLR = 0.45 V, 11 kOhm source, 25 uA from VREF while RUN is low
xrf2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 l=6
xrf3 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 l=6
xrf4 F3 F4 VSS sky130_fd_pr__res_high_po_0p35 l=6
xrf5 F4 VFLR VSS sky130_fd_pr__res_high_po_0p35 l=6
xrf6 VFLR F6 VSS sky130_fd_pr__res_high_po_0p35 l=6
xrf7 F6 F7 VSS sky130_fd_pr__res_high_po_0p35 l=6
xrf8 F7 F8 VSS sky130_fd_pr__res_high_po_0p35 l=6
xfsw F8 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ divider foot, on while RUN is low (~100 Ohm)
xc1n C1T RUNB VFLR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ C1 to VFLR (transmission gate, ~1 kOhm): tau with C1 about 0.8 us
xc1p C1T RUN VFLR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS half
xv1n VERR RUNB VFLR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VERR to VFLR (C2 charged to the preset too)
xv1p VERR RUN VFLR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS half
* wire load (est.)
Cwire_x X VSS 20f
Cwire_verr VERR VSS 30f
.ends ab_ea

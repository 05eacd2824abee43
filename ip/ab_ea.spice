* ab_ea: output-voltage error amplifier
*
* Two-stage Miller OTA (NMOS input) with a poly divider from VOUT and a type-II network, non-inverting:
*     VERR = VFB + (VFB - VREF) * Zf / Rin,   VFB = VOUT / 3.5,   Zf = (R2 + 1/sC1) || 1/sC2
* The receiver regulates above the peak of P(D), where a longer pulse delivers less power, so VOUT high
* raises VERR (longer pulse) (DR2). Mid-band gain 1 + R2/Rin = 84; zero 7.6 kHz; pole 120 kHz.
* Preset (DR11): while RUN is low the second stage is off and VERR and C1's far plate are held at VFLR,
* so C1 is charged to VFLR - VREF, VFLR = 3/8 VREF = 0.45 V from a divider that draws only then; at RUN's
* rise, with VOUT at 4.2 V, VERR starts at VFB + VFLR - VREF = 0.45 V, below the ramp at the floor tap
* (0.6 V): RUN starts at the floor duty with an integrator that holds it there.
* Simulated (bench/blocks/ea.sp, schematic): VERR 0.452 / 0.452 / 0.453 / 0.452 V before RUN (tt / ss_cold /
* ss_hot / ff_cold), C1 at -0.75 V; for about a microsecond after RUN's rise VERR dips to 0.08-0.18 V (the
* second stage coming on), below the floor tap's ramp level throughout; supply 39-44 uA with the divider.
.subckt ab_ea VOUT VREF RUN IB VDD VSS VERR
* divider 5:2 of equal units (49 kOhm each, res_high_po 0.35 x 48 um): VFB = VOUT * 2/7 = 1.2 V at 4.2 V
xrt1 VOUT DT1 VSS sky130_fd_pr__res_high_po_0p35 l=48 $ top, unit 1 of 5
xrt2 DT1 DT2 VSS sky130_fd_pr__res_high_po_0p35 l=48 $ top, unit 2
xrt3 DT2 DT3 VSS sky130_fd_pr__res_high_po_0p35 l=48 $ top, unit 3
xrt4 DT3 DT4 VSS sky130_fd_pr__res_high_po_0p35 l=48 $ top, unit 4
xrt5 DT4 VFB VSS sky130_fd_pr__res_high_po_0p35 l=48 $ top, unit 5
xrb1 VFB DB1 VSS sky130_fd_pr__res_high_po_0p35 l=48 $ bottom, unit 1 of 2
xrb2 DB1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=48 $ bottom, unit 2
* type-II network
xrin VREF X VSS sky130_fd_pr__res_high_po_0p35 l=6 $ Rin ~6 kOhm
xr21 VERR R2A VSS sky130_fd_pr__res_high_po_0p35 l=48 $ R2 = 10 units of 49 kOhm, about 490 kOhm
xr22 R2A R2B VSS sky130_fd_pr__res_high_po_0p35 l=48
xr23 R2B R2C VSS sky130_fd_pr__res_high_po_0p35 l=48
xr24 R2C R2D VSS sky130_fd_pr__res_high_po_0p35 l=48
xr25 R2D R2E VSS sky130_fd_pr__res_high_po_0p35 l=48
xr26 R2E R2F VSS sky130_fd_pr__res_high_po_0p35 l=48
xr27 R2F R2G VSS sky130_fd_pr__res_high_po_0p35 l=48
xr28 R2G R2H VSS sky130_fd_pr__res_high_po_0p35 l=48
xr29 R2H R2I VSS sky130_fd_pr__res_high_po_0p35 l=48
xr2a R2I C1T VSS sky130_fd_pr__res_high_po_0p35 l=48
xc1 C1T X sky130_fd_pr__cap_mim_m3_1 w=145 l=145 $ C1 ~42 pF: zero at 7.6 kHz
xc2 VERR X sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7 $ C2 ~2.7 pF: pole at 120 kHz
* bias
xn0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB diode
xnt TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 10 uA
* first stage: large pair for offset (sigma ~1 mV), long L
xna O1 VFB TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ + input
xnb M1 X TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ - input
xpa O1 M1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, low-Vt: leaves the input pair 0.4 V of Vds at VDD = 1.62 V
xpb M1 M1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, low-Vt
* second stage: PMOS common source, 30 uA sink; Vsg equal to the load's keeps the systematic offset small
xp2 VERR O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 6x the load device at 30 uA (6x its 5 uA): equal Vsg, small systematic offset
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

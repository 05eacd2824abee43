* ab_pfdcp: phase-frequency detector, geared charge pump and loop filter of the Alert-Bridge PLL.
*
* PFD: two kit dfrtp_1 flops (D = VDD) clocked by the rising edges of REF and FB; UP and DN reset
* together through nand2 + two inverters + and2 (reset pulse ~0.5 ns at tt: both pump switches are
* fully on at zero phase error, so there is no dead zone). EN low holds both flops in reset.
* Charge pump: drain-switched PMOS and NMOS mirrors from IB. A 1x leg (2 uA) always works; a 3x leg
* (6 uA) joins while GEAR is high, so the pump is 8 uA in acquisition and 2 uA in run (4x). Switch
* gates: nand2 for UP (UP&1, UP&GEAR) and and2 for DN, similar delays on both sides.
* Loop filter (kit parts): R ~ 24 kOhm (high_po 0.35 um) in series with C1 ~ 100 pF, C2 ~ 2.5 pF from
* VCTRL to VSS. With Kvco ~ 15 MHz/V near f0: crossover ~ Icp*R*Kvco/(2 pi) ~ 500 kHz in
* acquisition (8 uA), ~125 kHz in run (2 uA, up to 3.5x more in the receiver); zero ~ 66 kHz, pole
* ~ 2.7 MHz: phase margin ~ 70 deg (acquisition) and ~ 60 deg (run at plant gain 1), by hand from these
* values; not simulated as an AC loop.
* VCTRL preset: while EN is low a transmission gate ties VCTRL to vpre, the gate of a copy of the
* VCO's V-to-I stage (nfet 8/1 + the same 27 kOhm poly resistor) carrying 4 uA; the VCO adds its own
* 5 uA offset, so at the preset the VCO runs at its 9 uA design point near f0, tracking the V-to-I
* device and resistor over corners.
*
* Ports: REF, FB (rising edges compared), EN (high = run), GEAR (high = 4x pump), IB (10 uA into the
*        pin), VDD, VSS, VCTRL (to the VCO), UP, DN (PFD outputs, to the lock detector).
* Budget: acquisition crossover ~500 kHz, PM >= 55 deg, static phase error <= 0.4 ns, <= 80 uA.
* Simulated in the loop only (bench/blocks/pll_core.sp, GEAR high, 12 ns bench replica delay): static
* phase error (FB - REF, mean of 4 periods at 5.3-5.8 us) -0.85 ns (code 0) and -0.33 ns (code 5) at tt,
* +1.68 ns (code 0) at ss_cold: over the 0.4 ns budget, and possibly not yet settled. GEAR low, the AC
* loop (crossover, phase margin) and mismatch not simulated.
*
.subckt ab_pfdcp REF FB EN GEAR IB VDD VSS VCTRL UP DN
* --- PFD ---
xfu REF VDD rstb VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_1
xfd FB VDD rstb VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_1
xr0 UP DN VSS VSS VDD VDD bothb sky130_fd_sc_hd__nand2_1
xr1 bothb VSS VSS VDD VDD r1 sky130_fd_sc_hd__inv_1  $ two inverters widen the reset pulse
xr2 r1 VSS VSS VDD VDD r2 sky130_fd_sc_hd__inv_1
xr3 r2 EN VSS VSS VDD VDD rstb sky130_fd_sc_hd__and2_1
* --- pump switch drivers ---
xu1 UP VDD VSS VSS VDD VDD upb1 sky130_fd_sc_hd__nand2_1
xu3 UP GEAR VSS VSS VDD VDD upb3 sky130_fd_sc_hd__nand2_1
xd1 DN VDD VSS VSS VDD VDD dn1 sky130_fd_sc_hd__and2_1
xd3 DN GEAR VSS VSS VDD VDD dn3 sky130_fd_sc_hd__and2_1
xen EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
* --- bias ---
xmni IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IB diode: 5 units of 2 uA; L = 2 for mirror accuracy
xmnp vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA to the PMOS diode
xmpd vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS diode, 2 uA per unit
* --- charge pump ---
xmpu1 nu1 vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP 1x source, 2 uA
xmpu3 nu3 vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ UP 3x source, 6 uA (GEAR)
xmsu1 VCTRL upb1 nu1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small switch: low charge injection
xmsu3 VCTRL upb3 nu3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd1 nd1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DN 1x sink, 2 uA
xmnd3 nd3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DN 3x sink, 6 uA (GEAR)
xmsd1 VCTRL dn1 nd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small switch
xmsd3 VCTRL dn3 nd3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- loop filter ---
xrz VCTRL nz VSS sky130_fd_pr__res_high_po_0p35 l=23  $ R ~ 24 kOhm: zero with C1 at ~66 kHz
xc1 nz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55  $ C1 ~ 100 pF (1.82 pF a unit)
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ C2 ~ 2.5 pF: pole ~2.7 MHz, ripple filter
* --- VCTRL preset: copy of the VCO V-to-I stage at 4 uA ---
xmpr vpre vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 uA into the replica (2 x the 4/2 unit)
xmnr vpre vpre nrr VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same device as the VCO's V-to-I
xrr nrr VSS VSS sky130_fd_pr__res_high_po_0p35 l=26  $ same resistor as the VCO's Rv
xmtn VCTRL enb vpre VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ preset gate, on while EN is low
xmtp VCTRL EN vpre VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load (est.)
Cwire_VCTRL VCTRL VSS 20f
Cwire_nz nz VSS 10f
Cwire_vbpc vbpc VSS 5f
Cwire_rstb rstb VSS 5f
Cwire_upb1 upb1 VSS 3f
Cwire_upb3 upb3 VSS 3f
Cwire_dn1 dn1 VSS 3f
Cwire_dn3 dn3 VSS 3f
Cwire_vpre vpre VSS 5f
.ends ab_pfdcp

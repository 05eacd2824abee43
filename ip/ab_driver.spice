* ab_driver: one bridge leg's gate driver.
* IN, LSON, EN are 1.8 V logic (VDD/VSS). GP and GN swing PGND..VOUT and drive QPx / QNx of ab_bridge.
*   LSON high          : GN = VOUT (low side on), GP = VOUT (high side off), whatever IN and EN
*   LSON low, EN low   : GN = PGND, GP = VOUT (both off)
*   LSON low, EN high  : IN high -> GP = PGND (high side on), GN = PGND; IN low -> GN = VOUT, GP = VOUT
* Structure: kit sky130_fd_sc_hd logic on VDD forms the two requests; two cross-coupled thick-oxide level
* shifters (VSS..VOUT, work from VOUT = 2.5 to 5.5 V); break-before-make in the VOUT domain: the low
* side's NAND waits for GP high, the high side's NOR waits for GN low, each sensing the real gate node, so
* the dead time is the turning-on chain's delay after the other gate has crossed the gate's threshold;
* tapered thick-oxide inverters (g5v0d10v5, L = 0.5) to the gates, fanout about 6 a stage.
* The edge the PLL replica (ab_drvrep) copies is GN falling after IN rises: IN -> inv -> nand2 ->
* nand2 -> inv -> level shifter (pull-down side) -> NAND -> 3 inverters -> GN.
* Ports: IN LSON EN VDD VSS VOUT PGND GP GN.
* Budget: dead time 1 to 2.5 ns at every corner; IN to gate (50% of VOUT) <= 15 ns.
* Simulated (bench/blocks/driver.sp: into ab_bridge with a zero-voltage-switching coil current of 0.42 A,
* pins 0.5 nH + 25 mOhm; schematic with estimated wire loads, no mismatch), VOUT = 4.2 V:
*   corner    IN->GN fall  IN->GP fall  dead time rise/fall (50% points)  VOUT charge/cycle
*   tt        1.79 ns      3.43 ns      1.63 / 1.49 ns                    0.338 nC
*   ss_cold   2.19         3.54         1.36 / 1.34                       0.326
*   ss_hot    2.38         4.55         2.17 / 1.87                       0.335
*   ff_cold   1.42         2.64         1.22 / 1.22                       0.340
* Dead time over VOUT 3.8 to 5.5 V at the four corners: 1.13 to 2.28 ns. At VOUT = 2.5 V the gates switch
* and the truth table holds, but the dead time grows to 2.2 to 3.5 ns (3.5 ns at ss_hot): outside the
* 1 to 2.5 ns budget there. Truth table (IN, EN, LSON, all eight) checked at every corner and at VOUT
* 2.5, 3.8, 4.2, 4.6 and 5.5 V. Not simulated: mismatch, ground bounce beyond the pin model, the
* hard-switched (non-ZVS) case, start-up with VOUT below 2.5 V.
.subckt ab_driver IN LSON EN VDD VSS VOUT PGND GP GN
* ---- 1.8 V request logic (kit cells)
xi1 IN VSS VSS VDD VDD INB sky130_fd_sc_hd__inv_1
xi2 LSON VSS VSS VDD VDD LSONB sky130_fd_sc_hd__inv_1
xn1 EN INB VSS VSS VDD VDD N1 sky130_fd_sc_hd__nand2_1
xn2 LSONB N1 VSS VSS VDD VDD LSREQ sky130_fd_sc_hd__nand2_1
xi3 LSREQ VSS VSS VDD VDD LSREQB sky130_fd_sc_hd__inv_2
xn3 IN EN LSONB VSS VSS VDD VDD HSREQB sky130_fd_sc_hd__nand3_1
xi4 HSREQB VSS VSS VDD VDD HSREQ sky130_fd_sc_hd__inv_2
* ---- level shifter, low-side request: YL = LSREQ at VOUT level; YL falls through mnl2 (fast side)
xmnl1 XL LSREQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 10 um: wins over the PMOS with only 1.62 V of gate drive
xmnl2 YL LSREQB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ as mnl1
xmpl1 XL YL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak latch load: 0.75 um against 10 um of NMOS with only 1.62 V of gate drive
xmpl2 YL XL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as mpl1
* ---- level shifter, high-side request: XH = !HSREQ at VOUT level; XH falls through mnh1 (fast side)
xmnh1 XH HSREQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ as mnl1
xmnh2 YH HSREQB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ as mnl1
xmph1 XH YH VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as mpl1
xmph2 YH XH VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as mpl1
* ---- low-side chain: A1 = NAND(YL, GP); GN = !A1 after three inverters
xmna1 A1 YL NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ weak stack: A1 falls (GN turn-on) ~0.5 ns slower, sets the dead time
xmna2 NA GP PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ GP sense: low-side turn-on waits for GP high
xmpa1 A1 YL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ YL falling pulls A1 up: the critical edge
xmpa2 A1 GP VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ GP falling only while YL is low: not timed
xmnb2 A2 A1 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 10 um, fanout ~5 from the NAND
xmpb2 A2 A1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 $ 15 um
xmnb3 A3 A2 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 $ 60 um, fanout ~6
xmpb3 A3 A2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 100 um: A3 rising turns GN off (critical)
xmnb4 GN A3 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 $ 400 um: pulls 18 mm of gate (about 29 pF) down in ~1 ns
xmpb4 GN A3 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60 $ 600 um: turn-on at zero V_DS, not timed tighter
* ---- high-side chain: B1 = NOR(XH, GN); GP = !B1 after three inverters (GP low = QP on)
xmnc1 B1 XH PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-downs
xmnc2 B1 GN PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ GN sense: high-side turn-on waits for GN low
xmpc1 NC XH VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak stack: B1 rises (GP turn-on) slower, sets the dead time
xmpc2 B1 GN NC VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ GN input next to the output: the last to switch
xmnd2 B2 B1 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 10 um
xmpd2 B2 B1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 $ 15 um
xmnd3 B3 B2 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 $ 60 um
xmpd3 B3 B2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 100 um
xmnd4 GP B3 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60 $ 600 um: pulls 33 mm of gate (about 46 pF) down
xmpd4 GP B3 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60 $ 600 um
* wire load (est.)
Cwire_yl YL VSS 5f
Cwire_xh XH VSS 5f
Cwire_a1 A1 PGND 5f
Cwire_b1 B1 PGND 5f
Cwire_a2 A2 PGND 10f
Cwire_b2 B2 PGND 10f
Cwire_a3 A3 PGND 30f
Cwire_b3 B3 PGND 30f
Cwire_gn GN PGND 50f
Cwire_gp GP PGND 50f
.ends ab_driver

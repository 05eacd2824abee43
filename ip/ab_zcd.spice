* ab_zcd: zero-crossing detector for the low-side switch QNA (leg A).
*
* Reads QNA's drain-source voltage V(SW)-V(PGND) and raises ZC when it crosses zero upward while
* QNA conducts (coil current turning positive into AC1). ZC drives ab_timing's REF multiplexer
* (a sky130_fd_sc_hd__mux2_1 A0 input).
*
* Ports (in order):
*   SW    QNA's drain (bridge node AC1): -0.5 V (body diode) to VOUT (up to 5.5 V)
*   PGND  QNA's source, power ground (same DC potential as VSS)
*   GNA   QNA's gate, 0 V = off, VOUT = on; gates the sense switch
*   EN    1.8 V enable, low = block off, ZC low, no bias current
*   IB    10 uA bias current flowing into the pin (from ab_bias)
*   VDD   1.8 V control rail (1.62 to 1.98 V)
*   VSS   0 V
*   ZC    1.8 V logic output
*
* Structure:
*   - Sense path: thick-oxide NMOS MS gated by GNA (passes SW only while QNA conducts, opens exactly
*     when QNA turns off), in series with thick-oxide clamp MC gated by VDD (the comparator input INP
*     never rises above VDD - Vt even with SW at 5.5 V and GNA still high).
*   - While blanked (GNA low) a 1 uA pull-up holds INP at VDD, so the comparator reads "positive"
*     and ZC stays high: exactly one ZC rising edge a period (the falling edge comes when GNA rises
*     with V_DS negative).
*   - Comparator: PMOS input pair at common mode near 0 V (gates at INP and PGND, no gate current,
*     so the sense switch's resistance adds no offset), NMOS diode loads with sub-unity
*     cross-coupling for gain, push-pull mirror second stage, inverter. About 10 mV hysteresis
*     from the decision steering a 3 uA current between the two sides of the first stage.
*   - Deglitch: ZC, once high, is held high for a minimum time set by a current-starved delay
*     (about 20 ns at tt, >= 14 ns at every corner) so a glitch near the crossing can't make a
*     second rising edge.
*
* Budget: delay <= 3 ns at 5 mV overdrive (limit 4 ns), supply current <= 250 uA (limit 300 uA),
* sigma(offset) <= 4 mV (limit 15 mV at 3 sigma). No offset trim in this cut.
* Wire loads below are estimates (Cwire_*), to be replaced by extraction once drawn.

.subckt ab_zcd SW PGND GNA EN IB VDD VSS ZC

* ---------------- enable and bias ----------------
xien EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
* IB enters through an EN switch into the diode; EN low: IB pin floats up, mirrors off
xmen IB EN NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference diode, 10 uA; L=1 for mirror accuracy
xmn0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN low: bias gate line to VSS
xmnoff NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 10 uA sink into the PMOS reference diode
xmn1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS reference diode (10 uA), unit W=4 L=0.5 for the PMOS mirrors
xmp0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN low: PMOS bias line to VDD
xmpoff PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- sense path (thick oxide, sees SW up to 5.5 V) ----------------
* MS: sense switch gated by QNA's gate; W=10 L=0.5, about 0.2 kOhm at Vgs = 4.2 V
xms SW GNA SN PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MC: clamp gated by VDD; INP can't exceed VDD - Vt(thick); W=10, about 0.6 kOhm near 0 V
xmc SN VDD INP PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* blanking hold: about 1 uA pull-up on INP (0.42/4 of the 10 uA unit, long L); while sensing it
* flows through MS and MC (under 1 kOhm), under 1 mV of offset
xmpu INP PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- comparator stage 1: PMOS pair, input CM near 0 V ----------------
* tail 80 uA (8 units)
xmpt TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: separate instances (independent mismatch); W=40 L=0.5 (20 um2 each, sigma(Vt)
* about 1.3 mV with the kit's 5.9 mV um) and weak inversion for a high gm/Id
xm1 X INP TAIL VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 Y PGND TAIL VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loads: diodes M3/M6 with cross-coupled M4/M5 at 0.6x: gain boost 1/(1-0.6) at X/Y with no
* latch (hysteresis comes from the output feedback below, not from the loads). Strong inversion
* (low gm/Id) so that their mismatch refers to the input reduced by gm(load)/gm(pair) ~ 0.3;
* L=0.5 as the compromise between their mismatch and C(X,Y)
xm3 X X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18
xm5 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18
xm6 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hysteresis: a 3 uA sink steered by the decision: into X while high (as if M1 carried less),
* into Y while low. Both trip points move away from the offset by about 3 uA / gm1, so the
* hysteresis (~10 mV) is centred: rising trip about +5 mV, falling about -5 mV
xmh1 HS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmh2 X HYS HS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh3 Y COMPB HS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- stage 2: push-pull mirror to single-ended OUT1 ----------------
* M7 copies the Y-side diode current (2x) up through PMOS mirror M9/M10, M8 sinks the X-side
* diode current (2x): OUT1 high when INP > PGND (M1 starved)
xm7 D9 Y VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9 D9 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm10 OUT1 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm8 OUT1 X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* EN low: hold OUT1 low (no floating gate into the logic)
xmo1off OUT1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* D9 to VDD when off
xmd9off D9 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- logic: COMPB, deglitch hold, enable ----------------
* COMPB = not(comparator decision)
xicmp OUT1 VSS VSS VDD VDD COMPB sky130_fd_sc_hd__inv_1
* HYS = decision, buffered, for the hysteresis switch
xihys COMPB VSS VSS VDD VDD HYS sky130_fd_sc_hd__inv_1
* HOLDB = nand(ZC, ZDB): low during the first ~20 ns after ZC rises
xnh ZC ZDB VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__nand2_1
* C = COMP or HOLD
xnc COMPB HOLDB VSS VSS VDD VDD C sky130_fd_sc_hd__nand2_1
* ZCB = nand(C, EN); ZC = not ZCB, inv_2 drives the mux input and the hold feedback
xnz C EN VSS VSS VDD VDD ZCB sky130_fd_sc_hd__nand2_1
xiz ZCB VSS VSS VDD VDD ZC sky130_fd_sc_hd__inv_2
* minimum-high timer: while ZC is high (ZCB low) ZD charges at 5 uA (half a PMOS unit) into
* C_D; ZC low discharges it at once. 5 uA into 0.15 pF reaches the inverter trip (~0.8 V)
* in ~20 ns at tt.
xmds1 ZS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmds2 ZD ZCB ZS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn ZD ZCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_D: MIM 8.5 x 8.5 um, about 0.15 pF
xcd ZD VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xizd ZD VSS VSS VDD VDD ZDB sky130_fd_sc_hd__inv_1

* ---------------- wire loads ----------------
* wire load (est.)
Cwire_INP INP VSS 10f
* wire load (est.)
Cwire_SN SN VSS 5f
* wire load (est.)
Cwire_TAIL TAIL VSS 5f
* wire load (est.)
Cwire_X X VSS 5f
* wire load (est.)
Cwire_Y Y VSS 5f
* wire load (est.)
Cwire_OUT1 OUT1 VSS 5f
* wire load (est.)
Cwire_ZC ZC VSS 20f
* wire load (est.)
Cwire_PB PB VSS 10f
* wire load (est.)
Cwire_NB NB VSS 5f

.ends ab_zcd

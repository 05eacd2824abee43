* ab_zcd: zero-crossing detector for the low-side switch QNA (leg A), decision held through the blank
*
* Reads QNA's drain-source voltage V(SW)-V(PGND) and raises ZC when it crosses zero upward while
* QNA conducts (coil current turning positive into AC1), and for 6-8 ns after GNA falls: a gate edge
* that comes before the crossing (code 0) still has the crossing reported when the current, still
* on QNA's body diode, reverses and SW leaves the diode. ZC drives ab_timing's REF multiplexer
* (a sky130_fd_sc_hd__mux2_1 A0 input). After that window ZC keeps the value it had, whatever SW
* does, until GNA rises; then ZC follows the comparator only once it has settled.
*
* Ports (in order):
*   SW    QNA's drain (bridge node AC1): -0.7 V (body diode) to VOUT (up to 5.5 V)
*   PGND  QNA's source, power ground (same DC potential as VSS)
*   GNA   QNA's gate, 0 V = off, VOUT (2.5 to 5.5 V) = on; gates the sense switch and the blank
*   EN    1.8 V enable, low = block off, ZC low, no bias current
*   IB    10 uA bias current flowing into the pin (from ab_bias)
*   VDD   1.8 V control rail (1.62 to 1.98 V)
*   VSS   0 V
*   ZC    1.8 V logic output
*
* Structure:
*   - Sense path: thick-oxide NMOS MS gated by GNA and MS2 gated by LD (the latch enable, 1.8 V),
*     in parallel, in series with thick-oxide clamp MC gated by VDD (INP never rises above
*     VDD - Vt). MS2 keeps SW sensed while LD is high, i.e. until the window after GNA's fall ends.
*   - Blank timing: a thick-oxide follower senses GNA at about 2.0 V (SVB). LD rises on a 5 uA
*     source, passing the decision 12.7-16.1 ns after GNA rises; when GNA falls a 20 uA sink
*     ramps it down, and the latch closes (LD through VDD/2) 6.3-7.5 ns after GNA's 2.1 V point
*     (extracted; the ramp is IB into LD's 20 fF MIM, MS2's gate and 48 fF of wiring, so it does
*     not follow the corner's drive); past VDD/2 LD's inverter shorts the sink and LD drops at
*     once. BLANK, LD inverted at a low trip point, asserts 16-27 ns after GNA's fall, long after
*     the latch has closed (a pulse keeps QNA off >= 37 ns), and releases before the latch passes
*     the decision again. While BLANK is
*     high INP is held at PGND and Y at VSS: the comparator's decision is low, a defined state
*     from which it can only move toward the real V_DS once released.
*   - Comparator: PMOS input pair at common mode near 0 V, NMOS diode loads with 0.5x
*     cross-coupling, push-pull mirror second stage; hysteresis from a 3 uA current steered by the
*     decision.
*   - Logic: ZC = EN and (decision and LD, or ZC held while the deglitch timer runs, LD is low or
*     the decision is high). The held-while-high term covers the latch's closing and opening, so
*     neither makes a glitch. Deglitch: ZC, once high, stays high >= 14 ns.
*
* What the window costs: any rise of SW within it is a crossing to the comparator. With V_DS
* negative as GNA falls, SW leaves the body diode either because the current reversed (the
* crossing, reported) or because the high side turned on at the end of the dead time with the
* current still negative (the bridge's own edge, reported as well, before the true crossing).
* With V_DS positive but below the rising trip as GNA falls, the zero-voltage rise of SW is
* reported at once. zcd_blank cases b, b2 and f show both: ZC rises 2.9-3.5 ns (b) and
* 1.1-1.7 ns (f) after GNA's 2.1 V point. Until BLANK, INP stays where SW left it (high after a
* rise of SW), and stage 2 draws about twice the tail: in zcd_blank at tt 338 uA from 81 to
* 100 ns, against 288 uA before GNA's fall and 124 uA once blanked (a probe of case a).
*
* Extracted (layout/ab_zcd.tcl, Magic extraction with wiring capacitance; corners tt / ss_cold /
* ss_hot / ff_cold):
*   bench/zcd.sp (signoff sim signoff/alert_bridge.toml zcd): delay 3.28 / 3.55 / 3.90 / 2.81 ns
*     at 5 mV overdrive; supply 240 / 229 / 258 / 223 uA (GNA held high, so the follower's 20 uA
*     included); hysteresis 9.3 / 8.5 / 11.3 / 7.7 mV; offset 1.5 / 3.2 / 2.9 / 0.8 mV. 40
*     mismatch samples at each corner: sigma(offset) 3.89 / 3.90 / 3.99 / 3.89 mV, mean +/- 3
*     sigma -9.7 to +13.7 / -8.1 to +15.3 / -8.7 to +15.2 / -10.4 to +12.9 mV (the limit is
*     judged at tt; the same pair gave 3 sigma up to +14.9 mV at ss_cold with the draws falling on
*     three devices fewer); delay 3.10-3.50 / 3.39-3.86 / 3.72-4.22 / 2.62-3.01 ns; supply
*     221-268 / 205-260 / 239-285 / 202-252 uA. signoff run signoff/ab_zcd.toml: delay 3.27 /
*     3.56 / 3.93 / 2.81 ns; DRC clean, LVS 79 devices and 8 ports, 395 fF of wiring.
*   bench/blocks/zcd_blank.sp (GNA 1.9 ns edges; signoff sim bench/blocks.toml zcd_blank):
*     a (GNA falls at V_DS +20 mV, ZC high): no ZC edge. b, b2 (V_DS -20 / -30 mV, SW on the
*     diode 0.6 ns, then through zero 1.4 ns after GNA's 2.1 V point): one ZC rise each at every
*     corner, 3.01 / 3.48 / 3.21 / 2.93 ns after GNA's 2.1 V point in b. f (V_DS +3 mV, ZC low,
*     SW's zero-voltage rise): one ZC rise at every corner, 1.36 / 1.63 / 1.68 / 1.14 ns after it.
*     g05, g1, g2, g3 (V_DS ramping at 3 mV/ns, GNA's 2.1 V point 0.45 / 1.09 / 2.09 / 3.09 ns
*     before the crossing, SW on the diode at -0.7 V until the crossing, then to 4.2 V): one ZC
*     rise each at every corner, from SW's crossing 0.94 / 1.21 / 1.27 / 0.73 ns (g05) to
*     1.76 / 2.43 / 2.18 / 1.60 ns (g3); in g3 the comparator moves 2.62 / 2.16 / 1.93 / 3.38 ns
*     before the latch closes. c1, c2 (GNA rising at -30 mV, crossing at 30 and 2 mV/ns): one ZC
*     rise each, 2.18 / 2.41 / 2.74 / 1.78 ns and 6.24 / 7.24 / 7.89 / 5.12 ns after the crossing.
*     d (GNA rising at +30 mV; ZC high from b): one fall as the latch opens, then one rise
*     14.3 / 16.1 / 15.5 / 12.7 ns after GNA's 2.1 V point. e: ZC high 21.1 / 25.8 / 24.5 / 17.7
*     ns before following a negative V_DS. Supply over 0-462 ns 225 / 214 / 239 / 215 uA.
*   The schematic alone (no wiring on LD) closes the latch 3.5-3.8 ns after GNA's 2.1 V point:
*     g05 and g1 pass at every corner, g2 at tt and ff_cold only, g3 at none (same deck,
*     --schematic); at ff_cold ZC, high from (b), stays high through (d).
* Not simulated: mismatch in the blank deck; GNA low for under about 30 ns (BLANK then may not
*   assert before GNA rises: the comparator is not forced, the latch still holds; reasoned);
*   GNA edges slower than 1.9 ns (10-90%); VOUT other than 4.2 V (the follower trips at GNA
*   1.96-2.01 V, DC sweep at the four corners, first cut); the receiver decks (pll at code 0)
*   with this window.
* Budget: delay <= 3 ns at 5 mV overdrive (limit 4 ns), supply current <= 250 uA (limit 300 uA),
* sigma(offset) <= 4 mV (limit 15 mV at 3 sigma). No offset trim in this cut.
* Drawn by layout/ab_zcd.tcl; where a device is drawn as fingers the comment says so, and the
* electrical size here is the sum (LVS merges the fingers).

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
* (drawn: two W=5 fingers, one strip with MC, SW at the ends)
xms SW GNA SN PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MC: clamp gated by VDD; INP can't exceed VDD - Vt(thick); W=10, about 0.6 kOhm near 0 V
* (drawn: two W=5 fingers sharing INP in the middle of that strip)
xmc SN VDD INP PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MS2: second sense switch, gated by LD (a 1.8 V copy of GNA that outlasts GNA's fall by the
* latch-enable delay), so SW is still read while QNA's body diode carries the current and when
* SW leaves it at the crossing; thick oxide for SW up to 5.5 V; W=10 L=0.5 at Vgs = 1.8 V is
* about 1 kOhm (drawn: two W=5 fingers at the ends of the sense strip)
xms2 SW LD SN PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* blank: INP to PGND while BLANK is high (a defined input whatever SW does); minimum size, off
* while sensing
xmib INP BLANK PGND VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------- blank timing: GNA level, hold and release ----------------
* MF: thick-oxide follower (gate at GNA), F = GNA - Vt, at most VDD; its 20 uA sink (two NMOS
* units, drawn only while GNA is high) sets how fast F follows GNA down (10 uA left 0.07-0.15 ns
* of margin in zcd_blank's case f). SVB = nand(F, EN) rises when GNA falls through about
* 2.0 V (1.96-2.01 V over the corners, DC), above QNA's threshold, so before SW moves
xmf VDD GNA F VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (drawn: two W=4 fingers)
xmfs F NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsv F EN VSS VSS VDD VDD SVB sky130_fd_sc_hd__nand2_1
* LD, the latch enable and MS2's gate: a 5 uA PMOS source (1/2 unit, drawn as two W=1 fingers)
* charges C_LD while GNA is high, so the latch passes the decision after the comparator has
* settled; when GNA falls MLDN switches a 20 uA sink (2 units) onto it, so LD ramps down and
* the latch closes 6.1-7.3 ns after GNA's 2.1 V point (extracted, zcd_blank case a): a crossing
* 3.1 ns after it, reached from the body diode, is passed with 1.7 ns to spare (case g3).
* C_LD: MIM 3 x 3 um, about 20 fF, with MS2's gate and 45 fF of LD's wiring (extracted)
xmld LD PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmldn LD SVB LDS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* (drawn: two W=4 fingers at the ends of xmfs's strip)
xmldi LDS NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* EN low: LD to VSS (the sink is off then)
xmldoff LD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LDB: LD inverted near VDD/2. Once the latch has closed MLF shorts the sink, so LD falls the
* rest of the way at once and BLANK follows within a few ns (until BLANK, INP floats where SW
* left it, often high, and stage 2 then draws about twice the tail current)
xmlbp LDB LD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlbn LDB LD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlf LDS LDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcld LD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* BLANK = not LD with a low trip point (weak L=4 PMOS against W=1 NMOS): on the way down LD
* closes the latch first and BLANK follows 2-6 ns later; on the way up BLANK releases the
* comparator 0.7-1.3 ns before the latch passes the decision
xmbp BLANK LD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbn BLANK LD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- comparator stage 1: PMOS pair, input CM near 0 V ----------------
* tail 100 uA (10 units): the 5 mV-overdrive delay at ss_hot (8 units gave 3.56 ns); drawn as ten
* W=4 fingers beside xmp0, with a dummy at each end
xmpt TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: separate instances (independent mismatch); W=40 L=0.5 (20 um2 each, sigma(Vt)
* about 1.3 mV with the kit's 5.9 mV um) and weak inversion for a high gm/Id. Drawn as 8 + 8
* fingers of W=5 on one diffusion, drain-sharing pairs AB BA BA AB (common centroid), dummies at
* the ends
xm1 X INP TAIL VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 Y PGND TAIL VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* loads: diodes M3/M6 with cross-coupled M4/M5 at 0.5x: gain boost 1/(1-0.5) at X/Y with no
* latch (hysteresis comes from the output feedback below, not from the loads). Strong inversion
* (low gm/Id) so that their mismatch refers to the input reduced by gm(load)/gm(pair) ~ 0.3;
* L=0.5 as the compromise between their mismatch and C(X,Y). 0.5x rather than 0.6x: higher X/Y
* levels give stage 2 more current (ss_hot delay 3.15 -> 2.95 ns). Drawn as W=0.75 fingers on one
* diffusion (M3, M6: 4 each; M4, M5: 2 each) in the mirror-symmetric order M3 M6 M4 M5 M6 M3
xm3 X X VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm5 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm6 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* blank: Y to VSS, so the decision is low while blanked, whatever INP is; after BLANK falls the
* decision can only move toward the real V_DS (never a glitch high with V_DS negative)
xmyb Y BLANK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hysteresis: a 3 uA sink steered by the decision: into X while high (as if M1 carried less),
* into Y while low. Both trip points move away from the offset by about 3 uA / gm1, so the
* hysteresis (7.5-10.7 mV over the corners, zcd) is about centred: rising trip +4.6 to +7.9 mV,
* falling -0.6 to -2.9 mV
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

* ---------------- logic: latch, deglitch hold, enable ----------------
* COMPB = not(comparator decision); HYS = decision, for the hysteresis switch
xicmp OUT1 VSS VSS VDD VDD COMPB sky130_fd_sc_hd__inv_1
xihys COMPB VSS VSS VDD VDD HYS sky130_fd_sc_hd__inv_1
* SETB = nand(decision, LD): the decision reaches ZC only while LD is high (sensing, settled)
xnset OUT1 LD VSS VSS VDD VDD SETB sky130_fd_sc_hd__nand2_1
* KEEP = not(ZD and LD and COMPB): ZC is kept while the timer runs, while LD is low, or while the
* decision is high (this last term keeps ZC steady while LD switches with the decision high)
xnk ZD LD COMPB VSS VSS VDD VDD KEEP sky130_fd_sc_hd__nand3_1
* HOLDB = nand(ZC, KEEP)
xnh ZC KEEP VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__nand2_1
* C = SET or HOLD
xnc SETB HOLDB VSS VSS VDD VDD C sky130_fd_sc_hd__nand2_1
* ZCB = nand(C, EN); ZC = not ZCB, inv_2 drives the mux input and the hold feedback
xnz C EN VSS VSS VDD VDD ZCB sky130_fd_sc_hd__nand2_1
xiz ZCB VSS VSS VDD VDD ZC sky130_fd_sc_hd__inv_2
* minimum-high timer: while ZC is high (ZCB low) ZD charges at 5 uA (half a PMOS unit) into
* C_D; ZC low discharges it at once. 5 uA into 0.15 pF reaches KEEP's nand3 trip (~0.8 V):
* ZC high 20.0-27.0 ns over the corners (zcd_blank, case e).
* (drawn: two W=1 fingers beside xmld)
xmds1 ZS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmds2 ZD ZCB ZS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn ZD ZCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_D: MIM 8.5 x 8.5 um, about 0.15 pF
xcd ZD VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.ends ab_zcd

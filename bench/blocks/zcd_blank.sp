* zcd_blank: ab_zcd through QNA's turn-off and turn-on (blanking, hold and release)
*
* Fixture: GNA from a 0 / 4.2 V driver step (100 ps) through 30 Ohm into QNA's gate (29 pF lumped
* to PGND): an RC edge of tau = 0.87 ns, 1.9 ns 10-90%. SW from a V_DS source through 25 mOhm; after
* each GNA fall it leaves the sensing level as QNA's channel stops (1.1 ns after the driver step,
* GNA near 1.2 V) and reaches 4.2 V 2.0 ns after the step in (a) and (f) (zero-voltage edge), 2.9 ns
* after it in (b) and (b2) (0.6 ns on the body diode at -0.5 V first); it returns to near 0 V
* (-0.5 V on the body diode, or +30 mV in (d)) 2-3 ns before the next GNA rise. EN high, IB 10 uA
* from the block's own measured supply branch, ZC loaded by a sky130_fd_sc_hd__mux2_1 A0 input as
* in ab_timing. The block reads SW until its latch closes, some ns after GNA's fall, so every case
* that moves SW upward in that time with ZC low makes one ZC rise (b, b2, f and the g cases).
* Cases (driver edge times):
*   a   GNA falls at 80 ns with V_DS +20 mV (ZC high since about 30 ns): no ZC edge until GNA rises (133 ns)
*   c1  GNA rises at 133 ns with V_DS -30 mV (ZC falls once settled); V_DS ramps at 30 mV/ns through
*       zero at 161 ns: one ZC rise, delay_fast_ns from the crossing
*   b   V_DS to -20 mV (ZC falls), GNA falls at 220 ns, SW on the body diode, then to 4.2 V (the
*       high side turning on with the current still negative): one ZC rise as SW leaves the
*       diode, rise_b_ns from GNA's 2.1 V point; ZC then held until GNA rises (273 ns)
*   d   GNA rises at 273 ns with V_DS already +30 mV: ZC, high from (b), falls once as the latch
*       opens on the decision the blank left low, then rises once the comparator has settled,
*       release_ns from GNA at 2.1 V
*   b2  V_DS to -30 mV, GNA falls at 330 ns, SW as in (b): one ZC rise
*   c2  GNA rises at 383 ns with V_DS -30 mV; V_DS ramps at 2 mV/ns through zero at 425 ns: one ZC
*       rise, delay_slow_ns from the crossing
*   e   V_DS drops from +22 mV to -30 mV at 436 ns, soon after that rise: ZC stays high for the
*       deglitch time, zc_high_ns (ZC's rise to its fall; >= 14 ns), then falls once
*   f   V_DS rises from -30 mV to +3 mV (below the rising trip, ZC stays low), GNA falls at 490 ns
*       and SW rises as in (a) (the current is positive): one ZC rise, rise_f_ns from GNA's 2.1 V
*       point
*   g05, g1, g2, g3: GNA rises at 530 / 600 / 670 / 740 ns with V_DS -30 mV; V_DS ramps at
*       3 mV/ns (the current's slope near its zero: 19-27 mA/ns on about 0.1 Ohm) through zero
*       at 575 / 645 / 715 / 785 ns; GNA's driver step falls 0.5 / 1 / 2 / 3 ns plus 0.6 ns before
*       that crossing, so its 2.1 V point leads it by lead_g*_ns. After QNA's channel stops
*       (1.1 ns after the step) SW sits on the body diode at -0.7 V until the crossing, then
*       rises to 4.2 V in 1 ns (g05: no diode, the channel stops at the crossing). One ZC rise
*       each, delay_g*_ns from SW's upward crossing of zero; margin_g*_ns from the comparator's
*       move (inner OUT1 rising through VDD/2) to the latch closing, must stay positive
* zc_rises_<case>, zc_falls_<case>: ZC crossings of VDD/2 in the case's window (c2 includes e).
* fall_c1_ns: GNA rising through 2.1 V to ZC falling (the settled release in c1).
* margin_a_ns: in (a), from the latch closing (inner LD falling through VDD/2) to the comparator's
*   forced decision (inner OUT1 falling through VDD/2); must stay positive.
* margin_f_ns: in (f), from the latch closing to the comparator rising on SW's rise (inner OUT1
*   rising through VDD/2); negative: the comparator moved while the latch was open.
* latch_close_ns: in (a), GNA falling through 2.1 V to the latch closing (inner LD falling through
*   VDD/2); blank_ns: the same to the blank (inner BLANK rising through VDD/2).
* idd_ua: average of the block's supply branch (block plus IB) over 0 to 462 ns.

.option method=gear

Vdd VDD 0 {vdd}
Vddz VDD VDDZ 0
Ib VDDZ IB 10u
Ven EN 0 {vdd}
Vpg PGND 0 0
* QNA's gate: driver step, gate resistance and gate capacitance
Vdrv GD 0 pwl(0 4.2 80n 4.2 80.1n 0 133n 0 133.1n 4.2 220n 4.2 220.1n 0 273n 0 273.1n 4.2
+ 330n 4.2 330.1n 0 383n 0 383.1n 4.2 490n 4.2 490.1n 0
+ 530n 0 530.1n 4.2 573.9n 4.2 574n 0 600n 0 600.1n 4.2 643.4n 4.2 643.5n 0
+ 670n 0 670.1n 4.2 712.4n 4.2 712.5n 0 740n 0 740.1n 4.2 781.4n 4.2 781.5n 0)
Rg GD GNA 30
Cg GNA PGND 29p
* V_DS (SW - PGND) while sensing, and SW's swing while QNA is off
Vds VSRC PGND pwl(0 -30m 20n -30m 30n 20m
+ 81.1n 20m 82.1n 4.2 129n 4.2 130n -0.5 131n -0.5 134n -30m
+ 160n -30m 162n 30m 190n 30m 195n -20m
+ 221.1n -20m 221.4n -0.5 222n -0.5 223n 4.2 270n 4.2 271n 30m
+ 300n 30m 305n -30m
+ 331.1n -30m 331.4n -0.5 332n -0.5 333n 4.2 379n 4.2 380n -0.5 381n -0.5 384n -30m
+ 410n -30m 436n 22m 437n -30m 462n -30m 472n 3m 491.1n 3m 492.1n 4.2
+ 528n 4.2 529n -0.5 530n -0.5 531n -30m 565n -30m 575n 0 576n 4.2
+ 598n 4.2 599n -0.5 600n -0.5 601n -30m 635n -30m 644.5n -1.5m 644.8n -0.7 645n -0.7 646n 4.2
+ 668n 4.2 669n -0.5 670n -0.5 671n -30m 705n -30m 713.5n -4.5m 713.8n -0.7 715n -0.7 716n 4.2
+ 738n 4.2 739n -0.5 740n -0.5 741n -30m 775n -30m 782.5n -7.5m 782.8n -0.7 785n -0.7 786n 4.2)
Rs VSRC SW 25m

xdut SW PGND GNA EN IB VDDZ 0 ZC ab_zcd
* load: ab_timing's REF multiplexer input
xload ZC 0 0 0 0 VDD VDD MUXO sky130_fd_sc_hd__mux2_1

.save v(sw) v(gna) v(zc) v(vdd) i(vddz) v(xdut.ld) v(xdut.out1) v(xdut.blank)

.control
tran 20p 800n
let vh = v(vdd)[0]/2
set vhs = "$&vh"
* edge counts in each case's window
let zb = v(zc) gt vh
let n = length(zb)
let dz = zb[1,n-1] - zb[0,n-2]
let t = time[1,n-1]
let r = dz gt 0.5
let f = dz lt -0.5
let w = (t ge 75n) * (t lt 133n)
let zc_rises_a = mean(r*w)*length(w)
let zc_falls_a = mean(f*w)*length(w)
let w = (t ge 133n) * (t lt 190n)
let zc_rises_c1 = mean(r*w)*length(w)
let zc_falls_c1 = mean(f*w)*length(w)
let w = (t ge 215n) * (t lt 273n)
let zc_rises_b = mean(r*w)*length(w)
let zc_falls_b = mean(f*w)*length(w)
let w = (t ge 273n) * (t lt 300n)
let zc_rises_d = mean(r*w)*length(w)
let zc_falls_d = mean(f*w)*length(w)
let w = (t ge 325n) * (t lt 383n)
let zc_rises_b2 = mean(r*w)*length(w)
let zc_falls_b2 = mean(f*w)*length(w)
let w = (t ge 383n) * (t lt 462n)
let zc_rises_c2 = mean(r*w)*length(w)
let zc_falls_c2 = mean(f*w)*length(w)
let w = (t ge 462n) * (t lt 530n)
let zc_rises_f = mean(r*w)*length(w)
let zc_falls_f = mean(f*w)*length(w)
let w = (t ge 560n) * (t lt 600n)
let zc_rises_g05 = mean(r*w)*length(w)
let zc_falls_g05 = mean(f*w)*length(w)
let w = (t ge 630n) * (t lt 670n)
let zc_rises_g1 = mean(r*w)*length(w)
let zc_falls_g1 = mean(f*w)*length(w)
let w = (t ge 700n) * (t lt 740n)
let zc_rises_g2 = mean(r*w)*length(w)
let zc_falls_g2 = mean(f*w)*length(w)
let w = (t ge 770n) * (t lt 800n)
let zc_rises_g3 = mean(r*w)*length(w)
let zc_falls_g3 = mean(f*w)*length(w)
* delays
meas tran tzf trig v(sw) val=0 rise=1 td=150n targ v(zc) val=$vhs rise=1 td=150n
meas tran tzs trig v(sw) val=0 rise=1 td=400n targ v(zc) val=$vhs rise=1 td=400n
meas tran trel trig v(gna) val=2.1 rise=1 td=270n targ v(zc) val=$vhs rise=1 td=270n
meas tran tfc trig v(gna) val=2.1 rise=1 td=130n targ v(zc) val=$vhs fall=1 td=130n
meas tran tmar trig v(xdut.ld) val=$vhs fall=1 td=75n targ v(xdut.out1) val=$vhs fall=1 td=75n
meas tran tmaf trig v(xdut.ld) val=$vhs fall=1 td=485n targ v(xdut.out1) val=$vhs rise=1 td=485n
meas tran iddm avg i(vddz) from=0 to=462n
meas tran tbl trig v(gna) val=2.1 fall=1 td=75n targ v(xdut.blank) val=$vhs rise=1 td=75n
meas tran trb trig v(gna) val=2.1 fall=1 td=215n targ v(zc) val=$vhs rise=1 td=215n
meas tran trf trig v(gna) val=2.1 fall=1 td=485n targ v(zc) val=$vhs rise=1 td=485n
meas tran tlc trig v(gna) val=2.1 fall=1 td=75n targ v(xdut.ld) val=$vhs fall=1 td=75n
meas tran gx05 trig v(gna) val=2.1 fall=1 td=560n targ v(sw) val=0 rise=1 td=570n
meas tran gx1 trig v(gna) val=2.1 fall=1 td=630n targ v(sw) val=0 rise=1 td=640n
meas tran gx2 trig v(gna) val=2.1 fall=1 td=700n targ v(sw) val=0 rise=1 td=710n
meas tran gx3 trig v(gna) val=2.1 fall=1 td=770n targ v(sw) val=0 rise=1 td=780n
meas tran gd05 trig v(sw) val=0 rise=1 td=570n targ v(zc) val=$vhs rise=1 td=560n
meas tran gd1 trig v(sw) val=0 rise=1 td=640n targ v(zc) val=$vhs rise=1 td=630n
meas tran gd2 trig v(sw) val=0 rise=1 td=710n targ v(zc) val=$vhs rise=1 td=700n
meas tran gd3 trig v(sw) val=0 rise=1 td=780n targ v(zc) val=$vhs rise=1 td=770n
meas tran gm05 trig v(xdut.out1) val=$vhs rise=1 td=560n targ v(xdut.ld) val=$vhs fall=1 td=560n
meas tran gm1 trig v(xdut.out1) val=$vhs rise=1 td=630n targ v(xdut.ld) val=$vhs fall=1 td=630n
meas tran gm2 trig v(xdut.out1) val=$vhs rise=1 td=700n targ v(xdut.ld) val=$vhs fall=1 td=700n
meas tran gm3 trig v(xdut.out1) val=$vhs rise=1 td=770n targ v(xdut.ld) val=$vhs fall=1 td=770n
meas tran thi trig v(zc) val=$vhs rise=1 td=400n targ v(zc) val=$vhs fall=1 td=400n
let delay_fast_ns = tzf*1e9
let delay_slow_ns = tzs*1e9
let release_ns = trel*1e9
let fall_c1_ns = tfc*1e9
let margin_a_ns = tmar*1e9
let margin_f_ns = tmaf*1e9
let idd_ua = iddm*1e6
let zc_high_ns = thi*1e9
let latch_close_ns = tlc*1e9
let blank_ns = tbl*1e9
let rise_b_ns = trb*1e9
let rise_f_ns = trf*1e9
let lead_g05_ns = gx05*1e9
let lead_g1_ns = gx1*1e9
let lead_g2_ns = gx2*1e9
let lead_g3_ns = gx3*1e9
let delay_g05_ns = gd05*1e9
let delay_g1_ns = gd1*1e9
let delay_g2_ns = gd2*1e9
let delay_g3_ns = gd3*1e9
let margin_g05_ns = gm05*1e9
let margin_g1_ns = gm1*1e9
let margin_g2_ns = gm2*1e9
let margin_g3_ns = gm3*1e9
echo "zc_rises_a = $&zc_rises_a"
echo "zc_falls_a = $&zc_falls_a"
echo "zc_rises_b = $&zc_rises_b"
echo "zc_falls_b = $&zc_falls_b"
echo "zc_rises_b2 = $&zc_rises_b2"
echo "zc_falls_b2 = $&zc_falls_b2"
echo "zc_rises_c1 = $&zc_rises_c1"
echo "zc_falls_c1 = $&zc_falls_c1"
echo "zc_rises_c2 = $&zc_rises_c2"
echo "zc_falls_c2 = $&zc_falls_c2"
echo "zc_rises_d = $&zc_rises_d"
echo "zc_falls_d = $&zc_falls_d"
echo "zc_rises_f = $&zc_rises_f"
echo "zc_falls_f = $&zc_falls_f"
echo "delay_fast_ns = $&delay_fast_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "release_ns = $&release_ns"
echo "fall_c1_ns = $&fall_c1_ns"
echo "margin_a_ns = $&margin_a_ns"
echo "margin_f_ns = $&margin_f_ns"
echo "zc_high_ns = $&zc_high_ns"
echo "idd_ua = $&idd_ua"
echo "latch_close_ns = $&latch_close_ns"
echo "blank_ns = $&blank_ns"
echo "rise_b_ns = $&rise_b_ns"
echo "rise_f_ns = $&rise_f_ns"
echo "zc_rises_g05 = $&zc_rises_g05"
echo "zc_falls_g05 = $&zc_falls_g05"
echo "zc_rises_g1 = $&zc_rises_g1"
echo "zc_falls_g1 = $&zc_falls_g1"
echo "zc_rises_g2 = $&zc_rises_g2"
echo "zc_falls_g2 = $&zc_falls_g2"
echo "zc_rises_g3 = $&zc_rises_g3"
echo "zc_falls_g3 = $&zc_falls_g3"
echo "lead_g05_ns = $&lead_g05_ns"
echo "lead_g1_ns = $&lead_g1_ns"
echo "lead_g2_ns = $&lead_g2_ns"
echo "lead_g3_ns = $&lead_g3_ns"
echo "delay_g05_ns = $&delay_g05_ns"
echo "delay_g1_ns = $&delay_g1_ns"
echo "delay_g2_ns = $&delay_g2_ns"
echo "delay_g3_ns = $&delay_g3_ns"
echo "margin_g05_ns = $&margin_g05_ns"
echo "margin_g1_ns = $&margin_g1_ns"
echo "margin_g2_ns = $&margin_g2_ns"
echo "margin_g3_ns = $&margin_g3_ns"
.endc
.end

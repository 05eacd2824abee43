* zcd_blank: ab_zcd through QNA's turn-off and turn-on (blanking, hold and release)
*
* Fixture: GNA from a 0 / 4.2 V driver step (100 ps) through 30 Ohm into QNA's gate (29 pF lumped
* to PGND): an RC edge of tau = 0.87 ns, 1.9 ns 10-90%. SW from a V_DS source through 25 mOhm; after
* each GNA fall it leaves the sensing level as QNA's channel stops (1.1 ns after the driver step,
* GNA near 1.2 V) and reaches 4.2 V 2.0 ns after the step in (a) and (f) (zero-voltage edge), 2.9 ns
* after it in (b) and (b2) (0.6 ns on the body diode at -0.5 V first); it returns to near 0 V
* (-0.5 V on the body diode, or +30 mV in (d)) 2-3 ns before the next GNA rise. EN high, IB 10 uA from the block's own measured supply branch, ZC loaded by a
* sky130_fd_sc_hd__mux2_1 A0 input as in ab_timing.
* Cases (driver edge times):
*   a   GNA falls at 80 ns with V_DS +20 mV (ZC high since about 30 ns): no ZC edge until GNA rises (133 ns)
*   c1  GNA rises at 133 ns with V_DS -30 mV (ZC falls once settled); V_DS ramps at 30 mV/ns through
*       zero at 161 ns: one ZC rise, delay_fast_ns from the crossing
*   b   V_DS to -20 mV (ZC falls), GNA falls at 220 ns: no ZC edge until GNA rises (273 ns)
*   d   GNA rises at 273 ns with V_DS already +30 mV: one ZC rise, release_ns from GNA at 2.1 V
*   b2  V_DS to -30 mV, GNA falls at 330 ns: no ZC edge until GNA rises (383 ns)
*   c2  GNA rises at 383 ns with V_DS -30 mV; V_DS ramps at 2 mV/ns through zero at 425 ns: one ZC
*       rise, delay_slow_ns from the crossing
*   e   V_DS drops from +22 mV to -30 mV at 436 ns, soon after that rise: ZC stays high for the
*       deglitch time, zc_high_ns (ZC's rise to its fall; >= 14 ns), then falls once
*   f   V_DS rises from -30 mV to +3 mV (below the rising trip, ZC stays low), GNA falls at 490 ns
*       and SW rises as in (a): the largest kick into a low comparator before the latch closes;
*       no ZC edge
* zc_rises_<case>, zc_falls_<case>: ZC crossings of VDD/2 in the case's window (c2 includes e).
* fall_c1_ns: GNA rising through 2.1 V to ZC falling (the settled release in c1).
* margin_a_ns: in (a), from the latch closing (inner LD falling through VDD/2) to the comparator's
*   forced decision (inner OUT1 falling through VDD/2); must stay positive.
* margin_f_ns: in (f), from the latch closing to the comparator rising on SW's kick (inner OUT1
*   rising through VDD/2); must stay positive.
* idd_ua: average of the block's supply branch (block plus IB) over 0 to 462 ns.

.option method=gear

Vdd VDD 0 {vdd}
Vddz VDD VDDZ 0
Ib VDDZ IB 10u
Ven EN 0 {vdd}
Vpg PGND 0 0
* QNA's gate: driver step, gate resistance and gate capacitance
Vdrv GD 0 pwl(0 4.2 80n 4.2 80.1n 0 133n 0 133.1n 4.2 220n 4.2 220.1n 0 273n 0 273.1n 4.2
+ 330n 4.2 330.1n 0 383n 0 383.1n 4.2 490n 4.2 490.1n 0)
Rg GD GNA 30
Cg GNA PGND 29p
* V_DS (SW - PGND) while sensing, and SW's swing while QNA is off
Vds VSRC PGND pwl(0 -30m 20n -30m 30n 20m
+ 81.1n 20m 82.1n 4.2 129n 4.2 130n -0.5 131n -0.5 134n -30m
+ 160n -30m 162n 30m 190n 30m 195n -20m
+ 221.1n -20m 221.4n -0.5 222n -0.5 223n 4.2 270n 4.2 271n 30m
+ 300n 30m 305n -30m
+ 331.1n -30m 331.4n -0.5 332n -0.5 333n 4.2 379n 4.2 380n -0.5 381n -0.5 384n -30m
+ 410n -30m 436n 22m 437n -30m 462n -30m 472n 3m 491.1n 3m 492.1n 4.2)
Rs VSRC SW 25m

xdut SW PGND GNA EN IB VDDZ 0 ZC ab_zcd
* load: ab_timing's REF multiplexer input
xload ZC 0 0 0 0 VDD VDD MUXO sky130_fd_sc_hd__mux2_1

.save v(sw) v(gna) v(zc) v(vdd) i(vddz) v(xdut.ld) v(xdut.out1)

.control
tran 20p 525n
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
let w = (t ge 462n) * (t lt 525n)
let zc_rises_f = mean(r*w)*length(w)
let zc_falls_f = mean(f*w)*length(w)
* delays
meas tran tzf trig v(sw) val=0 rise=1 td=150n targ v(zc) val=$vhs rise=1 td=150n
meas tran tzs trig v(sw) val=0 rise=1 td=400n targ v(zc) val=$vhs rise=1 td=400n
meas tran trel trig v(gna) val=2.1 rise=1 td=270n targ v(zc) val=$vhs rise=1 td=270n
meas tran tfc trig v(gna) val=2.1 rise=1 td=130n targ v(zc) val=$vhs fall=1 td=130n
meas tran tmar trig v(xdut.ld) val=$vhs fall=1 td=75n targ v(xdut.out1) val=$vhs fall=1 td=75n
meas tran tmaf trig v(xdut.ld) val=$vhs fall=1 td=485n targ v(xdut.out1) val=$vhs rise=1 td=485n
meas tran iddm avg i(vddz) from=0 to=462n
meas tran thi trig v(zc) val=$vhs rise=1 td=400n targ v(zc) val=$vhs fall=1 td=400n
let delay_fast_ns = tzf*1e9
let delay_slow_ns = tzs*1e9
let release_ns = trel*1e9
let fall_c1_ns = tfc*1e9
let margin_a_ns = tmar*1e9
let margin_f_ns = tmaf*1e9
let idd_ua = iddm*1e6
let zc_high_ns = thi*1e9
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
.endc
.end

* zcd: ab_zcd trip points, hysteresis, 5 mV-overdrive delay and supply current
*
* Fixture: ab_zcd reads a low-side V_DS source (VDS, 100 ps edges) through 25 mOhm (the switch
* node SW), GNA held at 4.2 V through 10 Ohm (sensing, QNA on), EN high, IB 10 uA from the block's
* own supply branch, ZC loaded by a sky130_fd_sc_hd__mux2_1 A0 input (S low, A1 low) as in
* ab_timing.
*
* Run 1 (trip points): VDS ramps slowly from -40 mV to +40 mV and back (2 us each way, 40 uV/ns).
*   trip_r = V(SW)-V(PGND) when ZC rises through VDD/2, trip_f = the same when ZC falls.
*   offset_mv = (trip_r + trip_f)/2, hyst_mv = trip_r - trip_f. The ramp resolves offsets within
*   +/-25 mV with hysteresis up to 30 mV.
* Run 2 (delay): VDS steps (100 ps edge) from trip_r - 20 mV to trip_r + 5 mV, i.e. 5 mV
*   overdrive beyond this sample's own measured rising trip point. delay_ns is from the input
*   step's 50% point to ZC rising through VDD/2. The step starts below the falling trip point
*   while the hysteresis is under 20 mV (9.5 to 12.2 mV seen in 8 mismatch samples).
* idd_ua: average current of the block's VDD branch (block supply plus its 10 uA IB) over a
*   quiet window of run 2 before the step (comparator settled low), in uA.

.option method=gear

Vdd VDD 0 {vdd}
* block supply branch, measured
Vddz VDD VDDZ 0
Ib VDDZ IB 10u
Ven EN 0 {vdd}
Vpg PGND 0 0
* low-side V_DS source: pulse form altered between the runs
Vds VSRC PGND pulse(-40m 40m 100n 2u 2u 50n 20u)
Rs VSRC SW 25m
Vgna GNAS 0 4.2
Rg GNAS GNA 10

xdut SW PGND GNA EN IB VDDZ 0 ZC ab_zcd
* load: ab_timing's REF multiplexer input
xload ZC 0 0 0 0 VDD VDD MUXO sky130_fd_sc_hd__mux2_1

.save v(sw) v(zc) v(vdd) i(vddz)

.control
* run 1: slow ramp up and down
tran 2n 4.2u
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran trip_r find v(sw) when v(zc)=$&vh rise=1 td=200n
meas tran trip_f find v(sw) when v(zc)=$&vh fall=1 td=2.15u
let offset_mv = 1000*(trip_r + trip_f)/2
let hyst_mv = 1000*(trip_r - trip_f)
set offs = "$&offset_mv"
set hyss = "$&hyst_mv"
* run 2: 5 mV overdrive step from trip_r - 20 mV
let v1 = trip_r - 0.020
let v2 = trip_r + 0.005
let vm = (v1 + v2)/2
set v1s = "$&v1"
set v2s = "$&v2"
set vms = "$&vm"
alter @vds[pulse] = [ $v1s $v2s 100n 100p 100p 200n 1u ]
tran 20p 150n
meas tran tdel trig v(sw) val=$vms rise=1 td=90n targ v(zc) val=$vhs rise=1 td=90n
meas tran iddm avg i(vddz) from=60n to=95n
let delay_ns = tdel*1e9
let idd_ua = iddm*1e6
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "offset_mv = $offs"
echo "hyst_mv = $hyss"
.endc
.end

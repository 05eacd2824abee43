* mm_drvrep: ab_drvrep's tracking of the real gate path (device mismatch)
*
* One VCO-tap stand-in drives two paths at 6.78 MHz:
*   real     kit mux2_1 (A0 = tap, A1 low, S low) -> kit and3_1 (B, C high, 20 fF of wire) -> ab_driver
*            (leg A, EN high, LSON low) -> ab_bridge's QNA gate, with a zero-voltage-switching coil
*            current of 0.42 A; the mux2_1 stands for ab_timing's REF mux, which delays REF as the
*            replica's copy delays FB, so its own mismatch counts once
*   replica  ab_drvrep (its own mux2_1 and and3_1 copies, the scaled driver, the sense chain) -> FB
* VOUT 4.2 V and PGND through 0.5 nH + 25 mOhm pins (as bench/blocks/driver.sp). Three periods;
* figures from the third period's rising tap edge (50% points: the tap and FB at VDD/2, GNA at half
* of VOUT - PGND on chip):
*   delay_real_ns   tap -> GNA falling
*   delay_rep_ns    tap -> FB rising
*   track_err_ns    delay_rep_ns - delay_real_ns: the gate-edge error the PLL leaves at lock
* One sample a run (the kit's device mismatch, fixed seeds).
.param vo = 4.2
.param ipk = 0.42
.param tper = 147.49n
.csparam vdd={vdd}
vdd vdd 0 {vdd}
* power pins: 0.5 nH + 25 mOhm each (VOUT and PGND)
vout vsrc 0 {vo}
rpv vsrc vp1 25m
lpv vp1 vouti 0.5n
rpg 0 pg1 25m
lpg pg1 pgndi 0.5n
* VCO tap P0 stand-in
vp0 p0 0 pulse(0 {vdd} 5n 0.1n 0.1n {tper/2-0.1n} {tper})
* real path: REF-mux stand-in, set/enable cell, driver, bridge
xmx p0 0 0 0 0 vdd vdd m1 sky130_fd_sc_hd__mux2_1
xand m1 vdd vdd 0 0 vdd vdd ina sky130_fd_sc_hd__and3_1
cwina ina 0 20f
xdrv ina 0 vdd vdd 0 vouti pgndi gpa gna ab_driver
* leg B held with its low side on (QNB on, QPB off)
xbr ac1 ac2 vouti pgndi gpa gna vouti vouti ab_bridge
* coil current into AC1 (out of AC2), leading the bridge voltage by 70 deg: zero-voltage edges
icoil ac2 ac1 sin(0 {ipk} {1/tper} 0 0 70)
* replica on the same tap
xrep p0 vdd 0 vouti pgndi fb ab_drvrep
.ic v(gna)={vo} v(gpa)={vo} v(xdrv.yl)={vo} v(xdrv.xh)={vo} v(ac1)=0
.tran 0.1n {3*tper}
.save v(p0) v(gna) v(pgndi) v(vouti) v(fb)
.control
run
let ndif = v(gna) - v(pgndi) - 0.5*(v(vouti) - v(pgndi))
let vh = vdd/2
meas tran t_in when v(p0)=$&vh rise=1 td=290n
meas tran t_gnf when ndif=0 fall=1 td=290n
meas tran t_fb when v(fb)=$&vh rise=1 td=290n
let delay_real_ns = (t_gnf - t_in)*1e9
let delay_rep_ns = (t_fb - t_in)*1e9
let track_err_ns = delay_rep_ns - delay_real_ns
echo "delay_real_ns = $&delay_real_ns"
echo "delay_rep_ns = $&delay_rep_ns"
echo "track_err_ns = $&track_err_ns"
.endc
.end

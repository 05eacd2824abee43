* bridge deck (DR8): ab_bridge with ab_driver on both legs, R_on, gate charge per cycle, dead times
* Switching part: legs A and B driven by complementary 6.78 MHz pulses (D = 1) from kit and3_1 cells,
* coil current from a sinusoidal current source leading the bridge voltage by 70 deg (zero-voltage
* edges, no shoot-through path), VOUT 4.2 V from a source through 25 mOhm + 0.5 nH (PGND likewise).
* Static part: a second ab_bridge with QNA and QPB held on from an ideal 4.2 V, 0.4 A forced through
* each: R_on at the switch terminals, without pins.
.param vo = 4.2
.param ipk = 0.42
.param tper = 147.49n
vdd vdd 0 {vdd}
* ---- switching bridge
vout vsrc 0 {vo}
rpv vsrc vp1 25m
lpv vp1 vouti 0.5n
rpg 0 pg1 25m
lpg pg1 pgndi 0.5n
vma vouti vouta 0
vmb vouti voutb 0
vp0 p0 0 pulse(0 {vdd} 5n 0.1n 0.1n {tper/2-0.1n} {tper})
vp8 p8 0 pulse({vdd} 0 5n 0.1n 0.1n {tper/2-0.1n} {tper})
xsa p0 vdd vdd 0 0 vdd vdd ina sky130_fd_sc_hd__and3_1
xsb p8 vdd vdd 0 0 vdd vdd inb sky130_fd_sc_hd__and3_1
cwa ina 0 20f
cwb inb 0 20f
xda ina 0 vdd vdd 0 vouta pgndi gpa gna ab_driver
xdb inb 0 vdd vdd 0 voutb pgndi gpb gnb ab_driver
xbr ac1 ac2 vouti pgndi gpa gna gpb gnb ab_bridge
icoil ac2 ac1 sin(0 {ipk} {1/tper} 0 0 70)
* ---- static bridge for R_on
vr vr 0 {vo}
xron ac1r ac2r vr 0 vr vr 0 0 ab_bridge
irn 0 ac1r 0.4
irp ac2r 0 0.4
.ic v(gna)={vo} v(gpa)={vo} v(gnb)=0 v(gpb)=0 v(xda.yl)={vo} v(xda.xh)={vo} v(xdb.yl)=0 v(xdb.xh)=0 v(ac1)=0 v(ac2)={vo}
.tran 0.1n {3*tper}
.save v(gna) v(gpa) v(gnb) v(gpb) v(pgndi) v(vouti) i(vma) i(vmb) v(ac1r) v(ac2r) v(vr)
.control
run
let vh = 0.5*(v(vouti) - v(pgndi))
let na = v(gna) - v(pgndi) - vh
let pa = v(gpa) - v(pgndi) - vh
let nb = v(gnb) - v(pgndi) - vh
let pb = v(gpb) - v(pgndi) - vh
* leg A pulse starts at 5 ns + 2T (295 ns); leg B's at T/2 later
meas tran ta_nf when na=0 fall=1 td=290n
meas tran ta_pf when pa=0 fall=1 td=290n
meas tran ta_pr when pa=0 rise=1 td=290n
meas tran ta_nr when na=0 rise=1 td=290n
meas tran tb_nf when nb=0 fall=1 td=210n
meas tran tb_pf when pb=0 fall=1 td=210n
meas tran tb_pr when pb=0 rise=1 td=290n
meas tran tb_nr when nb=0 rise=1 td=290n
meas tran qa integ i(vma) from=147.49n to=294.98n
meas tran qb integ i(vmb) from=147.49n to=294.98n
meas tran vn find v(ac1r) at=400n
meas tran vp find v(ac2r) at=400n
meas tran vrv find v(vr) at=400n
let rds_n_mohm = vn/0.4*1000
let rds_p_mohm = (vrv - vp)/0.4*1000
let qg_nc = (qa + qb)*1e9
let pgate_mw = qg_nc*1e-9*vrv*6.78e6*1e3
let d1 = (ta_pf - ta_nf)*1e9
let d2 = (ta_nr - ta_pr)*1e9
let d3 = (tb_pf - tb_nf)*1e9
let d4 = (tb_nr - tb_pr)*1e9
let deadtime_ns = d1
if d2 < deadtime_ns
  let deadtime_ns = d2
end
if d3 < deadtime_ns
  let deadtime_ns = d3
end
if d4 < deadtime_ns
  let deadtime_ns = d4
end
echo "rds_n_mohm = $&rds_n_mohm"
echo "rds_p_mohm = $&rds_p_mohm"
echo "qg_nc = $&qg_nc"
echo "pgate_mw = $&pgate_mw"
echo "deadtime_ns = $&deadtime_ns"
echo "deadtime_a_rise_ns = $&d1"
echo "deadtime_a_fall_ns = $&d2"
echo "deadtime_b_rise_ns = $&d3"
echo "deadtime_b_fall_ns = $&d4"
.endc
.end

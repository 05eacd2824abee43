* driver bench: ab_driver (leg A) into ab_bridge at 6.78 MHz with a zero-voltage-switching coil current,
* and ab_drvrep on the same VCO-tap stand-in.
* Prints (third period, 50% points: IN at VDD/2, gates at half of VOUT - PGND on chip):
*   delay_in_gnf_ns    tap rising -> and3_1 -> ab_driver -> GNA falling (the real gate path)
*   mux_copy_ns        tap rising -> the replica's mux2_1 copy output (stands for the real REF mux)
*   replica_in_fb_ns   tap rising -> FB rising (replica, mux copy included)
*   track_err_ns       replica_in_fb - mux_copy - delay_in_gnf: the gate-edge error the PLL would leave
*   track_raw_ns       replica_in_fb - delay_in_gnf
*   deadtime_rise_ns   GNA falling -> GPA falling (pulse start); deadtime_fall_ns GPA rising -> GNA rising
*   delay_in_gpf_ns, delay_inf_gpr_ns, delay_inf_gnr_ns   the other IN -> gate delays
*   qvout_nc           charge per cycle from VOUT into ab_driver (one leg); qrep_pc into ab_drvrep
*   func_errors        wrong gate levels over the IN/EN/LSON truth table (second driver, lumped loads)
* VOUT is the parameter vo (default 4.2 V; the replica budget holds for 3.8 to 4.6 V).
.param vo = 4.2
.param ipk = 0.42
.param tper = 147.49n
vdd vdd 0 {vdd}
* power pins: 0.5 nH + 25 mOhm each (VOUT and PGND)
vout vsrc 0 {vo}
rpv vsrc vp1 25m
lpv vp1 vouti 0.5n
rpg 0 pg1 25m
lpg pg1 pgndi 0.5n
* the drivers' supply through ammeters (gate-drive charge)
vma vouti voutda 0
* VCO tap P0 stand-in, then the kit and3_1 set/enable cell as in ab_timing
vp0 p0 0 pulse(0 {vdd} 5n 0.1n 0.1n {tper/2-0.1n} {tper})
xand p0 vdd vdd 0 0 vdd vdd ina sky130_fd_sc_hd__and3_1
cwina ina 0 20f
xdrv ina 0 vdd vdd 0 voutda pgndi gpa gna ab_driver
* gate-path replica on the same tap, its VOUT through its own ammeter
vmr vouti voutr 0
xrep p0 vdd 0 voutr pgndi fb ab_drvrep
* leg B held with its low side on (QNB on, QPB off)
xbr ac1 ac2 vouti pgndi gpa gna vouti vouti ab_bridge
* coil current into AC1 (out of AC2), leading the bridge voltage by 70 deg: zero-voltage edges
icoil ac2 ac1 sin(0 {ipk} {1/tper} 0 0 70)
* truth table: a second ab_driver on an ideal VOUT into lumped gate loads (QNA about 29 pF, QPA
* about 46 pF at 4.2 V); IN, EN, LSON step through the eight combinations, 70 ns each
vf vf 0 {vo}
vfin fin 0 pulse(0 {vdd} 70n 0.2n 0.2n 69.8n 140n)
vfen fen 0 pulse(0 {vdd} 140n 0.2n 0.2n 139.8n 280n)
vfls fls 0 pulse(0 {vdd} 280n 0.2n 0.2n 279.8n 560n)
xfun fin fls fen vdd 0 vf 0 gpf gnf ab_driver
cgnf gnf 0 29p
cgpf gpf vf 46p
.ic v(gna)={vo} v(gpa)={vo} v(xdrv.yl)={vo} v(xdrv.xh)={vo} v(ac1)=0
.tran 0.1n {4*tper}
.save v(p0) v(ina) v(gna) v(gpa) v(ac1) v(pgndi) v(vouti) i(vma) i(vmr) v(fb) v(xrep.m) v(xrep.gnr) v(gnf) v(gpf) v(vf)
.control
run
let gn = v(gna) - v(pgndi)
let gp = v(gpa) - v(pgndi)
let vh = 0.5*(v(vouti) - v(pgndi))
let ndif = gn - vh
let pdif = gp - vh
meas tran t_in  when v(p0)=0.9 rise=1 td=290n
meas tran t_inf when v(p0)=0.9 fall=1 td=290n
meas tran t_gnf when ndif=0 fall=1 td=290n
meas tran t_gpf when pdif=0 fall=1 td=290n
meas tran t_gpr when pdif=0 rise=1 td=290n
meas tran t_gnr when ndif=0 rise=1 td=290n
meas tran qvout integ i(vma) from=295n to=442.47n
meas tran qrep integ i(vmr) from=295n to=442.47n
meas tran t_m when v(xrep.m)=0.9 rise=1 td=290n
meas tran t_fb when v(fb)=0.9 rise=1 td=290n
let gr = v(xrep.gnr) - v(pgndi) - vh
meas tran t_gr when gr=0 fall=1 td=290n
* truth table, slot k = IN + 2 EN + 4 LSON; expected (GN, GP): 0:01 1:01 2:11 3:00 4:11 5:11 6:11 7:11
meas tran fn0 find v(gnf) at=65n
meas tran fp0 find v(gpf) at=65n
meas tran fn1 find v(gnf) at=135n
meas tran fp1 find v(gpf) at=135n
meas tran fn2 find v(gnf) at=205n
meas tran fp2 find v(gpf) at=205n
meas tran fn3 find v(gnf) at=275n
meas tran fp3 find v(gpf) at=275n
meas tran fn4 find v(gnf) at=345n
meas tran fp4 find v(gpf) at=345n
meas tran fn5 find v(gnf) at=415n
meas tran fp5 find v(gpf) at=415n
meas tran fn6 find v(gnf) at=485n
meas tran fp6 find v(gpf) at=485n
meas tran fn7 find v(gnf) at=555n
meas tran fp7 find v(gpf) at=555n
meas tran vfv find v(vf) at=10n
let func_errors = 0
let func_errors = func_errors + (abs(fn0/vfv-0) gt 0.1) + (abs(fp0/vfv-1) gt 0.1) + (abs(fn1/vfv-0) gt 0.1) + (abs(fp1/vfv-1) gt 0.1)
let func_errors = func_errors + (abs(fn2/vfv-1) gt 0.1) + (abs(fp2/vfv-1) gt 0.1) + (abs(fn3/vfv-0) gt 0.1) + (abs(fp3/vfv-0) gt 0.1)
let func_errors = func_errors + (abs(fn4/vfv-1) gt 0.1) + (abs(fp4/vfv-1) gt 0.1) + (abs(fn5/vfv-1) gt 0.1) + (abs(fp5/vfv-1) gt 0.1)
let func_errors = func_errors + (abs(fn6/vfv-1) gt 0.1) + (abs(fp6/vfv-1) gt 0.1) + (abs(fn7/vfv-1) gt 0.1) + (abs(fp7/vfv-1) gt 0.1)
let dly = (t_gnf - t_in)*1e9
let dt_r = (t_gpf - t_gnf)*1e9
let dt_f = (t_gnr - t_gpr)*1e9
let dly_off = (t_gpr - t_inf)*1e9
let dly_gpf = (t_gpf - t_in)*1e9
let dly_gnr = (t_gnr - t_inf)*1e9
let qr = qrep*1e12
let q = qvout*1e9
let dmux = (t_m - t_in)*1e9
let drep = (t_fb - t_in)*1e9
let dgr = (t_gr - t_in)*1e9
let terr = drep - dmux - dly
echo "delay_in_gnf_ns = $&dly"
echo "mux_copy_ns = $&dmux"
echo "replica_in_fb_ns = $&drep"
echo "replica_in_gnr_ns = $&dgr"
echo "track_err_ns = $&terr"
let traw = drep - dly
echo "track_raw_ns = $&traw"
echo "deadtime_rise_ns = $&dt_r"
echo "deadtime_fall_ns = $&dt_f"
echo "delay_in_gpf_ns = $&dly_gpf"
echo "delay_inf_gpr_ns = $&dly_off"
echo "delay_inf_gnr_ns = $&dly_gnr"
echo "qvout_nc = $&q"
echo "qrep_pc = $&qr"
echo "func_errors = $&func_errors"
.endc
.end

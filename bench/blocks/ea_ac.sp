* ab_ea AC deck: the OTA's open-loop response and the type-II network's response, RUN high
* VOUT is 4.2 V plus a DC servo (VERR through a 1e6 s low-pass, as the rectifier deck's run 4) that holds
* VERR at 0.9 V at DC and is open at every frequency of the AC run; the AC source is in series with VOUT.
* The OTA's open-loop gain is taken in its own circuit, A = V(VERR) / (V(VFB) - V(X)), with the network
* and the comparator's input on its output and the DC point kept: its DC gain, unity-gain frequency and
* phase margin (180 deg plus A's phase where |A| = 1; the worst case, since the network's feedback factor
* Rin / (Rin + Zf) tends to 1 at high frequency). The network: G = Zf / Rin = (V(VERR) - V(X)) / V(X), whose
* phase is -90 deg + atan(f/fz) - atan(f/fp); it passes -45 deg at f1 and f2 with f1 + f2 = fp - fz and
* f1 f2 = fz fp, which gives the zero fz and the pole fp; h_mid is |VERR / VOUT| at sqrt(fz fp).
* Printed: verr_dc, vout_dc, vos_mv (VFB - VREF, input-referred), iea_ua (VDD, with IB's 10 uA), ivout_ua,
* a0_db, ugf_mhz, pm_ota_deg, fz_khz, fp_khz, h_mid, h20k_db and h20k_deg (VOUT to VERR at 20 kHz); then at
* VERR held at 0.45 V, the floor duty's level: vos_fl_mv, a0_fl_db, ugf_fl_mhz, pm_fl_deg.
vdd vdd 0 {vdd}
vref vref 0 1.2
ib vdd ib 10u
vrun run 0 {vdd}
vac vout voutx dc 0 ac 1
.param verr_set=0.9
bsrv voutx 0 v = 4.2 - (v(lp) - verr_set)
rlp verr lp 1g
clp lp 0 1m
xea vout vref run ib vdd 0 verr ab_ea
* the comparator's input (ab_pwm) and the wire to it (est.)
cl verr 0 0.5p
.control
op
let verr_dc = v(verr)
let vout_dc = v(vout)
let vos_mv = 1000*(v(xea.vfb) - v(vref))
let iea_ua = -1e6*i(vdd)
let ivout_ua = 1e6*abs(i(vac))
echo verr_dc = $&verr_dc
echo vout_dc = $&vout_dc
echo vos_mv = $&vos_mv
echo iea_ua = $&iea_ua
echo ivout_ua = $&ivout_ua
ac dec 40 0.1 200meg
let a = v(verr)/(v(xea.vfb) - v(xea.x))
let amag = mag(a)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_db find adb at=0.1
meas ac ugf when amag=1 fall=1
meas ac aph_u find aph at=$&ugf
let ugf_mhz = ugf/1e6
let pm_ota_deg = 180 + aph_u
echo ugf_mhz = $&ugf_mhz
echo pm_ota_deg = $&pm_ota_deg
let g = (v(verr) - v(xea.x))/v(xea.x)
let gph = 180/pi*cph(g)
meas ac f1 when gph=-45 rise=1
meas ac f2 when gph=-45 fall=1
let fsum = f1 + f2
let fz = (sqrt(fsum*fsum + 4*f1*f2) - fsum)/2
let fp = fz + fsum
let fz_khz = fz/1e3
let fp_khz = fp/1e3
echo fz_khz = $&fz_khz
echo fp_khz = $&fp_khz
let fmid = sqrt(fz*fp)
let hmag = mag(v(verr)/v(vout))
let hdb = db(v(verr)/v(vout))
let hph = 180/pi*cph(v(verr)/v(vout))
meas ac h_mid find hmag at=$&fmid
meas ac h20k_db find hdb at=20e3
meas ac h20k_deg find hph at=20e3
wrdata ea_h.txt v(verr)/v(vout)
alterparam verr_set=0.45
reset
op
let vos_fl_mv = 1000*(v(xea.vfb) - v(vref))
echo vos_fl_mv = $&vos_fl_mv
ac dec 40 0.1 200meg
let a = v(verr)/(v(xea.vfb) - v(xea.x))
let amag = mag(a)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0_fl_db find adb at=0.1
meas ac ugf_fl when amag=1 fall=1
meas ac aph_fl find aph at=$&ugf_fl
let ugf_fl_mhz = ugf_fl/1e6
let pm_fl_deg = 180 + aph_fl
echo ugf_fl_mhz = $&ugf_fl_mhz
echo pm_fl_deg = $&pm_fl_deg
quit
.endc
.end

ab_pfdcp alone: pump currents, charge at zero error, pulse limit; VCO gain for the loop figures
* ab_pfdcp with IB = 10 uA from a bench source and VCTRL held by a bench source at vc = 0.5, 0.8, 1.1 V
* (the charge into that source is the pump's), REF and FB ideal edges (0.3 ns). Cycles (T = 1/6.78 MHz,
* from t0): 0-3 REF and FB together; 4 FB 20 ns after REF (UP); 5 REF 20 ns after FB (DN); 6 FB alone (REF
* missing); 7-8 together again. One transient per vc and gear (g1 = GEAR high, g0 = GEAR low). Prints, per
* gear and vc: iup_ua, idn_ua (20 ns pulses, less the zero-error charge), mis_pct (UP - DN over their
* mean), q0_fc (net charge into VCTRL in one cycle at zero error: charge sharing, injection, mismatch
* over the reset overlap), perr_ns (static phase error FB - REF from the pump alone, -q0/I), vid_mv (idle
* node minus VCTRL, mean over cycle 3); at vc = 0.8: tmiss_ns (charge pumped by the missing REF edge of
* cycle 6 over the DN current) and idd_ua (mean VDD current over cycle 3, IB included).
* The idle node's OTA (a unity-gain feedback amplifier holding vid at VCTRL): VCTRL (the bench source)
* steps by +10 mV at 0.3 us and back at 0.8 us with no REF or FB edges, per gear; prints ota_ovs_pct
* (overshoot of vid over the step, rising; ota_ovs_dn_pct falling), ota_settle_ns (step to vid within
* 0.2 mV, 2 %, of its final value, rising; ota_settle_dn_ns falling). Its loop gain from an AC run of
* the follower (A = H/(1 - H), H = vid/VCTRL): ota_a0_db (at 1 kHz), ota_ugf_mhz,
* ota_pm_deg. Start-up: VDD ramped 0 to vdd in 100 ns from every node at 0 V (uic), VCTRL 0.8 V, EN
* high: ota_start_ns (VDD at full to vid within 2 mV of its value at 2 us for good), vid_start_mv (vid - VCTRL
* at 2 us).
* Then ab_vco alone (as in pll_vco: taps loaded with two kit inputs and 10 fF) at VCTRL = 0.7 and 0.8 V:
* kvco_mhz_v (slope between them, the range where the loop locks at every corner) and f07_mhz, f08_mhz.
.param vc=0.8 gear=1 tstep=10u dvs=0.01 vdd0={vdd}
.param per={1/6.78e6} t0=50n
.csparam per={per}
.csparam t0={t0}
.csparam vdd={vdd}
vdd VDD 0 pwl(0 {vdd0} 100n {vdd})
vddl VDDL 0 {vdd}
iib VDD IB 10u
ven EN 0 pwl(0 0 5n 0 5.3n {vdd})
vgear GEAR 0 {gear*vdd}
vvc VCTRL 0 pwl(0 {vc} {tstep} {vc} {tstep+1n} {vc+dvs} {tstep+0.5u} {vc+dvs} {tstep+0.5u+1n} {vc}) ac 1
vref REF 0 pwl(0 0
+ {t0+0*per} 0 {t0+0*per+0.3n} {vdd} {t0+0*per+0.3n+per/2} {vdd} {t0+0*per+0.6n+per/2} 0
+ {t0+1*per} 0 {t0+1*per+0.3n} {vdd} {t0+1*per+0.3n+per/2} {vdd} {t0+1*per+0.6n+per/2} 0
+ {t0+2*per} 0 {t0+2*per+0.3n} {vdd} {t0+2*per+0.3n+per/2} {vdd} {t0+2*per+0.6n+per/2} 0
+ {t0+3*per} 0 {t0+3*per+0.3n} {vdd} {t0+3*per+0.3n+per/2} {vdd} {t0+3*per+0.6n+per/2} 0
+ {t0+4*per} 0 {t0+4*per+0.3n} {vdd} {t0+4*per+0.3n+per/2} {vdd} {t0+4*per+0.6n+per/2} 0
+ {t0+5*per+20n} 0 {t0+5*per+20n+0.3n} {vdd} {t0+5*per+20n+0.3n+per/2} {vdd} {t0+5*per+20n+0.6n+per/2} 0
+ {t0+7*per} 0 {t0+7*per+0.3n} {vdd} {t0+7*per+0.3n+per/2} {vdd} {t0+7*per+0.6n+per/2} 0
+ {t0+8*per} 0 {t0+8*per+0.3n} {vdd} {t0+8*per+0.3n+per/2} {vdd} {t0+8*per+0.6n+per/2} 0)
vfb FB 0 pwl(0 0
+ {t0+0*per} 0 {t0+0*per+0.3n} {vdd} {t0+0*per+0.3n+per/2} {vdd} {t0+0*per+0.6n+per/2} 0
+ {t0+1*per} 0 {t0+1*per+0.3n} {vdd} {t0+1*per+0.3n+per/2} {vdd} {t0+1*per+0.6n+per/2} 0
+ {t0+2*per} 0 {t0+2*per+0.3n} {vdd} {t0+2*per+0.3n+per/2} {vdd} {t0+2*per+0.6n+per/2} 0
+ {t0+3*per} 0 {t0+3*per+0.3n} {vdd} {t0+3*per+0.3n+per/2} {vdd} {t0+3*per+0.6n+per/2} 0
+ {t0+4*per+20n} 0 {t0+4*per+20n+0.3n} {vdd} {t0+4*per+20n+0.3n+per/2} {vdd} {t0+4*per+20n+0.6n+per/2} 0
+ {t0+5*per} 0 {t0+5*per+0.3n} {vdd} {t0+5*per+0.3n+per/2} {vdd} {t0+5*per+0.6n+per/2} 0
+ {t0+6*per} 0 {t0+6*per+0.3n} {vdd} {t0+6*per+0.3n+per/2} {vdd} {t0+6*per+0.6n+per/2} 0
+ {t0+7*per} 0 {t0+7*per+0.3n} {vdd} {t0+7*per+0.3n+per/2} {vdd} {t0+7*per+0.6n+per/2} 0
+ {t0+8*per} 0 {t0+8*per+0.3n} {vdd} {t0+8*per+0.3n+per/2} {vdd} {t0+8*per+0.6n+per/2} 0)
xdut REF FB EN GEAR IB VDD 0 VCTRL UP DN ab_pfdcp
* loads of UP and DN: the lock detector's kit inputs (xnor2, or2, nor2), here two kit inverters each
xlu1 UP 0 0 VDDL VDDL lu1 sky130_fd_sc_hd__inv_1
xlu2 UP 0 0 VDDL VDDL lu2 sky130_fd_sc_hd__inv_1
xld1 DN 0 0 VDDL VDDL ld1 sky130_fd_sc_hd__inv_1
xld2 DN 0 0 VDDL VDDL ld2 sky130_fd_sc_hd__inv_1
* VCO alone for the loop gain (off while the pump is measured)
vkv KV 0 0.7
vvcoen VEN2 0 pwl(0 0 20n 0 20.1n 0)
iibv VDDL IBV 10u
xvco KV VEN2 IBV VDDL 0 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 ab_vco
.subckt tapload T VDDL
xl1 T 0 0 VDDL VDDL o1 sky130_fd_sc_hd__inv_1
xl2 T 0 0 VDDL VDDL o2 sky130_fd_sc_hd__inv_1
cw T 0 10f
.ends
xl0 P0 VDDL tapload
xl1 P1 VDDL tapload
xl2 P2 VDDL tapload
xl3 P3 VDDL tapload
xl4 P4 VDDL tapload
xl5 P5 VDDL tapload
xl6 P6 VDDL tapload
xl7 P7 VDDL tapload
xl8 P8 VDDL tapload
xl9 P9 VDDL tapload
xl10 P10 VDDL tapload
xl11 P11 VDDL tapload
xl12 P12 VDDL tapload
xl13 P13 VDDL tapload
xl14 P14 VDDL tapload
xl15 P15 VDDL tapload
.option method=gear
.save i(vvc) i(vdd) v(xdut.vid) VCTRL P0 UP DN
.control
let vlist = vector(3)
let vlist[0] = 0.5
let vlist[1] = 0.8
let vlist[2] = 1.1
let g = 1
while g > -1
  let i = 0
  while i < 3
    let vv = vlist[i]
    let vn = 5 + 3*i
    set gs = "$&g"
    if vn = 5
      set vs = v05
    end
    if vn = 8
      set vs = v08
    end
    if vn = 11
      set vs = v11
    end
    alterparam vc = $&vv
    alterparam gear = $&g
    reset
    tran 0.05n 1.4u 0 0.1n
    let w3 = t0 + 3*per - 10n
    let w4 = t0 + 4*per - 10n
    let w5 = t0 + 5*per - 10n
    let w6 = t0 + 6*per - 10n
    let w8 = t0 + 8*per - 10n
    meas tran q0 integ i(vvc) from=w3 to=w4
    meas tran qu integ i(vvc) from=w4 to=w5
    meas tran qd integ i(vvc) from=w5 to=w6
    meas tran qm integ i(vvc) from=w6 to=w8
    meas tran vid avg v(xdut.vid) from=w3 to=w4
    meas tran ia avg i(vdd) from=w3 to=w4
    let iup = (qu - q0)/20e-9
    let idn = -(qd - q0)/20e-9
    let iav = (iup + idn)/2
    let iup_ua = iup*1e6
    let idn_ua = idn*1e6
    let mis_pct = 100*(iup - idn)/iav
    let q0_fc = q0*1e15
    let perr_ns = -q0/iav*1e9
    let vid_mv = (vid - vv)*1e3
    echo iup_ua_g{$gs}_{$vs} = $&iup_ua
    echo idn_ua_g{$gs}_{$vs} = $&idn_ua
    echo mis_pct_g{$gs}_{$vs} = $&mis_pct
    echo q0_fc_g{$gs}_{$vs} = $&q0_fc
    echo perr_ns_g{$gs}_{$vs} = $&perr_ns
    echo vid_mv_g{$gs}_{$vs} = $&vid_mv
    if i = 1
      let tmiss_ns = -(qm - 2*q0)/idn*1e9
      let idd_ua = -ia*1e6
      echo tmiss_ns_g{$gs} = $&tmiss_ns
      echo idd_ua_g{$gs} = $&idd_ua
    end
    destroy all
    let i = i + 1
  end
  let g = g - 1
end
* OTA loop gain, per gear, at vc = 0.8 V from the operating point (EN low there: pumps idle into vid):
* the OTA is a unity-gain follower, so vid/VCTRL = A/(1 + A) and A = H/(1 - H) is its loop gain
alterparam vc = 0.8
let g = 1
while g > -1
  set gs = "$&g"
  alterparam gear = $&g
  reset
  ac dec 40 1k 1g
  let hl = v(xdut.vid)/(1 - v(xdut.vid))
  let hm = mag(hl)
  let hp = 180/pi*cph(hl)
  meas ac fu when hm=1 fall=1
  meas ac phu find hp at=fu
  meas ac a0 find hm at=1e3
  let ota_ugf_mhz = fu/1e6
  let ota_pm_deg = 180 + phu
  let ota_a0_db = 20*log10(a0)
  echo ota_a0_db_g{$gs} = $&ota_a0_db
  echo ota_ugf_mhz_g{$gs} = $&ota_ugf_mhz
  echo ota_pm_deg_g{$gs} = $&ota_pm_deg
  destroy all
  let g = g - 1
end
* OTA step response, per gear: no REF or FB edge before 2 us
alterparam vc = 0.8
alterparam t0 = 3u
alterparam tstep = 0.3u
let g = 1
while g > -1
  set gs = "$&g"
  alterparam gear = $&g
  reset
  tran 0.05n 1.3u 0 0.1n
  meas tran vf1 avg v(xdut.vid) from=0.7u to=0.8u
  meas tran vf0 avg v(xdut.vid) from=1.2u to=1.3u
  meas tran vpk max v(xdut.vid) from=0.3u to=0.8u
  meas tran vmn min v(xdut.vid) from=0.8u to=1.3u
  let dvr = vf1 - vf0
  let ovs = 100*(vpk - vf1)/dvr
  let ovd = 100*(vf0 - vmn)/dvr
  let verr1 = abs(v(xdut.vid) - vf1)
  let verr0 = abs(v(xdut.vid) - vf0)
  meas tran ts1 when verr1=2e-4 cross=last from=0.3u to=0.8u
  meas tran ts0 when verr0=2e-4 cross=last from=0.8u to=1.3u
  let ota_settle_ns = (ts1 - 0.3e-6)*1e9
  let ota_settle_dn_ns = (ts0 - 0.8e-6)*1e9
  echo ota_ovs_pct_g{$gs} = $&ovs
  echo ota_ovs_dn_pct_g{$gs} = $&ovd
  echo ota_settle_ns_g{$gs} = $&ota_settle_ns
  echo ota_settle_dn_ns_g{$gs} = $&ota_settle_dn_ns
  destroy all
  let g = g - 1
end
* OTA start-up: VDD ramped from 0 with every node at 0 V, RUN gear
alterparam tstep = 10u
alterparam vdd0 = 0
alterparam gear = 0
reset
tran 0.05n 2u 0 0.1n uic
meas tran vse find v(xdut.vid) at=1.99u
let verrs = abs(v(xdut.vid) - vse)
meas tran tst when verrs=2e-3 cross=last
let ota_start_ns = (tst - 100e-9)*1e9
let vid_start_mv = (vse - 0.8)*1e3
echo ota_start_ns = $&ota_start_ns
echo vid_start_mv = $&vid_start_mv
destroy all
alterparam vdd0 = $&vdd
alterparam t0 = 50n
reset
* VCO gain near the lock point
alter @vvcoen[pwl] = [ 0 0 20n 0 20.1n $&vdd ]
alter vkv dc = 0.7
tran 0.2n 1.2u 0 0.5n
meas tran ta1 when v(P0)='vdd/2' rise=2
meas tran ta2 when v(P0)='vdd/2' rise=6
let f07 = 4e-6/(ta2 - ta1)
set fa = "$&f07"
destroy all
alter vkv dc = 0.8
tran 0.2n 1.2u 0 0.5n
meas tran tb1 when v(P0)='vdd/2' rise=2
meas tran tb2 when v(P0)='vdd/2' rise=6
let f08 = 4e-6/(tb2 - tb1)
let f07 = $fa
let kvco = (f08 - f07)/0.1
echo f07_mhz = $&f07
echo f08_mhz = $&f08
echo kvco_mhz_v = $&kvco
.endc
.end

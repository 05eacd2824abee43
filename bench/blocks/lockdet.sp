* ab_lockdet block deck: LOCK window, lock and drop times, missing REF, EN low (T = 147.5 ns)
*
* UP, DN, REF, FB and EN come from pulse and PWL sources through kit cells (mux2/and2/or2 to
* select, gate and hold them, then buf_1 into the detector). A REF/FB edge pair gives UP (REF first)
* or DN (FB first) for the phase error plus the 0.5 ns reset overlap; error e = 0 is UP and DN
* together for 0.5 ns. The first REF edge comes 150 ns after EN; FB runs from one period earlier, so
* DN is held from that FB edge to the first REF edge, as the PFD does. A missing REF edge leaves DN
* held high until the next REF edge. The detector has its own supply (vddd, measured through vsen).
* LOCK drives two kit inv_1 inputs and 2 pF (pad and board); NOREF one kit inv_1 input.
*
* Runs (each from EN, t = 0):
*   steady errors 0, +-1.5, +-2.5, +-4, +-8, +-25 ns (9 us each): lock_cycles (REF cycles from
*     the first REF edge to LOCK rising; 0 = no LOCK), window_ns (largest error that gave LOCK
*     with both signs), lock_4/8/25 (how many of the two signs gave LOCK, 0 expected),
*     noref_max_v (NOREF's highest level in these runs), idd_ua (detector supply, worst mean over
*     3-9 us);
*   step from 0 to 25 ns (UP leading and DN leading) at REF cycle 25: drop_cycles (REF cycles from
*     the REF edge of the first 25 ns pair to LOCK falling, worst sign; a DN-leading pulse starts 25 ns
*     before that edge); the same to 70 ns, past the limiter: drop_cycles_70 (fastest sign);
*   REF missing for 2 periods after cycle 24: miss2_lock_min_v (lowest LOCK until REF is back),
*     miss2_noref_max_v;
*   REF missing for 8 periods after cycle 24: noref_ns and noref_lock_drop_ns (from the last REF
*     edge to NOREF rising and LOCK falling), noref_clear_ns (first REF edge back to NOREF
*     falling), relock_cycles;
*   EN low at cycle 24.5 for 1.4 us, REF missing while EN is low and back 150 ns after EN:
*     en_clear_ns (EN falling to LOCK falling), en_noref_max_v, en_relock_cycles (first REF edge
*     after EN to LOCK), idd_en_low_ua;
*   locked start: .ic vint = vsch = VDD, lockb = 0, vr = 0, EN high from t = 0, error 0 (3 us):
*     preset_lock_min_v (lowest LOCK), preset_noref_max_v.
* A time that never came prints as 999.
.option noinit
.param tp=147.4926n ten=20n t0=170n e=0 e2=0 ks=1000 km=1000 nm=1 toff=1 ton=2 pre=0
.param tsel={t0+ks*tp-tp/4}
.param mis0={t0+km*tp-tp/4} mis1={t0+(km+nm)*tp-tp/4}
.param hold0={t0+km*tp+e*1n} hold1={t0+(km+nm)*tp+0.5n}
.param dh0={max(ten+1n, t0+e*1n-tp)} dh1={t0+0.5n}
vdd vdd 0 {vdd}
vddd vsup 0 {vdd}
vsen vsup vddd 0
* EN: high at ten; low from toff to ton
ven en0 0 pwl(0 {pre*vdd} {ten} {pre*vdd} {ten+0.1n} {vdd} {toff} {vdd} {toff+0.1n} 0 {ton} 0 {ton+0.1n} {vdd})
* REF, with the edges of cycles km .. km+nm-1 removed
vrc refc 0 pulse(0 {vdd} {t0} 100p 100p {tp/2} {tp})
vre refen 0 pwl(0 {vdd} {mis0} {vdd} {mis0+0.1n} 0 {mis1} 0 {mis1+0.1n} {vdd})
* error e before the step (a trains), e2 from REF cycle ks on (b trains); e > 0: UP leads
vfa fba 0 pulse(0 {vdd} {t0+e*1n-tp} 100p 100p {tp/2} {tp})
vua upa 0 pulse(0 {vdd} {t0} 100p 100p {max(e,0)*1n+0.5n} {tp})
vda dna 0 pulse(0 {vdd} {t0+e*1n} 100p 100p {max(-e,0)*1n+0.5n} {tp})
vfb fbb 0 pulse(0 {vdd} {t0+e2*1n-tp} 100p 100p {tp/2} {tp})
vub upb 0 pulse(0 {vdd} {t0} 100p 100p {max(e2,0)*1n+0.5n} {tp})
vdb dnb 0 pulse(0 {vdd} {t0+e2*1n} 100p 100p {max(-e2,0)*1n+0.5n} {tp})
vsel sel 0 pwl(0 0 {tsel} 0 {tsel+0.1n} {vdd})
* DN held by the PFD: from the first FB edge to the first REF edge, and while REF is missing
vdh dh 0 pwl(0 0 {dh0} 0 {dh0+0.1n} {vdd} {dh1} {vdd} {dh1+0.1n} 0 {hold0} 0 {hold0+0.1n} {vdd} {hold1} {vdd} {hold1+0.1n} 0)
xmf fba fbb sel 0 0 vdd vdd fbm sky130_fd_sc_hd__mux2_1
xmu upa upb sel 0 0 vdd vdd upm sky130_fd_sc_hd__mux2_1
xmd dna dnb sel 0 0 vdd vdd dnm sky130_fd_sc_hd__mux2_1
xgr refc refen 0 0 vdd vdd refg sky130_fd_sc_hd__and2_1
xgu upm refen 0 0 vdd vdd upg sky130_fd_sc_hd__and2_1
xgd dnm refen 0 0 vdd vdd dnr sky130_fd_sc_hd__and2_1
xgh dnr dh 0 0 vdd vdd dng sky130_fd_sc_hd__or2_1
xb1 en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xb2 refg 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
xb3 fbm 0 0 vdd vdd fb sky130_fd_sc_hd__buf_1
xb4 upg 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
xb5 dng 0 0 vdd vdd dn sky130_fd_sc_hd__buf_1
xd up dn ref fb en vddd 0 lock noref ab_lockdet
xl1 lock 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl2 lock 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
cpad lock 0 2p
xl3 noref 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
* start state: cleared (pre = 0), or locked (pre = 1, EN high from t = 0)
.ic v(xd.vint)={pre*vdd} v(xd.vsch)={pre*vdd} v(xd.lockb)={(1-pre)*vdd} v(xd.vr)=0
.control
let tp = 147.4926e-9
let t0 = 170e-9
let nmxall = 0
let n15 = 0
let n25m = 0
let iddmax = 0
let lc15 = 0
let lc25 = 0
let n4 = 0
let n8 = 0
let n25 = 0
* ---- steady errors from EN ----
foreach ee 0 1.5 -1.5 2.5 -2.5 4 -4 8 -8 25 -25
  let ev = $ee
  let ea = abs(ev)
  set lb = e0
  if ev gt 0
    set lb = up
  end
  if ev lt 0
    set lb = dn
  end
  if ea eq 1.5
    set lb = {$lb}1p5
  end
  if ea eq 2.5
    set lb = {$lb}2p5
  end
  if ea eq 4
    set lb = {$lb}4
  end
  if ea eq 8
    set lb = {$lb}8
  end
  if ea eq 25
    set lb = {$lb}25
  end
  alterparam e = $ee
  reset
  save v(vdd) v(lock) v(noref) i(vsen)
  tran 0.5n 9u
  let vh = vecmax(v(vdd))/2
  let m = (v(lock) gt vh)
  let tl = vecmin(time*m + 1*(1-m))
  let nmx = vecmax(v(noref))
  if nmx gt nmxall
    let nmxall = nmx
  end
  meas tran idd_avg avg i(vsen) from=3u to=9u
  if idd_avg*1e6 gt iddmax
    let iddmax = idd_avg*1e6
  end
  let lc = 0
  if tl lt 1
    let lc = (tl - t0)/tp
  end
  echo lock_cycles_$lb = $&lc
  if ea eq 0
    echo lock_cycles = $&lc
  end
  if ea eq 1.5
    if lc gt lc15
      let lc15 = lc
    end
    if lc eq 0
      let n15 = n15 + 1
    end
  end
  if ea eq 2.5
    if lc gt lc25
      let lc25 = lc
    end
    if lc eq 0
      let n25m = n25m + 1
    end
  end
  if ea eq 4 and lc gt 0
    let n4 = n4 + 1
  end
  if ea eq 8 and lc gt 0
    let n8 = n8 + 1
  end
  if ea eq 25 and lc gt 0
    let n25 = n25 + 1
  end
  destroy all
end
* window: the largest tested error that gave LOCK with both signs
let win = 0
if n15 eq 0
  let win = 1.5
  if n25m eq 0
    let win = 2.5
    if n4 eq 2
      let win = 4
      if n8 eq 2
        let win = 8
      end
    end
  end
end
echo lock_cycles_1p5 = $&lc15
echo lock_cycles_2p5 = $&lc25
echo lock_4 = $&n4
echo lock_8 = $&n8
echo lock_25 = $&n25
echo window_ns = $&win
echo noref_max_v = $&nmxall
alterparam e = 0
* ---- step from 0 to 25 ns (and to 70 ns) at REF cycle 25, both signs ----
let dcmax = 0
let dc70min = 999
foreach ee 25 -25 70 -70
  let ev = $ee
  set lb = up
  if ev lt 0
    set lb = dn
  end
  if abs(ev) eq 70
    set lb = {$lb}70
  end
  alterparam e2 = $ee
  alterparam ks = 25
  reset
  save v(vdd) v(lock)
  tran 0.5n 6.5u
  let vh = vecmax(v(vdd))/2
  let ts = t0 + 25*tp
  let m = (v(lock) lt vh)*(time gt ts)
  let tf = vecmin(time*m + 1*(1-m))
  if tf lt 1
    let dc = (tf - ts)/tp
  else
    let dc = 999
  end
  echo drop_cycles_$lb = $&dc
  if abs(ev) eq 25 and dc gt dcmax
    let dcmax = dc
  end
  if abs(ev) eq 70 and dc lt dc70min
    let dc70min = dc
  end
  destroy all
end
echo drop_cycles = $&dcmax
echo drop_cycles_70 = $&dc70min
alterparam e2 = 0
alterparam ks = 1000
* ---- REF missing for 2 and for 8 periods after REF cycle 24 ----
foreach nn 2 8
  alterparam km = 25
  alterparam nm = $nn
  reset
  save v(vdd) v(lock) v(noref)
  tran 0.5n 7.5u
  let vh = vecmax(v(vdd))/2
  let tlast = t0 + 24*tp
  let tres = t0 + (25+$nn)*tp
  if $nn = 2
    let w = (time gt tlast)*(time lt tres + 10n)
    let lmin = vecmin(v(lock)*w + 9*(1-w))
    let nmx = vecmax(v(noref))
    echo miss2_lock_min_v = $&lmin
    echo miss2_noref_max_v = $&nmx
  else
    let m = (v(noref) gt vh)
    let tn = vecmin(time*m + 1*(1-m))
    let m = (v(lock) lt vh)*(time gt tlast)
    let tf = vecmin(time*m + 1*(1-m))
    let m = (v(noref) lt vh)*(time gt tn)
    let tnc = vecmin(time*m + 1*(1-m))
    let m = (v(lock) gt vh)*(time gt tres)
    let tr = vecmin(time*m + 1*(1-m))
    let r1 = 999
    let r2 = 999
    let r3 = 999
    let r4 = 999
    if tn lt 1
      let r1 = (tn - tlast)*1e9
    end
    if tf lt 1
      let r2 = (tf - tlast)*1e9
    end
    if tnc lt 1
      let r3 = (tnc - tres)*1e9
    end
    if tr lt 1
      let r4 = (tr - tres)/tp
    end
    echo noref_ns = $&r1
    echo noref_lock_drop_ns = $&r2
    echo noref_clear_ns = $&r3
    echo relock_cycles = $&r4
  end
  destroy all
end
alterparam km = 1000
alterparam nm = 1
* ---- EN low from REF cycle 24.5 to 150 ns before REF cycle 35; REF missing meanwhile ----
let toff = t0 + 24.5*tp
let ton = t0 + 35*tp - 150e-9
alterparam toff = $&toff
alterparam ton = $&ton
alterparam km = 25
alterparam nm = 10
reset
save v(vdd) v(lock) v(noref) i(vsen)
tran 0.5n 8u
let vh = vecmax(v(vdd))/2
let m = (v(lock) lt vh)*(time gt toff)
let tf = vecmin(time*m + 1*(1-m))
let w = (time gt toff)
let nmx = vecmax(v(noref)*w)
let tref = t0 + 35*tp
let m = (v(lock) gt vh)*(time gt ton)
let tr = vecmin(time*m + 1*(1-m))
let r1 = 999
let r2 = 999
if tf lt 1
  let r1 = (tf - toff)*1e9
end
if tr lt 1
  let r2 = (tr - tref)/tp
end
let ta = toff + 200e-9
let tb = ton - 10e-9
meas tran idd_off avg i(vsen) from=$&ta to=$&tb
let io = idd_off*1e6
echo en_clear_ns = $&r1
echo en_noref_max_v = $&nmx
echo en_relock_cycles = $&r2
echo idd_en_low_ua = $&io
echo idd_ua = $&iddmax
destroy all
* ---- locked start from .ic (vint = vsch = VDD, lockb = 0, vr = 0), EN high from t = 0, e = 0 ----
alterparam toff = 1
alterparam ton = 2
alterparam km = 1000
alterparam nm = 1
alterparam pre = 1
reset
save v(vdd) v(lock) v(noref)
tran 0.5n 3u
let lmin = vecmin(v(lock))
let nmx = vecmax(v(noref))
echo preset_lock_min_v = $&lmin
echo preset_noref_max_v = $&nmx
.endc
.end

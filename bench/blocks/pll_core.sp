ab_pll in a closed loop: lock from EN, static phase error, a missed REF edge
* REF: bench clock at 6.78 MHz (0.3 ns edges, 100 Ohm source). FB: FBTAP through a bench delay that
* stands for the gate-path replica (RC of 16 kOhm / 1 pF and two kit buffers, about 12 ns; printed as
* fb_delay_ns). EN steps high at 0.1 us. Parameters: ph (phase code 0..15), gear (1 = acquisition
* pump throughout; 0 = acquisition pump until tgear, then the run pump, as after the product's hand-off),
* miss (1 = the REF edge after tmiss removed), tstop.
* Prints: lock_us (EN rising to LOCK rising), perr_ns (mean FB minus REF rising edge over 4 periods at
* the end: the static phase error), fb_delay_ns, vctrl_end (V), p0_ns (P0 rising after REF at the end,
* mod T: the code's target is k*T/16 - fb_delay - tap mux delay - perr), idd_ua (mean VDD current of
* ab_pll over the last 4 periods, the two 10 uA IB sources included, tap loads and bench delay
* excluded), noref_end (V); from the error of every REF edge (FB's nearest rising edge minus REF's):
* settle_us (EN rising to the REF edge after which |FB - REF| stays under 1 ns; settled = 0 if it never
* does before the last 4 periods); gear 0 only: err_tg_ns (mean error over the 4 periods before tgear),
* err_max_ns (largest |FB - REF| from 0.3 us after tgear); with miss = 1: miss_us (time of the removed
* edge), exc_ns (largest |FB - REF| after it), recover_us (removed edge to the edge after which the error
* stays under 1 ns; recovered = 0 if it never does before the last 4 periods), slips (jumps of the error
* by more than T/2 after it: cycles slipped). Max step 0.25 ns, the receiver decks' step (with 1 ns
* the kit flops of the former PFD flipped state in one long step; the static PFD was not run at 1 ns).
.include ../../ip/ab_pll.spice
.param ph=0 gear=1 tstop=5u tgear=2.5u miss=0 tmiss=3.5u
.param per={1/6.78e6}
.param ph0={ph - 2*floor(ph/2)} ph1={floor(ph/2) - 2*floor(ph/4)}
.param ph2={floor(ph/4) - 2*floor(ph/8)} ph3={floor(ph/8)}
.csparam per={per}
.csparam tstop={tstop}
.param kmiss={floor((tmiss - 20n)/per) + 1}
.param tme={20n + kmiss*per}
.csparam tme={tme}
.csparam miss={miss}
.csparam tgear={tgear}
.csparam gear={gear}
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
iibcp VDD IBCP 10u
iibvco VDD IBVCO 10u
vrefs REFS 0 pulse(0 {vdd} 20n 0.3n 0.3n {per/2 - 0.3n} {per})
* miss = 1: one REF pulse removed (switched while REFS is low)
bref REFG 0 V = (({miss} > 0.5) && (time > {tme - 10n}) && (time < {tme + per/2 + 10n})) ? 0 : v(REFS)
rref REFG REF 100
ven EN 0 pwl(0 0 100n 0 100.5n {vdd})
vgear GEAR 0 pwl(0 {vdd} {tgear} {vdd} {tgear + 1n} {gear*vdd})
vph0 PH0 0 {ph0*vdd}
vph1 PH1 0 {ph1*vdd}
vph2 PH2 0 {ph2*vdd}
vph3 PH3 0 {ph3*vdd}
xpll REF FB EN GEAR IBCP IBVCO VDD 0 PH0 PH1 PH2 PH3 P0 P4 P8 P12 FBTAP VCTRL LOCK NOREF ab_pll
* loads of the exported taps: two kit gate inputs each (ab_timing, ramp reset)
xl0a P0 0 0 VDDB VDDB l0a sky130_fd_sc_hd__inv_1
xl0b P0 0 0 VDDB VDDB l0b sky130_fd_sc_hd__inv_1
xl4a P4 0 0 VDDB VDDB l4a sky130_fd_sc_hd__inv_1
xl4b P4 0 0 VDDB VDDB l4b sky130_fd_sc_hd__inv_1
xl8a P8 0 0 VDDB VDDB l8a sky130_fd_sc_hd__inv_1
xl8b P8 0 0 VDDB VDDB l8b sky130_fd_sc_hd__inv_1
xl12a P12 0 0 VDDB VDDB l12a sky130_fd_sc_hd__inv_1
xl12b P12 0 0 VDDB VDDB l12b sky130_fd_sc_hd__inv_1
* bench delay standing for the gate-path replica (ab_drvrep), on its own supply
rd1 FBTAP fbr 16k
cd1 fbr 0 1p
xdb1 fbr 0 0 VDDB VDDB fbb sky130_fd_sc_hd__buf_1
xdb2 fbb 0 0 VDDB VDDB FB sky130_fd_sc_hd__buf_2
.option method=gear
.save REF FB FBTAP P0 EN LOCK NOREF VCTRL i(vdd)
.tran 0.1n {tstop} 0 0.25n
.control
run
rusage totiter traniter tranpoints trantime
let half = per/2
meas tran tlock when v(LOCK)=0.9 rise=1
let lock_us = (tlock - 100e-9)*1e6
echo lock_us = $&lock_us
let tsum = 0
let dsum = 0
let j = 1
while j < 5
  let tst = tstop - j*per - 0.7*per
  meas tran tr when v(REF)=0.9 rise=1 td=tst
  let tfbs = tr - half
  meas tran tf when v(FB)=0.9 rise=1 td=tfbs
  let tsum = tsum + (tf - tr)
  meas tran ta when v(FBTAP)=0.9 rise=1 td=tfbs
  meas tran tb when v(FB)=0.9 rise=1 td=ta
  let dsum = dsum + (tb - ta)
  let j = j + 1
end
let perr_ns = tsum/4*1e9
let fbd_ns = dsum/4*1e9
echo perr_ns = $&perr_ns
echo fb_delay_ns = $&fbd_ns
let tst = tstop - 2.7*per
meas tran tr2 when v(REF)=0.9 rise=1 td=tst
meas tran tp0 when v(P0)=0.9 rise=1 td=tr2
let p0_ns = (tp0 - tr2)*1e9
echo p0_ns = $&p0_ns
let tend = tstop - 1e-9
meas tran vce find v(VCTRL) at=tend
echo vctrl_end = $&vce
let t0 = tstop - 4*per
meas tran iavg avg i(vdd) from=t0 to=tend
let idd_ua = -iavg*1e6
echo idd_ua = $&idd_ua
meas tran nre find v(NOREF) at=tend
echo noref_end = $&nre
* error of every REF edge: FB's nearest rising edge minus REF's
let ten = 100.25e-9
let kfirst = ceil((ten - 20e-9)/per)
let nmax = floor((tstop - 20e-9 - per)/per)
let tbad = ten
let tbadm = tme
let emax = 0
let ehmax = 0
let slips = 0
let eprev = 0
let havprev = 0
let tho = tgear + 0.3e-6
let etg = 0
let ntg = 0
let k = kfirst
while k <= nmax
  let tk = 20e-9 + k*per
  let tw = tk - 5e-9
  meas tran tr when v(REF)=0.9 rise=1 td=tw
  if tr < tk + 10e-9
    let tw2 = tr - half
    meas tran tf when v(FB)=0.9 rise=1 td=tw2
    let e = tf - tr
    if e > half
      let e = e - per
    end
    if abs(e) >= 1e-9
      let tbad = tr + per
      if tr > tme
        let tbadm = tr + per
      end
    end
    if tr > tme
      if miss > 0.5
        if abs(e) > emax
          let emax = abs(e)
        end
        if havprev > 0.5
          if abs(e - eprev) > half
            let slips = slips + 1
          end
        end
      end
    end
    if gear < 0.5
      if tr > tho
        if abs(e) > ehmax
          let ehmax = abs(e)
        end
      end
      if tr > tgear - 4*per
        if tr < tgear
          let etg = etg + e
          let ntg = ntg + 1
        end
      end
    end
    let eprev = e
    let havprev = 1
  end
  let k = k + 1
end
let settle_us = (tbad - ten)*1e6
let settled = 1
if tbad > tstop - 4*per
  let settled = 0
end
echo settle_us = $&settle_us
echo settled = $&settled
if gear < 0.5
  let err_max_ns = ehmax*1e9
  echo err_max_ns = $&err_max_ns
  if ntg > 0
    let err_tg_ns = etg/ntg*1e9
    echo err_tg_ns = $&err_tg_ns
  end
end
if miss > 0.5
  let miss_us = tme*1e6
  let exc_ns = emax*1e9
  let recover_us = (tbadm - tme)*1e6
  echo miss_us = $&miss_us
  echo exc_ns = $&exc_ns
  echo recover_us = $&recover_us
  let recovered = 1
  if tbadm > tstop - 4*per
    let recovered = 0
  end
  echo recovered = $&recovered
  echo slips = $&slips
end
.endc
.end

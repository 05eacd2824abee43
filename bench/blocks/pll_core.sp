ab_pll in a closed loop: lock from EN and static phase error
* REF: bench clock at 6.78 MHz (0.3 ns edges, 100 Ohm source). FB: FBTAP through a bench delay that
* stands for the gate-path replica (RC of 16 kOhm / 1 pF and two kit buffers, about 12 ns; printed as
* fb_delay_ns). EN steps high at 0.1 us. Parameters: ph (phase code 0..15), gear (1 = acquisition
* pump, 0 = run pump), tstop.
* Prints: lock_us (EN rising to LOCK rising), perr_ns (mean FB minus REF rising edge over 4 periods at
* the end: the static phase error), fb_delay_ns, vctrl_end (V), p0_ns (P0 rising after REF at the end,
* mod T: the code's target is k*T/16 - fb_delay - tap mux delay - perr), idd_ua (mean VDD current of
* ab_pll over the last 4 periods, the two 10 uA IB sources included, tap loads and bench delay
* excluded), noref_end (V). Max step 0.25 ns: with 1 ns a kit flop flipped state in one long step.
.include ../../ip/ab_pll.spice
.param ph=0 gear=1 tstop=6u
.param per={1/6.78e6}
.param ph0={ph - 2*floor(ph/2)} ph1={floor(ph/2) - 2*floor(ph/4)}
.param ph2={floor(ph/4) - 2*floor(ph/8)} ph3={floor(ph/8)}
.csparam per={per}
.csparam tstop={tstop}
vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
iibcp VDD IBCP 10u
iibvco VDD IBVCO 10u
vrefs REFS 0 pulse(0 {vdd} 20n 0.3n 0.3n {per/2 - 0.3n} {per})
rref REFS REF 100
ven EN 0 pwl(0 0 100n 0 100.5n {vdd})
vgear GEAR 0 {gear*vdd}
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
let tst = tstop - 1.7*per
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
.endc
.end

* ab_timing block deck: taps from bench pulses (T = 147.5 ns), PWMO tripping at D = 0.7 (after the floor)
* then D = 0.3 (before the floor: the pulse ends at P4), RUN set by LOCK at 50 ns with PH = 5: the code
* (PHR) starts at 2 and steps one tap every 8 periods to 5; GEAR (= !RUN) falls with RUN's rise.
* Then: PH 5 -> 10 with its edges on P0M's rising edge at the 40th period, a tick (the code moves by one
* tap or not at all); PH 10 -> 4 on P0M's falling edge before the 56th period's tick; OVP high for 4
* periods from 58.3 T (code 2 from the next P0M edge), then stepping again 2, 3, 4 toward PH; P0 held high
* (P8 low) for 2.5 periods from 80 T (the registers hold). Loss of lock (DR22): LOCK low for 3 periods from
* 92 T (RUN holds), then low from 98 T to 112 T (RUN clears 7 P0M edges after LOCK's fall, the code returns
* to 2 and GEAR rises), then high again (RUN and the hand-off from code 2).
* Printed: code_N = the code 30 ns after the Nth P0 rising edge (N = 4, 8, ... 88); jumps = code moves of
* more than one tap between consecutive periods outside OVP (0), max_step; gear_lag_ns (GEAR's fall after
* RUN's rise), run_drops_short (RUN falls in the 3-period LOCK drop: 0), loss_periods (RUN's fall after
* LOCK's at 98 T, in periods: 8 at most), gear_after_loss_ns (GEAR's rise after RUN's fall), run_again_ns
* (RUN's rise after LOCK's at 112 T), code_after_loss (the code 2 periods after RUN's return); the pulse widths; RRST's widths at
* P0M's rising (rrst_w) and falling (rrst_wf) edges; p0_ina_ns and p8_inb_ns (the gate paths);
* ph_vs_edge_ns (PH0's crossing less P0M's at the 40th edge) and ph_at_edge_v (PH0 at P0M's crossing);
* itim_ua (mean supply current in RUN, uA).
.param tp=147.4926n
.param t40={20n+40*tp} t555={20n+55.5*tp} tovp1={20n+58.3*tp} tovp2={20n+62.3*tp}
.param tst1={20n+80*tp+50n} tst2={20n+82.5*tp}
.param tl1={20n+92*tp+30n} tl2={20n+95*tp+30n} tl3={20n+98*tp+30n} tl4={20n+112*tp+30n}
.csparam tl1={tl1}
.csparam tl3={tl3}
.csparam tl4={tl4}
.csparam tp={tp}
vdd vdd 0 {vdd}
vp0r p0r 0 pulse(0 {vdd} 20n 100p 100p {tp/2-0.1n} {tp})
vp8r p8r 0 pulse({vdd} 0 20n 100p 100p {tp/2-0.1n} {tp})
* stop: P0 held high and P8 low from tst1 to tst2
vstl stl 0 pwl(0 0 {tst1} 0 {tst1+0.1n} {vdd} {tst2} {vdd} {tst2+0.1n} 0)
bp0 p0 0 v = max(v(p0r), v(stl))
bp8 p8 0 v = min(v(p8r), {vdd}-v(stl))
vp4 p4 0 pulse(0 {vdd} {20n+tp/4} 100p 100p {tp/2-0.1n} {tp})
vp12 p12 0 pulse({vdd} 0 {20n+tp/4} 100p 100p {tp/2-0.1n} {tp})
* PWMO: high from 0.7*T/2 after each half start until 2 ns after the next reset, for 3 periods; then 0.3
vpw pw 0 pulse(0 {vdd} {20n+0.7*tp/2} 100p 100p {0.3*tp/2+2n} {tp/2})
vpw2 pw2 0 pulse(0 {vdd} {20n+0.3*tp/2} 100p 100p {0.7*tp/2+2n} {tp/2})
vsel sel 0 pwl(0 0 {20n+3*tp-5n} 0 {20n+3*tp-4.9n} {vdd})
xm pw pw2 sel 0 0 vdd vdd pwmo sky130_fd_sc_hd__mux2_1
vzc zc 0 pulse(0 {vdd} 30n 100p 100p 60n {tp})
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
vlock lock 0 pwl(0 0 50n 0 50.1n {vdd} {tl1} {vdd} {tl1+0.1n} 0 {tl2} 0 {tl2+0.1n} {vdd}
+ {tl3} {vdd} {tl3+0.1n} 0 {tl4} 0 {tl4+0.1n} {vdd})
* PH = 5; 10 from t40, 4 from t555: 1.4 ns ramps from 0.1 ns after P0's edge, so that P0M's edge (0.4-1.0 ns
* after P0's over the corners) finds PH between levels
vph0 ph0 0 pwl(0 {vdd} {t40+0.1n} {vdd} {t40+1.5n} 0)
vph1 ph1 0 pwl(0 0 {t40+0.1n} 0 {t40+1.5n} {vdd} {t555+0.1n} {vdd} {t555+1.5n} 0)
vph2 ph2 0 pwl(0 {vdd} {t40+0.1n} {vdd} {t40+1.5n} 0 {t555+0.1n} 0 {t555+1.5n} {vdd})
vph3 ph3 0 pwl(0 0 {t40+0.1n} 0 {t40+1.5n} {vdd} {t555+0.1n} {vdd} {t555+1.5n} 0)
vovp ovp 0 pwl(0 0 {tovp1} 0 {tovp1+0.1n} {vdd} {tovp2} {vdd} {tovp2+0.1n} 0)
xt p0 p8 p4 p12 pwmo zc 0 0 en lock 0 ovp ph0 ph1 ph2 ph3 vdd 0 ina inb rrst ref gear run lson gaten phr0 phr1 phr2 phr3 ab_timing
.ic v(run)=0 v(xt.RUNQB)={vdd}
.save v(p0) v(p8) v(xt.p0m) v(ina) v(inb) v(rrst) v(run) v(lson) v(gear) v(ph0) v(ovp) v(phr0) v(phr1) v(phr2) v(phr3) vdd#branch
.tran 0.1n {20n+125*tp} 0 1n
.meas tran da_07 trig v(ina) val=0.9 rise=2 targ v(ina) val=0.9 fall=2
.meas tran db_07 trig v(inb) val=0.9 rise=2 targ v(inb) val=0.9 fall=2
.meas tran da_03 trig v(ina) val=0.9 rise=5 targ v(ina) val=0.9 fall=5
.meas tran rrst_w trig v(rrst) val=0.9 rise=3 targ v(rrst) val=0.9 fall=3
.meas tran rrst_wf trig v(rrst) val=0.9 rise=4 targ v(rrst) val=0.9 fall=4
.meas tran run_t when v(run)=0.9 rise=1
.meas tran lson_hi_t when v(lson)=0.9 rise=1
.meas tran lson_lo_t when v(lson)=0.9 fall=1
.meas tran phr_t when v(phr0)=0.9 rise=1
.control
run
meas tran itim avg i(vdd) from=300n to=900n
meas tran p0_ina trig v(p0) val=0.9 rise=2 targ v(ina) val=0.9 rise=2
meas tran p8_inb trig v(p8) val=0.9 rise=1 targ v(inb) val=0.9 rise=1
meas tran t_ph when v(ph0)=0.9 fall=1
meas tran t_p0m when v(xt.p0m)=0.9 rise=41
meas tran ph_at_edge find v(ph0) at=t_p0m
let itim_ua = -itim*1e6
echo itim_ua = $&itim_ua
let p0_ina_ns = p0_ina*1e9
echo p0_ina_ns = $&p0_ina_ns
let p8_inb_ns = p8_inb*1e9
echo p8_inb_ns = $&p8_inb_ns
let ph_vs_edge_ns = (t_ph - t_p0m)*1e9
echo ph_vs_edge_ns = $&ph_vs_edge_ns
echo ph_at_edge_v = $&ph_at_edge
let h = 0.9
let k = 1
let prev = -1
let jumps = 0
let max_step = 0
while k < 90
  let tc = 50n + k*147.4926n
  meas tran c0 find v(phr0) at=tc
  meas tran c1 find v(phr1) at=tc
  meas tran c2 find v(phr2) at=tc
  meas tran c3 find v(phr3) at=tc
  meas tran ov find v(ovp) at=tc
  let code = (c0 gt h) + 2*(c1 gt h) + 4*(c2 gt h) + 8*(c3 gt h)
  if prev ge 0
    let d = mag(code - prev)
    if ov lt h
      if d gt max_step
        let max_step = d
      end
      if d gt 1
        let jumps = jumps + 1
      end
    end
  end
  let prev = code
  let r = k - 4*floor(k/4)
  if r eq 0
    echo code_$&k = $&code
  end
  let k = k + 1
end
echo jumps = $&jumps
echo max_step = $&max_step
meas tran grun when v(run)=0.9 rise=1
meas tran gfall when v(gear)=0.9 fall=1
let gear_lag_ns = (gfall - grun)*1e9
echo gear_lag_ns = $&gear_lag_ns
meas tran rfall1 when v(run)=0.9 fall=1
let run_drops_short = rfall1 lt tl3
echo run_drops_short = $&run_drops_short
let loss_periods = (rfall1 - tl3)/tp
echo loss_periods = $&loss_periods
meas tran grise when v(gear)=0.9 rise=1
let gear_after_loss_ns = (grise - rfall1)*1e9
echo gear_after_loss_ns = $&gear_after_loss_ns
meas tran rrise2 when v(run)=0.9 rise=2
let run_again_ns = (rrise2 - tl4)*1e9
echo run_again_ns = $&run_again_ns
let tc2 = rrise2 + 2*tp
meas tran c0 find v(phr0) at=tc2
meas tran c1 find v(phr1) at=tc2
meas tran c2 find v(phr2) at=tc2
meas tran c3 find v(phr3) at=tc2
let code_after_loss = (c0 gt h) + 2*(c1 gt h) + 4*(c2 gt h) + 8*(c3 gt h)
echo code_after_loss = $&code_after_loss
quit
.endc
.end

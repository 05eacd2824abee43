* ab_timing block deck: taps from bench pulses (T = 147.5 ns), PWMO tripping at D = 0.7 (after the floor)
* then D = 0.3 (before the floor: the pulse ends at P4), RUN set by LOCK at 50 ns with PH = 5: the code
* (PHR) starts at 2 and steps one tap every 8 periods to 5; GEAR falls at the tick after the code reaches 5.
* Then: PH 5 -> 10 with its edges on P0M's rising edge at the 40th period, a tick (the code moves by one
* tap or not at all); PH 10 -> 4 on P0M's falling edge before the 56th period's tick; OVP high for 4
* periods from 58.3 T (code 2 from the next P0M edge), then stepping again 2, 3, 4 toward PH; P0 held high
* (P8 low) for 2.5 periods from 80 T (the registers hold; two edges are lost, so the gear falls 2 periods
* later than it would).
* Printed: code_N = the code 30 ns after the Nth P0 rising edge (N = 4, 8, ... 88); jumps = code moves of
* more than one tap between consecutive periods outside OVP (0), max_step; gear_fall_us, gear_rise_us
* (GEAR high again at the first tick after PH moved), gear_fall2_us; the pulse widths; RRST's widths at
* P0M's rising (rrst_w) and falling (rrst_wf) edges; p0_ina_ns and p8_inb_ns (the gate paths);
* ph_vs_edge_ns (PH0's crossing less P0M's at the 40th edge) and ph_at_edge_v (PH0 at P0M's crossing);
* itim_ua (mean supply current in RUN, uA).
.param tp=147.4926n
.param t40={20n+40*tp} t555={20n+55.5*tp} tovp1={20n+58.3*tp} tovp2={20n+62.3*tp}
.param tst1={20n+80*tp+50n} tst2={20n+82.5*tp}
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
vlock lock 0 pwl(0 0 50n 0 50.1n {vdd})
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
.tran 0.1n {20n+90*tp} 0 1n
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
meas tran gfall when v(gear)=0.9 fall=1
meas tran grise when v(gear)=0.9 rise=1
meas tran gfall2 when v(gear)=0.9 fall=2
let gear_fall_us = gfall*1e6
let gear_rise_us = grise*1e6
let gear_fall2_us = gfall2*1e6
echo gear_fall_us = $&gear_fall_us
echo gear_rise_us = $&gear_rise_us
echo gear_fall2_us = $&gear_fall2_us
quit
.endc
.end

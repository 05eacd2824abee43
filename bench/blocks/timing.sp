* ab_timing block deck: taps from bench pulses (T = 147.5 ns), PWMO tripping at D = 0.7 (after the floor)
* then D = 0.3 (before the floor: the pulse ends at P4), RUN set by LOCK at 50 ns with PH = 5: the code
* (PHR) starts at 2 and steps one tap every 8 periods to 5; GEAR falls at the tick after the code reaches 5.
* Printed: code_N = the code after N periods of RUN (N = 4, 12, 20, 28, 36), gear_fall_us.
.param tp=147.4926n
vdd vdd 0 {vdd}
vp0 p0 0 pulse(0 {vdd} 20n 100p 100p {tp/2-0.1n} {tp})
vp8 p8 0 pulse({vdd} 0 20n 100p 100p {tp/2-0.1n} {tp})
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
xt p0 p8 p4 p12 pwmo zc 0 0 en lock 0 0 vdd 0 vdd 0 vdd 0 ina inb rrst ref gear run lson gaten phr0 phr1 phr2 phr3 ab_timing
.ic v(run)=0 v(xt.RUNQB)={vdd}
.tran 0.1n 5.6u 0 1n
.meas tran da_07 trig v(ina) val=0.9 rise=2 targ v(ina) val=0.9 fall=2
.meas tran db_07 trig v(inb) val=0.9 rise=2 targ v(inb) val=0.9 fall=2
.meas tran da_03 trig v(ina) val=0.9 rise=5 targ v(ina) val=0.9 fall=5
.meas tran rrst_w trig v(rrst) val=0.9 rise=3 targ v(rrst) val=0.9 fall=3
.meas tran run_t when v(run)=0.9 rise=1
.meas tran lson_hi_t when v(lson)=0.9 rise=1
.meas tran lson_lo_t when v(lson)=0.9 fall=1
.meas tran phr_t when v(phr0)=0.9 rise=1
.meas tran itim_ua avg i(vdd) from=300n to=900n
.control
run
let n = 4
while n < 40
  let tc = 50n + n*147.4926n
  meas tran c0 find v(phr0) at=tc
  meas tran c1 find v(phr1) at=tc
  meas tran c2 find v(phr2) at=tc
  meas tran c3 find v(phr3) at=tc
  let code = (c0 gt 0.9) + 2*(c1 gt 0.9) + 4*(c2 gt 0.9) + 8*(c3 gt 0.9)
  echo code_$&n = $&code
  let n = n + 8
end
meas tran gfall when v(gear)=0.9 fall=1
let gear_fall_us = gfall*1e6
echo gear_fall_us = $&gear_fall_us
quit
.endc
.end

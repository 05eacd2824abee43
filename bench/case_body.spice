* The body of the receiver's disturbance cases (bench, not IP): included by bench/case_*.sp, which set
* .param tstep (the disturbance's time), tend and the disturbance itself (the fixture's temf, emf_dphi,
* emf_amp2; ten2/ten3 for EN; tph1 and code1 for PH; ttm for TMODE) before including it. The receiver starts
* in RUN at 100 mA from the rectifier bench's whole-state presets (bench/run_state.spice) with uic.
* Prints, after tstep: lock_fall_ns, run_fall_ns (-1: none), run_after_lock_per (RUN's fall after LOCK's, in
* periods), run_rise_us (RUN regained, from tstep; -1: not in the run), returned_per (whole periods from tstep
* to RUN's fall, or to the end, in which the chip's VOUT pin delivered negative energy), code_end (the code
* register at the end), vout_min_v, vout_max_v, icoil_max_a.
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param dverr=0 dvout=0
.include fixture.spice
.include receiver.spice
.include run_state.spice
.save v(LOCK) v(xrx.RUN) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3) v(VOUTB) v(VOUT) i(vmvout) i(vmac1)
+ v(xrx.ZC) v(xrx.GNA) v(xrx.OVP) v(EN) v(TMODE)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n uic
.csparam tstep={tstep}
.csparam tend={tend}
.csparam tper={tper}
.csparam v_dd={vdd}
.control
run
rusage time
let h = v_dd/2
meas tran vout_min_v min v(VOUTB) from=$&tstep to=$&tend
meas tran vout_max_v max v(VOUTB) from=$&tstep to=$&tend
let a_coil = abs(i(vmac1))
meas tran icoil_max_a max a_coil from=$&tstep to=$&tend
let tlf = -1
let trf = -1
let trr = -1
meas tran tlf when v(LOCK)=$&h fall=1 from=$&tstep
meas tran trf when v(xrx.RUN)=$&h fall=1 from=$&tstep
meas tran trr when v(xrx.RUN)=$&h rise=1 from=$&tstep
let lock_fall_ns = -1
let run_fall_ns = -1
let run_after_lock_per = -1
let run_rise_us = -1
if tlf > 0
  let lock_fall_ns = (tlf - tstep)*1e9
end
if trf > 0
  let run_fall_ns = (trf - tstep)*1e9
end
if (tlf > 0) & (trf > 0)
  let run_after_lock_per = (trf - tlf)/tper
end
if (trr > 0) & (trf > 0)
  if trr > trf
    let run_rise_us = (trr - tstep)*1e6
  end
end
echo lock_fall_ns = $&lock_fall_ns
echo run_fall_ns = $&run_fall_ns
echo run_after_lock_per = $&run_after_lock_per
echo run_rise_us = $&run_rise_us
* energy out of the chip's VOUT pin, period by period, from tstep to RUN's fall (or the end)
let pv = v(VOUT)*i(vmvout)
let tlast = tend
if trf > 0
  let tlast = trf
end
let ta = tstep
let neg = 0
while ta + tper <= tlast
  let tb = ta + tper
  meas tran ep integ pv from=$&ta to=$&tb
  if ep < 0
    let neg = neg + 1
  end
  let ta = tb
end
echo returned_per = $&neg
let t9 = tend - 1n
meas tran c0 find v(xrx.PHR0) at=$&t9
meas tran c1 find v(xrx.PHR1) at=$&t9
meas tran c2 find v(xrx.PHR2) at=$&t9
meas tran c3 find v(xrx.PHR3) at=$&t9
let code_end = (c0 gt h) + 2*(c1 gt h) + 4*(c2 gt h) + 8*(c3 gt h)
echo code_end = $&code_end
quit
.endc

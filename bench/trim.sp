* Alert-Bridge trim scan: one rectifier run from the corner's whole-state preset with VERR and the EA's C1
* plate moved by dverr (make trim, outside CI). signoff sim's --at dverr=a,b,... runs one point each; every
* point prints C_OUT's mean current, the delivered current, VERR and the duty over the same settle (nset
* periods) and window (nwin periods), and tools/presets.py scan moves the corner's VERR preset to the
* interpolated zero of C_OUT's current between the two points that bracket it. A scan reaches a zero that
* lies many 20 mV steps away (a preset at the floor duty, where runs 1 and 2 of the rectifier see no gain).
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 ten=0 vtank0=0
.param tper=147.4926n
.param nset=5 nwin=8 tw1={nset*tper} tw2={tw1+nwin*tper} tend={tw2+1n}
.param ilstep_t1=1 ilstep_a=0
.param dverr=0 dvout=0
* phase code from the table on emf: 6.5 V -> 2, 7.75 V -> 3, 9 V -> 4
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.include fixture.spice
.include receiver.spice
.include run_state.spice

.csparam tw1={tw1}
.csparam tw2={tw2}
.csparam tend={tend}
.csparam rload={rload}
.csparam v_dd={vdd}
.csparam dverr_used={dverr}
.save v(VOUTB) v(VCOUT) v(xrx.VERR) v(xrx.INA) v(LOCK) v(xrx.RUN)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n uic

.control
run
rusage time
let tlen = tw2 - tw1
let w_load = v(VOUTB)*v(VOUTB)
meas tran eload integ w_load from=$&tw1 to=$&tw2
meas tran vc1 find v(VCOUT) at=$&tw1
meas tran vc2 find v(VCOUT) at=$&tw2
meas tran vout_avg avg v(VOUTB) from=$&tw1 to=$&tw2
meas tran verr_avg avg v(xrx.VERR) from=$&tw1 to=$&tw2
meas tran ina_avg avg v(xrx.INA) from=$&tw1 to=$&tw2
meas tran lock_min min v(LOCK) from=$&tw1 to=$&tw2
meas tran run_min min v(xrx.RUN) from=$&tw1 to=$&tw2
let icout_ma = 1000*22u*(vc2-vc1)/tlen
let idel_ma = 1000*eload/rload/tlen/vout_avg + icout_ma
let duty = 2*ina_avg/v_dd
echo dverr_used = $&dverr_used
echo icout_ma = $&icout_ma
echo idel_ma = $&idel_ma
echo verr_avg_v = $&verr_avg
echo duty = $&duty
echo lock_min_v = $&lock_min
echo run_min_v = $&run_min
quit
.endc
.end

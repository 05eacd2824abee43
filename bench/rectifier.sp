* Alert-Bridge rectifier bench: the whole receiver at 100 mA, started in RUN from a whole-state preset
* ab_rx (transistors) in the coil fixture, phase code from the table on emf (architecture section 2).
* Presets (bench/rectifier_presets.spice, made by make presets and make trim through tools/presets.py, DR21):
* every node's voltage, the inductors' currents and the EMF's phase of a settled RUN state at the corner's
* code, taken at one instant of bench/snap.sp; the run starts there with uic and goes on (bench/run_state.spice).
* Three runs with the same settle (nset periods) and window (nwin periods) (DR18):
*   run 1  at the VERR preset; run 2  VERR and the EA's C1 plate 20 mV higher; run 3  VOUT (C_OUT) 20 mV
*   higher with VREF raised in proportion, so that the EA holds VERR. Over so short a run C_OUT holds VOUT,
*   so the loop is open at VERR.
* Each prints, with the suffix _r1.._r3: pin_mw, pload_mw (the load's plus the change of C_OUT's energy),
* icout_ma (C_OUT's mean current), idel_ma (delivered: the load's plus C_OUT's), vout_avg_v, vx_avg (the EA's
* inverting node), verr_avg_v, duty, v_ref; run 1 also the control current, the coil current's peak, the
* bridge's and the current's fundamentals (DR1) and the loss split (DR8).
* Efficiency = P_load / (P_coil + P_VDD + P_VREF + P_IBIAS); P_coil on the coil side of the AC pins; gate
* drive comes from VOUT (VDRV pad).
* Run 4: the AC response of a second ab_ea (with its divider) at a DC operating point held by a bench servo.
* tools/rectifier_post.py interpolates runs 1 and 2 to zero C_OUT current (efficiency_pct, duty, vout_v
* there), solves runs 1-3 for the modulator gain dI/dVERR and the bridge's output conductance dI/dVOUT, and
* with the EA's response and the output network (C_OUT 22 uF + 10 mOhm, the load) gives pm_deg and
* crossover_khz (DR16, DR18).
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 ten=0 vtank0=0
.param tper=147.4926n
.param nset=3 nwin=6 tw1={nset*tper} tw2={tw1+nwin*tper} tend={tw2+1n}
.param ilstep_t1=1 ilstep_a=0
.param dverr=0 dvout=0
* phase code from the table on emf: 6.5 V -> 2, 7.75 V -> 3, 9 V -> 4
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.include fixture.spice
.include receiver.spice
.include run_state.spice

* the EA alone for its AC response (the loop broken at VERR, DR16): bench bias 10 uA, RUN high; its VOUT
* input is 4.2 V with a DC servo (VERR through a 1e6 s low-pass) that holds the EA in its linear range at
* DC and is open at every frequency of the AC run; in the transient runs it sits at its operating point
vea_ac eaout eaacx dc 0 ac 1
bea_srv eaacx 0 v = 4.2 - (v(ealp)-0.9)
rea_lp eaerr ealp 1g
cea_lp ealp 0 1m
* its own supply and reference, so that run 4 can switch the receiver's VDD and EN off: the AC run's operating
* point is then the EA's and the bias mirror's alone (the whole receiver's, with its ring oscillator, failed
* gmin and source stepping and ran on in ngspice's transient op for more than 20 minutes)
vea_dd eadd 0 dc {vdd}
vea_rf earef 0 dc 1.2
iea_ib eadd eaib dc 10u
xea_ac eaout earef eadd eaib eadd 0 eaerr ab_ea
cea_l eaerr 0 30f

.csparam tw1={tw1}
.csparam tw2={tw2}
.csparam tend={tend}
.csparam tper={tper}
.csparam rload={rload}
.csparam vrefv={vrefv}
.csparam v_dd={vdd}
.csparam phi_used={phi_emf}
* only the vectors the measures, the post and the presets read (a run saving every node holds several GB)
.save v(COIL1) v(COIL2) i(vmac1) i(vmac2) v(vddb) i(vvdd) v(vrefb) i(vvref) v(IBIAS) v(VOUTB) v(VCOUT)
+ v(xrx.xea.X) v(xrx.VERR) v(xrx.INA) v(AC1) v(AC2) i(vmvdrv) i(vmvout) i(vmpgnd) v(LOCK) v(xrx.RUN) v(xrx.ZC)
+ v(xrx.GNA) v(xrx.REF) v(xrx.FB) v(eaerr)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n uic

.control
* --- runs 1-3: the same settle and window; run 1 at the preset, run 2 with VERR 20 mV higher, run 3 with
*     VOUT 20 mV higher (VREF raised with it)
let t_sim = 0
foreach k 1 2 3
  if $k = 2
    alterparam dverr=0.02
    reset
  end
  if $k = 3
    alterparam dverr=0
    alterparam dvout=0.02
    alterparam vrefv=1.2057143
    reset
  end
  run
  rusage time
  let t_sim = t_sim + tend
  let tlen = tw2 - tw1
  let w_coil = (v(COIL1)-v(COIL2))*i(vmac1)
  meas tran ecoil integ w_coil from=$&tw1 to=$&tw2
  let w_vdd = -v(vddb)*i(vvdd)
  meas tran evdd integ w_vdd from=$&tw1 to=$&tw2
  let w_vref = -v(vrefb)*i(vvref)
  meas tran evref integ w_vref from=$&tw1 to=$&tw2
  let w_ibias = v(IBIAS)*10e-6
  meas tran eibias integ w_ibias from=$&tw1 to=$&tw2
  let w_load = v(VOUTB)*v(VOUTB)
  meas tran eload integ w_load from=$&tw1 to=$&tw2
  meas tran vc1 find v(VCOUT) at=$&tw1
  meas tran vc2 find v(VCOUT) at=$&tw2
  meas tran vout_avg avg v(VOUTB) from=$&tw1 to=$&tw2
  meas tran vx_avg avg v(xrx.xea.X) from=$&tw1 to=$&tw2
  meas tran verr_avg avg v(xrx.VERR) from=$&tw1 to=$&tw2
  meas tran vref_avg avg v(vrefb) from=$&tw1 to=$&tw2
  meas tran ina_avg avg v(xrx.INA) from=$&tw1 to=$&tw2
  let pin_mw = 1000*(ecoil+evdd+evref+eibias)/tlen
  let pload_mw = 1000*(eload/rload + 0.5*22u*(vc2*vc2-vc1*vc1))/tlen
  let iout_ma = 1000*eload/rload/tlen/vout_avg
  let icout_ma = 1000*22u*(vc2-vc1)/tlen
  let idel_ma = iout_ma + icout_ma
  let duty = 2*ina_avg/v_dd
  echo pin_mw_r$k = $&pin_mw
  echo pload_mw_r$k = $&pload_mw
  echo icout_ma_r$k = $&icout_ma
  echo idel_ma_r$k = $&idel_ma
  echo vout_avg_v_r$k = $&vout_avg
  echo vx_avg_r$k = $&vx_avg
  echo verr_avg_v_r$k = $&verr_avg
  echo duty_r$k = $&duty
  echo v_ref_r$k = $&vref_avg
  if $k = 1
    meas tran ictrl_a avg i(vvdd) from=$&tw1 to=$&tw2
    let a_coil = abs(i(vmac1))
    meas tran icoil_pk_a max a_coil from=$&tw1 to=$&tw2
    let v_br = v(AC1)-v(AC2)
    let s_ref = sin(2*pi*6.78e6*time)
    let c_ref = cos(2*pi*6.78e6*time)
    let vbs_w = v_br*s_ref
    let vbc_w = v_br*c_ref
    let ibs_w = i(vmac1)*s_ref
    let ibc_w = i(vmac1)*c_ref
    meas tran vbs integ vbs_w from=$&tw1 to=$&tw2
    meas tran vbc integ vbc_w from=$&tw1 to=$&tw2
    meas tran ibs integ ibs_w from=$&tw1 to=$&tw2
    meas tran ibc integ ibc_w from=$&tw1 to=$&tw2
    let w_gate = -v(VOUTB)*i(vmvdrv)
    meas tran pgate_w avg w_gate from=$&tw1 to=$&tw2
    let w_pins = 0.025*(i(vmac1)*i(vmac1)+i(vmac2)*i(vmac2)+i(vmvout)*i(vmvout)+i(vmvdrv)*i(vmvdrv)+i(vmpgnd)*i(vmpgnd))
    meas tran ppins_w avg w_pins from=$&tw1 to=$&tw2
    let ictrl_ma = -1000*ictrl_a
    let pgate_mw = 1000*pgate_w
    let ppins_mw = 1000*ppins_w
    let pctrl_mw = 1000*(evdd+evref+eibias)/tlen
    echo ictrl_ma = $&ictrl_ma
    echo iout_ma = $&iout_ma
    echo icoil_pk_a = $&icoil_pk_a
    echo vbs = $&vbs
    echo vbc = $&vbc
    echo ibs = $&ibs
    echo ibc = $&ibc
    echo pgate_mw = $&pgate_mw
    echo ppins_mw = $&ppins_mw
    echo pctrl_mw = $&pctrl_mw
    echo phi_used = $&phi_used
    echo t_end = $&tend
    echo t_per = $&tper
    echo t_win = $&tw1
    echo v_dd = $&v_dd
    echo r_load = $&rload
    set wr_singlescale
    linearize v(VOUTB) v(LOCK) v(xrx.RUN) v(xrx.VERR) i(vmac1) v(xrx.ZC) v(xrx.GNA) v(xrx.REF) v(xrx.FB) i(vmvout)
    wrdata rectifier_main.txt v(VOUTB) v(LOCK) v(xrx.RUN) v(xrx.VERR) i(vmac1) v(xrx.ZC) v(xrx.GNA) v(xrx.REF) v(xrx.FB) i(vmvout)
  end
end
let t_sim_us = 1e6*t_sim
echo t_sim_us = $&t_sim_us
* --- run 4: the EA's AC response with its divider, with the receiver's VDD and EN at 0 V
alter @vvdd[dc] = 0
alter @ven[dc] = 0
ac dec 20 100 10meg
wrdata ea_ac.txt vr(eaerr) vi(eaerr)
quit
.endc
.end

* Alert-Bridge rectifier bench: the whole receiver at 100 mA, started in RUN from presets
* ab_rx (transistors) in the coil fixture, phase code from the table on emf (architecture section 2).
* Presets (bench/rectifier_presets.spice, made by tools/presets.py from runs of this deck, DR14): t = 0 is
* an upward zero of the coil current; the VCO's ring, VCTRL and the loop filter's C1 node, the ramp, the
* comparator's latch, VERR and the EA's C1 node, C_RX's voltage and the EMF's phase are those of a
* settled run at that instant; the tank starts with zero current (fixture.spice's vtank). The RUN latch,
* the code register at the corner's code, the released gear, the locked lock detector and the idle PFD
* are set below.
* The run: 15 periods of settling, then the 16-period window: efficiency, VOUT, control current, duty,
* coil current, the bridge fundamental's phase (DR1), the loss split (DR8).
* Efficiency = P_load / (P_coil + P_VDD + P_VREF + P_IBIAS); P_coil on the coil side of the AC pins; P_load
* includes the change of C_OUT's energy over the window; gate drive comes from VOUT (VDRV pad).
* Then (DR16) the loop broken at VERR: run 2 with VERR and the EA's C1 node preset dverr higher, run 3 with
* VOUT (C_OUT) and the EA's nodes preset dvout higher with VREF raised in proportion, so that the EA
* holds VERR (each 6 periods of settling and an 8-period window: over so short a run
* C_OUT holds VOUT, so the loop is open), and the AC response of a second ab_ea (with its divider) at a
* DC operating point held by a bench servo. tools/rectifier_post.py solves runs 1-3 for the modulator gain
* dI/dVERR and the bridge's output conductance dI/dVOUT, and with the EA's response and the output network
* (C_OUT 22 uF + 10 mOhm, the load) gives pm_deg and crossover_khz.
* snap = 1 also writes the state for tools/presets.py.
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 ten=0
.param tper=147.4926n
.param nset=15 nwin=16 tw1={nset*tper} tw2={tw1+nwin*tper} tend={tw2+1n}
.param ilstep_t1=1 ilstep_a=0
.param dverr=0 dvout=0 snap=0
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
iea_ib vddb eaib dc 10u
xea_ac eaout vrefb vddb eaib vddb 0 eaerr ab_ea
cea_l eaerr 0 30f

.csparam tw1={tw1}
.csparam tw2={tw2}
.csparam tend={tend}
.csparam tper={tper}
.csparam rload={rload}
.csparam vrefv={vrefv}
.csparam v_dd={vdd}
.csparam phi_used={phi_emf}
.csparam snap={snap}
* only the vectors the measures, the post and the presets read (a run saving every node holds several GB)
.save v(COIL1) v(COIL2) i(vmac1) i(vmac2) v(vddb) i(vvdd) v(vrefb) i(vvref) v(IBIAS) v(VOUTB) v(VCOUT)
+ v(xrx.xea.X) v(xrx.VERR) v(xrx.INA) v(AC1) v(AC2) i(vmvdrv) i(vmvout) i(vmpgnd) v(LOCK) v(xrx.RUN) v(xrx.ZC)
+ v(xrx.GNA) v(xrx.REF) v(xrx.FB) v(eaerr) v(e1) v(e4) v(xrx.xpll.xvco.x1) v(xrx.xpll.xvco.x2)
+ v(xrx.xpll.xvco.x3) v(xrx.xpll.xvco.x4) v(xrx.xpll.xvco.x5) v(xrx.xpll.xvco.x6) v(xrx.xpll.xvco.x7)
+ v(xrx.xpll.xvco.x8) v(xrx.xpll.xvco.y1) v(xrx.xpll.xvco.y2) v(xrx.xpll.xvco.y3) v(xrx.xpll.xvco.y4)
+ v(xrx.xpll.xvco.y5) v(xrx.xpll.xvco.y6) v(xrx.xpll.xvco.y7) v(xrx.xpll.xvco.y8) v(xrx.VCTRL)
+ v(xrx.xpll.xpfd.nz) v(xrx.xea.C1T) v(xrx.RAMP) v(xrx.xzcd.LD) v(xrx.xzcd.ZD) v(xrx.GEAR) v(xrx.PHR0)
+ v(xrx.PHR1) v(xrx.PHR2)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n

.control
* --- run 1: the main window
run
rusage time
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
meas tran vout_avg_v avg v(VOUTB) from=$&tw1 to=$&tw2
meas tran vx_avg avg v(xrx.xea.X) from=$&tw1 to=$&tw2
meas tran verr_avg avg v(xrx.VERR) from=$&tw1 to=$&tw2
meas tran ictrl_a avg i(vvdd) from=$&tw1 to=$&tw2
meas tran ina_avg avg v(xrx.INA) from=$&tw1 to=$&tw2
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
let pin_mw = 1000*(ecoil+evdd+evref+eibias)/tlen
let pload_mw = 1000*(eload/rload + 0.5*22u*(vc2*vc2-vc1*vc1))/tlen
let iout_ma = 1000*eload/rload/tlen/vout_avg_v
let icout_ma = 1000*22u*(vc2-vc1)/tlen
let ictrl_ma = -1000*ictrl_a
let duty = 2*ina_avg/v_dd
let pgate_mw = 1000*pgate_w
let ppins_mw = 1000*ppins_w
let pctrl_mw = 1000*(evdd+evref+eibias)/tlen
let idel_ma = iout_ma + icout_ma
echo idel1_ma = $&idel_ma
echo vout1_v = $&vout_avg_v
echo verr1_v = $&verr_avg
echo pin_mw = $&pin_mw
echo pload_mw = $&pload_mw
echo iout_ma = $&iout_ma
echo icout_ma = $&icout_ma
echo ictrl_ma = $&ictrl_ma
echo duty = $&duty
echo vout_avg_v = $&vout_avg_v
echo vx_avg = $&vx_avg
echo verr_avg = $&verr_avg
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
echo v_dd = $&v_dd
echo v_ref = $&vrefv
echo r_load = $&rload
set wr_singlescale
linearize v(VOUTB) v(LOCK) v(xrx.RUN) v(xrx.VERR) i(vmac1) v(xrx.ZC) v(xrx.GNA) v(xrx.REF) v(xrx.FB)
wrdata rectifier_main.txt v(VOUTB) v(LOCK) v(xrx.RUN) v(xrx.VERR) i(vmac1) v(xrx.ZC) v(xrx.GNA) v(xrx.REF) v(xrx.FB)
if snap > 0
  set wr_vecnames
  linearize i(vmac1) v(e1) v(e4) v(COIL1) v(COIL2) v(VOUTB) v(xrx.xpll.xvco.x1) v(xrx.xpll.xvco.x2) v(xrx.xpll.xvco.x3) v(xrx.xpll.xvco.x4) v(xrx.xpll.xvco.x5) v(xrx.xpll.xvco.x6) v(xrx.xpll.xvco.x7) v(xrx.xpll.xvco.x8) v(xrx.xpll.xvco.y1) v(xrx.xpll.xvco.y2) v(xrx.xpll.xvco.y3) v(xrx.xpll.xvco.y4) v(xrx.xpll.xvco.y5) v(xrx.xpll.xvco.y6) v(xrx.xpll.xvco.y7) v(xrx.xpll.xvco.y8) v(xrx.VCTRL) v(xrx.xpll.xpfd.nz) v(xrx.VERR) v(xrx.xea.C1T) v(xrx.xea.X) v(xrx.RAMP) v(xrx.xzcd.LD) v(xrx.ZC) v(xrx.xzcd.ZD) v(LOCK) v(xrx.RUN) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2)
  wrdata state.txt i(vmac1) v(e1) v(e4) v(COIL1) v(COIL2) v(VOUTB) v(xrx.xpll.xvco.x1) v(xrx.xpll.xvco.x2) v(xrx.xpll.xvco.x3) v(xrx.xpll.xvco.x4) v(xrx.xpll.xvco.x5) v(xrx.xpll.xvco.x6) v(xrx.xpll.xvco.x7) v(xrx.xpll.xvco.x8) v(xrx.xpll.xvco.y1) v(xrx.xpll.xvco.y2) v(xrx.xpll.xvco.y3) v(xrx.xpll.xvco.y4) v(xrx.xpll.xvco.y5) v(xrx.xpll.xvco.y6) v(xrx.xpll.xvco.y7) v(xrx.xpll.xvco.y8) v(xrx.VCTRL) v(xrx.xpll.xpfd.nz) v(xrx.VERR) v(xrx.xea.C1T) v(xrx.xea.X) v(xrx.RAMP) v(xrx.xzcd.LD) v(xrx.ZC) v(xrx.xzcd.ZD) v(LOCK) v(xrx.RUN) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2)
end
set tsim1 = $&tend
* --- runs 2 and 3: the loop broken at VERR (shorter: 6 periods of settling, an 8-period window)
alterparam nset=6
alterparam nwin=8
alterparam dverr=0.02
reset
run
rusage time
meas tran vc1_p find v(VCOUT) at=$&tw1
meas tran vc2_p find v(VCOUT) at=$&tw2
let w_load = v(VOUTB)*v(VOUTB)
meas tran eload_p integ w_load from=$&tw1 to=$&tw2
meas tran vout_avg_v_p avg v(VOUTB) from=$&tw1 to=$&tw2
meas tran verr_avg_p avg v(xrx.VERR) from=$&tw1 to=$&tw2
let tlen_p = tw2 - tw1
let idel_ma_p = 1000*(eload_p/rload/tlen_p/vout_avg_v_p + 22u*(vc2_p-vc1_p)/tlen_p)
echo idel2_ma = $&idel_ma_p
echo vout2_v = $&vout_avg_v_p
echo verr2_v = $&verr_avg_p
alterparam dverr=0
alterparam dvout=0.02
alterparam vrefv=1.2057143
reset
run
rusage time
meas tran vc1_p find v(VCOUT) at=$&tw1
meas tran vc2_p find v(VCOUT) at=$&tw2
let w_load = v(VOUTB)*v(VOUTB)
meas tran eload_p integ w_load from=$&tw1 to=$&tw2
meas tran vout_avg_v_p avg v(VOUTB) from=$&tw1 to=$&tw2
meas tran verr_avg_p avg v(xrx.VERR) from=$&tw1 to=$&tw2
let tlen_p = tw2 - tw1
let idel_ma_p = 1000*(eload_p/rload/tlen_p/vout_avg_v_p + 22u*(vc2_p-vc1_p)/tlen_p)
echo idel3_ma = $&idel_ma_p
echo vout3_v = $&vout_avg_v_p
echo verr3_v = $&verr_avg_p
let t_sim_us = 1e6*($tsim1 + 2*tend)
echo t_sim_us = $&t_sim_us
* --- run 4: the EA's AC response with its divider
ac dec 20 100 10meg
wrdata ea_ac.txt vr(eaerr) vi(eaerr)
quit
.endc
.end

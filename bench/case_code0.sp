* Receiver case (DR19): from a settled code-1 state with the duty at its floor (bench/code1_presets.spice,
* made by make states at ss_cold), PH goes to 0: the sequencer steps the code to 0 at its next 8-period tick
* with the RUN pump (the gear acts in ACQUIRE only). Expected: no cycle slip, one ZC rise a period, and the
* gate edges within 2 ns of their targets once settled (the window: the last 8 periods). tools/taps_post.py
* reads taps_edges.txt. Outside CI (make cases CASES=code0 CORNER=ss_cold).
.param rload=42 vrefv=1.3 tvref=1 vrefv2=1.3 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param code=1 code1=0 code2=0 tph1=0.2u tph2=1
.param tend=6u twin={tend - 8*tper}
.include fixture.spice
.include receiver.spice
.include code1_presets.spice
.ic v(xrx.VERR)={p_verr} v(xrx.xea.C1T)={p_c1t} v(xrx.xea.X)={p_x}
.ic v(VOUTB)={p_voutb} v(VCOUT)={p_vcout} v(VOUT)={p_vout} v(VDRV)={p_vdrv}
.save v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n uic
.meas tran t_per param='tper'
.meas tran t_win param='twin'
.meas tran t_end param='tend'
.meas tran v_dd param='vdd'
.meas tran code_case param='code1'
.control
run
rusage time
set wr_singlescale
linearize v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3)
wrdata taps_edges.txt v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3)
quit
.endc
.end

* Alert-Bridge taps state at one phase code, from the next code's state (make taps-states, outside CI)
* From entry CORNER/c<tapcode> of bench/taps_presets.spice (tapcode: one code nearer the corner's own code
* than tapto), PH at tapto from t = 0: the sequencer steps the code at its next 8-period tick with the RUN
* pump (DR19), then the loop settles; VREF 1.3 V keeps the duty at its floor; the output nodes start with
* C_OUT at 4.2 V. nsettle periods (the step within 8, then 24 more; the RUN loop's slow mode, R C1 about
* 5-7 us, is not over by then and each step restarts it: docs/failures.md), then every vector over the
* last period in snap.raw for entry CORNER/c<tapto>. Codes away from the corner's are made in two chains,
* up to 7 and down to 0 (Makefile, taps-states).
.param rload=42 vrefv=1.3 tvref=1 vrefv2=1.3 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param tapto=0 ccode={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param tapcode={tapto > ccode ? tapto - 1 : tapto + 1}
.param code={tapto}
.param code1={code} code2={code} tph1=1 tph2=1
.param nsettle=32 tsnap={nsettle*tper}
.include fixture.spice
.include receiver.spice
.include taps_presets.spice
.ic v(xrx.VERR)={p_verr} v(xrx.xea.C1T)={p_c1t} v(xrx.xea.X)={p_x}
.ic v(VOUTB)={p_voutb+4.2-p_vcout} v(VCOUT)=4.2 v(VOUT)={p_vout+4.2-p_vcout} v(VDRV)={p_vdrv+4.2-p_vcout}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tsnap} {tsnap - tper} 0.25n uic
.meas tran phi_used param='phi_emf'
.meas tran t_snap param='tsnap'
.meas tran code_state param='code'
.meas tran code_from param='tapcode'
.meas tran verr_end find v(xrx.VERR) at={tsnap-0.5n}
.meas tran lock_end find v(LOCK) at={tsnap-0.5n}
.meas tran run_end find v(xrx.RUN) at={tsnap-0.5n}
.control
run
rusage time
write snap.raw
quit
.endc
.end

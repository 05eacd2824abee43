* The receiver held at code tapto from entry CORNER/c<tapcode> of bench/taps_presets.spice (included by
* bench/taps_state.sp and bench/taps_resettle.sp, which set tapto and tapcode; bench, not IP): VREF 1.3 V keeps
* the duty at its floor; the output nodes start with C_OUT at 4.2 V; nsettle periods, then every vector over the
* last period in snap.raw for entry CORNER/c<tapto>.
.param rload=42 vrefv=1.3 tvref=1 vrefv2=1.3 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param code={tapto}
.param code1={code} code2={code} tph1=1 tph2=1
.param nsettle=24 tsnap={nsettle*tper}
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

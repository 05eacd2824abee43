* Alert-Bridge taps state at the corner's own code (make taps-states, outside CI)
* From the rectifier bench's whole-state preset (bench/rectifier_presets.spice, the corner's code) with VREF
* raised to 1.3 V and VERR set to 0.40 V (the EA's C1 plate moved with it), so that the duty sits at its floor
* (D = 0.5, every code's sensing window W >= 46 ns, DR14) and the EA keeps it there; the output nodes start
* with C_OUT at 4.2 V (at the floor duty the receiver delivers more than the load, and C_OUT's slow charge is
* not part of the state). nsettle periods (the RUN loop's slow mode, R C1 about 5-7 us, decays from the duty's
* step, and is not over by then), then every vector over the last period in snap.raw, whose last point
* tools/presets.py tapsnap takes as entry CORNER/c<code> of bench/taps_presets.spice.
.param rload=42 vrefv=1.3 tvref=1 vrefv2=1.3 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param verr_floor=0.40 nsettle=32 tsnap={nsettle*tper}
.include fixture.spice
.include receiver.spice
.include rectifier_presets.spice
.ic v(xrx.VERR)={verr_floor} v(xrx.xea.C1T)={p_c1t+verr_floor-p_verr} v(xrx.xea.X)={p_x+vrefv-1.2}
.ic v(VOUTB)={p_voutb+4.2-p_vcout} v(VCOUT)=4.2 v(VOUT)={p_vout+4.2-p_vcout} v(VDRV)={p_vdrv+4.2-p_vcout}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tsnap} {tsnap - tper} 0.25n uic
.meas tran phi_used param='phi_emf'
.meas tran t_snap param='tsnap'
.meas tran code_state param='code'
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

* Alert-Bridge settled state at the operating point (make presets, after make trim; outside CI)
* The receiver in RUN at 100 mA from the corner's trimmed preset (bench/run_state.spice: VERR and the EA's C1
* plate at the zero of C_OUT's current), held nsettle periods, so that the tank, the PLL and the bridge settle
* at the trimmed duty; every vector over the last period is written to snap.raw, whose last point
* tools/presets.py snap takes as the corner's new column: a whole state at the operating point, from which the
* rectifier bench's run 1 goes on without a transient (DR21).
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param dverr=0 dvout=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param nsettle=16 tsnap={nsettle*tper}
.include fixture.spice
.include receiver.spice
.include run_state.spice
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tsnap} {tsnap - tper} 0.25n uic
.meas tran phi_used param='phi_emf'
.meas tran t_snap param='tsnap'
.control
run
rusage time
write snap.raw
quit
.endc
.end

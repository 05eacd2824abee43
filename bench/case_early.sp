* Receiver case (DR12): the bridge pushed about 10 ns early against the current (the EMF's phase stepped
* +24.4 deg). Expected: recovery with no RUN drop. Outside CI (make cases); from the rectifier's presets.
.include case_body.spice
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param tstep=0.3u tend=3u temf={tstep} emf_dphi=24.4
.end

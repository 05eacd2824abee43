* Receiver bad input: REF missing (the EMF removed in RUN, so the coil current and ZC stop). Expected: RUN
* clears within about 4 periods (NOREF), ACQUIRE (both low sides on). Outside CI (make cases).
.include case_body.spice
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param tstep=0.3u tend=2.5u temf={tstep} emf_amp2=0
.end

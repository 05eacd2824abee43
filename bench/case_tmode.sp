* Receiver bad input: TMODE high in RUN with no TCLK. Expected: RUN clears, gates off, no lock (REF = TCLK
* held low), OVP still bounds VOUT. Outside CI (make cases).
.include case_body.spice
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param tstep=0.3u tend=2.5u ttm={tstep}
.end

* Receiver bad input: EN low for 2 us in RUN, then high again. Expected: the bridge passive (gates off) with
* OVP active while EN is low, then ACQUIRE, LOCK and the hand-off again. Outside CI (make cases).
.include case_body.spice
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param tstep=0.3u tend=9u ten2={tstep} ten3=2.3u
.end

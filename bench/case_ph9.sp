* Receiver bad input: PH set to 9 (a non-power code) in RUN. Expected: the code steps one tap every 8 periods
* toward 9 with no cycle slip; from code 6 on the bridge returns power (VOUT falls; OVP is not needed), and the
* receiver survives. Outside CI (make cases).
.include case_body.spice
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1=9 code2=9 tph1={tstep} tph2=1
.param tstep=0.3u tend=9u
.end

* Receiver case (DR22): the EMF's phase stepped by 90 deg in RUN. Expected: LOCK falls, RUN clears within 8
* periods of LOCK's fall, the bridge returns power for no more than 10 periods, and ACQUIRE relocks and hands
* off again from code 2 (RUN regained). Outside CI (make cases); from the rectifier's presets.
.include case_body.spice
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param tstep=0.3u tend=8u temf={tstep} emf_dphi=90
.end

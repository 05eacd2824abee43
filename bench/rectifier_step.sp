* Alert-Bridge load step, outside CI (make step): the receiver started in RUN from the rectifier bench's
* presets at 100 mA, the load lightened to 90 mA at 2 us; 60 us of VOUT, VERR, LOCK and RUN written to
* rectifier_step.txt (no post script: the result is read from that record and written in docs). It
* is the transient check of the margin that the rectifier bench takes from the loop broken at VERR.
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 ten=0
.param tper=147.4926n tend=60u
.param ilstep_t1=2u ilstep_a=10m
.param dverr=0 dvout=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.include fixture.spice
.include receiver.spice
.include run_state.spice
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n
.control
run
rusage time
set wr_singlescale
linearize v(VOUTB) v(xrx.VERR) v(LOCK) v(xrx.RUN)
wrdata rectifier_step.txt v(VOUTB) v(xrx.VERR) v(LOCK) v(xrx.RUN)
quit
.endc
.end

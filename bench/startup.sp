* Alert-Bridge start-up from an empty C_OUT: tt, EN high from the start, the 42 Ohm load, VOUT from 0.
* The drivers run from VOUT, so below about 2.5 V the gates cannot be driven and the bridge rectifies
* through its body diodes; the receiver has no undervoltage lockout yet (later work), so ACQUIRE may try
* to drive gates from a low VOUT. Prints the VOUT reached and LOCK/RUN times within the run.
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 phi_emf=0 vtank0=0 ten=10n
.param tper=147.4926n
.param tend=20u
.param ilstep_t1=1 ilstep_a=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.include fixture.spice
.include receiver.spice
.ic v(VOUTB)=0 v(VCOUT)=0 v(VOUT)=0 v(VDRV)=0
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 2n {tend} 0 0.25n
.meas tran vout_end_v find v(VOUTB) at={tend-2n}
.meas tran vout_max_v max v(VOUTB) from=0 to={tend}
.end

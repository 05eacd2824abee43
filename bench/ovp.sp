* Alert-Bridge OVP run (DR3): 9 V emf (the ss_hot and ff_cold corners), light load 210 Ohm (20 mA), the
* receiver starts with EN low (passive bridge: body diodes rectify and would push VOUT past 5.5 V) and EN
* goes high at ten; ab_ovp must hold VOUT at or below 4.26 V (+ its release band) throughout.
* Prints vout_max_v (limit 4.284 V in the review's run), vout_min_v, ovp_bursts (OVP rising edges).
.param rload=210 vrefv=1.2 tvref=1 vrefv2=1.2 phi_emf=0 vtank0=0
.param tper=147.4926n
.param ten=10u tend=16u
.param ilstep_t1=1 ilstep_a=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.include fixture.spice
.include receiver.spice
* C_OUT starts just under the OVP trip, so the passive bridge reaches it within the run
.ic v(VOUTB)=4.2 v(VCOUT)=4.2 v(VOUT)=4.2 v(VDRV)=4.2
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 2n {tend} 0 0.25n
.meas tran vout_max_v max v(VOUTB) from=0.5u to={tend}
.meas tran vout_min_v min v(VOUTB) from=0.5u to={tend}
.meas tran vout_end_v find v(VOUTB) at={tend-2n}
.meas tran ovp_first_us when v(xrx.OVP)={vdd/2} rise=1
.end

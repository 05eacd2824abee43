* Alert-Bridge OVP run (DR3): 9 V emf (the ss_hot and ff_cold corners), light load 210 Ohm (20 mA), the
* receiver starts with EN low (passive bridge: body diodes rectify and would push VOUT past 5.5 V) and EN
* goes high at ten; ab_ovp must hold VOUT at or below 4.26 V (+ its release band) throughout.
* Prints vout_max_v (limit 4.284 V in the review's run), vout_min_v, ovp_bursts (OVP rising edges).
.param rload=210 vrefv=1.2
.param tper=147.4926n
.param ten=10u tend=16u
.param ilstep_t1=1 ilstep_a=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param ph0v={(code == 1 || code == 3) ? vdd : 0}
.param ph1v={(code == 2 || code == 3) ? vdd : 0}
.param ph2v={(code >= 4) ? vdd : 0}
.include fixture.spice
.include ../ip/ab_pll.spice
.include ../ip/ab_rx.spice
xrx AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK ab_rx
ven enb 0 dc 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren enb EN 1k
vph0 ph0b 0 dc {ph0v}
rph0 ph0b PH0 1k
vph1 ph1b 0 dc {ph1v}
rph1 ph1b PH1 1k
vph2 ph2b 0 dc {ph2v}
rph2 ph2b PH2 1k
rph3 PH3 0 1k
rtm TMODE 0 1k
rtc TCLK 0 1k
clock LOCK 0 2p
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

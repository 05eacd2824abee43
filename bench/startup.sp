* Alert-Bridge start-up from an empty C_OUT: tt, EN high from the start, the 42 Ohm load, VOUT from 0.
* The drivers run from VOUT, so below about 2.5 V the gates cannot be driven and the bridge rectifies
* through its body diodes; the receiver has no undervoltage lockout yet (later work), so ACQUIRE may try
* to drive gates from a low VOUT. Prints the VOUT reached and LOCK/RUN times within the run.
.param rload=42 vrefv=1.2
.param tper=147.4926n
.param tend=20u
.param ilstep_t1=1 ilstep_a=0
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param ph0v={(code == 1 || code == 3) ? vdd : 0}
.param ph1v={(code == 2 || code == 3) ? vdd : 0}
.param ph2v={(code >= 4) ? vdd : 0}
.include fixture.spice
.include ../ip/ab_pll.spice
.include ../ip/ab_rx.spice
xrx AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK ab_rx
ven enb 0 dc 0 pwl(0 0 10n 0 12n {vdd})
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
.ic v(VOUTB)=0 v(VCOUT)=0 v(VOUT)=0 v(VDRV)=0
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 2n {tend} 0 0.25n
.meas tran vout_end_v find v(VOUTB) at={tend-2n}
.meas tran vout_max_v max v(VOUTB) from=0 to={tend}
.end

* Alert-Bridge rectifier bench: the whole receiver (ab_rx, transistors) in the coil fixture at 100 mA.
* VOUT and C_OUT start at 4.2 V; the receiver starts as in use: EN high at 10 ns with VCTRL preset by
* ab_pfdcp while EN was low, ACQUIRE until LOCK, then RUN from D = 1 down to the regulated duty (DR2, DR4).
* Phase code from the table on emf (architecture section 2). Windows (T = 1/6.78 MHz):
*   0 .. tw1              start and regulation settling
*   tw1 .. tw2 = tw1+NT   efficiency window, whole periods: efficiency, VOUT, control current, duty,
*                         coil current, the bridge fundamental's phase against the coil current (DR1)
*   with step = 1 only:   at ts2 the load lightens 100 -> 90 mA; the decay after it gives pm_deg. The step
*                         takes about 15 us more and is left out of the CI run (step = 0): make step
* Efficiency = P_load / (P_coil + P_VDD + P_VREF + P_IBIAS); P_coil is taken on the coil side of the AC
* pins, P_load includes the change of C_OUT's energy over the window; gate drive comes from VOUT (VDRV pad).
.param rload=42 vrefv=1.2
.param tper=147.4926n
.param step=0
.param tw1={40*tper} nwin=16 tw2={tw1+nwin*tper}
.param ts1={tw2+tper} ts2={step > 0 ? ts1 : 1} tend={step > 0 ? ts2+100*tper : tw2+tper}
.param ilstep_t1={ts2} ilstep_a=10m
* phase code from the table on emf: 6.5 V -> 2, 7.75 V -> 3, 9 V -> 4
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param ph0v={(code == 1 || code == 3) ? vdd : 0}
.param ph1v={(code == 2 || code == 3) ? vdd : 0}
.param ph2v={(code >= 4) ? vdd : 0}
.include fixture.spice
.include ../ip/ab_pll.spice
.include ../ip/ab_rx.spice

xrx AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK ab_rx
* static control inputs through 1 kOhm (source impedance), EN with a 2 ns edge at 10 ns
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
* LOCK pad load: 2 pF of board and pin
clock LOCK 0 2p

* presets near steady state: VOUT and C_OUT at 4.2 V; the receiver itself starts as in use: EN high at
* 10 ns, VCTRL preset by ab_pfdcp while EN was low, ACQUIRE until LOCK, then RUN from D = 1 (DR2, DR4)
.ic v(VOUTB)=4.2 v(VCOUT)=4.2 v(VOUT)=4.2 v(VDRV)=4.2
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}

.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 2n {tend} 0 0.25n

* efficiency window
.meas tran ecoil integ par('(v(COIL1)-v(COIL2))*i(vmac1)') from={tw1} to={tw2}
.meas tran evdd integ par('-v(vddb)*i(vvdd)') from={tw1} to={tw2}
.meas tran evref integ par('-v(vrefb)*i(vvref)') from={tw1} to={tw2}
.meas tran eibias integ par('v(IBIAS)*10u') from={tw1} to={tw2}
.meas tran eload integ par('v(VOUTB)*v(VOUTB)/rload') from={tw1} to={tw2}
.meas tran vc1 find v(VCOUT) at={tw1}
.meas tran vc2 find v(VCOUT) at={tw2}
.meas tran pin_mw param='1000*(ecoil+evdd+evref+eibias)/(tw2-tw1)'
.meas tran pload_mw param='1000*(eload + 0.5*22u*(vc2*vc2-vc1*vc1))/(tw2-tw1)'
* efficiency only where power flows from the coil to the load: with P_in or P_load at or below zero (the
* bridge pushing power back into the coil, or C_OUT carrying the load) it is printed as -1, a miss
.meas tran efficiency_pct param='(pin_mw > 0 && pload_mw > 0) ? 100*pload_mw/pin_mw : -1'
.meas tran vout_avg_v avg v(VOUTB) from={tw1} to={tw2}
.meas tran iout_ma param='1000*eload/(tw2-tw1)/vout_avg_v'
.meas tran icout_ma param='1000*22u*(vc2-vc1)/(tw2-tw1)'
.meas tran ictrl_ma avg par('-1000*i(vvdd)') from={tw1} to={tw2}
.meas tran duty avg par('2*v(xrx.INA)/vdd') from={tw1} to={tw2}
* vout_v is the window's mean VOUT only while the receiver really holds 100 mA: C_OUT's mean current within
* 1 mA of zero and the duty off its floor (0.5) and its ceiling (1). Otherwise C_OUT's preset charge could
* carry the row while the bridge delivers too little; then vout_v is printed as -1 (a miss), and
* vout_held = 0 says why.
.meas tran vout_held param='(abs(icout_ma) <= 1 && duty > 0.52 && duty < 0.98) ? 1 : 0'
.meas tran vout_v param='vout_held > 0.5 ? vout_avg_v : -1'
.meas tran icoil_pk_a max par('abs(i(vmac1))') from={tw1} to={tw2}
* bridge fundamental against the coil current (DR1): phase of v(AC1,AC2) minus phase of i(AC1), in degrees
.meas tran vbs integ par('(v(AC1)-v(AC2))*sin(2*pi*6.78meg*time)') from={tw1} to={tw2}
.meas tran vbc integ par('(v(AC1)-v(AC2))*cos(2*pi*6.78meg*time)') from={tw1} to={tw2}
.meas tran ibs integ par('i(vmac1)*sin(2*pi*6.78meg*time)') from={tw1} to={tw2}
.meas tran ibc integ par('i(vmac1)*cos(2*pi*6.78meg*time)') from={tw1} to={tw2}
.meas tran lag_s param='ibc*vbs-ibs*vbc'
.meas tran lag_c param='ibs*vbs+ibc*vbc'
.meas tran vbridge_lag_deg param='sgn(lag_s)*acos(lag_c/sqrt(lag_s*lag_s+lag_c*lag_c))*57.29578'
* loss split (DR8): gate drive (VDRV pad), power pins (i^2 R), control (VDD, VREF, IBIAS), and the rest:
* the switches (conduction, dead-time diodes, switching) and the chip's wiring
.meas tran pgate_mw avg par('-1000*v(VOUTB)*i(vmvdrv)') from={tw1} to={tw2}
.meas tran ppins_mw avg par('1000*0.025*(i(vmac1)*i(vmac1)+i(vmac2)*i(vmac2)+i(vmvout)*i(vmvout)+i(vmvdrv)*i(vmvdrv)+i(vmpgnd)*i(vmpgnd))') from={tw1} to={tw2}
.meas tran t_ts2 param='ts2'
.meas tran t_end param='tend'
.meas tran t_per param='tper'
.meas tran v_dd param='vdd'
.meas tran pctrl_mw param='1000*(evdd+evref+eibias)/(tw2-tw1)'
.meas tran ploss_mw param='pin_mw-pload_mw'
.meas tran prest_mw param='ploss_mw-pgate_mw-ppins_mw-pctrl_mw'

.control
set num_threads=1
run
rusage time
set wr_singlescale
linearize v(VOUTB) v(LOCK) v(xrx.RUN) v(xrx.VERR)
wrdata rectifier_slow.txt v(VOUTB) v(LOCK) v(xrx.RUN) v(xrx.VERR)
quit
.endc
.end

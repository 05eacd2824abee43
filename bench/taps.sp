* Alert-Bridge taps bench: the gate edges' error at each phase code 0-7, each from its own settled state
* The whole receiver (ab_rx, transistors) in the coil fixture at 100 mA; run k starts with uic from entry
* CORNER/c<k> of bench/taps_presets.spice (make taps-states: the receiver held at code k with VREF 1.3 V, so
* that the duty sits at its floor, D = 0.5, where every code's sensing window W >= 46 ns; DR14, DR21), with PH
* at k: nset periods to settle, then a window of nwin periods. tools/taps_post.py reads taps_edges_c<k>.txt
* (ZC, GNA, GNB, LOCK, RUN, VDRV, the code register on a 0.1 ns grid) and prints tap_err_ns, the worst abs
* error over both legs and the 8 codes (all 16 targets k*T/16 after ZC's rise, leg B half a period later),
* with each code's tap_err_c<k>_ns, the error's drift over each window, zc_edges_min/max and lock_drops.
.param rload=42 vrefv=1.3 tvref=1 vrefv2=1.3 ten=0 vtank0=0
.param tper=147.4926n
.param ilstep_t1=1 ilstep_a=0
.param tapcode=0 code={tapcode}
.param code1={code} code2={code} tph1=1 tph2=1
.param nset=2 nwin=3 twin={nset*tper} tend={(nset+nwin)*tper}
.include fixture.spice
.include receiver.spice
.include taps_presets.spice
.ic v(xrx.VERR)={p_verr} v(xrx.xea.C1T)={p_c1t} v(xrx.xea.X)={p_x}
.ic v(VOUTB)={p_voutb+4.2-p_vcout} v(VCOUT)=4.2 v(VOUT)={p_vout+4.2-p_vcout} v(VDRV)={p_vdrv+4.2-p_vcout}
.csparam t_per={tper}
.csparam t_win={twin}
.csparam t_end={tend}
.csparam v_dd={vdd}
.save v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n uic
.control
echo t_per = $&t_per
echo t_win = $&t_win
echo t_end = $&t_end
echo v_dd = $&v_dd
let t_sim = 0
foreach k 0 1 2 3 4 5 6 7
  alterparam tapcode=$k
  reset
  run
  rusage time
  let t_sim = t_sim + t_end
  set wr_singlescale
  linearize v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3)
  set edges = taps_edges_c{$k}.txt
  wrdata $edges v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) v(xrx.PHR3)
end
let t_sim_us = 1e6*t_sim
echo t_sim_us = $&t_sim_us
quit
.endc
.end

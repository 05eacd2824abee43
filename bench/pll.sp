* Alert-Bridge pll bench: lock from EN with the product's hand-off, then the codes 0..7
* The whole receiver (ab_rx, transistors) in the coil fixture at 100 mA, so that the lock run sees the
* tank's gain and pole (DR7) and the feedback path holds the real cells (DR6).
*   EN rises at 20 ns with PH at the corner's code (the table on emf): ACQUIRE (both low sides on, code
*   2, gear high) until LOCK, RUN at code 2 with the duty at its floor (DR11), then one step every 8
*   periods to the corner's code, and the gear drops once LOCK holds there.
*   At tsweep (6.5 us for the lock, then 8 periods for each step of the hand-off and the gear's release)
*   VREF rises to 1.3 V through its pin (the duty goes to its floor, where every code's
*   sensing window W is at least 46 ns) and PH goes to 0: the code steps down to 0; at tup PH goes to
*   7 and the code steps up to 7. Each code is held 8 periods (the sequencer's step), with the gear
*   high (about four of the loop's time constants); its error is taken over its last 2 periods.
* Figures (tools/pll_post.py, from the edges of ZC, GNA, GNB, REF, FB, LOCK, RUN, GEAR, the code and
* the coil current on a 0.1 ns grid):
*   lock_us        EN to the later of the gear's drop at the corner's code and the first gate edge after
*                  which every edge up to tsweep stays within 2 ns of its target
*   pullin_us      EN to the first REF/FB pair within T/8 that stays so (DR10)
*   entry_step_ns  the coil current's crossing at RUN's rise: its step against the crossings of the two
*                  periods before (DR11)
*   static_err_ns  mean gate-edge error over the last 4 periods before tsweep, at the corner's code
*   tap_err_ns     worst abs error over both legs and codes 0..7 (16 targets) of QNA's (QNB's) gate
*                  fall through 50% of VDRV, against ZC's rise + k*T/16 (+ T/2 for leg B)
*   lock_drops     LOCK's falls after RUN first rises (DR4); zc_edges_min/max: ZC rises per period (DR5)
* snap = 1 (outside sign-off) also writes the state that tools/presets.py reads.
.param rload=42 vrefv=1.2 vtank0=0 phi_emf=0 ten=20n snap=0
.param tper=147.4926n
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param tsweep={6.5u + (code-1)*8*tper} tup={tsweep + (8*code+4)*tper} tend={tup+64*tper}
.param ilstep_t1=1 ilstep_a=0
.param tvref={tsweep} vrefv2=1.3
* PH: the corner's code until tsweep, then 0, then 7 at tup
.param code1=0 code2=7 tph1={tsweep} tph2={tup}
.include fixture.spice
.include receiver.spice
.ic v(VOUTB)=4.2 v(VCOUT)=4.2 v(VOUT)=4.2 v(VDRV)=4.2
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}

* only the vectors the post and the presets read (a run saving every node holds several GB)
.save v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.GEAR) v(xrx.PHR0)
+ v(xrx.PHR1) v(xrx.PHR2) i(vmac1) i(vmac1) v(e1) v(e4) v(COIL1) v(COIL2) v(VOUTB) v(xrx.xpll.xvco.x1)
+ v(xrx.xpll.xvco.x2) v(xrx.xpll.xvco.x3) v(xrx.xpll.xvco.x4) v(xrx.xpll.xvco.x5) v(xrx.xpll.xvco.x6)
+ v(xrx.xpll.xvco.x7) v(xrx.xpll.xvco.x8) v(xrx.xpll.xvco.y1) v(xrx.xpll.xvco.y2) v(xrx.xpll.xvco.y3)
+ v(xrx.xpll.xvco.y4) v(xrx.xpll.xvco.y5) v(xrx.xpll.xvco.y6) v(xrx.xpll.xvco.y7) v(xrx.xpll.xvco.y8)
+ v(xrx.VCTRL) v(xrx.xpll.xpfd.nz) v(xrx.VERR) v(xrx.xea.C1T) v(xrx.xea.X) v(xrx.RAMP) v(xrx.xzcd.LD)
+ v(xrx.ZC) v(xrx.xzcd.ZD) v(LOCK) v(xrx.RUN) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n
.meas tran t_per param='tper'
.meas tran t_sweep param='tsweep'
.meas tran t_up param='tup'
.meas tran t_end param='tend'
.meas tran t_en param='ten'
.meas tran v_dd param='vdd'
.meas tran code_pll param='code'
.meas tran phi_used param='phi_emf'
.csparam snap={snap}

.control
run
rusage time
set wr_singlescale
linearize v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) i(vmac1)
wrdata pll_edges.txt v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) i(vmac1)
* snap = 1: the state for tools/presets.py (the rectifier bench's presets), taken before tsweep
if snap > 0
  setplot tran1
  set wr_vecnames
  linearize i(vmac1) v(e1) v(e4) v(COIL1) v(COIL2) v(VOUTB) v(xrx.xpll.xvco.x1) v(xrx.xpll.xvco.x2) v(xrx.xpll.xvco.x3) v(xrx.xpll.xvco.x4) v(xrx.xpll.xvco.x5) v(xrx.xpll.xvco.x6) v(xrx.xpll.xvco.x7) v(xrx.xpll.xvco.x8) v(xrx.xpll.xvco.y1) v(xrx.xpll.xvco.y2) v(xrx.xpll.xvco.y3) v(xrx.xpll.xvco.y4) v(xrx.xpll.xvco.y5) v(xrx.xpll.xvco.y6) v(xrx.xpll.xvco.y7) v(xrx.xpll.xvco.y8) v(xrx.VCTRL) v(xrx.xpll.xpfd.nz) v(xrx.VERR) v(xrx.xea.C1T) v(xrx.xea.X) v(xrx.RAMP) v(xrx.xzcd.LD) v(xrx.ZC) v(xrx.xzcd.ZD) v(LOCK) v(xrx.RUN) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2)
  wrdata state.txt i(vmac1) v(e1) v(e4) v(COIL1) v(COIL2) v(VOUTB) v(xrx.xpll.xvco.x1) v(xrx.xpll.xvco.x2) v(xrx.xpll.xvco.x3) v(xrx.xpll.xvco.x4) v(xrx.xpll.xvco.x5) v(xrx.xpll.xvco.x6) v(xrx.xpll.xvco.x7) v(xrx.xpll.xvco.x8) v(xrx.xpll.xvco.y1) v(xrx.xpll.xvco.y2) v(xrx.xpll.xvco.y3) v(xrx.xpll.xvco.y4) v(xrx.xpll.xvco.y5) v(xrx.xpll.xvco.y6) v(xrx.xpll.xvco.y7) v(xrx.xpll.xvco.y8) v(xrx.VCTRL) v(xrx.xpll.xpfd.nz) v(xrx.VERR) v(xrx.xea.C1T) v(xrx.xea.X) v(xrx.RAMP) v(xrx.xzcd.LD) v(xrx.ZC) v(xrx.xzcd.ZD) v(LOCK) v(xrx.RUN) v(xrx.GEAR) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2)
end
quit
.endc
.end

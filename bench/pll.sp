* Alert-Bridge pll bench: lock from EN through the product's hand-off, then a settled window at the code
* The whole receiver (ab_rx, transistors) in the coil fixture at 100 mA (bench/from_en.spice), so that the
* lock run sees the tank's gain and pole (DR7) and the feedback path holds the real cells (DR6).
*   EN rises at 20 ns with PH at the corner's code (the table on emf): ACQUIRE (both low sides on, code 2,
*   the acquisition pump) until LOCK; RUN at code 2 with the duty at its floor (DR11) and the RUN pump
*   (DR19), then one step every 8 periods to the corner's code. thand (from_en.spice) is the end of the
*   hand-off in the plan's lock budget (LOCK by 5 us, then (|code - 2| + 1) * 8 periods); the run goes on
*   for nwin periods after it, the settled window.
* Figures (tools/pll_post.py, from the edges of ZC, GNA, GNB, REF, FB, LOCK, RUN, the code and the coil
* current on a 0.1 ns grid):
*   lock_us        EN to the later of LOCK's first rise and the first gate edge at the corner's code after
*                  which every edge to the end stays within 2 ns of its target
*   pullin_us      EN to the first REF/FB pair within T/8 that stays so to the end (DR10)
*   entry_step_ns  the coil current's crossing at RUN's rise: its step against the crossings of the two
*                  periods before (DR11)
*   static_err_ns  mean gate-edge error over the window's last 4 periods, at the corner's code
*   win_err_ns     worst abs gate-edge error over both legs in the window (DR21)
*   lock_drops     LOCK's falls after RUN first rises (DR4); run_drops likewise; zc_edges_min/max: ZC rises
*                  per period after RUN (DR5)
*   cpu_s_per_us   ngspice's analysis time per simulated microsecond (DR15)
.include from_en.spice
.param nwin=6 tend={thand + nwin*tper}
* only the vectors the post reads
.save v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0)
+ v(xrx.PHR1) v(xrx.PHR2) i(vmac1)
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n
.meas tran t_per param='tper'
.meas tran t_win param='thand'
.meas tran t_end param='tend'
.meas tran t_en param='ten'
.meas tran v_dd param='vdd'
.meas tran code_pll param='code'
.control
run
rusage time
set wr_singlescale
linearize v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) i(vmac1)
wrdata pll_edges.txt v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV) v(xrx.PHR0) v(xrx.PHR1) v(xrx.PHR2) i(vmac1)
quit
.endc
.end

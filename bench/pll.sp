* Alert-Bridge pll bench: the PLL in place, in the whole receiver (ab_zcd, ab_pll, ab_timing, ab_drvrep,
* ab_driver and ab_bridge as transistors, with the tank of the coil fixture), so that the lock run sees
* the tank's gain and pole (DR7) and the feedback path holds the real cells (DR6).
*   EN steps high at 20 ns with PH = 0: ACQUIRE (both low sides on, gear high) until LOCK, then RUN.
*   Codes 0..7 in RUN: code 0 until t0code, then one every tcode (0.5 us, about 3 periods: short of the
*   PLL's settling after a one-tap step in RUN, to fit CI); each code's error is taken over its last 2 periods.
* Figures (tools/pll_post.py, from the edges of ZC, GNA, GNB, REF, FB, LOCK and RUN on a 0.1 ns grid):
*   lock_us      from EN to the later of LOCK's rise and the first gate edge after which every edge of the
*                first RUN code stays within 2 ns of its target
*   pullin_us    from EN to the first REF/FB pair within T/8 that stays so (DR10)
*   tap_err_ns   worst abs error over both legs and codes 0..7 (16 targets) of QNA's (QNB's) gate fall
*                through 50% of VDRV, against ZC's rise + k*T/16 (+ T/2 for leg B)
*   lock_drops   LOCK's falls after RUN first rises (DR4); zc_edges_min/max: ZC rises per period (DR5)
.param rload=42 vrefv=1.2
.param tper=147.4926n
.param t0code=5.5u tcode=0.5u tend={t0code+7*tcode}
.param ilstep_t1=1 ilstep_a=0
.include fixture.spice
.include ../ip/ab_pll.spice
.include ../ip/ab_rx.spice

xrx AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK ab_rx
ven enb 0 dc 0 pwl(0 0 20n 0 22n {vdd})
ren enb EN 1k
* PH counts 0..7 in RUN: PH0 toggles every tcode, PH1 every 2, PH2 every 4 (2 ns edges, 1 kOhm)
vph0 ph0b 0 dc 0 pwl(0 0 {t0code} 0 {t0code+2n} {vdd} {t0code+tcode} {vdd} {t0code+tcode+2n} 0
+ {t0code+2*tcode} 0 {t0code+2*tcode+2n} {vdd} {t0code+3*tcode} {vdd} {t0code+3*tcode+2n} 0
+ {t0code+4*tcode} 0 {t0code+4*tcode+2n} {vdd} {t0code+5*tcode} {vdd} {t0code+5*tcode+2n} 0
+ {t0code+6*tcode} 0 {t0code+6*tcode+2n} {vdd})
rph0 ph0b PH0 1k
vph1 ph1b 0 dc 0 pwl(0 0 {t0code+tcode} 0 {t0code+tcode+2n} {vdd} {t0code+3*tcode} {vdd} {t0code+3*tcode+2n} 0
+ {t0code+5*tcode} 0 {t0code+5*tcode+2n} {vdd})
rph1 ph1b PH1 1k
vph2 ph2b 0 dc 0 pwl(0 0 {t0code+3*tcode} 0 {t0code+3*tcode+2n} {vdd})
rph2 ph2b PH2 1k
rph3 PH3 0 1k
rtm TMODE 0 1k
rtc TCLK 0 1k
clock LOCK 0 2p
.ic v(VOUTB)=4.2 v(VCOUT)=4.2 v(VOUT)=4.2 v(VDRV)=4.2
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}

.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tend} 0 0.25n
.meas tran t_per param='tper'
.meas tran t_0code param='t0code'
.meas tran t_code param='tcode'
.meas tran t_end param='tend'
.meas tran v_dd param='vdd'

.control
set num_threads=1
run
rusage time
set wr_singlescale
linearize v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV)
wrdata pll_edges.txt v(xrx.ZC) v(xrx.GNA) v(xrx.GNB) v(xrx.REF) v(xrx.FB) v(LOCK) v(xrx.RUN) v(VDRV)
quit
.endc
.end

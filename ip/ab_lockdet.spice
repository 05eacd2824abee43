* ab_lockdet: lock and missing-reference detector of the Alert-Bridge PLL.
*
* Phase error per REF cycle = the time exactly one of UP/DN is high (xnor2 of the PFD outputs: the
* PFD reset pulse, when both are high, is not counted). Two RC timers measure it: each is an inverter
* whose pull-up goes through a poly resistor into a MIM cap (fast NMOS discharge when the error ends),
* followed by a kit buffer that clocks a flag flop; the flag sets only if the error lasted longer than
* the timer: ~1.5 ns (near window, R ~10 kOhm, C ~190 fF) and ~18.4 ns = T/8 (far, R ~50 kOhm, C ~
* 0.53 pF). The flags are held cleared while UP and DN are both low and sampled when they both fall
* (once per compared edge pair), into:
*   n[2:0]: consecutive cycles with error < 1.5 ns; the 8th sets LOCK;
*   m[1:0]: consecutive cycles with error > 18.4 ns; the 4th clears LOCK.
* Without REF edges the PFD never resets, nothing is sampled, LOCK cannot assert.
* NOREF: a 4-flop shift register clocked by FB, cleared by a ~0.6 ns pulse on each REF rising edge;
* high after 4 FB edges without a REF edge. NOREF high also clears LOCK. EN low clears everything.
* The timer thresholds follow the poly resistor and MIM cap over corners (about +/-20%, not yet
* characterised per corner).
*
* Ports: UP DN (from ab_pfdcp), REF, FB, EN (high = run), VDD, VSS, LOCK, NOREF.
* Simulated in the loop: bench/blocks/pll_core.sp: LOCK rose 3.76 us (code 0) and 1.69 us (code 5)
* after EN at tt, 4.79 us at ss_cold (code 0), and NOREF stayed low with REF present. Not yet
* exercised: LOCK dropping, NOREF asserting, the timer thresholds per corner.
*
.subckt ab_lockdet UP DN REF FB EN VDD VSS LOCK NOREF
xe0 UP DN VSS VSS VDD VDD eb sky130_fd_sc_hd__xnor2_1
* near timer (~1.5 ns)
xmpn pn eb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up through the timer resistor
xrn pn cn VSS sky130_fd_pr__res_high_po_0p35 l=9.5  $ ~10 kOhm
xmnn cn eb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast discharge at the end of the error
xcn cn VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ ~190 fF: RC*ln2 + buffer ~ 1.5 ns
xbn cn VSS VSS VDD VDD ckn sky130_fd_sc_hd__buf_1
* far timer (~18.4 ns)
xmpf pf eb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrf pf cf VSS sky130_fd_pr__res_high_po_0p35 l=49  $ ~50 kOhm
xmnf cf eb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcf cf VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ ~0.53 pF: RC*ln2 ~ 18.4 ns
xbf cf VSS VSS VDD VDD ckf sky130_fd_sc_hd__buf_1
* flags, cleared while UP and DN are both low
xo0 UP DN VSS VSS VDD VDD busy sky130_fd_sc_hd__or2_1
xa0 busy EN VSS VSS VDD VDD frb sky130_fd_sc_hd__and2_1
xffn ckn VDD frb VSS VSS VDD VDD fn sky130_fd_sc_hd__dfrtp_1
xfff ckf VDD frb VSS VSS VDD VDD ff sky130_fd_sc_hd__dfrtp_1
* sample clock: UP and DN both back low
xo1 UP DN VSS VSS VDD VDD clks sky130_fd_sc_hd__nor2_1
* near counter n (sync clear on a cycle that was not near)
xg1 fn n0 VSS VSS VDD VDD dn0 sky130_fd_sc_hd__nor2_1
xg2 n1 n0 VSS VSS VDD VDD t1 sky130_fd_sc_hd__xnor2_1
xg3 fn t1 VSS VSS VDD VDD dn1 sky130_fd_sc_hd__nor2_1
xg4 n1 n0 VSS VSS VDD VDD a01 sky130_fd_sc_hd__nand2_1
xg5 n2 a01 VSS VSS VDD VDD t2 sky130_fd_sc_hd__xor2_1
xg6 fn t2 VSS VSS VDD VDD dn2 sky130_fd_sc_hd__nor2_1
xg7 n0 n1 n2 VSS VSS VDD VDD s7b sky130_fd_sc_hd__nand3_1
xg8 fn s7b VSS VSS VDD VDD setl sky130_fd_sc_hd__nor2_1
* far counter m
xg9 ff VSS VSS VDD VDD ffb sky130_fd_sc_hd__inv_1
xg10 ffb m0 VSS VSS VDD VDD dm0 sky130_fd_sc_hd__nor2_1
xg11 m1 m0 VSS VSS VDD VDD t3 sky130_fd_sc_hd__xnor2_1
xg12 ffb t3 VSS VSS VDD VDD dm1 sky130_fd_sc_hd__nor2_1
xg13 ff m0 m1 VSS VSS VDD VDD ndrop sky130_fd_sc_hd__nand3_1
* LOCK next = set | (LOCK & !drop)
xg14 LOCK ndrop setl VSS VSS VDD VDD dl sky130_fd_sc_hd__a21o_1
xg15 EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
xg16 enb NOREF VSS VSS VDD VDD lrb sky130_fd_sc_hd__nor2_1
xfn0 clks dn0 EN VSS VSS VDD VDD n0 sky130_fd_sc_hd__dfrtp_1
xfn1 clks dn1 EN VSS VSS VDD VDD n1 sky130_fd_sc_hd__dfrtp_1
xfn2 clks dn2 EN VSS VSS VDD VDD n2 sky130_fd_sc_hd__dfrtp_1
xfm0 clks dm0 EN VSS VSS VDD VDD m0 sky130_fd_sc_hd__dfrtp_1
xfm1 clks dm1 EN VSS VSS VDD VDD m1 sky130_fd_sc_hd__dfrtp_1
xflock clks dl lrb VSS VSS VDD VDD LOCK sky130_fd_sc_hd__dfrtp_1
* NOREF: FB edges since the last REF edge
xd0 REF VSS VSS VDD VDD refd sky130_fd_sc_hd__dlygate4sd3_1
xd1 refd VSS VSS VDD VDD refdb sky130_fd_sc_hd__inv_1
xd2 REF refdb VSS VSS VDD VDD rpb sky130_fd_sc_hd__nand2_1
xd3 rpb EN VSS VSS VDD VDD crb sky130_fd_sc_hd__and2_1
xfs1 FB VDD crb VSS VSS VDD VDD s1 sky130_fd_sc_hd__dfrtp_1
xfs2 FB s1 crb VSS VSS VDD VDD s2 sky130_fd_sc_hd__dfrtp_1
xfs3 FB s2 crb VSS VSS VDD VDD s3 sky130_fd_sc_hd__dfrtp_1
xfs4 FB s3 crb VSS VSS VDD VDD NOREF sky130_fd_sc_hd__dfrtp_1
* wire load (est.)
Cwire_eb eb VSS 5f
Cwire_cn cn VSS 3f
Cwire_cf cf VSS 3f
Cwire_clks clks VSS 10f
Cwire_frb frb VSS 5f
Cwire_crb crb VSS 8f
Cwire_LOCK LOCK VSS 5f
.ends ab_lockdet

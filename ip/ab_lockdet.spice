* ab_lockdet: lock detector and missing-reference flag of the Alert-Bridge PLL (59 devices).
*
* LOCK: an integrator node takes a constant up current and loses 4 uA while exactly one of UP/DN is
* high (xor2: the PFD's reset overlap does not count); a Schmitt trigger reads it through ~15 ns of
* RC. The up current is 1/44 of the sink, both from one poly-resistor bias, so the near window (the
* steady error at which they balance) is ~T/44; with LOCK high 4 more units widen it to ~5T/44 =
* 17 ns (T/8). The up unit is off while DN is high (DN held = REF missing) and a ~30 ns limiter
* bounds what one long error removes. NOREF: vr gains a C_s/(C_s+C_r) packet at each FB falling edge
* and is cleared after each REF rising edge; NOREF (latched) rises at the 4th or 5th packet and
* clears LOCK. EN low clears LOCK and holds NOREF low.
* Locked start for a deck: .ic v(X.vint)=VDD v(X.vsch)=VDD v(X.lockb)=0 v(X.vr)=0 (X = instance).
*
* Ports: UP DN (from ab_pfdcp), REF, FB, EN (high = run), VDD, VSS, LOCK, NOREF.
* Simulated: bench/blocks/lockdet.sp (UP/DN/REF/FB from bench pulses), tt / ss_cold / ss_hot / ff_cold:
*   lock_cycles 8.8 / 12.0 / 12.2 / 6.0 at 0 error, 11.9 / 16.0 / 16.0 / 8.3 at 1.5 ns, 19.7 / 26.4 /
*   25.9 / 13.0 at 2.5 ns, no LOCK at 4, 8 or 25 ns of either sign (window_ns = 2.5 of those tested);
*   drop_cycles from 0 to 25 ns 4.4 / 6.7 / 5.8 / 3.4, to 70 ns 1.1 / 3.0 / 1.9 / 0.9;
*   REF missing 2 periods: LOCK held, NOREF low; 8 periods: noref_ns 519 / 527 / 665 / 517 after the
*   last REF edge, LOCK low 6-15 ns later, NOREF low 0.7-1.8 ns after REF is back, relock 6-12 cycles;
*   EN low: LOCK low in 6-15 ns, NOREF stays low; the locked .ic start holds LOCK;
*   idd_ua 10.4 / 8.5 / 8.4 / 13.0 (worst mean of the steady runs), 2.8-4.6 uA with EN low.
* Not simulated: mismatch; errors between 2.5 and 4 ns; FB off f0 (NOREF counts FB periods); the cell
*   in pll_core or in the receiver.
*
.subckt ab_lockdet UP DN REF FB EN VDD VSS LOCK NOREF
* --- error pulse: exactly one of UP/DN high (the PFD's common reset overlap does not count) ---
xx UP DN VSS VSS VDD VDD x sky130_fd_sc_hd__xor2_1
xmxp xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ xb = not x, steers the sink's idle current
xmxn xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- limiter: xlb follows xb through ~30 ns; after ~30-40 ns of one error the sink fades, so one long
*     pulse (a missed REF edge: DN held) or a very large error removes a bounded charge ---
xrl xb xlb VSS sky130_fd_pr__res_high_po_0p35 l=75  $ ~75 kOhm
xcl xlb VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ ~0.4 pF: RC ~30 ns, 25 ns errors still count in full
* --- error sink: 4 uA always on, steered into vint during the error and into VDD otherwise, so
*     its gate and source never move (no kick on vbn, no charge sharing from a switched source) ---
xmsw vint x nb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small: little charge injected into vint
xmdm VDD xb nb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ dummy branch, same size
xme nb vbn na VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 units of the bias unit: I_e ~4 uA
xmlim na xlb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide: ~1 mV in the sink's source until xlb nears Vt
* --- bias from VDD: one poly resistor into the NMOS unit diode; all currents are ratios of it ---
xrb VDD vbn VSS sky130_fd_pr__res_high_po_0p35 l=500  $ ~500 kOhm: ~2 uA
xmnd vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ NMOS unit 0.5/4 (1 uA): strong inversion, L = 4 for output resistance
xmn2 vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 unit into the PMOS diode
xmpd vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=11 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 11 PMOS units: one unit = I_e/44
* --- integrator: up current toward LOCK, error charge away from it; window = T * I_up / I_e ---
xmpg nu DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ source switch: off while DN is high (DN held = no REF)
xmpu vint vbp nu VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 unit: near window T/44 ~3.4 ns
xmpg2 nu2 lockb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ on while LOCK is high
xmpu2 vint vbp nu2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ +4 units: window 5T/44 ~17 ns once locked
xci vint VSS sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8  $ ~31 fF at the current node
xrf vint vsch VSS sky130_fd_pr__res_high_po_0p35 l=800  $ ~800 kOhm: ~15 ns smoothing of the error dips
xcf vsch VSS sky130_fd_pr__cap_mim_m3_1 w=2.85 l=2.85  $ ~18 fF; with xci and the parasitics ~9 cycles from 0 to VH at 0 error (tt)
* --- clears: EN low or NOREF high pulls the Schmitt input (and through xrf the integrator) low ---
xmce vsch enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn vsch NOREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmein enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- Schmitt trigger (lockb low = LOCK): long input and feedback devices keep its crossing
*     current to a few uA; VH ~0.6 VDD, VL ~0.3 VDD ---
xsp1 sp vsch VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2 lockb vsch sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp3 sp lockb VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets VL
xsn1 sn vsch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long: limits the crossing current
xsn2 lockb vsch sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 sn lockb VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets VH
* --- LOCK output: two kit gate inputs and the pad (2 pF) ---
xmop LOCK lockb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon LOCK lockb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- NOREF: vr gains one charge packet C_s/(C_s+C_r) ~0.165 of (VDD - vr) at each FB falling edge
*     and is cleared for a few ns after each REF rising edge; it crosses the inverter at the 4th or
*     5th packet (3.5 or 4.5 periods after the last REF edge), then latches ---
xmfp fbb FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn fbb FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsc ns fbb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ C_s to VDD while FB is high
xmsd vr fbb ns VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ transmission gate: C_s into vr while FB is low,
xmsdp vr FB ns VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ full transfer near the inverter's threshold
xcs ns VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  $ C_s ~50 fF
xcr vr VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ C_r ~250 fF
xmdp refd REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow inverted REF: stays high a few ns after REF rises
xmdn refd REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdl refd VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ ~35 fF: clear pulse 2-8 ns over corners
xmrr vr REF nr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clear vr while REF is high and refd not yet low
xmrr2 nr refd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmre vr enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ EN low holds NOREF low
xmr1p nrb vr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr1n nrb vr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfb vr nrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak latch: a marginal crossing completes
xmr2p NOREF nrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr2n NOREF nrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire load (est.)
Cwire_x x VSS 3f
Cwire_vint vint VSS 2f
Cwire_vsch vsch VSS 1f
Cwire_nb nb VSS 1f
Cwire_vbn vbn VSS 2f
Cwire_vbp vbp VSS 2f
Cwire_lockb lockb VSS 2f
Cwire_LOCK LOCK VSS 5f
Cwire_vr vr VSS 2f
Cwire_NOREF NOREF VSS 3f
.ends ab_lockdet

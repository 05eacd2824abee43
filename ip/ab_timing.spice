* ab_timing: state, edge and code logic
*
* Kit sky130_fd_sc_hd cells on VDD. States: OFF (EN low: gates off, LSON = OVP); ACQUIRE (EN high, RUN
* low, TMODE low: both low sides on, code 2, GEAR high); RUN (set by LOCK, latched, cleared by EN low,
* NOREF or TMODE); TEST (TMODE high: REF = TCLK, gates off, code = PH).
* Pulse A = P0M & !(P4 & PWMO) & GATEN, pulse B likewise from P8M and P12. P0M and P8M are P0 and P8
* through a copy of ab_tapmux's path (two mux4_1 and a buf_2), as FBTAP is, so that the gate edges and
* the PLL's feedback carry the same tap-path delay (DR13).
* Hand-off sequencer (DR11): the code PHR[3:0] (the tap mux's select) is 2 outside RUN and during OVP;
* in RUN it steps one tap toward PH every 8 periods of P0M; in TEST it follows PH at each P0M edge.
* GEAR stays high until the code has reached PH and LOCK was high at the next 8-period tick.
* Simulated: bench/blocks/timing.sp at tt (schematic; bench taps, LOCK at 50 ns, PH = 5): code 2, 3, 4, 5 at
* 8-period steps (the first at 1.20 us), GEAR down at 4.74 us; pulses of D = 0.7 and, at PWMO before the
* floor tap, T/4; RRST 1.83 ns. In the receiver (make presets, tt, ss_cold, ss_hot) the code stepped as
* above; at ff_cold it stepped erratically (cause not found, listed). Not simulated: a PH change on the
* clock edge, the other corners in the block deck.
.subckt ab_timing P0 P8 P4 P12 PWMO ZC TCLK TMODE EN LOCK NOREF OVP PH0 PH1 PH2 PH3 VDD VSS
+ INA INB RRST REF GEAR RUN LSON GATEN PHR0 PHR1 PHR2 PHR3
* --- REF multiplexer (copied in ab_drvrep)
xref ZC TCLK TMODE VSS VSS VDD VDD REF sky130_fd_sc_hd__mux2_1
* --- tap-path copies: P0 and P8 pass two mux4_1 (data input A0, selects low) and a buf_2, as FBTAP does
xp0m1 P0 VSS VSS VSS VSS VSS VSS VSS VDD VDD P0Q1 sky130_fd_sc_hd__mux4_1
xp0m2 P0Q1 VSS VSS VSS VSS VSS VSS VSS VDD VDD P0Q2 sky130_fd_sc_hd__mux4_1
xp0b P0Q2 VSS VSS VDD VDD P0M sky130_fd_sc_hd__buf_2
xp8m1 P8 VSS VSS VSS VSS VSS VSS VSS VDD VDD P8Q1 sky130_fd_sc_hd__mux4_1
xp8m2 P8Q1 VSS VSS VSS VSS VSS VSS VSS VDD VDD P8Q2 sky130_fd_sc_hd__mux4_1
xp8b P8Q2 VSS VSS VDD VDD P8M sky130_fd_sc_hd__buf_2
* --- pulses: kill = P4 & PWMO after the floor tap; set/enable cell and3_1 (copied in ab_drvrep)
xka P4 PWMO VSS VSS VDD VDD KAB sky130_fd_sc_hd__nand2_1
xkb P12 PWMO VSS VSS VDD VDD KBB sky130_fd_sc_hd__nand2_1
xina P0M KAB GATEN VSS VSS VDD VDD INA sky130_fd_sc_hd__and3_1
xinb P8M KBB GATEN VSS VSS VDD VDD INB sky130_fd_sc_hd__and3_1
* --- ramp reset: P0M XOR P0M delayed by five dlygate4sd3 (1.2-2.5 ns): a pulse at each P0M edge
xd1 P0M VSS VSS VDD VDD P0D1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 P0D1 VSS VSS VDD VDD P0D2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 P0D2 VSS VSS VDD VDD P0D3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 P0D3 VSS VSS VDD VDD P0D4 sky130_fd_sc_hd__dlygate4sd3_1
xd5 P0D4 VSS VSS VDD VDD P0D5 sky130_fd_sc_hd__dlygate4sd3_1
xrr P0M P0D5 VSS VSS VDD VDD RRST sky130_fd_sc_hd__xor2_1
* --- RUN latch: set by LOCK, cleared by EN low, NOREF or TMODE (reset dominant; EN low defines it)
xnnr NOREF VSS VSS VDD VDD NOREFB sky130_fd_sc_hd__inv_1
xntm TMODE VSS VSS VDD VDD TMODEB sky130_fd_sc_hd__inv_1
xrst EN NOREFB TMODEB VSS VSS VDD VDD RUNRB sky130_fd_sc_hd__and3_1
xrstl RUNRB VSS VSS VDD VDD RSTL sky130_fd_sc_hd__inv_1
xsetl LOCK RUNRB VSS VSS VDD VDD SETL sky130_fd_sc_hd__and2_1
xrun RSTL RUNQB VSS VSS VDD VDD RUN sky130_fd_sc_hd__nor2_1
xrunb SETL RUN VSS VSS VDD VDD RUNQB sky130_fd_sc_hd__nor2_1
* --- driver controls: LSON in ACQUIRE or OVP; GATEN in RUN
xacq EN RUNQB TMODEB VSS VSS VDD VDD ACQ sky130_fd_sc_hd__and3_1
xlson ACQ OVP VSS VSS VDD VDD LSON sky130_fd_sc_hd__or2_1
xgen RUN VSS VSS VDD VDD GATEN sky130_fd_sc_hd__buf_1
* --- sequencer enable: RUNE = RUN and not OVP (an OVP burst returns through code 2, like RUN entry)
xrune RUNQB OVP VSS VSS VDD VDD RUNEB sky130_fd_sc_hd__or2_1
xrunei RUNEB VSS VSS VDD VDD RUNE sky130_fd_sc_hd__inv_1
* --- 8-period tick: 3-bit counter on P0M, held clear outside RUNE; TICK while it reads 7
xq0 P0M Q0B RUNE VSS VSS VDD VDD Q0 Q0B sky130_fd_sc_hd__dfrbp_1
xq1x Q1 Q0 VSS VSS VDD VDD DQ1 sky130_fd_sc_hd__xor2_1
xq1 P0M DQ1 RUNE VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1
xq2a Q0 Q1 VSS VSS VDD VDD A01 sky130_fd_sc_hd__and2_1
xq2x Q2 A01 VSS VSS VDD VDD DQ2 sky130_fd_sc_hd__xor2_1
xq2 P0M DQ2 RUNE VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
xtick A01 Q2 VSS VSS VDD VDD TICK sky130_fd_sc_hd__and2_1
* --- compare PH with the code: E_i bit equal, G_i PH bit above, GT = PH > code, NE = PH != code
xe0 PH0 PHR0 VSS VSS VDD VDD E0 sky130_fd_sc_hd__xnor2_1
xe1 PH1 PHR1 VSS VSS VDD VDD E1 sky130_fd_sc_hd__xnor2_1
xe2 PH2 PHR2 VSS VSS VDD VDD E2 sky130_fd_sc_hd__xnor2_1
xe3 PH3 PHR3 VSS VSS VDD VDD E3 sky130_fd_sc_hd__xnor2_1
xg0 PH0 CN0 VSS VSS VDD VDD G0 sky130_fd_sc_hd__and2_1
xg1 PH1 CN1 VSS VSS VDD VDD G1 sky130_fd_sc_hd__and2_1
xg2 PH2 CN2 VSS VSS VDD VDD G2 sky130_fd_sc_hd__and2_1
xg3 PH3 CN3 VSS VSS VDD VDD G3 sky130_fd_sc_hd__and2_1
xu1 E1 G0 G1 VSS VSS VDD VDD U1 sky130_fd_sc_hd__a21o_1
xu2 E2 U1 G2 VSS VSS VDD VDD U2 sky130_fd_sc_hd__a21o_1
xu3 E3 U2 G3 VSS VSS VDD VDD GT sky130_fd_sc_hd__a21o_1
xne E0 E1 E2 E3 VSS VSS VDD VDD NE sky130_fd_sc_hd__nand4_1
* --- one step toward PH at TICK: toggle bit i when the lower bits are all 1 (up) or all 0 (down)
xen TICK NE RUNE VSS VSS VDD VDD STEP sky130_fd_sc_hd__and3_1
xx0 PHR0 GT VSS VSS VDD VDD X0 sky130_fd_sc_hd__xnor2_1
xx1 PHR1 GT VSS VSS VDD VDD X1 sky130_fd_sc_hd__xnor2_1
xx2 PHR2 GT VSS VSS VDD VDD X2 sky130_fd_sc_hd__xnor2_1
xt1 STEP X0 VSS VSS VDD VDD T1 sky130_fd_sc_hd__and2_1
xt2 T1 X1 VSS VSS VDD VDD T2 sky130_fd_sc_hd__and2_1
xt3 T2 X2 VSS VSS VDD VDD T3 sky130_fd_sc_hd__and2_1
xs0 PHR0 STEP VSS VSS VDD VDD S0 sky130_fd_sc_hd__xor2_1
xs1 PHR1 T1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__xor2_1
xs2 PHR2 T2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__xor2_1
xs3 PHR3 T3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__xor2_1
* --- code 2 outside RUNE, PH in TEST
xf0 S0 RUNE VSS VSS VDD VDD F0 sky130_fd_sc_hd__and2_1
xf1 S1 RUNEB VSS VSS VDD VDD F1 sky130_fd_sc_hd__or2_1
xf2 S2 RUNE VSS VSS VDD VDD F2 sky130_fd_sc_hd__and2_1
xf3 S3 RUNE VSS VSS VDD VDD F3 sky130_fd_sc_hd__and2_1
xm0 F0 PH0 TMODE VSS VSS VDD VDD D0 sky130_fd_sc_hd__mux2_1
xm1 F1 PH1 TMODE VSS VSS VDD VDD D1 sky130_fd_sc_hd__mux2_1
xm2 F2 PH2 TMODE VSS VSS VDD VDD D2 sky130_fd_sc_hd__mux2_1
xm3 F3 PH3 TMODE VSS VSS VDD VDD D3 sky130_fd_sc_hd__mux2_1
* --- code register, clocked by P0M (power codes' taps are all high then: a change adds no FB edge);
*     EN low sets it to 2
xc0 P0M D0 EN VSS VSS VDD VDD PHR0 CN0 sky130_fd_sc_hd__dfrbp_1
xc1 P0M D1 EN VSS VSS VDD VDD PHR1 CN1 sky130_fd_sc_hd__dfsbp_1
xc2 P0M D2 EN VSS VSS VDD VDD PHR2 CN2 sky130_fd_sc_hd__dfrbp_1
xc3 P0M D3 EN VSS VSS VDD VDD PHR3 CN3 sky130_fd_sc_hd__dfrbp_1
* --- gear: SETTLED is set at a TICK that finds the code at PH with LOCK high, cleared outside RUNE
xlkb LOCK VSS VSS VDD VDD LOCKB sky130_fd_sc_hd__inv_1
xeql NE LOCKB VSS VSS VDD VDD EQL sky130_fd_sc_hd__nor2_1
xsm SETTLED EQL TICK VSS VSS VDD VDD DSET sky130_fd_sc_hd__mux2_1
xsf P0M DSET RUNE VSS VSS VDD VDD SETTLED sky130_fd_sc_hd__dfrtp_1
xgear SETTLED VSS VSS VDD VDD GEAR sky130_fd_sc_hd__inv_1
* --- wire loads
Cwire_ina INA VSS 20f $ wire load (est.): to ab_driver A
Cwire_inb INB VSS 20f $ wire load (est.): to ab_driver B
Cwire_ref REF VSS 15f $ wire load (est.): to ab_pfdcp and ab_lockdet
Cwire_rrst RRST VSS 10f $ wire load (est.): to ab_ramp
Cwire_p0q1 P0Q1 VSS 5f $ wire load (est.): as ab_tapmux's first level
Cwire_p8q1 P8Q1 VSS 5f $ wire load (est.): as ab_tapmux's first level
Cwire_p0q2 P0Q2 VSS 3f $ wire load (est.): as ab_tapmux's second level
Cwire_p8q2 P8Q2 VSS 3f $ wire load (est.): as ab_tapmux's second level
Cwire_p0m P0M VSS 15f $ wire load (est.): as FBTAP's route
Cwire_p8m P8M VSS 15f $ wire load (est.): as FBTAP's route
Cwire_phr PHR0 VSS 10f $ wire load (est.): code bus to ab_tapmux (each bit alike)
Cwire_phr1 PHR1 VSS 10f $ wire load (est.)
Cwire_phr2 PHR2 VSS 10f $ wire load (est.)
Cwire_phr3 PHR3 VSS 10f $ wire load (est.)
.ends ab_timing

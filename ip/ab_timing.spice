* ab_timing: the receiver's state and edge logic, kit sky130_fd_sc_hd cells on VDD.
*
* Ports
*   P0 P8 P4 P12   VCO taps (P8 = /P0); leg A's pulse starts at P0, leg B's at P8; P4/P12 are the floor taps
*   PWMO           PWM comparator: high once RAMP > VERR (ends the pulse, never before the floor tap)
*   ZC TCLK TMODE  sensed zero crossing, tester clock, test mode (REF = TMODE ? TCLK : ZC)
*   EN LOCK NOREF OVP   enable, PLL lock flag, REF-missing flag, over-voltage flag
*   PH0..PH3       phase code pins (asynchronous); PHR0..PHR3 the code registered at P0's rising edge
*   INA INB        leg pulses to the drivers (high = low side off, high side on)
*   RRST           ramp reset, a short pulse at every P0 edge (P0 and P8 rising)
*   REF GEAR RUN   PLL reference, charge-pump gear (high in ACQUIRE), RUN state
*   LSON GATEN     both low sides on (OVP, or ACQUIRE), driver enable (RUN)
*
* States: OFF (EN low): gates off, passive bridge; LSON = OVP.
*         ACQUIRE (EN high, RUN low, TMODE low): both low sides on, GEAR high.
*         RUN: set by LOCK, latched, cleared by EN low, NOREF or TMODE (reset dominant).
*         TEST (TMODE high): REF = TCLK, gates off (LSON = OVP), RUN held clear.
* Pulse A: INA = P0 & !(P4 & PWMO) & GATEN. The ramp resets at P0 and P8, so PWMO is low at P0's rise
* and stays high from the trip to the next reset: no latch is needed and the pulse ends at the later of
* the PWM trip and the floor tap P4, or at P0's fall (D = 1).
* The cells on the REF path (mux2_1) and on the set path (and3_1) are copied in ab_drvrep so that the
* PLL's feedback carries the same delays.
* Budget: <= 150 uA.
.subckt ab_timing P0 P8 P4 P12 PWMO ZC TCLK TMODE EN LOCK NOREF OVP PH0 PH1 PH2 PH3 VDD VSS
+ INA INB RRST REF GEAR RUN LSON GATEN PHR0 PHR1 PHR2 PHR3
* REF multiplexer (copied in ab_drvrep)
xref ZC TCLK TMODE VSS VSS VDD VDD REF sky130_fd_sc_hd__mux2_1
* pulse A and B: kill = P4 & PWMO after the floor tap; set/enable cell and3_1 (copied in ab_drvrep)
xka P4 PWMO VSS VSS VDD VDD KAB sky130_fd_sc_hd__nand2_1
xkb P12 PWMO VSS VSS VDD VDD KBB sky130_fd_sc_hd__nand2_1
xina P0 KAB GATEN VSS VSS VDD VDD INA sky130_fd_sc_hd__and3_1
xinb P8 KBB GATEN VSS VSS VDD VDD INB sky130_fd_sc_hd__and3_1
* ramp reset: P0 buffered once (keeps P0's load at two gate inputs like P8), delayed 1.2-2.5 ns and
* XORed with itself: one short pulse at each P0 edge
xp0b P0 VSS VSS VDD VDD P0B sky130_fd_sc_hd__buf_1
xd1 P0B VSS VSS VDD VDD P0D1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 P0D1 VSS VSS VDD VDD P0D2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 P0D2 VSS VSS VDD VDD P0D3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 P0D3 VSS VSS VDD VDD P0D4 sky130_fd_sc_hd__dlygate4sd3_1
xd5 P0D4 VSS VSS VDD VDD P0D5 sky130_fd_sc_hd__dlygate4sd3_1
xrr P0B P0D5 VSS VSS VDD VDD RRST sky130_fd_sc_hd__xor2_1
* RUN latch: set by LOCK, cleared by EN low, NOREF or TMODE (defined at power-up by EN low)
xnnr NOREF VSS VSS VDD VDD NOREFB sky130_fd_sc_hd__inv_1
xntm TMODE VSS VSS VDD VDD TMODEB sky130_fd_sc_hd__inv_1
xrst EN NOREFB TMODEB VSS VSS VDD VDD RUNRB sky130_fd_sc_hd__and3_1
xrstl RUNRB VSS VSS VDD VDD RSTL sky130_fd_sc_hd__inv_1
xsetl LOCK RUNRB VSS VSS VDD VDD SETL sky130_fd_sc_hd__and2_1
* NOR set/reset latch, reset dominant (SETL is gated by RUNRB): RUN and RUNQB are its two nodes
xrun RSTL RUNQB VSS VSS VDD VDD RUN sky130_fd_sc_hd__nor2_1
xrunb SETL RUN VSS VSS VDD VDD RUNQB sky130_fd_sc_hd__nor2_1
* gear (acquisition) and driver controls
xgear RUN VSS VSS VDD VDD GEAR sky130_fd_sc_hd__inv_1
xacq EN GEAR TMODEB VSS VSS VDD VDD ACQ sky130_fd_sc_hd__and3_1
xlson ACQ OVP VSS VSS VDD VDD LSON sky130_fd_sc_hd__or2_1
xgen RUN VSS VSS VDD VDD GATEN sky130_fd_sc_hd__buf_1
* phase code registered at P0's rise: at that edge the power codes' taps (P9..P15) are all high, so a
* change of code never adds a feedback edge (bit skew cannot pass a code that selects a moving tap)
xph0 P0B PH0 EN VSS VSS VDD VDD PHR0 sky130_fd_sc_hd__dfrtp_1
xph1 P0B PH1 EN VSS VSS VDD VDD PHR1 sky130_fd_sc_hd__dfrtp_1
xph2 P0B PH2 EN VSS VSS VDD VDD PHR2 sky130_fd_sc_hd__dfrtp_1
xph3 P0B PH3 EN VSS VSS VDD VDD PHR3 sky130_fd_sc_hd__dfrtp_1
Cwire_ina INA VSS 20f $ wire load (est.): to ab_driver A
Cwire_inb INB VSS 20f $ wire load (est.): to ab_driver B
Cwire_ref REF VSS 15f $ wire load (est.): to ab_pfdcp and ab_lockdet
Cwire_rrst RRST VSS 10f $ wire load (est.): to ab_ramp
.ends ab_timing

* ab_pfdcp: PFD, steered charge pump and loop filter of the Alert-Bridge PLL.
*
* PFD: the nine-NAND tri-state PFD of static kit gates (nand2, nand3, nand4, inv, and3): no clocked pass
* gate and no floating node, so no solver step can lose an edge (the kit dfrtp_1 flops it replaces lost
* REF edges at ff_cold inside the receiver). It compares the rising edges of REF and FB. UP and DN reset
* together through nand4 + two inverters + and3 (both pump sides fully on at zero error: no dead zone);
* the reset is self-timed by the latches, so a reset always completes whatever the edge timing. EN low
* holds the PFD in reset. After any reset an input that is still high gives no pulse until it has been
* low, so the end of a forced reset (EN, the timer) never makes an edge.
* Pulse limit: a timer (2 uA into ~85 fF, cleared through an xnor2 while UP = DN) runs while exactly one
* of UP/DN is high. After 31-40 ns (~T/4) it stops the pump. With GEAR high the PFD keeps its state,
* so frequency acquisition still works at up to T/4 of pumping a cycle; with GEAR low it also resets the
* PFD, so an unpaired edge (a missing REF or an extra one) pumps at most ~T/4 and the next edges pair as
* before. Errors below the limit pass unchanged, with their sign.
* Pump: current steering. Each source runs all the time and is switched between VCTRL and an idle node
* vid that a unity-gain OTA (low-Vt NMOS pair, 3 uA, 0.5 pF on vid) holds at VCTRL. Each side opens its
* idle switch first and closes its VCTRL switch one gate later. RUN current 1.25 uA; GEAR high (ACQUIRE
* only) adds about 11 uA through static series switches (12.3-12.8 uA in all), and a low-Vt switch
* shorts Rb.
* Loop filter: C1 109 pF (node nz), R = Ra 15 kOhm (GEAR high, switch included) or Ra + Rb 43 kOhm
* (GEAR low), C2 0.29 pF + ~0.2 pF of devices and wire. (res_high_po_0p35: 1.108 kOhm/um + 0.58 kOhm
* at tt, from an operating point of l = 13.5/18/27.5/31.)
* VCTRL preset: while EN is low a transmission gate ties VCTRL to vpre, a copy of the VCO's V-to-I stage
* (nfet 8/1 + the same 27 kOhm poly resistor) fed 4.3 uA, so the VCO starts near its 9.3 uA point.
*
* Loop by hand: G = Icp Kvco Z(s)/s exp(-s(T/2 + 15 ns)); T/2 stands for the sampling, 15 ns for FB's
* delay and the PFD. In RUN G is multiplied by the tank, (k + s/wt)/(1 + s/wt) with wt = 2 pi 0.8 MHz,
* i.e. k at DC and 1 above the pole, k = 1.05-3.0 over the power states. R and C are taken at each
* corner's res/cap (R +7/+15/-14 %, C +12/+12/-12 % at ss_cold/ss_hot/ff_cold; the switch's 0.7 kOhm
* fixed); Icp is the mean of UP and DN at 0.8 V from bench pfdcp; Kvco is kvco_mhz_v of bench pfdcp
* (the VCO's slope between VCTRL 0.7 and 0.8 V, where the loop locks at every corner).
* Why C1 is 109 pF, not 54 pF: the tank's gain spread at the crossover (about 2.7x from k = 1.05 to 3),
* its phase lag (15-20 deg near 400 kHz at k = 3) and the 89 ns of delay leave little room. With 54 pF,
* no RUN pump and R (scanned 0.5-4 uA, 15-100 kOhm, nominal currents and Kvco at every corner) holds
* both 150-500 kHz and 50 deg: the best that holds the crossover window has 47 deg (0.88 uA, 60 kOhm,
* k = 3 at ff_cold), and 50 deg needs the k = 1.05 crossover down at 130 kHz (0.63 uA, 73 kOhm). Twice
* C1 moves the zero down at the same crossover and gives 50.5-51 deg with the window held (1.25 uA,
* 42.5 kOhm); 2 uA with 35 kOhm at 54 pF reads 205-537 kHz with 38-43 deg at k = 3. The cost is 30
* more MIM units (~27,000 um2). A RUN pump stepped with the code would hold 50 deg with margin (a lower
* pump where k is large), but ab_pfdcp has no code port: that needs PHR0..3 (or a k-range bit from
* ab_timing) as a new port. The ACQUIRE pump is raised with C1 (about 12 uA, R 15 kOhm) to keep the
* frequency slew of C1 (I/C1) and the acquisition crossover.
* By hand from bench pfdcp at each corner (schematic; Icp UP/DN at 0.8 V: ACQUIRE 12.5/12.6, 11.9/12.7,
* 12.8/12.3, 12.4/12.7 uA; RUN 1.19/1.27, 1.16/1.17, 1.14/1.26, 1.26/1.26 uA; Kvco 18.3/15.7/16.5/20.9
* MHz/V at tt/ss_cold/ss_hot/ff_cold), crossover and PM, not an AC run:
*            ACQUIRE (GEAR high)  RUN k = 1.05      k = 2             k = 3
*   tt       554 kHz, 60.9 deg    164 kHz, 71.3     294 kHz, 62.0     415 kHz, 51.3
*   ss_cold  497 kHz, 63.3        143 kHz, 72.5     258 kHz, 64.5     368 kHz, 54.7
*   ss_hot   568 kHz, 62.4        165 kHz, 73.6     297 kHz, 62.8     419 kHz, 51.4
*   ff_cold  553 kHz, 58.2        167 kHz, 68.1     297 kHz, 60.3     417 kHz, 50.3
* Met: ACQUIRE 497-568 kHz with >= 58 deg; RUN PM >= 50.3 deg and crossover <= 419 kHz. Not met: the
* k = 1.05 crossover at ss_cold, 143 kHz (4.8x the regulation's 30 kHz), where the RUN pump is 4 % under
* tt's and Kvco 14 % under. 5 % more RUN current lifts it to 149 kHz but puts ff_cold's k = 3 at 49.4 deg:
* with one pump the window and the margin meet only at nominal; a code-dependent pump (see above) or a
* pump trimmed against Kvco would close it.
* Without the T/2 sampling term, each PM reads 4-14 deg higher (more at the higher crossovers).
*
* Simulated (schematic with wire estimates, no mismatch), tt/ss_cold/ss_hot/ff_cold:
* bench pfdcp (pump alone, VCTRL held at 0.5/0.8/1.1 V):
*   ACQUIRE: UP 12.5/11.9/12.8/12.4 uA, DN 12.6/12.7/12.3/12.7 uA at 0.8 V (UP - DN -0.2/-6.5/+3.5/-2.2 %);
*     pump-alone static error +0.03/+0.08/+0.05/+0.06 ns at 0.8 V, at most 0.15 ns (ss_cold, 0.5 V)
*     over 0.5-1.1 V; vid - VCTRL +5/-20/+15/+1 mV at 0.8 V, within 31 mV over 0.5-1.1 V except
*     -68 mV at ss_cold and 0.5 V.
*   RUN: UP 1.19/1.16/1.14/1.26 uA, DN 1.27/1.17/1.26/1.26 uA at 0.8 V; static error +0.01/-0.03/+0.15/
*     -0.04 ns at 0.8 V, at most 0.24 ns (ss_hot, 1.1 V) over 0.5-1.1 V; vid within 10 mV of VCTRL.
*   Missing REF edge: 34/40/37-38/31-32 ns of pumping, both gears. VDD current 35/35/35/35 uA (GEAR
*   high) and 24/23/24/24 uA (GEAR low), IB included.
*   Idle-node OTA: loop gain from the follower's AC response: 31/39/34/29 dB at 1 kHz, unity gain at
*   7.8/8.3/6.0/9.9 MHz with 77/80/78/77 deg (GEAR high), 38/39/39/37 dB, 8.0/8.5/6.3/10.1 MHz, 77/78/
*   78/75 deg (GEAR low); a 10 mV step overshoots at most 2.0 % (ff_cold) and settles to 2 % in
*   37-67 ns; from VDD ramped up with every node at 0 V, vid is within 2 mV
*   of its final value 146/186/168/129 ns after VDD is full, and then -0.4/-1.3/-4.2/+3.7 mV from VCTRL.
* bench pll_core (ab_pll closed loop, code 0, GEAR high, 5 us) at tt/ff_cold: LOCK 3.90/3.00 us after
*   EN, FB - REF within 1 ns from 3.61/2.43 us; static error at 4.4-4.9 us -0.26/+0.19 ns; VCTRL
*   0.719/0.716 V; ab_pll 103/109 uA (both 10 uA IB included). (With C1 54 pF and the flop PFD: 2.57 us to 1 ns at tt.)
* bench pll_core at tt, GEAR low at 4.5 us (the deck's .param set to gear=0 tgear=4.5u miss=1
*   tmiss=7.5u tstop=10u): error -0.49 ns over the 4 periods before the hand-off; after it the error
*   went from -0.18 to -0.75 ns in 1.5 us and sat at -0.66 to -0.75 ns from 5.9 to 7.4 us, closing by
*   about 0.05 ns a us (the RUN loop's slow mode, its zero at 34 kHz): the RUN static error is not
*   shown within 0.5 ns by this run. One REF edge removed at 7.54 us: peak +3.33 ns, no cycle slipped,
*   under 1 ns from 9.31 us, +0.54 ns at 9.75 us (LOCK first rose at 3.90 us; not read after).
* Not simulated: pll_core at ss_cold and ss_hot; GEAR low and missing edges at corners other than tt;
*   the AC loop (the loop figures above are by hand); mismatch; a start 25 % off f0.
*
* Ports: REF, FB (rising edges compared), EN (high = run), GEAR (high = acquisition pump and R),
*        IB (10 uA into the pin), VDD, VSS, VCTRL (to the VCO), UP, DN (PFD outputs, to ab_lockdet).
* Decks that start in lock preset VCTRL and nz (C1) with .ic. nrz and vid settle by themselves.
*
.subckt ab_pfdcp REF FB EN GEAR IB VDD VSS VCTRL UP DN
* --- PFD: nine-NAND tri-state PFD, static kit gates (no clocked pass gate, no floating node) ---
* It acts on falling edges of r = not REF and v = not FB, i.e. on REF's and FB's rising edges.
* Per side: an input gate (a, d), a NAND latch (b/c, e/f) that remembers the edge, and the output gate
* (ub, dnb0, low = pump). rst = nand4(a, b, d, e) falls once both sides are active; rstb = rst delayed by
* two inverters and and3 (also EN low, or the timer out in RUN) resets both latches. The reset is
* self-timed: rstb stays low until both latches have flipped (c -> b -> rst), whatever the edge timing.
* After a reset each input gate waits for its input to go low first, so an input still high after a
* reset (EN rising, or the timer's reset in RUN) gives no pulse.
xir REF VSS VSS VDD VDD r sky130_fd_sc_hd__inv_1  $ input inverters, one per side: equal paths
xiv FB VSS VSS VDD VDD v sky130_fd_sc_hd__inv_1
xa r ub VSS VSS VDD VDD a sky130_fd_sc_hd__nand2_1  $ a rises at REF's rise; held high while ub is low
xb a c VSS VSS VDD VDD b sky130_fd_sc_hd__nand2_1  $ latch b/c: b high from REF's rise to the reset
xc b rstb VSS VSS VDD VDD c sky130_fd_sc_hd__nand2_1
xu a b rstb VSS VSS VDD VDD ub sky130_fd_sc_hd__nand3_1  $ ub low: UP
xd v dnb0 VSS VSS VDD VDD d sky130_fd_sc_hd__nand2_1
xe d f VSS VSS VDD VDD e sky130_fd_sc_hd__nand2_1
xf e rstb VSS VSS VDD VDD f sky130_fd_sc_hd__nand2_1
xdn d e rstb VSS VSS VDD VDD dnb0 sky130_fd_sc_hd__nand3_1  $ dnb0 low: DN
* latch-node capacitors, about 20 fF each (MIM 3 x 3 um): at the receiver decks' 0.25 ns time step a bare
* latch of kit gates (tens of fF, a time constant well under a step) was solved into its other state at a
* REF edge (pll deck at tt); with these the capacitive current over a step, about 150 uA, is of the gates'
* own drive, so a step keeps the latch's state. They slow each latch edge by about 0.2 ns.
xcb b VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcc c VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xce e VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcf f VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrs a b d e VSS VSS VDD VDD rst sky130_fd_sc_hd__nand4_1  $ rst low: both sides active
xr1 rst VSS VSS VDD VDD r1 sky130_fd_sc_hd__inv_1  $ two inverters and the and3 delay the reset: both pump
xr2 r1 VSS VSS VDD VDD r2 sky130_fd_sc_hd__inv_1  $ sides fully on at zero error (no dead zone)
xr3 r2 EN okr VSS VSS VDD VDD rstb sky130_fd_sc_hd__and3_1  $ reset: both active, EN low, or the timer out in RUN
xou ub VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_1  $ outputs, active high, to the pump drivers and ab_lockdet
xod dnb0 VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_1
* --- pulse limit: a timer runs while exactly one of UP/DN is high; past ~T/4 it stops the pump (ACQUIRE,
* the PFD keeps its state for frequency acquisition) or resets the PFD (RUN: an unpaired edge is dropped) ---
xt0 UP DN VSS VSS VDD VDD teq sky130_fd_sc_hd__xnor2_1  $ teq high: UP = DN (idle or resetting)
xmtc tc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA timer current (mirror unit)
xmtr tc teq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the timer cap while UP = DN
xct tc VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ ~76 fF + ~10 fF devices: 2 uA reaches the inverter's ~VDD/2 in ~37 ns
xt1 tc VSS VSS VDD VDD okp sky130_fd_sc_hd__inv_1  $ okp low once the timer has run out
xt2 okp GEAR VSS VSS VDD VDD okr sky130_fd_sc_hd__or2_1  $ okr low: timer out with GEAR low, resets the PFD
* --- pump switch drivers ---
* each side opens its idle switch first and closes its VCTRL switch one gate later, so both sides
* break before make at the start and make before break at the end (equal effective widths)
xu0 UP okp VSS VSS VDD VDD upn sky130_fd_sc_hd__nand2_1
xu1 upn VSS VSS VDD VDD upe sky130_fd_sc_hd__inv_1  $ upe: gate of the UP switch to the idle node (high = pump)
xu2 upe VSS VSS VDD VDD upb sky130_fd_sc_hd__inv_1  $ upb: gate of the UP switch to VCTRL (low = pump)
xd0 DN okp VSS VSS VDD VDD dnb sky130_fd_sc_hd__nand2_1  $ dnb: gate of the DN switch to the idle node (low = pump)
xd1 dnb VSS VSS VDD VDD dne sky130_fd_sc_hd__inv_1  $ dne: gate of the DN switch to VCTRL (high = pump)
xg0 GEAR VSS VSS VDD VDD gearb sky130_fd_sc_hd__inv_1
xen EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_1
* --- bias ---
xmni IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IB diode: 5 units of 2 uA; L = 2 for mirror accuracy
xmnp vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA to the PMOS diode
xmpd vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS diode, 2 uA per unit
* --- charge pump: sources steered between VCTRL and the idle node vid ---
xmpur su vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=2 ad=0.551 as=0.551 pd=4.38 ps=4.38  $ UP run source, 1.25 uA nominal (1.14-1.26 uA in pfdcp)
xmpua sua vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=6.6 l=2 m=4 ad=1.914 as=1.914 pd=13.78 ps=13.78  $ UP gear source, 6.6 units: UP 11.9-12.8 uA with the run source in pfdcp, set against the DN sink
xmpug su gearb sua VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gear switch (static), wide: small drop
xmsuo VCTRL upb su VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ UP to VCTRL
xmsui vid upe su VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ UP to the idle node: same device
xmndr sd IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ DN run sink, 0.65 unit: 1.25 uA nominal (1.17-1.27 uA in pfdcp)
xmnda sda IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 m=4 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ DN gear sink, 5.6 units: DN 12.3-12.7 uA with the run sink in pfdcp
xmndg sd GEAR sda VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gear switch (static)
xmsdo VCTRL dne sd VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ DN to VCTRL
xmsdi vid dnb sd VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ DN to the idle node: same device
* --- idle node held at VCTRL: unity-gain OTA, low-Vt NMOS pair and PMOS mirror: works from ~0.6 V at 1.62 V ---
xmat atl IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ tail 3 uA: sources and sinks the gear sides' difference (up to 1.5 uA at ss_cold)
xma1 am VCTRL atl VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input (+): VCTRL; weak inversion, low Vt: low input range
xma2 vid vid atl VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input (-): the output, unity gain
xmam am am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror diode, low Vt: headroom for the input pair
xmao vid am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcid vid VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ ~0.5 pF: holds vid through a pump pulse; sets the OTA's pole
* --- loop filter: R = Ra + Rb in RUN, Ra alone in ACQUIRE (gear switch across Rb) ---
xrza VCTRL nrz VSS sky130_fd_pr__res_high_po_0p35 l=12.4  $ Ra 14.3 kOhm (+ ~0.7 kOhm switch): R 15 kOhm, zero with C1 at ~98 kHz (ACQUIRE)
xrzb nrz nz VSS sky130_fd_pr__res_high_po_0p35 l=25.4  $ Rb 28.7 kOhm: R 43 kOhm, zero ~34 kHz (RUN)
xmrg nrz GEAR nz VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shorts Rb while GEAR is high; low Vt: ~0.7 kOhm (est.) at 1.62 V
xc1 nz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=60  $ C1 ~ 109 pF (1.82 pF a unit): 54 pF leaves RUN at <= 47 deg (loop by hand above)
xc2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ C2 ~ 0.29 pF (+ ~0.2 pF of devices and wire, est.): pole ~ 100x the zero
* --- VCTRL preset: copy of the VCO V-to-I stage at 4.3 uA ---
xmpr vpre vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=2 ad=2.494 as=2.494 pd=17.78 ps=17.78  $ 4.3 uA into the replica (VCO at ~9.3 uA: preset ~10 mV above the 9 uA point)
xmnr vpre vpre nrr VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ same device as the VCO's V-to-I
xrr nrr VSS VSS sky130_fd_pr__res_high_po_0p35 l=26  $ same resistor as the VCO's Rv
xmtn VCTRL enb vpre VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ preset gate, on while EN is low
xmtp VCTRL EN vpre VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load (est.)
Cwire_VCTRL VCTRL VSS 20f
Cwire_nz nz VSS 10f
Cwire_vid vid VSS 5f
Cwire_vbpc vbpc VSS 5f
Cwire_rstb rstb VSS 5f
Cwire_rst rst VSS 3f
Cwire_ub ub VSS 3f
Cwire_dnb0 dnb0 VSS 3f
Cwire_upn upn VSS 3f
Cwire_upb upb VSS 3f
Cwire_upe upe VSS 3f
Cwire_dnb dnb VSS 3f
Cwire_dne dne VSS 3f
Cwire_tc tc VSS 3f
Cwire_vpre vpre VSS 5f
.ends ab_pfdcp

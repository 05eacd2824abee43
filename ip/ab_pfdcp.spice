* ab_pfdcp: PFD, steered charge pump and loop filter of the Alert-Bridge PLL.
*
* PFD: two kit dfrtp_1 flops (D = VDD) clocked by the rising edges of REF and FB; UP and DN reset
* together through nand2 + two inverters + and3 (both pump sides fully on at zero error: no dead zone);
* EN low holds both flops in reset. UP and DN are the flop outputs.
* Pulse limit: a timer (2 uA into ~85 fF, cleared through an xnor2 while UP = DN) runs while exactly one
* of UP/DN is high. After 31-40 ns (~T/4) it stops the pump. With GEAR high the flops keep their state,
* so frequency acquisition still works at up to T/4 of pumping a cycle; with GEAR low it also resets the
* PFD, so an unpaired edge (a missing REF or an extra one) pumps at most ~T/4 and the next edges pair as
* before. Errors below the limit pass unchanged, with their sign.
* Pump: current steering. Each source runs all the time and is switched between VCTRL and an idle node
* vid that a unity-gain OTA (low-Vt NMOS pair, 2 uA, 0.5 pF on vid) holds at VCTRL. Each side opens its
* idle switch first and closes its VCTRL switch one gate later. Run current 1 uA; GEAR high adds 9.4 uA
* through static series switches (~10x), and a low-Vt switch shorts Rb.
* Loop filter: C1 54 pF (node nz), R = Ra 19.6 kOhm (GEAR high) or Ra + Rb 51 kOhm (GEAR low),
* C2 0.29 pF + ~0.2 pF of devices and wire.
* VCTRL preset: while EN is low a transmission gate ties VCTRL to vpre, a copy of the VCO's V-to-I stage
* (nfet 8/1 + the same 27 kOhm poly resistor) fed 4.3 uA, so the VCO starts near its 9.3 uA point.
*
* Loop by hand: G = Icp Kvco Z(s)/s exp(-s(T/2 + 15 ns)); T/2 stands for the sampling, 15 ns for FB's
* delay and the PFD. In RUN G is multiplied by the tank, (k + s/wt)/(1 + s/wt) with wt = 2 pi 0.8 MHz,
* i.e. k at DC and 1 above the pole. R and C are taken at each corner's res/cap (R +7/+15/-14%, C
* +12/+12/-12% at ss_cold/ss_hot/ff_cold); Icp from bench pfdcp. Kvco is kvco_mhz_v of bench pfdcp, the
* VCO's slope between VCTRL 0.7 and 0.8 V, where the loop locks at every corner: 18.3/15.7/16.5/20.9 MHz/V
* (tt/ss_cold/ss_hot/ff_cold). Bench pll_vco's chord from the preset to VDD - 0.4 V is
* 15.1/9.0/12.4/19.0 MHz/V; it understates the slope near lock at 1.62 V.
* RUN was first 0.27 uA with R = 98 kOhm (the table below); in the receiver (pll deck at tt, schematic) the
* gate-edge error then drifted from 0.9 to 2.1 ns over the 8 periods after the gear dropped, the pump's
* 0.1-0.2 fC a cycle of offset charge being large against 0.27 uA. RUN is now 1 uA (3.7x) with R = 51 kOhm
* (0.52x), which keeps the crossover-to-zero ratio (I R^2 C1) and so the margins, and scales every RUN
* crossover below by about 1.9x (k = 0.6: 87-116 kHz; k = 1: 135-174 kHz; k = 4: 484-600 kHz, over the
* 500 kHz ceiling at k = 4 except at ss_cold); by hand, not an AC run.
*            ACQUIRE (GEAR high)  RUN k = 0.6     k = 1           k = 4   (RUN at 0.27 uA, 98 kOhm)
*   tt       546 kHz, 55 deg      53 kHz, 61      81 kHz, 66      289 kHz, 55
*   ss_cold  491 kHz, 58          45 kHz, 61      70 kHz, 67      251 kHz, 58
*   ss_hot   552 kHz, 58          49 kHz, 64      76 kHz, 69      276 kHz, 56
*   ff_cold  556 kHz, 51          60 kHz, 57      90 kHz, 62      311 kHz, 53
* Without the T/2 sampling term, ACQUIRE reads 69-76 deg. With the tank as a plain pole k/(1 + s/wt),
* k = 4 reads 47-54 deg at the same crossovers.
* With 0.27 uA: the 500 kHz ceiling held in RUN (<= 311 kHz at k = 4), PM >= 55 deg except ACQUIRE at
* ff_cold (51) and RUN k = 4 at ff_cold (53); the 5x floor (150 kHz) failed below k ~ 2. With 1 uA the
* floor holds from k ~ 1 and the ceiling fails at k = 4: a 6.7x gain spread from the tank, plus the tank
* pole and the sampling lag, leaves no type-II setting that meets all three. The ACQUIRE zero R*C1 is
* 0.8-1.4 us over corners (was 2.4 us).
*
* Simulated (schematic with wire estimates, no mismatch):
* bench pfdcp (pump alone, VCTRL held at 0.5/0.8/1.1 V), tt/ss_cold/ss_hot/ff_cold:
*   RUN at 0.27 uA: UP 0.26/0.25/0.26/0.27 uA, DN 0.27/0.25/0.24/0.32 uA at 0.8 V; pump-alone static
*         error -0.25/+0.03/-0.02/-0.41 ns at 0.8 V, at most 0.77 ns (tt, 0.5 V) over 0.5-1.1 V.
*   RUN at 1 uA (first sizing, W 2 / 1): UP 1.23 / DN 0.93 uA at 0.8 V at tt (1.21 / 0.82 at ss_cold);
*         static error -0.22 ns at tt and -0.21 ns at ss_cold (0.8 V), at most 0.46 ns over 0.5-1.1 V.
*         Sized W 1.6 / 1.1: UP 1.07 / DN 1.04 uA at tt, 1.14 / 1.05 at ff_cold (0.8 V); static error
*         -0.06 ns (tt) and -0.16 ns (ff_cold); ss_cold and ss_hot not rerun after the sizing.
*   ACQ:  UP 9.0/8.7/9.0/9.0 uA, DN 9.7/9.7/9.5/9.8 uA (UP 6-11% low), static error 0.10/0.19/0.10/0.07 ns
*         at 0.8 V. vid within 7 mV of VCTRL in RUN, 18-48 mV low in ACQUIRE (the UP/DN imbalance);
*         in ACQUIRE at ss_cold and 0.5 V the OTA falls out (vid 0.29 V low, 0.56 ns).
*   Missing REF edge: 34/39/37/31 ns of pumping, both gears. VDD current 30-31 uA (GEAR high) and
*   21-22 uA (GEAR low), IB included.
* bench pll_core (ab_pll closed loop, code 0, GEAR high, 5 us): FB - REF within 1 ns from 2.57/4.05/
*   3.61/3.16 us after EN (ss_cold misses 4 us by 0.05 us); error at 4.4-4.9 us +0.08/+0.86 (still
*   settling)/-0.29/+0.06 ns; VCTRL 0.718/0.809/0.702/0.716 V.
* bench pll_core at tt, GEAR low (RUN at 0.27 uA, 98 kOhm) after a hand-off: with the hand-off at 2.5 us the error grew from
*   ACQUIRE's residual to 3.3 ns and was still closing at 5 us. The proportional gain drops ~7x at the
*   hand-off and the RUN loop's slowest mode is ~4 us, so a residual left then is magnified ~7x and needs
*   ~10 us to close. With the hand-off at 3.5 us (residual -0.21 ns) and one REF edge removed at 4.74 us:
*   peak 1.8 ns, no cycle slipped (the RUN reset), +1.0 ns at 6.1-6.5 us, not back under 1 ns by then.
*   GEAR high with one REF edge removed at 3.41 us: the PFD keeps the unpaired FB edge, one cycle slipped
*   (peak 67 ns), and the error was -1.2 ns at 4.9 us.
* Not simulated: the RUN static error in the loop after full settling; GEAR low and missing edges at
*   the other corners; the AC loop (the figures above are by hand); mismatch; a start 25% off f0.
*
* Ports: REF, FB (rising edges compared), EN (high = run), GEAR (high = acquisition pump and R),
*        IB (10 uA into the pin), VDD, VSS, VCTRL (to the VCO), UP, DN (PFD outputs, to ab_lockdet).
* Decks that start in lock preset VCTRL and nz (C1) with .ic. nrz and vid settle by themselves.
*
.subckt ab_pfdcp REF FB EN GEAR IB VDD VSS VCTRL UP DN
* --- PFD ---
xfu REF VDD rstb VSS VSS VDD VDD UP sky130_fd_sc_hd__dfrtp_1
xfd FB VDD rstb VSS VSS VDD VDD DN sky130_fd_sc_hd__dfrtp_1
xr0 UP DN VSS VSS VDD VDD bothb sky130_fd_sc_hd__nand2_1
xr1 bothb VSS VSS VDD VDD r1 sky130_fd_sc_hd__inv_1  $ two inverters widen the reset pulse
xr2 r1 VSS VSS VDD VDD r2 sky130_fd_sc_hd__inv_1
xr3 r2 EN okr VSS VSS VDD VDD rstb sky130_fd_sc_hd__and3_1  $ reset: both high, EN low, or the timer out in RUN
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
xmpur su vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ UP run source, 1 uA (W set against the DN sink in bench pfdcp)
xmpua sua vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=4.7 l=2 m=4 ad=1.363 as=1.363 pd=9.98 ps=9.98  $ UP gear source, 4.7 units: 9.4 uA nominal (8.7-9.0 in pfdcp)
xmpug su gearb sua VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gear switch (static), wide: small drop
xmsuo VCTRL upb su VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ UP to VCTRL
xmsui vid upe su VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ UP to the idle node: same device
xmndr sd IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ DN run sink, about half a unit: 1 uA
xmnda sda IB VSS VSS sky130_fd_pr__nfet_01v8 w=2.35 l=2 m=4 ad=0.6815 as=0.6815 pd=5.28 ps=5.28  $ DN gear sink, 4.7 units: 9.4 uA nominal (9.5-9.8 in pfdcp)
xmndg sd GEAR sda VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gear switch (static)
xmsdo VCTRL dne sd VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ DN to VCTRL
xmsdi vid dnb sd VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ DN to the idle node: same device
* --- idle node held at VCTRL: unity-gain OTA, low-Vt NMOS pair and PMOS mirror: works from ~0.6 V at 1.62 V ---
xmat atl IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail 2 uA
xma1 am VCTRL atl VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input (+): VCTRL; weak inversion, low Vt: low input range
xma2 vid vid atl VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ input (-): the output, unity gain
xmam am am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror diode, low Vt: headroom for the input pair
xmao vid am VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcid vid VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ ~0.5 pF: holds vid through a pump pulse; sets the OTA's pole
* --- loop filter: R = Ra + Rb in RUN, Ra alone in ACQUIRE (gear switch across Rb) ---
xrza VCTRL nrz VSS sky130_fd_pr__res_high_po_0p35 l=18  $ Ra ~ 19 kOhm (+ ~0.7 kOhm switch): zero with C1 at ~150 kHz (ACQUIRE)
xrzb nrz nz VSS sky130_fd_pr__res_high_po_0p35 l=31  $ Rb ~ 32 kOhm: R ~ 51 kOhm, zero ~58 kHz (RUN)
xmrg nrz GEAR nz VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shorts Rb while GEAR is high; low Vt: ~0.7 kOhm (est.) at 1.62 V
xc1 nz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=30  $ C1 ~ 54 pF (1.82 pF a unit)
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
Cwire_upn upn VSS 3f
Cwire_upb upb VSS 3f
Cwire_upe upe VSS 3f
Cwire_dnb dnb VSS 3f
Cwire_dne dne VSS 3f
Cwire_tc tc VSS 3f
Cwire_vpre vpre VSS 5f
.ends ab_pfdcp

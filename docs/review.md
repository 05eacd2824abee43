# Review table: findings DR1-DR22 of the design reviews

Each finding of the plan's review (DR1-DR10), of the review of the first transistor cut (DR11-DR16) and of the
review of the corners cut (DR17-DR22), with
their fixes in the architecture, and the test or run that covers it in this project, with its status. "Covered now" means the named bench prints the
figure on transistors (schematic view) today; the figure itself is in the README's table with its run.

| id | finding (short) | test or run | status |
|---|---|---|---|
| DR1 | duty clamp leaves only the high-current branch | `rectifier` prints icoil_pk_a, vbridge_lag_deg (the bridge fundamental's lag behind the coil current) and efficiency_pct, at every corner | covered now: CI's rectifier run of 87d9cff (schematic, ab_zcd extracted): at tt 0.44 A peak, the bridge 63.9 deg behind the current, 86.4 %; ss_cold 91.8 %, ss_hot 76.6 %, ff_cold 80.2 % |
| DR2 | loop sign and start on the wrong branch | floor tap in ab_timing (pulse never ends before P4/P12); the EA preset to the floor duty until RUN (DR11 replaces the start at D = 1); the rectifier's modulator gain (dI/dVERR < 0: above the peak) at every corner; `make startup` | partly: floor tap and EA preset built and simulated in block decks, dI/dVERR < 0 in the rectifier at tt and ss_cold; the EN-step run needs the UVLO and is not run yet |
| DR3 | passive state over-charges VOUT | ab_ovp (4.26/4.24 V, always on) and LSON in ab_timing; `make ovp` at ss_hot and ff_cold, 9 V, 210 Ohm, EN low then high | block built: trips at 4.2605-4.2620 V rising and 4.2401-4.2417 V falling at the four corners (bench/blocks/ovp.sp), mean +/- 3 sigma within -6.1 to +8.1 mV of 4.26 / 4.24 V over 10 samples at tt (mm_ovp, rows ovp_trip_error_up/_dn in CI; schematic); the receiver run is a make target, not run yet |
| DR4 | lock hand-off cycles the bridge | RUN latched (ab_timing), LOCK hysteresis (ab_lockdet); `rectifier` and `pll` print lock_drops | covered now: no LOCK or RUN drop in the rectifier at tt and ss_cold, nor in the presets runs at tt, ss_cold and ss_hot; one LOCK drop at ff_cold (presets run), listed under lock_time; CI's run of this release (schematic, ab_zcd extracted): lock_drops 0 in the rectifier at tt, ss_cold and ss_hot (1 at ff_cold, which starts from presets of an unlocked run), 2 in the pll deck's code sweep at tt (codes 6-7) and 1 at ss_cold and ss_hot (cycle slips at codes 0-1 after LOCK, RUN and the gear's drop at 6.5-8.0 us) |
| DR5 | BLANK opens the sense one driver delay early | ab_zcd's sense switch gated by GNA itself, input held positive while blanked; `pll` prints zc_edges_min/max (ZC rises per period) over codes 0-7 | covered now for the edge count: one ZC rise a period (rectifier at tt and ss_cold, presets run at tt); the 1 ns margin from AC1's crossing to blanking is not measured yet; CI's run: one ZC rise a period in the rectifier at every corner; the pll deck saw 1-2 at tt and ss_hot and 0-2 at ss_cold (open, under lock_time) |
| DR6 | feedback path leaves out ab_timing's cells | ab_drvrep holds copies of the REF mux and the set cell; `pll` holds ab_timing, ab_driver and ab_bridge in place and prints tap_err_ns; `mm_drvrep` (row replica_tracking_mm) the replica's tracking of the real gate path over 10 mismatch samples at tt | tracking +0.010 to +0.067 ns over 10 samples (mm_drvrep, schematic, met); the pll deck's code sweep has not completed a run yet (tap_error pending) |
| DR7 | loop gains move with the operating point | C_OUT 22 uF in the fixture; ramp slope from IB and a MIM cap; gear in ab_pfdcp; `rectifier` prints pm_deg; the model's 20-100-20 mA steps | pm_deg printed by the rectifier (loop broken at VERR, DR16); the model is not built yet |
| DR8 | loss budget left out pins and gate charge | `rectifier` prints the loss split (pgate_mw, ppins_mw, pctrl_mw, prest_mw); `bridge` prints rds_n_mohm, rds_p_mohm, qg_nc, pgate_mw | covered now |
| DR9 | simulation budget | `rectifier` and `pll` print cpu_s_per_us; the CI's wall time is printed by .ci/run | covered now: 240-275 CPU-seconds per simulated us (README), over the budget; see DR15 |
| DR10 | lock budget at the extreme corners | VCTRL preset and gear (ab_pfdcp); `pll` prints pullin_us and lock_us separately at every corner | covered by the pll bench's lock_us and pullin_us; LOCK at 3.6/5.2/4.6/3.6 us (tt/ss_cold/ss_hot/ff_cold) in the presets runs; listed under lock_time |
| DR11 | the ACQUIRE-to-RUN hand-off steps the current's crossing while the pump drops | ab_timing's sequencer (RUN enters at code 2, one step every 8 periods toward PH, gear high until the code is at PH with LOCK at a tick; an OVP burst returns the same way); ab_ea's preset (VERR and C1 at 0.45 V, the floor duty, while RUN is low); `pll` prints entry_step_ns and lock_drops at every corner; `bench/blocks/timing.sp` and `bench/blocks/ea.sp` | built; run at tt (the pll deck to tsweep, 1 uA RUN pump): RUN at code 2 at 3.50 us, code 3 at 4.59 us, gear down at 5.78 us, no LOCK drop (crossing step -3.5 ns with the 0.27 uA pump); at ff_cold LOCK dropped once and the code register stepped erratically (open, listed under lock_time and ph-stepping); with the transistor-level ab_timing and ab_zcd extracted (pll deck to tsweep at tt): lock_us 5.76 us, entry step -3.9 ns, no LOCK drop; a PH change on the register's clock edge steps one tap only at the four corners (bench/blocks/timing.sp) |
| DR12 | the blanking hold makes REF follow the bridge's own edge | ab_zcd holds its decision through the blank (`bench/blocks/zcd_blank.sp`: no ZC edge at the blank at any corner); ab_pfdcp's pump timer (a missed REF edge pumps 31-39 ns); `pll` and `rectifier` print ZC rises per period | built and run: no ZC edge at the blank at any corner (block deck); one ZC rise a period in the rectifier at tt and ss_cold and in the presets run at tt; the pll cases with the bridge pushed late and early are not run yet (listed) |
| DR13 | lock window inside the loop's settling; 0.53 ns uncancelled in the feedback path | P0/P8 through a copy of the tap mux's path (ab_timing); a pump with its idle branch held at VCTRL and a faster integral path (ab_pfdcp); a 50-device lock detector with a 3.4 ns near window (ab_lockdet); `pll` prints static_err_ns and lock_us at every corner | built; static error in the loop: the gate edges drifted past 2 ns after the gear's drop with the 0.27 uA RUN pump, which led to the 1 uA pump (docs/failures.md); with the 1 uA pump the error at tt falls to 0.5-0.7 ns within 3 us of the gear's drop; static_err_ns 0.47 ns at tt (pll deck to tsweep, schematic, ab_zcd extracted); at ff_cold the PFD's kit flops miss REF edges in the receiver and the loop does not lock (docs/failures.md; lock_time, tap_error pending) |
| DR14 | neither deck reaches the state its rows judge | `rectifier` starts in RUN from presets (`bench/rectifier_presets.spice`, made by tools/presets.py through make presets and make trim) and keeps the vout_held guard; `pll` measures lock from EN through the hand-off, then steps the codes 0-7 with VREF raised | covered at tt and ss_hot: in CI's run (schematic, ab_zcd extracted) the rectifier from its presets holds 100 mA at 4.197 V (tt, C_OUT -0.67 mA) and 4.198 V (ss_hot, -0.15 mA, presets from a settled RUN snapshot, make presets SETTLE=24); ss_cold reads -2.5 mA, not retrimmed since ab_zcd was drawn; ff_cold has no presets from a locked run (output pending); the pll deck's sweep has not completed a run yet |
| DR15 | the simulation cost would push CI past its time limit | the lock detector cut from 480 to about 50 devices, the twelve tap dummies replaced by their capacitance; trtol and step compared (docs/failures.md); each deck prints cpu_s_per_us; .ci/run prints its CPU-minutes and wall time | partly: the lock detector 480 -> 59 devices; ab_timing's state logic rebuilt from transistors, 818 -> 492 devices (bench/blocks/timing.sp: the same code, GEAR and RUN sequences as the kit-cell version at the four corners, half its CPU time); the whole receiver costs 178-199 CPU-seconds per simulated us at tt (was 240-275), and CI is still over its 200 CPU-minute budget (listed, ci-budget) |
| DR16 | the regulation loop's phase margin has no affordable run | `rectifier` breaks the loop at VERR: runs 2 and 3 (VERR and VOUT perturbed) give dI/dVERR and dI/dVOUT, the AC run of a second ab_ea gives the EA's response with its divider; pm_deg and crossover_khz from their product with the output network, at every corner | built: tt 38 deg at 113 kHz, ss_cold 43.5 deg at 318 kHz (both under 45; pending); the modulator gains from the short runs look high and are not cross-checked; make step, the transient check, not run |
| DR17 | the loop bandwidths cannot hold together | ab_ea's mid-band gain 84 -> 11 (Rin one 49 kOhm unit), then 21 with its zero at 3.9 kHz (R2's units twice as long, C2 halved); ab_pfdcp's RUN pump 1.25 uA with 43 kOhm on C1 109 pF; `rectifier` prints pm_deg and crossover_khz at every corner; the PLL's RUN crossover over k by hand (README, key parameters) | built and run: the rectifier gives pm_deg and crossover_khz at every corner. With gain 11 (CI's run of fb447a1) ss_cold missed (37.6 deg at 3.4 kHz): the measured dI/dVERR (-0.08 to -0.52 A/V) is below the -0.5 to -1.5 A/V assumed by hand. ab_ea now has gain 21 with its zero at 3.9 kHz (docs/failures.md): 71.3 deg at 15.6 kHz (tt), 62.7 deg at 5.1 kHz (ss_cold), 70.9 deg at 18.5 kHz (ss_hot), 66.7 deg at 10.9 kHz (ff_cold), loop_stability met; ss_cold's crossover stays under DR17's 12-30 kHz (its modulator gain, -0.11 A/V, is the lowest); the PLL's RUN loop by hand 143-419 kHz with 50-74 deg over k 1.05-3 (ss_cold at k = 1.05 under 150 kHz: pending) |
| DR18 | the rectifier's figures follow its presets | `rectifier` runs 1-3 with one settle and window, efficiency, duty and vout_v at the interpolated zero of C_OUT's current (vout_v only with VERR in the EA's range and D off floor and ceiling); presets carry checksums, `tests/test_presets.py` fails on a stale one | built and run: the rectifier deck (three runs of a 3-period settle and a 6-period window) from whole states at each corner's operating point (make presets, make trim, make resnap) gives its figures at the interpolated zero of C_OUT's current at the four corners; CI's figures are in the README; tests/test_presets.py checks the checksums; the trim first read the settling of an inconsistent state (docs/failures.md) |
| DR19 | the gear's pump in RUN is unstable; code 0 sits on a 1 ns decision cliff | GEAR = !RUN in ab_timing (`bench/blocks/timing.sp`); ab_zcd keeps its sense path and latch open 6.3-7.5 ns after GNA's fall (`bench/blocks/zcd_blank.sp` cases g05-g3); `make cases CASES=code0 CORNER=ss_cold` (from the settled code-1 state of `make states`) | built: GEAR = !RUN (timing deck, four corners: GEAR falls with RUN); the comparator's code-0 window (blank deck cases g05-g3, one rise each at four corners, extracted), at the cost of one rise in cases b, b2 and f (listed); the receiver's code-0 case at ss_cold (make cases CASES=code0): no slip, one ZC rise a period, error 1.90 ns once settled (met) |
| DR20 | the PFD's kit flops miss REF edges at ff_cold | the nine-NAND PFD of static gates (`bench/blocks/pfdcp.sp` at four corners, `bench/blocks/pll_core.sp`); `pll` lock_us at ff_cold | built and run: the nine-NAND PFD with 20 fF on each latch node (the bare latch lost a REF edge within one 0.25 ns step, docs/failures.md); the pump deck at four corners (CI rows cp_ota_*); in CI's pll run tt locks at 6.86 us, while ff_cold is not locked by the deck's end at 9.42 us (one LOCK and one RUN drop) and ss_cold and ss_hot lock after the deck's lock budget (lock_time pending) |
| DR21 | the tap error cannot settle in the pll deck's sweep within CI | whole-state presets (`bench/snap.sp`, `tools/presets.py`, the restart check `tools/restart_check.py`); `pll` ends at the hand-off plus a 6-period window; the taps bench (codes 0-7 from settled states) | built and run: whole-state presets at the four corners, resnapped at the operating point; the restart check met 0.2 ns and 2 mA at tt (0.14 ns, 0.83 mA) and ss_hot (0.05 ns, 0.41 mA) on the snapshots before the EA's change to gain 21, and was not run on the presets remade after it; the pll deck split; the taps bench runs codes 0-7 from 32 states (make taps-states, 32 periods a state), of which the code-1 states at tt, ss_hot and ff_cold and the code-0 states at ss_hot and ff_cold are not settled (LOCK lost on the step from code 2 to 1, docs/failures.md); CI's taps run of 87d9cff: ss_cold 3.55 ns, codes 2-7 within 1.80 ns (tt), 3.30 ns (ss_hot), 2.69 ns (ff_cold): the RUN loop's slow mode (R C1 5-7 us) is still in the states, and tap_error stays pending after three recorded attempts; make taps (the sweep from EN) not built |
| DR22 | losing lock in RUN leaves the bridge switching on wrong timing | RUN clears after 7 P0 edges with LOCK low (ab_timing, `bench/blocks/timing.sp` at four corners); `make cases` case lockloss (the EMF's phase stepped 90 deg in RUN) | built and run: RUN clears 6.81 periods after LOCK's fall at four corners (timing deck); the receiver case lockloss at tt (+90 deg at 0.3 us): RUN cleared 6.70 periods after LOCK fell, 9 periods of power returned (at most 10), RUN regained through the hand-off 3.64 us after the step (docs/outside_ci.md) |

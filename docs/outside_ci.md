# Runs outside CI

Make targets whose runs are too long for CI, and the runs that make the rectifier bench's presets; each
result is recorded here with the run that made it, or the plain statement that it has not been run.

| target | what | status |
|---|---|---|
| `make step` (`bench/rectifier_step.sp`) | the receiver from the presets with a 100 -> 90 mA load step at 2 us, 60 us recorded: the transient check of the margin that the rectifier bench takes from the loop broken at VERR | not run: about 60 us of whole-receiver simulation, about 4 CPU-hours a corner at the present cost (about 240 CPU-seconds per simulated us) |
| `make ovp` (`bench/ovp.sp`) | DR3: 9 V, 210 Ohm, EN low for 10 us then high, at ss_hot and ff_cold; vout_max_v <= 4.284 V | not run on the whole receiver; ab_ovp alone (the divider of 71 equal units) trips at 4.2605-4.2620 V rising and 4.2401-4.2417 V falling at the four corners (`bench/blocks/ovp.sp`, schematic); the first cut tripped at 4.255-4.260 V and 4.235-4.241 V |
| `make startup` (`bench/startup.sp`) | start-up from an empty C_OUT at tt | not run: it needs the undervoltage lockout (later work), and charging 22 uF to 4.2 V takes about 1 ms, far beyond a transistor run; the deck covers the first 20 us only |
| `make presets`, `make trim`, `make resnap` (`bench/presets.toml`: snap `bench/snap.sp`, trimscan `bench/trim.sp`, resnap `bench/resnap.sp`) | the rectifier bench's whole-state presets: from EN through the hand-off to the corner's code and 16 periods there (ss_cold's snapshot at 10.62 us, as it locks at 7.3 us); VERR's preset moved to the zero of C_OUT's current (make trim, below); 16 periods from the trimmed column, whose last point becomes the column (DR21) | run on this head (schematic, ab_zcd extracted, the static PFD with its latch capacitors): every snapshot run from EN in RUN at the corner's code with LOCK (tt code 3 at 9.72 us, ss_cold code 2 at 10.62 us, ss_hot and ff_cold code 4 at 10.90 us); their duty was at its floor (the EA had not left its RUN-entry preset), hence the trim; the resnapped columns (VERR 0.766 / 0.391 / 0.486 / 0.778 V) carry the checksum 467d86e127cf9404. An earlier round before the PFD's latch capacitors locked only at ss_cold and ss_hot (docs/failures.md) |
| `make states` (bench snapcode: `bench/snap_code.sp`) | the settled code-1 state at ss_cold with VREF at 1.3 V (the duty at its floor) for the code-0 case | run once before the PFD change: LOCK and RUN, code 1 at 10.90 us, VERR at 0 V (the floor); stale after the PFD change, not committed |
| `make cases` (`bench/cases.toml`, `bench/case_*.sp`) | from the presets: the EMF's phase stepped 90 deg (lockloss, DR22), the bridge pushed about 20 ns late and 10 ns early (late, early, DR12), REF missing (noref), EN low for 2 us (enlow), TMODE high without TCLK (tmode), PH 9 in RUN (ph9), and at ss_cold from make states the code-1 to code-0 step (code0, DR19) | at tt, schematic with ab_zcd extracted. From the untrimmed presets (the floor duty): noref (the EMF removed at 0.3 us): LOCK fell after 452 ns, RUN cleared 1352 ns after the step (6.1 periods after LOCK, before NOREF), 8 periods of power returned before it, then ACQUIRE at code 2. tmode: RUN cleared 1.5 ns after TMODE, LOCK fell after 404 ns, no power returned. early (EMF +24.4 deg, the bridge about 10 ns early): no LOCK or RUN drop (DR12: recovered). late (-48.8 deg, about 20 ns late): LOCK fell after 338 ns, RUN cleared 6.86 periods later with no power returned, then ACQUIRE at code 2, not regained within the 3 us run (DR12 asks for recovery with no RUN drop: missed). From the trimmed presets: lockloss (+90 deg at 0.3 us): LOCK fell after 489 ns, RUN cleared 6.70 periods later, power returned in 9 periods (DR22: at most 10), RUN regained through the hand-off 3.64 us after the step, code 3 at the end; VOUT 4.159-4.202 V, coil current up to 1.01 A. enlow: RUN fell 1.4 ns after EN, no power returned, RUN regained 4.58 us after the step (2.28 us after EN's return), code 3 at the end; VOUT down to 4.174 V. ph9: stopped by its 60-minute limit with 13 runs on eight cores (no figure). code0 at ss_cold (from make states' code-1 state, PH to 0 at 0.2 us, the last 8 periods judged): no cycle slip, one ZC rise a period, no LOCK or RUN drop, gate-edge error 1.90 ns worst in the window, drift -0.07 ns (DR19: met) |
| whole-state restart check (`tools/restart_check.py`) | a run started with uic from a snapshot against the snapshot run's own continuation | this head's presets (before the trim): the snapshot runs of make presets at tt and ss_hot against run 1 of the rectifier deck started from their untrimmed columns (`signoff sim bench/presets.toml trim`), each period's VOUT-pin current a mean over time: tt FB - REF within 0.14 ns and the current within 0.83 mA from the second period (0.13 ns and 0.9 mA in the first); ss_hot 0.05 ns and 0.41 mA. DR21's criterion (0.2 ns and 2 mA) is met at both; ss_cold and ff_cold not checked (ss_cold's column was remade, ff_cold's rectifier run 1 from the untrimmed column was not kept). An earlier version of the check took a plain mean of the raw file's uneven samples and gave 19.7 mA at tt (docs/failures.md) |
| the circuit fault (`tests/faults/ovp_pair_gate_tap.patch`) | signoff's faults check on a configuration holding only the mm_ovp and ea_ac benches (a throwaway copy of the configuration in build/, not committed) | caught: `faults 1 of 1 items passed`; in a whole run the faults check reused the main run's clean results (no second clean run) |
| `make trim` (bench trimscan: `bench/trim.sp`, `tools/presets.py scan`) | one run a point of VERR's preset moved by dverr (5 periods to settle, an 8-period window), then VERR and C1's plate moved to the zero of C_OUT's mean current between the two points that bracket it | run on this head's presets (schematic, ab_zcd extracted): tt +80 / +160 / +240 mV gave C_OUT +47.7 / +38.1 / +21.3 mA (duty 0.510 / 0.571 / 0.631), +300 / +340 / +380 mV gave +8.4 / -2.9 / -15.6 mA (duty 0.680 / 0.712 / 0.741): moved +329.8 mV. ss_hot +60 / +90 mV: +0.21 / -14.3 mA (duty 0.562 / 0.589): moved +60.4 mV. ff_cold +40 / +140 mV: +51.5 / +39.3 mA (duty 0.498 / 0.515), +300 / +400 / +500 mV: +1.3 / -26.6 / -57.8 mA (duty 0.621 / 0.690 / 0.760): moved +304.6 mV. About 290 CPU-seconds per simulated us with eight runs on eight cores |
| `make crossings` (`bench/crossings.toml`) | each block's shortest deck at ff, 105 C, 1.62 V (ff_hot_lv); ss transistors with low R and C at -40 C, 1.62 V (ss_rclow); ff transistors with high R and C at -40 C, 1.98 V (ff_rchigh); slow and cold is the sign-off corner ss_cold | run once (schematic, ab_zcd extracted; ab_pfdcp before its latch capacitors). Met: ab_zcd (delay 3.55 / 2.81 / 3.48 ns, supply 229 / 223 / 236 uA, the blank cases' edge counts, g3 with 1.65-3.90 ns to spare), ab_ea's OTA (70.5-75.2 dB, 72-87 deg), ab_ramp (1.07-1.35 V at T/2), ab_pwm (2.7-4.9 ns), ab_ovp (trip errors within 1.5 mV), ab_tapmux (skew 6-24 ps), ab_driver and ab_drvrep (dead time 1.22-2.00 ns, tracking within 0.09 ns), ab_timing's sequences. Missed: ab_lockdet at ss_rclow (LOCK never drops on a steady 25 ns error; 70 ns drops after 5.2 cycles); ab_vco at ff_hot_lv (the range's bottom 5.84 MHz against 5.42 MHz, so lock sits near VCTRL 0.39 V); the PLL loop by hand (k = 3: 47.4 deg at ss_rclow, 43.0 deg at ff_hot_lv; k = 1.05: 125 kHz at ff_rchigh); pll_core no LOCK within 5 us at any crossing (run before the PFD's latch capacitors, the same failure as in the receiver's pll deck at tt is likely, not shown); RRST 1.21 / 1.09 ns at ff_rchigh, under the 1.2 ns wanted (the ramp's reset with it not run). Not run: pll_core longer than 5 us, the receiver, mismatch at the crossings (an unintended 40-sample zcd run gave +15.31 mV at 3 sigma at ss_rclow, +12.9 mV at ff_rchigh) |
| pll deck at tt and ff_cold with the PFD's latch capacitors (`signoff sim signoff/alert_bridge.toml pll --corner ...`) | this release's bench on this head's circuit | tt: lock_us 6.86 us (LOCK, RUN, the hand-off to code 3 and every gate edge within 2 ns from then), pull-in 0.44 us, entry step -3.73 ns, window error 0.49 ns worst, static error -0.27 ns, no LOCK or RUN drop, one ZC rise a period, 225 CPU-seconds per simulated us (schematic, ab_zcd extracted). ff_cold: stopped by the bench's 40-minute limit with nine runs on eight cores (9.42 us of receiver), no figure |
| pfdcp at tt with the latch capacitors (`signoff sim bench/blocks.toml pfdcp --corner tt`) | the pump alone after the change | unchanged within the figures' precision: static error +0.04 ns (ACQUIRE) and +0.01 ns (RUN) at 0.8 V, a missed REF edge pumps 34.5 / 34.2 ns, the OTA 77 deg in both gears, settled 145 ns after VDD's ramp |
| rectifier from the trimmed presets (`signoff sim signoff/alert_bridge.toml rectifier --corner tt,ss_hot,ff_cold`, nset 4 and nwin 8) | runs 1-3 at tt, ss_hot and ff_cold after make trim, the deck then with a 4-period settle and an 8-period window | at the interpolated zero of C_OUT's current (schematic, ab_zcd extracted): tt 4.197 V, 85.7 %, D 0.696, control current 0.524 mA, dI/dVERR -0.32 A/V, pm 51.5 deg at 8.7 kHz, zero 0.52 steps from run 1; ss_hot 4.197 V, 76.5 %, D 0.561, -0.55 A/V, 60.1 deg at 12.6 kHz; ff_cold 4.197 V, 79.9 %, D 0.622, -0.44 A/V, 52.1 deg at 11.9 kHz; no LOCK or RUN drop, one ZC rise a period at each; 328-429 CPU-seconds per simulated us with 10-13 runs on eight cores. CI's deck is shorter (3 + 6 periods) so that it fits the 40-minute limit; its figures are in the README |
| `make taps-states` (`tools/taps_states.sh`; benches tapstate0 `bench/taps_state0.sp` and tapstate `bench/taps_state.sp`) | the taps bench's 32 states: the corner's own code from its rectifier preset (before the trim) with VREF 1.3 V and VERR set to 0.40 V, 16 periods; then each code from the next one toward the corner's own, PH at the new code from t = 0, 24 periods; C_OUT set to 4.2 V at each start | run on this head (schematic, ab_zcd extracted), about 22-30 minutes a 24-period state with 8-13 runs on eight cores, two chains a corner: at every corner the states of codes 2-7 (ss_cold also 0 and 1) end in RUN at their code with LOCK and the duty at its floor (VERR at the EA's rail, about 0 V). At tt, ss_hot and ff_cold the step from code 2 to 1 lost LOCK and cleared RUN, so their code-1 entries are ACQUIRE states at code 2, and their code-0 entries states in the hand-off at code 2; each entry says NOT SETTLED and what was held (docs/failures.md). The states' end measures (verr_end, lock_end, run_end) failed in tapstate (measured one step past the run's last point); tools/presets.py read the status from the raw files instead |
| `make resnap` after the trims (rectifier deck from the resnapped columns, `signoff sim signoff/alert_bridge.toml rectifier`) | the resnapped columns checked by the CI deck (3 + 6 periods) | first round: tt's zero lay 2.13 steps above run 1 (the trim scans' 5 settle periods had read part of the tank's transient), ss_cold's 1.98, ss_hot's 0.59, ff_cold's 0.45; tt's VERR was moved +41.2 mV and ss_cold's +39.4 mV from those runs (tools/presets.py trim) and both resnapped again; ss_hot and ff_cold kept |
| `make resnap`, `make states`, and a `make taps-resettle` target on 535bdf1, after ab_ea's network change (gain 21, zero 3.9 kHz; benches resnap, snapcode and tapresettle `bench/taps_resettle.sp` through `tools/taps_resettle.sh`) | the change keeps the operating point (R2 carries no DC), so each rectifier column was settled 16 periods from itself and each of the 32 taps entries 24 periods from itself at its own code; the code-1 state at ss_cold remade from EN | run on 535bdf1's sources (schematic, ab_zcd extracted): the four columns re-snapped at 2.36 us; the code-1 state at 10.90 us; the taps entries in RUN at their code with LOCK except tt codes 0-1 (code register 2: code 0 with RUN and LOCK low, code 1 in the hand-off), ss_hot code 0 (RUN and LOCK low) and ff_cold codes 0-1 (code register 1 and 2, RUN high); ss_hot code 1, NOT SETTLED before, then held RUN at code 1 with LOCK. CI's rectifier run of that head found ss_cold's and ff_cold's columns off the operating point (docs/failures.md), and the head went back to the presets and states before these runs; the target and `bench/taps_resettle.sp` are not in this head |
| `make trim` (DVERR -0.06,-0.02,0.02,0.06, four corners), `make rest` and `make trim` (DVERR -0.03,0.01,0.05) at ss_cold, `make resnap`, `make states`, `make taps-states` (32 periods a state), after ab_ea's network change (gain 21, zero 3.9 kHz) | the presets at the operating point of the new network; ss_cold's output moved to the EA's rest first (docs/failures.md) | run on this head's sources (schematic, ab_zcd extracted): the trim moved VERR +3.0 / +45.0 / +12.8 / -12.4 mV (tt / ss_cold / ss_hot / ff_cold); after the first resnap the rectifier bench at ss_cold found the zero 2.07 VERR steps away (output and efficiency -1), so tools/presets.py rest, on that same run's log (the rectifier deck that make rest runs, there through signoff/alert_bridge.toml), moved ss_cold's output +34.1 mV, the second trim moved VERR +10.0 mV (C_OUT's current 0.0 mA at that point) and ss_cold was resnapped; the rectifier bench at each corner then: output 4.196-4.197 V, efficiency 86.4 / 91.8 / 76.6 / 80.2 %, pm_deg 71.3 / 62.7 / 70.9 / 66.7 deg. The code-1 state at ss_cold at 10.90 us. The taps states, about 12-20 minutes a 32-period state with 2-11 runs on eight cores (18:39-20:27): every entry in RUN at its code with LOCK except tt code 1 (ACQUIRE at code 2), ss_hot codes 0 and 1 (RUN and LOCK low) and ff_cold codes 0 (code register 2, RUN and LOCK high) and 1 (RUN and LOCK low), each marked NOT SETTLED, as before (the step from code 2 to 1 at the floor duty) |
| taps deck on a copy at ss_cold with REF, FB, the tap and the gate path saved (2 + 3 periods from each state; codes 2 and 7 also with 40 periods of settling) | where the tap error comes from (docs/failures.md, "Tap error: the RUN loop's slow mode") | run on fb447a1's states (schematic, ab_zcd extracted): the gate edge's error is FB - REF plus REF's 0.5 ns mux delay at every code (2.1-3.6 ns); with 40 periods code 2 went 3.92 -> 1.66 ns and code 7 3.72 -> 1.64 ns over 6.2 us, decaying with about 7 us |
| rectifier at the four corners and pll at ss_cold and ss_hot on copies with the attempts of docs/failures.md (`signoff sim ... --corner C` in each copy) | loop_stability attempt 1 (ab_ea's network), lock_time attempt 1 (the faster ACQUIRE pump) | figures in docs/failures.md (schematic, ab_zcd extracted, from fb447a1's presets) |

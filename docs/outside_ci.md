# Runs outside CI

Make targets whose runs are too long for CI, and the runs that make the rectifier bench's presets; each
result is recorded here with the run that made it, or the plain statement that it has not been run.

| target | what | status |
|---|---|---|
| `make step` (`bench/rectifier_step.sp`) | the receiver from the presets with a 100 -> 90 mA load step at 2 us, 60 us recorded: the transient check of the margin that the rectifier bench takes from the loop broken at VERR | not run: about 60 us of whole-receiver simulation, about 4 CPU-hours a corner at the present cost (about 240 CPU-seconds per simulated us) |
| `make ovp` (`bench/ovp.sp`) | DR3: 9 V, 210 Ohm, EN low for 10 us then high, at ss_hot and ff_cold; vout_max_v <= 4.284 V | not run on the whole receiver; ab_ovp alone (the divider of 71 equal units) trips at 4.2605-4.2620 V rising and 4.2401-4.2417 V falling at the four corners (`bench/blocks/ovp.sp`, schematic); the first cut tripped at 4.255-4.260 V and 4.235-4.241 V |
| `make startup` (`bench/startup.sp`) | start-up from an empty C_OUT at tt | not run: it needs the undervoltage lockout (later work), and charging 22 uF to 4.2 V takes about 1 ms, far beyond a transistor run; the deck covers the first 20 us only |
| `make presets` (`bench/presets.toml`, bench snap: `bench/snap.sp`) | from EN through the hand-off to the corner's code, 16 periods there, every vector from a period before the snapshot to 5 after it; `tools/presets.py snap` writes the whole state (892 values) into the corner's column with its checksum | run once on this release's circuit before the PFD's latch capacitors (schematic, ab_zcd extracted, the static PFD): LOCK, RUN and the hand-off at ss_cold (code 2, snapshot at 8.54 us) and ss_hot (code 4, 10.90 us); no LOCK at tt and ff_cold (snapshots at 10.90 us with RUN low). Those columns are stale after the PFD change and are not committed; the committed presets file is the corners release's (old format), so the rectifier deck cannot run from it until make presets is run again |
| `make states` (bench snapcode: `bench/snap_code.sp`) | the settled code-1 state at ss_cold with VREF at 1.3 V (the duty at its floor) for the code-0 case | run once before the PFD change: LOCK and RUN, code 1 at 10.90 us, VERR at 0 V (the floor); stale after the PFD change, not committed |
| `make cases` (`bench/cases.toml`, `bench/case_*.sp`) | from the presets: the EMF's phase stepped 90 deg (DR22), the bridge pushed about 20 ns late and 10 ns early (DR12), REF missing, EN low for 2 us, TMODE high without TCLK, PH 9 in RUN, and (at ss_cold, from make states) the code-1 to code-0 step (DR19) | built; not run yet (they need the presets) |
| whole-state restart check (`tools/restart_check.py`) | a run started with uic from a snapshot against the snapshot run's own continuation | this head's presets (before the trim): the snapshot runs of make presets at tt and ss_hot against run 1 of the rectifier deck started from their untrimmed columns (`signoff sim bench/presets.toml trim`), each period's VOUT-pin current a mean over time: tt FB - REF within 0.14 ns and the current within 0.83 mA from the second period (0.13 ns and 0.9 mA in the first); ss_hot 0.05 ns and 0.41 mA. DR21's criterion (0.2 ns and 2 mA) is met at both; ss_cold and ff_cold not checked (ss_cold's column was remade, ff_cold's rectifier run 1 from the untrimmed column was not kept). An earlier version of the check took a plain mean of the raw file's uneven samples and gave 19.7 mA at tt (docs/failures.md) |
| the circuit fault (`tests/faults/ovp_pair_gate_tap.patch`) | signoff's faults check on a configuration holding only the mm_ovp and ea_ac benches (a throwaway copy of the configuration in build/, not committed) | caught: `faults 1 of 1 items passed`; in a whole run the faults check reused the main run's clean results (no second clean run) |
| pll deck at tt (`signoff sim signoff/alert_bridge.toml pll --corner tt`) | this release's bench before the PFD's latch capacitors | no LOCK in 8.24 us (locked = 0; FB - REF from -50 to +64 ns with cycle slips), 191 CPU-seconds per simulated us; the cause is in docs/failures.md |
| `make trim` (bench trimscan: `bench/trim.sp`, `tools/presets.py scan`) | one run a point of VERR's preset moved by dverr (5 periods to settle, an 8-period window), then VERR and C1's plate moved to the zero of C_OUT's mean current between the two points that bracket it | run on this head's presets (schematic, ab_zcd extracted): tt +80 / +160 / +240 mV gave C_OUT +47.7 / +38.1 / +21.3 mA (duty 0.510 / 0.571 / 0.631), +300 / +340 / +380 mV gave +8.4 / -2.9 / -15.6 mA (duty 0.680 / 0.712 / 0.741): moved +329.8 mV. ss_hot +60 / +90 mV: +0.21 / -14.3 mA (duty 0.562 / 0.589): moved +60.4 mV. ff_cold +40 / +140 mV: +51.5 / +39.3 mA (duty 0.498 / 0.515), +300 / +400 / +500 mV: +1.3 / -26.6 / -57.8 mA (duty 0.621 / 0.690 / 0.760): moved +304.6 mV. About 290 CPU-seconds per simulated us with eight runs on eight cores |
| `make crossings` (`bench/crossings.toml`) | each block's shortest deck at ff, 105 C, 1.62 V (ff_hot_lv); ss transistors with low R and C at -40 C, 1.62 V (ss_rclow); ff transistors with high R and C at -40 C, 1.98 V (ff_rchigh); slow and cold is the sign-off corner ss_cold | run once (schematic, ab_zcd extracted; ab_pfdcp before its latch capacitors). Met: ab_zcd (delay 3.55 / 2.81 / 3.48 ns, supply 229 / 223 / 236 uA, the blank cases' edge counts, g3 with 1.65-3.90 ns to spare), ab_ea's OTA (70.5-75.2 dB, 72-87 deg), ab_ramp (1.07-1.35 V at T/2), ab_pwm (2.7-4.9 ns), ab_ovp (trip errors within 1.5 mV), ab_tapmux (skew 6-24 ps), ab_driver and ab_drvrep (dead time 1.22-2.00 ns, tracking within 0.09 ns), ab_timing's sequences. Missed: ab_lockdet at ss_rclow (LOCK never drops on a steady 25 ns error; 70 ns drops after 5.2 cycles); ab_vco at ff_hot_lv (the range's bottom 5.84 MHz against 5.42 MHz, so lock sits near VCTRL 0.39 V); the PLL loop by hand (k = 3: 47.4 deg at ss_rclow, 43.0 deg at ff_hot_lv; k = 1.05: 125 kHz at ff_rchigh); pll_core no LOCK within 5 us at any crossing (run before the PFD's latch capacitors, the same failure as in the receiver's pll deck at tt is likely, not shown); RRST 1.21 / 1.09 ns at ff_rchigh, under the 1.2 ns wanted (the ramp's reset with it not run). Not run: pll_core longer than 5 us, the receiver, mismatch at the crossings (an unintended 40-sample zcd run gave +15.31 mV at 3 sigma at ss_rclow, +12.9 mV at ff_rchigh) |
| pll deck at tt and ff_cold with the PFD's latch capacitors (`signoff sim signoff/alert_bridge.toml pll --corner ...`) | this release's bench on this head's circuit | tt: lock_us 6.86 us (LOCK, RUN, the hand-off to code 3 and every gate edge within 2 ns from then), pull-in 0.44 us, entry step -3.73 ns, window error 0.49 ns worst, static error -0.27 ns, no LOCK or RUN drop, one ZC rise a period, 225 CPU-seconds per simulated us (schematic, ab_zcd extracted). ff_cold: stopped by the bench's 40-minute limit with nine runs on eight cores (9.42 us of receiver), no figure |
| pfdcp at tt with the latch capacitors (`signoff sim bench/blocks.toml pfdcp --corner tt`) | the pump alone after the change | unchanged within the figures' precision: static error +0.04 ns (ACQUIRE) and +0.01 ns (RUN) at 0.8 V, a missed REF edge pumps 34.5 / 34.2 ns, the OTA 77 deg in both gears, settled 145 ns after VDD's ramp |
| `make presets` on this head (with the latch capacitors) | the snapshot runs from EN | tt: LOCK, RUN and code 3 at the snapshot (9.72 us); ss_hot: code 4 (10.90 us); ss_cold: RUN and LOCK still low at its snapshot (8.54 us: the run's end assumes LOCK by 5 us; the code-1 run of make states at ss_cold, 10.90 us long, was in RUN at code 1 at its end); ff_cold: see below. The columns carry the checksum of this head's sources |
| `make presets` at ff_cold (this head) | the snapshot run from EN | LOCK, RUN and code 4 at the snapshot (10.90 us): the four columns are committed with this head's checksum |
| rectifier from this head's presets (`signoff sim bench/presets.toml trim --corner tt / ss_hot`, the rectifier deck) | runs 1-3 at tt and ss_hot, before any trim | tt run 1: the duty at its floor (0.496, VERR 0.444 V: the EA had not left its preset in the snapshot run), 152 mA delivered (C_OUT +52 mA), 90.6 % (run 1's input and output powers, schematic, ab_zcd extracted), control current 0.517 mA, coil 0.456 A peak; run 1 took 1192 CPU-seconds for 2.51 us (475 per us, eight runs on eight cores). ss_hot: run 1 D 0.511, 120 mA (C_OUT +20.2 mA), 80.5 %; run 2 (+19 mV) 114.7 mA: dI/dVERR about -0.29 A/V, so the zero of C_OUT's current lies 3.7 steps away, beyond the post's 2. Both columns need make trim (not run) before the output row can be judged; run 3 and the posts had not finished when the session ended |
| `make cases` at tt (this head's presets) | noref, tmode, early, late, lockloss | noref (the EMF removed at 0.3 us): LOCK fell after 452 ns, RUN cleared 1352 ns after the step (6.1 periods after LOCK, before NOREF), 8 periods of power returned before it, then ACQUIRE at code 2. tmode: RUN cleared 1.5 ns after TMODE, LOCK fell after 404 ns, no power returned, the code at PH (3). early (EMF +24.4 deg, the bridge about 10 ns early): no LOCK or RUN drop, code 3 kept (DR12: recovered). late (-48.8 deg, about 20 ns late): LOCK fell after 338 ns and RUN cleared 6.86 periods later with no power returned, then ACQUIRE at code 2, not regained within the 3 us run (DR12 asks for recovery with no RUN drop: missed). lockloss (DR22) had not finished when the session ended; enlow, ph9 and code0 not run |
| rectifier from the trimmed presets (`signoff sim signoff/alert_bridge.toml rectifier --corner tt,ss_hot,ff_cold`, nset 4 and nwin 8) | runs 1-3 at tt, ss_hot and ff_cold after make trim, the deck then with a 4-period settle and an 8-period window | at the interpolated zero of C_OUT's current (schematic, ab_zcd extracted): tt 4.197 V, 85.7 %, D 0.696, control current 0.524 mA, dI/dVERR -0.32 A/V, pm 51.5 deg at 8.7 kHz, zero 0.52 steps from run 1; ss_hot 4.197 V, 76.5 %, D 0.561, -0.55 A/V, 60.1 deg at 12.6 kHz; ff_cold 4.197 V, 79.9 %, D 0.622, -0.44 A/V, 52.1 deg at 11.9 kHz; no LOCK or RUN drop, one ZC rise a period at each; 328-429 CPU-seconds per simulated us with 10-13 runs on eight cores. CI's deck is shorter (3 + 6 periods) so that it fits the 40-minute limit; its figures are in the README |

# Runs outside CI

Make targets whose runs are too long for CI, and the runs that make the rectifier bench's presets; each
result is recorded here with the run that made it, or the plain statement that it has not been run.

| target | what | status |
|---|---|---|
| `make presets CORNER=...` (`bench/presets.toml`, bench snap) | the pll deck stopped at tsweep with snap = 1: lock from EN, the hand-off to the corner's code, then the state that `tools/presets.py` writes into that corner's column of `bench/rectifier_presets.spice` | run at all four corners (schematic): with the 0.27 uA RUN pump (the presets' VCTRL and C1 node do not depend on it), 7.7-10 us, 29-46 CPU-minutes each; LOCK at 3.6/5.2/4.6/3.6 us, gear down at the corner's code at 5.9/6.4/8.1 us (tt/ss_cold/ss_hot) and never at ff_cold, where LOCK dropped once and the code register stepped erratically. VERR's preset was then set by hand where the run's own VERR sat at the floor (each column's comment says how). Run again at tt and ff_cold with the 1 uA pump (not used for presets): tt gear down at 5.78 us; ff_cold no LOCK within 9.9 us ss_hot run again with the 1 uA pump and SETTLE=24 (kit-cell ab_timing, ab_zcd's schematic): LOCK and RUN 4.52 us, code 4 at 6.81 us, gear down 8.0 us, gate edges 1.5-1.8 ns late at 12-13.4 us, snapshot at 13.41 us: this is ss_hot's column now. ff_cold was run again with trtol 7 (the PFD's flops miss edges at trtol 20, docs/failures.md); its result is not in the presets |
| `make trim CORNER=...` (bench trim) | a rectifier run, then VERR's preset moved by -icout / (dI/dVERR) | ss_cold: from 0.550 V (C_OUT -19.9 mA) the trim gave 0.501 V (-13.9 mA: dI/dVERR is not linear that far), then 0.387 V set from those two runs: C_OUT -0.78 mA, held. tt was held at its first VERR (0.85 V, -0.35 mA) and not trimmed. ss_hot (from its settled snapshot): +16.4 mA, then +6.4 mA after a +62.8 mV trim (runs 1, schematic), the trim's next step (-2.2 mV) from the short runs' gain; with ab_zcd extracted and the transistor-level ab_timing three run-1 checks at VERR 25, 45, 70 mV higher gave -4.3, -6.7, -10.6 mA, and VERR was set 12 mV lower by extrapolation: CI's run then held C_OUT at -0.15 mA. tt after the same changes: three run-1 checks at 3, 12, 30 mV lower gave -3.15, -2.82, -0.67 mA; VERR set 30 mV lower (0.82 V): -0.67 mA in CI's run. ss_cold, not retrimmed after those changes, reads -2.5 mA in CI's run; three run-1 checks after it (schematic, ab_zcd extracted) at VERR 10, 20 and 35 mV below 0.387 V gave -2.01, -1.59 and -0.63 mA (4.1994-4.1999 V, 92 %): the next trim sets 0.352 V. ff_cold has no presets from a locked run (output pending) |
| `make step` (`bench/rectifier_step.sp`) | the receiver from the presets with a 100 -> 90 mA load step at 2 us, 60 us recorded: the transient check of the margin that the rectifier bench takes from the loop broken at VERR | not run: about 60 us of whole-receiver simulation, about 4 CPU-hours a corner at the present cost (about 240 CPU-seconds per simulated us) |
| `make ovp` (`bench/ovp.sp`) | DR3: 9 V, 210 Ohm, EN low for 10 us then high, at ss_hot and ff_cold; vout_max_v <= 4.284 V | not run on the whole receiver; ab_ovp alone (the divider of 71 equal units) trips at 4.2605-4.2620 V rising and 4.2401-4.2417 V falling at the four corners (`bench/blocks/ovp.sp`, schematic); the first cut tripped at 4.255-4.260 V and 4.235-4.241 V |
| `make startup` (`bench/startup.sp`) | start-up from an empty C_OUT at tt | not run: it needs the undervoltage lockout (later work), and charging 22 uF to 4.2 V takes about 1 ms, far beyond a transistor run; the deck covers the first 20 us only |
| crossings (slow and cold, fast and hot at low supply, passives against transistors) | each block's shortest deck at the specification's crossings | not built yet (listed in signoff/pending) |

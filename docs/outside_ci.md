# Runs outside CI

Make targets whose runs are too long for CI; each result is recorded here with the run that made it, or the
plain statement that it has not been run.

| target | what | status |
|---|---|---|
| `make step` (`bench/rectifier_step.sp`) | the rectifier with its 100 -> 90 mA load step; pm_deg from the decay (row loop_stability) | not run yet: about 15 us more of whole-receiver simulation than the CI run (several CPU hours a corner at the present cost) |
| `make ovp` (`bench/ovp.sp`) | DR3: 9 V, 210 Ohm, EN low for 10 us then high, at ss_hot and ff_cold; vout_max_v <= 4.284 V | not run yet on the whole receiver; ab_ovp alone trips at 4.255-4.260 V rising and 4.235-4.241 V falling at the four corners (`bench/blocks/ovp.sp`, schematic) |
| `make startup` (`bench/startup.sp`) | start-up from an empty C_OUT at tt | not run: it needs the undervoltage lockout (later work), and charging 22 uF to 4.2 V takes about 1 ms, far beyond a transistor run; the deck covers the first 20 us only |

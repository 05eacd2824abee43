# Alert-Bridge

A 6.78 MHz adaptive synchronous rectifier IP in SKY130 (sky130A) for the wireless-charging receiver of a
wearable: it rectifies a series-tuned receiver coil's current into a regulated 4.2 V at up to 100 mA.
Every bridge edge is timed by a charge-pump PLL locked to the coil current's zero crossings; a programmable
phase tap (code PH, 16 taps of T/16) and the PWM duty D set the reactive and the resistive parts of the load
that the coil sees, so the receiver regulates without a post-regulator. The gate path's delay is cancelled by
a replica in the PLL's feedback (ab_drvrep), so edges stay on their tap across corners.

The bridge and drivers are g5v0d10v5 devices on VOUT; the control runs on a 1.8 V rail. This release is
the first cut: the whole receiver as hand-written transistor schematics with estimated wire loads. It does
not yet regulate at the typical corner: it locks and enters RUN, then the bridge's edges drift and C_OUT
discharges (see the results and `signoff/pending`). Corners and mismatch are closed next; then ab_zcd is drawn; then the real-number
model and the test-mode logic. What is not built or not met is listed in `signoff/pending`.

## Block diagram

```
            coil (0.95 uH, Q 47) + C_RX 580 pF, EMF behind R_refl        VOUT ---+--- C_OUT 22 uF, load
                 |                        |                               ^      |
                AC1                      AC2                              |     VDRV (driver rail pad)
        +--------+------------------------+---------+                     |      |
        |  ab_bridge: QPA QNA (leg A)   QPB QNB (leg B)  <--- GPA GNA GPB GNB --- ab_driver x2 <--+
        +--------+-----------------------------------+                                          |
                 | SW (QNA's V_DS, gated by GNA)                                        INA INB  | LSON GATEN
              ab_zcd --ZC--> ab_timing --REF--> ab_pll [ab_pfdcp -> ab_vco (16 taps) -> ab_tapmux, ab_lockdet]
                              ^  ^   ^  ^                 |  P0 P4 P8 P12            | FBTAP
                              |  |   |  +--- LOCK NOREF --+                          v
                              |  |   +--- PHR0..3 (PH registered at P0) -----> ab_tapmux
                              |  |                                      ab_drvrep (REF-mux + set-cell copies,
                              |  +-- PWMO <- ab_pwm <- RAMP <- ab_ramp <- RRST     1:50 driver) --FB--> ab_pfdcp
                              |                    \<- VERR <- ab_ea <- VOUT, VREF (RUN holds D = 1)
                              +-- OVP <- ab_ovp <- VOUT, VREF (always on)
            ab_bias: IBIAS (10 uA in) -> 10 uA to each block's IB
```

## Results

Figures from the schematic view (transistors with estimated wire loads, no mismatch unless said); each names
the run that made it: `signoff sim signoff/alert_bridge.toml BENCH --corner CORNER` (or the block deck
named). The whole table at every corner is printed by `signoff run signoff/alert_bridge.toml` in CI.

Rows of the specification (limits from `signoff/alert_bridge.limits.toml`). Run: the full
`signoff run signoff/alert_bridge.toml` of this release (schematic view, every corner), made before the
last changes to the decks' measurement lines; CI runs the same benches again. "pending" rows are in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| output (vout_v, rectifier) | 4.116-4.284 V | miss (4.158 V mean, C_OUT -140 mA) | miss | miss (4.161 V, C_OUT -3.2 mA) | miss (4.164 V, C_OUT +113 mA, D 0.56) | pending |
| efficiency (rectifier, schematic) | >= 80 % tt, >= 72 % | miss (coil power < 0) | miss (coil power < 0) | 75.2 % | 90.9 % (C_OUT charging, counted) | pending |
| control current (ictrl_ma, rectifier) | <= 1.5 mA at tt | 0.437 mA | - | - | - | met |
| lock time (lock_us, pll) | <= 10 us | 5.07 us | no lock in 9 us | not settled | no lock in 9 us | pending |
| tap error (tap_err_ns, pll) | <= 2 ns | 72 ns | no RUN | codes 4-7 lost | no RUN | pending |
| ZCD delay (delay_ns, zcd) | <= 4 ns | 2.92 ns | 3.15 ns | 3.47 ns | 2.48 ns | met (schematic; extracted once drawn) |
| ZCD current (idd_ua, zcd) | <= 300 uA | 158 uA | 142 uA | 165 uA | 147 uA | met |
| ZCD offset (offset_mv, zcd, 40 samples at tt) | +/-15 mV at 3 sigma | mean 0.93 mV, sigma 3.15 mV: -8.5 to +10.4 mV | | | | met (schematic mismatch) |
| loop stability (pm_deg) | >= 45 deg | not run in CI (make step) | | | | pending |
| regulation, model agreement | model | not built | | | | pending |
| logic bench, reset, flow | logic | not built | | | | pending |

Other figures (schematic):

| figure | value | run |
|---|---|---|
| loss split at ss_hot (mW) | gate 20.2, pins 16.4, control 0.70, switches and rest 94.6 (of 531 in, 399 out) | rectifier, ss_hot |
| coil current, bridge lag at ss_hot | 0.68 A peak, bridge fundamental 70.7 deg behind the current, D = 0.78 | rectifier, ss_hot |
| bridge R_on, N / P | 104 / 174 mOhm (tt), 136 / 219 mOhm (ss_hot) | bridge (signoff sim, each corner; signoff run skips it: no row uses it) |
| gate charge per cycle, both legs | 0.666 nC (tt), 19.0 mW at 4.2 V | bridge (signoff sim) |
| dead time (smallest) | 1.53 ns (tt), 1.26 ns (ff_cold) | bridge (signoff sim) |
| replica tracking error (IN to GN fall vs IN to FB) | -0.03 to +0.11 ns over corners and VOUT 3.8-4.6 V | bench/blocks/driver.sp |
| VCO range at tt | 4.08 to 17.1 MHz, preset 6.86 MHz; tap spacing error 0.11 ns | bench/blocks/pll_vco.sp |
| OVP trips | 4.260 / 4.240 V (tt), sigma 6.4 mV (8 samples) | bench/blocks/ovp.sp |
| PWM delay | 2.1-4.9 ns over corners (VERR 0.4-1.3 V) | bench/blocks/pwm.sp |
| simulation cost (DR9) | about 6 CPU-minutes per simulated us for the whole receiver (rectifier 8.4 us and pll 9 us: 55-80 CPU-minutes each); the whole signoff run took 81 min on 8 cores (474 CPU-minutes), over the 30-minute aim | full signoff run, process CPU time |

## Signal interface (ab_rx)

| pin | dir | domain | function |
|---|---|---|---|
| AC1, AC2 | power | -0.5 to VOUT | bridge nodes, to the coil and C_RX |
| VOUT | power | 2.5-5.5 V (4.2 V regulated) | rectified output, bridge high sides |
| VDRV | power | = VOUT | drivers' rail, a pad of its own bonded to VOUT on the board |
| PGND | power | 0 V | bridge low sides |
| VDD, VSS | supply | 1.62-1.98 V | control rail |
| IBIAS | in | ~0.6 V | 10 uA reference current into the pin (until the on-chip reference lands) |
| VREF | in | 1.2 V | reference voltage (until the on-chip reference lands) |
| EN | in | 1.8 V | enable; low: passive bridge (gates off), OVP still active |
| PH0..PH3 | in | 1.8 V | phase code k: QNA's gate falls k*T/16 after ZC's rise; in RUN the code steps toward PH one tap every 8 periods |
| TMODE, TCLK | in | 1.8 V | test mode: bridge gates off, REF = TCLK |
| LOCK | out | 1.8 V | PLL lock flag (with hysteresis) |

Changes of ports against the plan, and why: ab_rx has the VDRV pad (keeps the bridge's commutation current
out of the drivers' rail and lets the bench measure gate-drive power); ab_timing also has LSON and GATEN
outputs (the drivers' low-side-on and enable), PH0..PH3 inputs and PHR0..PHR3 outputs (the code register of
the hand-off sequencer, clocked at P0's rise, so a change of code cannot pass a transitional tap); ab_pll takes IBCP and IBVCO; ab_ramp ramps from
0 V (no 0.2 V pedestal: below 0.2 V the ramp is under every VERR the loop uses, so PWMO is low there).

## States

| state | when | bridge | PLL |
|---|---|---|---|
| OFF | EN low | gates off (passive diodes); OVP may turn both low sides on | off, VCTRL preset |
| ACQUIRE | EN high, RUN low, TMODE low | both low sides on (D = 0), so REF is the i*R_on crossing; code 2; the EA preset to the floor duty | gear high |
| RUN | set by LOCK, latched; cleared by EN low, NOREF (REF missing about 4 periods) or TMODE | pulses from P0/P8, duty from the EA; enters at code 2 with D at its floor (the crossing keeps its phase), then one code step every 8 periods toward PH | gear high until the code is at PH with LOCK high at an 8-period tick, then low |
| TEST | TMODE high | gates off (OVP still acts) | REF = TCLK |

OVP: above 4.26 V both low sides turn on until 4.24 V, whatever EN, LOCK or TMODE; after the burst the code
returns through code 2 and steps again, as at RUN's entry.

## Phase codes

| emf (V peak) | corner | code | D (est.) | coil current (est.) |
|---|---|---|---|---|
| 6.5 | ss_cold | 2 | 0.62 | 0.23 A pk |
| 7.75 | tt | 3 | 0.94 | 0.39 A pk |
| 9 | ss_hot, ff_cold | 4 | 0.81 | 0.64 A pk |

Codes 0-5 are power codes (code 5 below D = 0.75); codes 6-15 return power to the coil above the floor duty:
in RUN they are non-power codes that the receiver survives (OVP bounds VOUT), and test mode locks all 16 with
the bridge off. The comparator can see the current turn positive only while QNA conducts, a window
W = T(1 - k/16 - D/2) before the next pulse; codes and duty keep W at 37 ns or more. A pulse never ends before the floor tap (P4/P12: D >= 0.5), which keeps the
loop above the peak of P(D), where a longer pulse delivers less power.

## Key parameters

| parameter | value |
|---|---|
| switching frequency | 6.78 MHz (T = 147.49 ns), tap step T/16 = 9.22 ns |
| bridge | QN 18 mm, QP 33 mm, L = 0.5 um (g5v0d10v5) |
| ramp | 0 to 1.2 V in T/2 (19 uA into a 1 pF MIM) |
| EA | two-stage Miller OTA, VOUT/3.5 against VREF, mid-band gain 84, zero 7.6 kHz, pole 120 kHz; preset to 0.45 V while RUN is low |
| OVP | 4.26 V rising, 4.24 V falling |
| ZCD | 7.5-10.7 mV hysteresis, ZC held high >= 14 ns, decision held while QNA is off |
| PLL | pump 10.4 uA (gear high) / 1 uA (RUN), R 19.6 / 51 kOhm, C1 54 pF; pump timer about T/4; lock detector near window T/44 (3.4 ns), 5T/44 once locked |

## How to run

Needs ngspice 45, the sky130A kit under $PDK_ROOT, Python 3 with numpy and pytest, GNU make, and the
project's sign-off tool `signoff` (installed on the machine; `signoff help`). Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed is on the pending list.

    make rectifier                      # the whole receiver at tt: efficiency, VOUT, control current, losses
    make sim BENCH=pll CORNER=ss_cold   # one bench at one corner
    make test                           # what CI runs (.ci/run): pytest, then signoff run on signoff/*.toml
    make step | make ovp | make startup # runs outside CI; results in docs/outside_ci.md

Files: `ip/` one block a file (hand-written SPICE, sizes explained beside each device); `bench/` the decks
and the coil fixture (`fixture.spice`); `bench/blocks/` block decks used while designing; `tools/` the
measurements .meas cannot make (with tests in `tests/`); `signoff/` the configuration, the locked limits
and the pending list; `docs/` failures, the review table and runs outside CI; `doc/design_review.rst` the
cases of the second review.

References (cited, not included): "A Cost-Effective Adaptive Rectifier for Low Power Loosely Coupled
Wireless Power Transfer Systems" (Ozalevli et al.), Sec. III (principle, deglitch and hysteresis of the
zero-crossing comparator, PLL compensation); "Design of a Single-Stage Wireless Charger with
92.3%-Peak-Efficiency for Portable Devices Applications" (Cheng et al.).

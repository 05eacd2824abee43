# Alert-Bridge

A 6.78 MHz adaptive synchronous rectifier IP in SKY130 (sky130A) for the wireless-charging receiver of a
wearable: it rectifies a series-tuned receiver coil's current into a regulated 4.2 V at up to 100 mA.
Every bridge edge is timed by a charge-pump PLL locked to the coil current's zero crossings; a programmable
phase tap (code PH, 16 taps of T/16) and the PWM duty D set the reactive and the resistive parts of the load
that the coil sees, so the receiver regulates without a post-regulator. The gate path's delay is cancelled by
a replica in the PLL's feedback (ab_drvrep), so edges stay on their tap across corners.

The bridge and drivers are g5v0d10v5 devices on VOUT; the control runs on a 1.8 V rail. This head is
the whole receiver as hand-written transistor schematics with estimated wire loads, except the zero-crossing
comparator ab_zcd, which is drawn (a Magic script), extracted and simulated as its layout in every deck. It
carries the repairs of the review of the corners cut (DR17-DR22) at block level: the EA's mid-band gain
lowered from 84 to 21 with its zero at 3.9 kHz (the measured modulator gains were below the plan's, so
ss_cold's loop crosses at 5.1 kHz, under DR17's 12-30 kHz, with 62.7 deg); the acquisition pump in ACQUIRE only (GEAR = !RUN) and a
RUN pump of 1.25 uA with 43 kOhm on C1 109 pF; RUN cleared after 8 periods of LOCK low; a PFD of static
gates; the comparator's sense path and latch held open 6.3-7.5 ns after the gate falls (a code-0 edge up to
3 ns early keeps its crossing). The benches were rebuilt around whole-state presets (every node's voltage and
the inductors' currents of a settled run, with checksums), a rectifier judged at the interpolated zero of
C_OUT's current, and a pll bench that ends at the hand-off plus a settled window.
The receiver rows are measured on this head at the four corners (schematic, ab_zcd extracted) from
whole states at each corner's operating point: a snapshot from EN (`make presets`), VERR's preset moved to
the zero of C_OUT's current (`make trim`), and the state taken again there (`make resnap`). The tap error
comes from a taps bench whose eight codes each start from their own settled state (`make taps-states`).
What is not built or not met is listed in `signoff/pending`.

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
                              |  |   +--- PHR0..3 (the sequencer's code) ------> ab_tapmux
                              |  |                                      ab_drvrep (REF-mux + set-cell copies,
                              |  +-- PWMO <- ab_pwm <- RAMP <- ab_ramp <- RRST     1:50 driver) --FB--> ab_pfdcp
                              |                    \<- VERR <- ab_ea <- VOUT, VREF (preset to the floor duty until RUN)
                              +-- OVP <- ab_ovp <- VOUT, VREF (always on)
            ab_bias: IBIAS (10 uA in) -> 10 uA to each block's IB
```

## Results

Figures from CI's run of this head (`signoff run signoff/alert_bridge.toml` on a clean clone), schematic
view with ab_zcd's extracted layout (transistors with estimated wire loads elsewhere, no mismatch unless
said). The receiver rows start from whole states at each corner's operating point (bench/rectifier_presets.spice)
or at each code (bench/taps_presets.spice). Rows not met are in `signoff/pending` with their reasons.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| output (vout_v, rectifier) | 4.116-4.284 V | 4.197 V (D 0.742) | 4.196 V (D 0.557) | 4.197 V (D 0.586) | 4.197 V (D 0.628) | met |
| efficiency (efficiency_pct, rectifier) | >= 80 % tt, >= 72 % | 86.4 % | 91.8 % | 76.6 % | 80.2 % | met (the 85 % stretch too, at tt) |
| control current (ictrl_ma, rectifier) | <= 1.5 mA at tt | 0.473 mA | 0.368 mA | 0.468 mA | 0.475 mA | met |
| loop stability (pm_deg, rectifier, loop broken at VERR) | >= 45 deg | 71.3 deg at 15.6 kHz | 62.7 deg at 5.1 kHz | 70.9 deg at 18.5 kHz | 66.7 deg at 10.9 kHz | met |
| lock time (lock_us, pll) | <= 10 us | 6.79 us (static error -0.26 ns, window error 0.59 ns, no drops), from an EN rise with the VCTRL preset settled; with EN raised soon after VDD comes up, lock misses 10 us at tt | no LOCK by the deck's end at 7.06 us (LOCK comes at 7.3 us in the snapshot run) | not locked by the deck's end at 8.54 us (window error 6.68 ns, static -2.01 ns) | not locked by the deck's end at 9.42 us: one LOCK and one RUN drop, window error 2.29 ns | pending (three recorded attempts) |
| tap error (tap_err_ns, taps) | <= 2 ns | codes 2-7: 0.34 / 0.48 / 1.77 / 1.80 / 1.35 / 1.25 ns; code 0 4.18 ns; code 1 not judged (its state lost LOCK) | 3.55 ns (codes 0-7: 3.49 / 0.57 / 1.31 / 1.33 / 1.68 / 2.19 / 2.57 / 3.55 ns) | codes 2-7: 1.17 / 1.18 / 0.95 / 1.97 / 2.72 / 3.30 ns; codes 0-1 not judged | codes 2-7: 0.22 / 0.20 / 0.44 / 1.35 / 2.69 / 1.42 ns; codes 0-1 not judged | pending (three recorded attempts) |
| ZCD delay (delay_ns, zcd; zcd_delay_drawn in signoff/ab_zcd.toml) | <= 4 ns | 3.28 ns | 3.55 ns | 3.90 ns | 2.81 ns | met (extracted layout), for a 100 ps step from 20 mV below to 5 mV above the comparator's own rising trip; a deeper start gives a longer delay; signoff run signoff/ab_zcd.toml: 3.27 / 3.56 / 3.93 / 2.81 ns |
| ZCD current (idd_ua, zcd) | <= 300 uA | 240 uA | 229 uA | 258 uA | 223 uA | met (extracted layout), with the decision low; the decision-high state draws more |
| ZCD offset (offset_mv, zcd, 40 samples) | +/-15 mV at 3 sigma | -9.7 to +13.7 mV (sigma 3.89 mV) | -8.1 to +15.3 mV | -8.7 to +15.2 mV | -10.4 to +12.9 mV | met at tt, where the row runs its samples (extracted layout); the other corners from `signoff sim ... zcd --corner CORNER` with 40 samples: over at ss_cold and ss_hot (listed, zcd-offset-trim) |
| OVP trip error (bench mm_ovp, deck bench/blocks/ovp.sp; the project's rows ovp_trip_error_up/_dn, ovp_trip_corner_up/_dn) | +/-20 mV on VOUT | mean +/- 3 sigma -5.7 to +8.1 mV up, -6.1 to +7.9 mV down (10 samples); nominal +1.1 / +0.8 mV | +0.5 / +0.1 mV | +0.9 / +0.7 mV | +2.0 / +1.7 mV | met |
| VCO tap spacing under mismatch (mm_vco; vco_tap_spacing_mm) | <= 0.4 ns, every sample | 0.67 to 1.37 ns (10 samples; 0.13 ns without mismatch) | | | | pending |
| driver replica tracking under mismatch (mm_drvrep; replica_tracking_mm) | +/-0.8 ns, every sample | +0.010 to +0.067 ns (10 samples) | | | | met |
| EA's OTA alone (ea_ac; ea_gain, ea_phase_margin, and at the floor duty's VERR) | >= 60 dB, >= 60 deg | 74.4 dB, 78.1 deg; 72.2 dB, 77.5 deg | 73.9 dB, 86.6 deg; 72.5 dB, 85.8 deg | 73.0 dB, 80.4 deg; 70.3 dB, 79.8 deg | 75.2 dB, 76.0 deg; 73.3 dB, 75.3 deg | met (network zero 3.9 / 3.3 / 3.0 / 5.1 kHz, pole 127 / 106 / 98 / 167 kHz) |
| charge pump's OTA (pfdcp; cp_ota_margin_acquire/_run, cp_ota_startup) | >= 45 deg, <= 1000 ns | 77.4 / 76.8 deg, 145 ns | 79.7 / 78.0 deg, 186 ns | 78.2 / 78.3 deg, 168 ns | 77.1 / 75.3 deg, 129 ns | met |
| ab_bias start-up and outputs (bias; bias_startup, bias_current_low/_high) | <= 1200 ns; 9-11 uA | 840 ns; 9.78-9.80 uA | 947 ns; 9.35-9.41 uA | 893 ns; 9.68-9.70 uA | 794 ns; 9.85-9.88 uA | met |
| regulation, model agreement | model | not built | | | | pending |
| logic bench, reset, flow | logic | not built | | | | pending |

Other figures (schematic):

| figure | value | run |
|---|---|---|
| loss split at tt (mW) | in 485, out 419; gate 22.4, pins 7.5, control 0.86, switches and rest 35.5 (run 1) | CI's rectifier run at tt, schematic with ab_zcd extracted |
| coil current, bridge lag at tt | 0.44 A peak, bridge fundamental 63.9 deg behind the current, D = 0.742, code 3 | CI's rectifier run at tt |
| modulator gain, output conductance | dI/dVERR -0.38 / -0.11 / -0.46 / -0.24 A/V and dI/dVOUT -0.065 / -0.062 / -0.066 / -0.099 A/V at tt / ss_cold / ss_hot / ff_cold (runs 1-3 of the rectifier deck); the plan by hand assumed -0.5 to -1.5 A/V, so the EA's gain is 21 with its zero at 3.9 kHz, and the regulation loop crosses at 5.1-18.5 kHz (ss_cold's under DR17's 12-30 kHz) | CI's rectifier runs |
| hand-off at tt | pull-in 0.44 us, LOCK and the hand-off to code 3, every gate edge within 2 ns from 6.79 us; the crossing stepped -3.86 ns at RUN's entry | CI's pll run at tt |
| comparator blanking (this head) | a gate 0.5-3 ns early at code 0 (cases g05-g3): one ZC rise each, 0.9-2.4 ns after SW's crossing, at every corner; no edge with V_DS positive at GNA's fall (a); one rise in b, b2 and f (the current still negative at GNA's fall, listed); the latch closes 6.3-7.5 ns after GNA's 2.1 V point | bench/blocks/zcd_blank.sp, extracted |
| lock detector | lock after 8.8 / 12.0 / 12.2 / 6.0 cycles at zero error; near window 3.5 ns, 17 ns once locked; NOREF 519-665 ns | bench/blocks/lockdet.sp |
| charge pump (this head, before the latch capacitors) | RUN 1.14-1.27 uA, ACQUIRE 11.9-12.8 uA over the corners; static error from the pump alone -0.04 to +0.15 ns (RUN), +0.03 to +0.08 ns (ACQUIRE) at 0.8 V; a missed REF edge pumps 31.3-39.9 ns; idle-node OTA 75-80 deg, settled 129-186 ns after VDD's ramp | bench/blocks/pfdcp.sp, four corners |
| PLL alone (this head, before the latch capacitors) | lock from EN 3.90 us (tt), 3.00 us (ff_cold), static error -0.26 / +0.19 ns | bench/blocks/pll_core.sp, GEAR high |
| error amplifier (with the network of gain 11, before the change to gain 21) | OTA 73.0-75.2 dB, 5.3-9.3 MHz, 77-87 deg; VERR at rest 0.441-0.447 V after RUN, no overshoot for VOUT +20 mV | bench/blocks/ea_ac.sp, bench/blocks/ea.sp, four corners |
| ab_timing (this head) | GEAR falls with RUN (within 0.03 ns); LOCK low 3 periods: RUN holds; 14 periods: RUN clears 6.81 periods after LOCK's fall, back with the code at 2 when LOCK returns | bench/blocks/timing.sp, four corners |
| simulation cost (DR9, DR15) | 124-204 CPU-seconds per simulated us (pll, taps, rectifier), up to eight runs at once; CI on eight cores: 1902 s wall, 238.1 CPU-minutes (budget 200) | CI's run of 87d9cff on a clean clone |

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
| EN | in | 1.8 V | enable; low: passive bridge (gates off), OVP still active. Hold EN low while VDD comes up and until the VCTRL preset has settled, which takes tens of microseconds (C1 is charged from the preset's 4.3 uA). There is no power-on reset or undervoltage lockout yet: with EN high while VDD ramps, the RUN latch can power up set, so that the bridge switches unlocked until the loss-of-lock clear |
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
| ACQUIRE | EN high, RUN low, TMODE low | both low sides on (D = 0), so REF is the i*R_on crossing; code 2; the EA preset to the floor duty | acquisition pump (GEAR high) |
| RUN | set by LOCK, latched; cleared by EN low, NOREF (REF missing about 4 periods), TMODE, or LOCK low for 8 periods (7 P0 edges) | pulses from P0/P8, duty from the EA; enters at code 2 with D at its floor (the crossing keeps its phase), then one code step every 8 periods toward PH | RUN pump (GEAR low) throughout, through code steps, PH changes, OVP returns and LOCK drops |
| TEST | TMODE high | gates off (OVP still acts) | REF = TCLK, acquisition pump |

OVP: above 4.26 V both low sides turn on until 4.24 V, whatever EN, LOCK or TMODE; after the burst the code
returns through code 2 and steps again, as at RUN's entry. A loss of lock in RUN (LOCK low for 8 periods)
clears RUN, so ACQUIRE (both low sides on) stops the wrong-timed pulses, relocks with the acquisition pump
and hands off again from code 2 (DR22).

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
| EA | two-stage Miller OTA, VOUT/3.5 against VREF, network mid-band gain 21 (VOUT to VERR 5.6), zero 3.0-5.1 kHz, pole 98-167 kHz over the corners; OTA alone 73-75 dB, 5.3-9.3 MHz, 76-87 deg (CI's ea_ac run, schematic); preset to 0.45 V while RUN is low |
| regulation loop (by hand) | crossover about 20 kHz per A/V of modulator gain dI/dVERR: 12-30 kHz for -0.50 to -1.51 A/V with 75-86 deg at every corner and load (the EA's measured response, C_OUT 22 uF, 42 and 210 Ohm; ip/ab_ea.spice has the table); the rectifier bench measures dI/dVERR and pm_deg at each corner |
| ZCD | 7.7-11.3 mV hysteresis (extracted), ZC held high >= 14 ns; the sense path and latch stay open 6.3-7.5 ns after GNA's fall (a second sense switch gated from the latch enable), so a gate edge up to 3 ns early at code 0 keeps its crossing (DR19); then the decision is held while QNA is off |
| OVP | 4.26 V rising, 4.24 V falling: a divider of 71 equal poly units tapped at 20/71 against VREF, hysteresis (20.2-20.4 mV) in the divider; 23-30 uA; 0.23-0.47 us from a 1 mV/ns crossing |
| PLL | nine-NAND PFD of static gates (DR20); pump 12.3-12.8 uA (ACQUIRE) / 1.14-1.27 uA (RUN), R 15 / 43 kOhm, C1 109 pF; pump timer about T/4 (a missed REF edge pumps 31-40 ns); lock detector near window T/44 (3.4 ns), 5T/44 once locked |
| PLL loop (by hand, `ip/ab_pfdcp.spice`) | ACQUIRE 497-568 kHz, 58-63 deg; RUN over the tank factor k: k = 1.05 143-167 kHz, 68-74 deg; k = 2 258-297 kHz, 60-65 deg; k = 3 368-419 kHz, 50-55 deg (tt / ss_cold / ss_hot / ff_cold; Icp and Kvco from bench/blocks/pfdcp.sp, schematic). Below the 150 kHz floor at ss_cold, k = 1.05 (143 kHz): a code-dependent RUN pump would close it and needs a code port on ab_pfdcp |

## Layout: ab_zcd

![ab_zcd layout](docs/ab_zcd_layout.png)

ab_zcd is drawn by `layout/ab_zcd.tcl` (Magic, `make layout`; the plot by `layout/plot.py`) in 127.1 x 30.6 um
(3,896 um2). The PMOS sit above a metal1 routing channel and the NMOS below it. The input pair is one
diffusion of sixteen W=5/L=0.5 fingers with an end dummy on each side; M1 and M2 sit in drain-sharing pairs
in the order A B B A B A A B, so both centroids fall at the strip's middle. The pair shares an n-tap ring
with the tail's ten W=4 fingers and their reference diode. The NMOS loads lie under the pair as twelve
W=0.75 fingers in the mirror-symmetric order M3 M6 M4 M5 M6 M3, with end dummies; the hysteresis pair
shares its source between its two fingers. The thick-oxide sense switch and clamp form one strip on an
isolated PGND substrate inside their own PGND p-tap ring, with the second sense switch (gated by the latch
enable) at both ends of that strip; the thin NMOS sit in VSS p-tap rings. The logic
row of kit cells lies between two rings, with the MIM capacitors of the deglitch above the timer devices.
Every port is labelled on metal1 in the top cell. The channel's tracks are assigned in the script from this
block's own nets (nets whose extents do not overlap share a track). `signoff run signoff/ab_zcd.toml`: DRC
clean in KLayout and Magic, LVS 79 devices and 8 ports matched, 395 fF of extracted wiring; the planted
layout fault (`tests/faults/layout_pair_drain.patch`, a drain pair of the input pair on the wrong net) is
caught by LVS. The GDS is built into build/ and not committed.

## How to run

Needs ngspice 45, Magic, Netgen and KLayout, the sky130A kit under $PDK_ROOT, Python 3 with numpy and pytest, GNU make, and the
project's sign-off tool `signoff` (installed on the machine; `signoff help`). Only a `signoff run` whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed is on the pending list.

    make layout                         # ab_zcd's GDS into build/gds (Magic); the simulating targets make it first
    make rectifier                      # the whole receiver at tt: efficiency, VOUT, control current, losses
    make sim BENCH=pll CORNER=ss_cold   # one bench at one corner
    make test                           # what CI runs (.ci/run): pytest, then signoff run on signoff/*.toml
    make presets                        # the rectifier's whole-state presets at the four corners (bench/snap.sp)
    make rest CORNERS=ss_cold           # a column's output nodes moved to where the EA's integrator rests, C1's
                                        # plate to VERR (before make trim, where the snapshot left VOUT low)
    make trim DVERR=a,b,c               # one run a point of VERR's preset moved by dverr, then VERR moved to the
                                        # zero of C_OUT's current between the two points that bracket it
    make resnap                         # 16 periods from each trimmed column, whose last point becomes the column
    make taps-states                    # the taps bench's 32 states, 8 codes a corner (tools/taps_states.sh)
    make states                         # the settled code-1 state at ss_cold (bench/snap_code.sp) for the code-0 case
    make cases [CORNER=tt]              # the receiver's disturbance and bad-input cases (bench/case_*.sp)
    make step | make ovp | make startup # runs outside CI; results in docs/outside_ci.md
    signoff sim bench/blocks.toml BENCH --corner tt   # a block deck (bench/blocks/*.sp) while designing

Presets (DR21): a receiver run that starts in RUN begins from a whole state, every node's voltage and the
inductors' currents at one instant of a settled run from EN (`bench/snap.sp`), written by
`tools/presets.py` into `bench/rectifier_presets.spice` (generated; do not edit), one column a corner, each
with a checksum of the files it was made from (ip/, the layout script, the fixture, the receiver wiring, the
snapshot decks). A snapshot from EN leaves the duty at its floor (the EA's integrator is slower than the
run), so `make trim` moves VERR's preset to the zero of C_OUT's current and `make resnap` takes the whole
state again at that operating point. At ss_cold the snapshot also leaves VOUT 34 mV under regulation (C_OUT
drains through the 7.3 us acquisition), so `make rest` first moves that column's output to where the EA's
integrator rests, with no current in R2. The taps bench starts each code 0-7 from its own state in
`bench/taps_presets.spice` (generated by `make taps-states`: the corner's own code from its rectifier preset
with VREF at 1.3 V, so that the duty sits at its floor, then one code at a time up and down, 32 periods each;
each entry says whether the receiver was in RUN at its code at the snapshot). `tests/test_presets.py` fails
when a column or an entry is stale: after such a change remake them with `make presets`, `make trim`,
`make resnap` (about 40 minutes on eight cores) and `make taps-states` (about 2.5 hours).

Files: `ip/` one block a file (hand-written SPICE, sizes explained beside each device); `bench/` the decks,
the coil fixture (`fixture.spice`), the receiver with its control inputs (`receiver.spice`), the start from
EN (`from_en.spice`), the RUN-state presets (`run_state.spice`, `rectifier_presets.spice`, `taps_presets.spice` and
`code1_presets.spice`, generated by `tools/presets.py`), the cases (`case_*.sp`, `case_body.spice`);
`bench/blocks/` block decks used while designing; `tools/` the measurements .meas cannot make (with tests in
`tests/`); `tests/faults/` the planted faults; `signoff/` the configurations, the locked limits and the
pending list; `docs/` failures, the review table and runs outside CI; `doc/design_review.rst` the cases of
the second review.

References (cited, not included): "A Cost-Effective Adaptive Rectifier for Low Power Loosely Coupled
Wireless Power Transfer Systems" (Ozalevli et al.), Sec. III (principle, deglitch and hysteresis of the
zero-crossing comparator, PLL compensation); "Design of a Single-Stage Wireless Charger with
92.3%-Peak-Efficiency for Portable Devices Applications" (Cheng et al.).

# Design failures

Each failure met while designing, with its cause and fix. Figures name the run (bench, corner, view).

## ab_ea: first stage squeezed out of saturation
- Seen: `bench/blocks/ea.sp` at tt (schematic): with VOUT 20 mV above regulation VERR drifted down instead
  of up; the inverting input sat 13.5 mV away from the non-inverting one.
- Cause: the kit's standard pfet_01v8 needs about 1.17 V of Vsg at 5 uA (W/L = 4/1), so the mirror load
  left the NMOS input pair 0.16 V of Vds at VDD = 1.8 V: triode, little gain.
- Fix: low-Vt PMOS (pfet_01v8_lvt) for the load and the second stage, sized for equal Vsg. Same run: the
  loop now holds VFB to VREF within 0.1 mV and integrates the right way.

## ab_ramp: PMOS cascode with its gate at VSS
- Seen: by reading the netlist before its first run: the cascode's source sits one Vsg above its gate, so
  the ramp could not pass about 0.5 V.
- Fix: no cascode; a long (L = 2 um) mirror device keeps the current flat to 1.3 V at VDD = 1.62 V.
  `bench/blocks/ramp.sp` at tt: 0 to 1.21 V in half a period.

## ab_timing: ramp-reset pulse too short
- Seen: `bench/blocks/timing.sp` at tt: RRST 0.65 ns wide with two clkdlybuf4s50 cells (then two
  dlygate4sd3 cells, also 0.65 ns): the 1 pF ramp capacitor's switch (tau 0.3 ns) leaves a pedestal.
- Fix: five dlygate4sd3 cells: RRST 1.78 ns at tt, 1.16 ns at ff_cold.

## ab_ovp: tap-select transmission gate and charge injection
- Seen: `bench/blocks/ovp.sp`: a transmission gate at the 1.2 V divider tap did not conduct at ff_cold; with
  minimum-size switches on a bare tap, charge injection exceeded the 5.6 mV hysteresis step and OVP
  oscillated at ff_cold.
- Fix: hysteresis by an NMOS switch (source at VSS) across one square of the bottom resistor, and a 1 pF MIM
  capacitor on the tap.

## ab_bias: VCTRL preset without its bias
- Seen: first whole-receiver run, a debug copy of the rectifier deck (not committed) at tt (schematic), 2.4 us: the VCO ran at about
  4 MHz from EN on, VCTRL at 0.22 V, and the PLL never locked.
- Cause: ab_bias switched ICP and IVCO off with EN low, but ab_pfdcp presets VCTRL from a replica of the
  VCO's bias while EN is low: with no bias the preset was meaningless.
- Fix: ICP and IVCO are always on (IOVP was already); the same run then started the VCO near f0 (VCTRL 0.72 V).

## Benches: each deck simulated twice
- Seen: the first whole-receiver deck printed every figure twice, the second time with its parameter
  measures failed, and took twice as long.
- Cause: in batch mode ngspice runs the netlist's analysis after a .control block that already said `run`.
- Fix: the .control blocks end with `quit` after writing their data.

## Benches: measurement expressions
- Seen: "unknown controlling source lpac1" (a pin inductor's current in a .meas expression) and failed
  measures for `atan2(...)` and `...*180/pi`.
- Fix: 0 V probes in series with the power pins; the phase from acos/sgn, the degree factor as a number.

## Whole receiver: flops flip in long time steps
- Seen: the same debug copy at tt with a 2 ns maximum step and trtol = 40 (to save time): LOCK rose within 0.3 us of
  EN, NOREF pulsed while REF was present, RUN set and cleared at once.
- Cause: a kit flop changes state inside one long step (seen also in the PLL's own deck with 1 ns steps).
- Fix: maximum step 0.25 ns and trtol = 20 in every receiver deck; the cost is about 4x in CPU time.

## Simulation time (DR9)
- Seen: the whole receiver is about 1,560 devices (PLL about 970 of them, lock detector about 480); with
  KLU, trtol = 20 and a 0.25 ns maximum step a microsecond costs several CPU minutes, far above the plan's
  budget (rectifier <= 12 min a corner).
- What was done: the rectifier run is cut to about 6 us (start, then a 16-period window) and leaves out the
  load step (make step runs it); the pll run holds each code 1 us. Still open: fewer devices in the lock
  detector and the tap loads.

## ab_ea: a preset of C1 alone leaves VERR at the floor for microseconds
- Seen: `bench/blocks/ea.sp` at tt (schematic), first preset for DR11: the second stage off and C1 charged to
  VFLR - VREF while RUN was low; VERR sat near 0 V, and after RUN rose it climbed to the preset only with
  R2 C2 (1.3 us): 0.24 V 2 us later.
- Cause: with the OTA's output forced, C2 (VERR to X) was charged to the whole of VREF; at RUN's rise the
  OTA sees no error (X = VFB) and nothing moves VERR but the current through R2.
- Fix: VERR is held at VFLR too (a transmission gate) and the 30 uA sink is switched off while RUN is low.
  Same deck: VERR 0.45 V before RUN at all four corners, 0.08-0.18 V for about a microsecond after RUN's
  rise (the second stage coming on), below the ramp at the floor tap (0.6 V) throughout.

## Receiver decks: trtol = 7 triples the cost
- Seen: the pll deck's first 1.5 us at tt (schematic, 1 ns maximum step): with trtol = 7 the run had not
  finished after 10 CPU-minutes (over 400 CPU-seconds per simulated us); with trtol = 20 it took 228 s
  (152 s/us), and 239 s with `.option bypass=1` added (no gain).
- Cause: the ring VCO, the tap paths and the kit flops switch somewhere in almost every nanosecond; the
  tighter truncation-error bound shortens every step around those edges.
- Fix: the receiver decks keep trtol = 20 with a 1 ns maximum step; the comparison of edge times with a
  0.25 ns maximum step is below.
- Comparison (the pll deck's first 1.5 us at tt, ACQUIRE, schematic, trtol = 20): with a 1 ns maximum step
  ZC's and REF's rising edges came up to 1.39 ns away from those of a 0.25 ns run, and FB had 9 rising
  edges where the 0.25 ns run had 11; the coil current's zero crossings agreed within 68 ps. The
  comparator, reading a V_DS that moves about 2 mV/ns, is what the long steps get wrong. The receiver
  decks therefore keep the 0.25 ns maximum step (0.25 ns: 346 CPU-seconds for the 1.5 us, 230 s/us,
  with the first cut's lock detector; 1 ns: 210 s).

## ab_pfdcp: the RUN pump too weak against its own offset charge
- Seen: the pll deck's lock and hand-off at tt (schematic, 7 us, the steered pump at 0.27 uA in RUN with
  R = 98 kOhm): the gear dropped at 5.92 us and over the next 8 periods the gate-edge error drifted from
  +0.9 to +2.1 ns, past the 2 ns of the tap-error row.
- Cause: the pump-alone bench had shown a net 0.1-0.2 fC a cycle at zero error; against 0.27 uA that is a
  static error of 0.4-0.7 ns before the tank's gain and the replica's, and the proportional gain fell 7x
  at the gear's drop.
- Fix: RUN at 1 uA with R = 51 kOhm (the same I R^2 C1, so the same margins by hand, about 1.9x the
  crossover); the gear's drop now lowers the proportional gain 4x. Pump alone at tt: -0.22 ns.

## Receiver decks: eight runs at once ran out of memory
- Seen: four pll runs and four rectifier runs at once (schematic, 24 GB machine): the kernel killed the
  pll run at ss_hot after 43 CPU-minutes; the others held 2.7-4.2 GB each and were growing.
- Cause: the decks saved every node at every time point.
- Fix: both decks `.save` only the vectors their measures, posts and the presets read.

## Receiver decks: trtol = 7 with a 1 ns maximum step, measured again (DR15)
- Run: the pll deck's first 1.5 us at tt (schematic, ACQUIRE, the 59-device lock detector), four copies that
  differ only in trtol and the maximum step; edges of ZC, REF and FB compared with the 0.25 ns run at their
  VDD/2 crossings (both low sides are on in ACQUIRE, so the coil current and ZC do not depend on the loop).
- Figures: trtol 20, 0.25 ns: 217 CPU-s (145 s/us), the reference. trtol 7, 1 ns: 373 s (249 s/us), ZC up
  to 230 ps and REF up to 207 ps away. trtol 10, 0.5 ns: 284 s, ZC up to 422 ps away. trtol 20, 0.5 ns:
  181 s (121 s/us), ZC up to 216 ps and REF up to 407 ps away. FB's edges differ by up to 16 ns in every
  copy: the acquisition's path itself moves with the step.
- Cause: as before, the tighter truncation bound shortens every step around the ring's and the flops'
  edges, and a longer maximum step leaves the comparator's slow input inaccurate.
- Result: no setting meets 50 ps against the 0.25 ns run at a lower cost; the decks keep trtol 20 with
  0.25 ns. The cost has to come from fewer devices and less simulated time.

## ab_ovp: trip error over its budget (mismatch, ff_cold)
- Seen: the first cut (divider of unequal w=1.41 strips, pair W=20 L=2, 200 kOhm loads of w=0.35 poly,
  stage 2 at W=4 L=1 with a W=2 L=1 PMOS mirror): sigma 6.4 mV on VOUT over 8 samples at tt, and a
  -4.6 mV shift at ff_cold, against +/-20 mV at mean +/- 3 sigma over the corners. On the stimulus of
  `bench/mm_ovp.sp` (the first 282 us of `bench/blocks/ovp.sp`, since merged into it; 10 fixed-seed samples, tt, schematic) it gives mean -0.8 mV, sigma 6.7 mV (mean
  +/- 3 sigma -21.0 to +19.3 mV); on that of `bench/blocks/ovp.sp` it trips at 4.2546 / 4.2348 V at
  ff_cold (-5.4 / -5.2 mV).
- Cause: the comparator, not the divider. The tap's share of VOUT moved only -61 ppm (0.26 mV on VOUT)
  from tt to ff_cold; the pair's offset (x3.55 on VOUT through the 20/71 divider) and stage 2's offset,
  divided by stage 1's gain of ~14, set both the spread and the corner shift.
- Fix: 71 equal res_high_po_2p85 units (the ratio counted, 20/71), pair W=32 L=8, loads 240 kOhm of
  w=0.69 poly (gain ~17), stage 2 at L=4 with an lvt PMOS mirror. Same benches, schematic: nominal trip
  error +0.5 to +2.0 mV over the four corners; 10 samples a corner, sigma 2.3 to 3.1 mV
  (the most at ff_cold), mean +/- 3 sigma -6.7 to +12.4 mV at worst (ff_cold, falling trip).
  Current 22.9-26.7 uA near the trip, at most 29.8 uA at VOUT = 5.5 V.

## Benches: mismatch deck of the VCO over a CPU-minute a sample
- Seen: `bench/mm_vco.sp` as first written (four 2.2 us runs to search VCTRL by secant) took 149
  CPU-s for one sample at tt.
- Cause: 8.8 us of ring simulated for one figure; the period settles within 0.01 ns by P0's second
  rising edge.
- Fix: one 0.75 us run at 0.72 V for the frequency, one 1.2 us run at VCTRL moved by tt's Kvco
  (17 MHz/V), figures from the fourth to sixth edges: 29 CPU-s a sample, 6.774-6.791 MHz over the
  10 samples.

## ab_zcd layout: first drawn cut too slow
- Seen: `signoff run signoff/ab_zcd.toml` (extracted layout, first cut): zcd delay 4.73 to 6.37 ns over the
  four corners (limit 4 ns, 6.37 ns at ss_hot); 596 fF of wiring in all.
- Cause: one channel track per net and side, every net joined by a metal2 column right of all the devices:
  tracks ran the block's whole width (X 63, Y 65, OUT1 33 fF; EN-D9 and ZCB-ZD coupling 15 and 13 fF); the logic
  row sat at the far end, so OUT1, D9 and the logic path's nets crossed the whole block.
- Fix: tracks packed by extent (nets that do not overlap share a row), each column at the free place nearest
  its net's middle, X/Y and OUT1/D9 kept a row apart, the stage-2 PMOS mirror in an n-well island of the NMOS
  row, the logic row beside stage 2 and raised to the channel, supply stripes joined to the rings' metal1 bars
  instead of the channel. Same run: 2.81 to 3.91 ns (3.91 ns at ss_hot), 349 fF of wiring.

## ab_zcd layout: implant spacing at the logic row
- Seen: `signoff run signoff/ab_zcd.toml`: KLayout psdm.1 (0.38 um) between the kit cells' p-implant and the
  VSS ring's, which Magic's rules did not report.
- Cause: the kit cells' top edge 0.065 um from the ring's p-implant.
- Fix: the logic row between two rings, 1.6 and 1.7 um from them; both decks clean.

## ab_vco: tap spacing error under mismatch
- Seen: `bench/mm_vco.sp`, 10 fixed-seed samples at tt (schematic, 6.774-6.791 MHz): worst
  adjacent-tap spacing error 0.67 to 1.37 ns (mean 1.02, sigma 0.22 ns) against 0.4 ns; 0.13 ns
  without mismatch. The errors repeat period after period (within 0.03 ns from P0's fourth edge
  on): each stage's own delay.
- Cause, from trial copies of ab_vco on the same deck and seeds (tt, schematic):
  - the starving sources drawn with m= carry one draw of a single finger's mismatch (an m=4 nfet
    w=1 l=2 spreads 6.1 % in current, a single w=4 l=2 device 2.0 %); as single devices of the same
    total width the spacing error is still 0.55-1.50 ns, so they are not what sets it;
  - the stages' minimum-length switch and latch devices at four times the area (W and L doubled):
    0.34-0.61 ns (mean 0.46, 6.79-6.82 MHz);
  - the tap buffers at four times the area alone: 0.52-1.14 ns;
  - both: 0.32-0.64 ns (5.6-6.3 MHz); switches and latches at nine times the area with the tap buffers
    at four: 0.30-0.54 ns (5.2-5.7 MHz). These two ran below 6.78 MHz because the deck's one-step
    VCTRL correction assumes ab_vco's own Kvco (not rerun at 6.78 MHz; the errors scale about with T).
- Fix: not made. The ring's switch and latch devices need several times their area (and the node
  capacitance retuned to keep f0 in range), the tap buffers more area too; still open.

## ab_zcd layout: latch closing late after extraction
- Seen: `bench/blocks/zcd_blank.sp` on the extracted layout (a configuration with ab_zcd's layout key, outside
  CI): in case f one ZC rise at every corner, the latch closing 0.39 to 0.78 ns after the comparator moved
  (margin_f_ns -0.44 / -0.78 / -0.39 / -0.52 ns at tt / ss_cold / ss_hot / ff_cold; schematic +0.48 to +0.53 ns).
- Cause: F, the follower's output that its 20 uA sink pulls down when GNA falls, carried 20 fF of wiring: the
  follower sat at the start of the NMOS row and the nand it drives at the end of the logic row.
- Fix: the follower, its sink (two fingers sharing one F region) and the latch-enable switch beside the nand,
  the timer and blank PMOS in an island next to them and the MIMs above them (F 4.8 fF). Same deck: no ZC edge
  in f, margin_f_ns 0.34 / 0.25 / 0.31 / 0.33 ns.

## ab_timing: slave latches did not write at ss_cold (transistor-level rebuild)
- Seen: `bench/blocks/timing.sp` at ss_cold with ab_timing rebuilt from transistors (to cut the receiver's
  device count, DR15): the 8-period counter stuck and the code stayed at 2.
- Cause: the slave's keeper (L = 1) held the node at 0.49 V against a minimum-width PMOS write path.
- Fix: PMOS of 0.84 um in the slave's write gates and keepers at L = 4; the same deck then steps the code
  as the kit-cell version did at all four corners.

## ab_timing: the ramp-reset pulse spread over the corners
- Seen: RRST (a pulse at each P0M edge, 1.2-2.5 ns wanted) from long-channel or poly-RC delay stages spread
  over 2x between ff_cold and ss_cold.
- Cause: both delays scale with the corner's drive and resistance together.
- Fix: inverters loaded by MOS gate capacitors plus a high-threshold stage: 2.07x spread, 1.17-1.20 ns at
  ff_cold (just under 1.2 ns; the kit-cell version gave 1.19 ns there) to 2.43 ns at ss_cold
  (`bench/blocks/timing.sp`, schematic). Still at the window's edges.

## PLL at ff_cold: the PFD's flops miss clock edges in the receiver
- Seen: the pll deck at ff_cold (schematic, 1 uA RUN pump) never raised LOCK in 9.9 us. A run of the
  deck's first 3.6 us saving UP, DN, VCTRL, REF, FB and the supplies (trtol 20, 0.25 ns maximum step):
  at 1.18 and 2.36 us REF rose cleanly (0 to 1.98 V in 0.5 ns) and UP did not rise; FB then set DN,
  which stayed high for a whole period (the ACQUIRE pump keeps the PFD's state, only the T/4 timer cuts
  the current), VCTRL fell and the loop, 2 ns from lock at 2.2 us, slipped a cycle. VDD and VSS moved
  less than 30 mV after the EN step, so the supply is not the cause.
- Cause: a second run of the same 2.45 us saving the UP flop's (kit dfrtp_1) inner nodes: at the missed
  edge the master latch's node flipped from 0 to VDD during one 0.2 ns time step across the clock's
  rise, before the slave could take it; at the edges that worked the solver took 0.07-0.09 ns steps
  there. The same flop alone at ff_cold (same options and edge timing, 40 edges) missed none. With
  trtol 7 (same deck, 3.6 us, 958 CPU-s against 691) there were no full-period stuck pulses after
  0.45 us, but two long UP pulses in the first 0.45 us, and the loop rang slowly (error -57 ns at
  1.8 us, +8 ns at 3.5 us, LOCK not yet). Not settled which part is the solver's and which the cell's.
- Fix: not made. Candidates: a PFD built from static gates without clocked pass gates and floating
  nodes, or tighter step control around the clock edges where it costs little; the ff_cold acquisition
  (pump limited to T/4 a period in ACQUIRE) is slow even without the misses.

## ab_vco: larger ring devices move the frequency curve across corners
- Seen: trial copies of ab_vco (schematic; ip/ab_vco.spice unchanged) with the starving sources as
  single devices, the stages' switch and latch devices at about 8x the area (main pfet 2.5/0.5,
  nfet 1.25/0.5, latch pfet 1.25/0.5, nfet 1.05/0.5), the tap buffers' first inverter
  at 2.5/1.2 and 0.84/1.2 (2.4x), the node MIM cut from 4.3 to 1.85 um square (f at tt).
  `bench/mm_vco.sp`, 10 samples at tt: 0.137-0.339 ns (6.778-6.806 MHz), against 0.667-1.37 ns for
  ab_vco as it stands (6.774-6.791 MHz, same seeds). With the starving sources as pfet 4/4 and nfet 3/3
  (W/L 1, lower gm/Id; MIM 1.95 um square): 0.121-0.263 ns (6.808-6.844 MHz).
- But: `bench/blocks/pll_vco.sp` at the preset gives 7.01 / 7.88 / 7.82 / 6.34 MHz at
  tt / ss_cold / ss_hot / ff_cold, against 7.06 / 6.47 / 7.19 / 7.26 MHz for ab_vco as it stands
  (+22 % at ss_cold, -13 % at ff_cold), so ab_pfdcp's VCTRL preset and the loop's Kvco no longer
  hold. Those W/L 1 sources also cut the range's top (VDD - 0.4 V) to 9.65 MHz at tt and 6.21 MHz at
  ss_cold (below f0 + 25 %; likely the sources' headroom at the top currents). Doubling the stage
  currents and the node capacitance (MIM 5.2 um square) keeps the composition closer but still gives
  7.83 / 7.87 / 7.56 MHz at tt / ss_cold / ff_cold and 166 uA at the range's top at ff_cold.
- Cause: cutting the spacing error needs switch, latch and buffer gate area, and that area replaces
  MIM on nodes whose capacitance is fixed by Itot and f0. Gate capacitance does not follow the MIM's
  corner spread; since the trial with twice the MIM still moved at ss_cold, the stages' longer switches
  at low VDD may add to it (not settled).
- Fix: not made; ab_vco is unchanged. Larger devices need the VCTRL preset and the loop's gain
  retuned together with the ring (or a ring whose node capacitance stays MIM-dominated at more
  current within the 150 uA budget).

## PLL at 1.62 V: cycle slips at codes 0-1 of the pll deck's sweep
- Seen: CI's pll run (schematic, ab_zcd extracted, transistor-level ab_timing), from its edge files: ss_hot
  locked (LOCK and RUN 4.54 us, gear down 8.0 us) with its gate edges 2.9-3.3 ns off before tsweep; ss_cold
  locked at 6.53 us (gear down 7.69 us). In the sweep, with VREF raised so the duty sits at its floor, both
  slipped cycles at codes 0-1 (FB against REF up to 50-83 ns, one LOCK drop) and settled again only by codes
  6-7; ss_cold also saw 0 to 2 ZC rises a period. tt, same run, kept codes 1-5 within 1.96 ns.
- Cause: not found. Not yet separated: the extracted comparator's later blanking release (15-20 ns against
  9.5-13 ns on the schematic), the new ab_timing, and the 1 uA RUN pump at the low codes' tank gain.
- Fix: not made.

## ab_vco: tap spacing under mismatch, the three recorded attempts
The row vco_tap_spacing_mm (every one of 10 fixed-seed samples within 0.4 ns, `bench/mm_vco.sp` at tt,
schematic) stays unmet: ab_vco as it stands gives 0.67-1.37 ns (CI's run of the corners release). Each
attempt was a trial copy of ab_vco on the same deck and seeds (the two notes above hold the details):
1. The stages' minimum-length switch and latch devices at four times their area, the tap buffers at four
   times theirs: 0.32-0.64 ns at 5.6-6.3 MHz (still over 0.4 ns; off f0).
2. Switch and latch at about 8x the area, the tap buffers' first inverter at 2.4x, the node MIM cut from
   4.3 to 1.85 um square to hold f0: 0.137-0.339 ns at 6.778-6.806 MHz (meets the row), but
   `bench/blocks/pll_vco.sp` then gives 7.01 / 7.88 / 7.82 / 6.34 MHz at the VCTRL preset (tt / ss_cold /
   ss_hot / ff_cold: +22 % at ss_cold, -13 % at ff_cold), which the loop's preset and gain do not hold.
3. As 2 with W/L-1 starving sources and 1.95 um MIM: 0.121-0.263 ns, but the range's top falls to
   9.65 MHz at tt and 6.21 MHz at ss_cold (below f0 + 25 %).
Best figure of the block as built: 0.67 ns (best sample) to 1.37 ns (worst). Cause: the spacing error needs
gate area in the ring, which replaces MIM on nodes whose capacitance sets f0, and gate capacitance does not
follow the MIM's corner spread. The row stays in signoff/pending with that figure.

## ab_ea: input offset under mismatch took the whole static budget
- Seen: `bench/blocks/ea_ac.sp`, 10 fixed-seed samples at tt (schematic): the VOUT at which the EA balances
  spread 4.158-4.222 V (sigma 21 mV), the whole 21 mV static budget at one sigma.
- Cause: the divider's 0.35 um-wide poly units (about 18 mV of it) and the 10 um2 input pair (VFB - VREF
  sigma 3.0 mV).
- Fix: divider units res_high_po_1p41 l=210 (same resistance), pair w=20 l=2, mirror w=16 l=2: sigma 7.1 mV
  on VOUT (4.186-4.209 V), 1.4 mV at the input; the OTA's phase margin fell from 84-92 to 77-87 deg.

## ab_ea: a kick at RUN's rise
- Seen: `bench/blocks/ea.sp` (schematic, four corners): VERR dips to 0.00-0.06 V after RUN rises and takes
  3.2-4.9 us to settle within 10 mV, without overshoot.
- Cause: the 30 uA sink switches on while O1 is still held at VDD; the charge it puts on C2 returns
  through R2 with the network's pole (about 1.2 us).
- Not fixed: the duty stays at its floor while VERR is below the floor tap's 0.6 V, so the hand-off does
  not see it; a slowed sink switch would remove it.

## ab_zcd: the code-0 window sized on the schematic
- Seen: a ~3.5 ns ramp on LD (`bench/blocks/zcd_blank.sp --schematic`, four corners) closed the latch
  3.4-3.7 ns after GNA's 2.1 V point: case g3 (the gate 3 ns early) got no ZC rise at any corner, g2 none
  at ss_cold and ss_hot.
- Cause: coming up from the body diode (INP at -0.7 V) the comparator needs 1.4-1.7 ns after the crossing.
- Fix: the same sizes with LD's drawn wiring (48 fF) close the latch 6.3-7.5 ns after GNA's 2.1 V point
  (extracted); g3 passes with 1.9-3.4 ns to spare. The schematic alone still misses g2 and g3; every deck
  simulates the extracted layout.

## ab_zcd: arming the code-0 window by V_DS did not survive extraction
- Tried: a skewed copy of stage 2 latched as GNA falls, so that the long window opens only when V_DS is
  above about -14 mV (the cases with the gate early but the current still near zero).
- Schematic: the trip sat at -11.5 to -15.8 mV over the corners; cases b and b2 (V_DS -20 and -30 mV at
  GNA's fall) were not armed and every g case was. Extracted (tt, ss_hot): no g case armed, the copy's
  output rose 0.11 to 0.60 V over 14 ns, and the delay row went to 3.51-4.12 ns (over 4 ns at ss_hot).
- Cause: the copy's output is a high-impedance node carrying 5-10 uA into 16.6 fF.
- Fix: removed. Cases b, b2 and f of the blank deck now give one ZC rise each (after the dead time, when
  the high side's edge moves SW): with the current negative at GNA's fall, a crossing within 3 ns and the
  high side's own edge after the 1-2.5 ns dead time look alike on SW. Reasoned, not yet run in the
  receiver: at code 0 such an edge comes early and the loop moves the gate later, toward the crossing.

## ab_zcd layout: the longer logic row broke the latch-up rule
- Seen: Magic's LU.3 (P-diffusion within 15 um of an N-tap), 18 errors near x = 82 um, after two cells
  were added to the logic row for the V_DS-armed window.
- Fix: a tap cell in the row; the cells left with that window.

## ab_zcd: the blank follows the latch late
- Seen: BLANK asserts 20-29 ns after GNA falls (extracted blank deck), against 10-15 ns in the first cut;
  the blank deck's mean supply rose from 198 to 230 uA at tt.
- Cause: until BLANK, INP stays high through the second sense switch, so stage 2 carries about twice the
  tail; BLANK's weak pull-up starts only once LD's ramp tails off.
- Partial fix: LD's inverter shorts the ramp's sink once the latch has closed (BLANK at 16-27 ns, 225 uA);
  the static supply row is unchanged at 240 uA at tt.

## PLL in the receiver: the nine-NAND PFD's latch solved into its other state
- Seen: the pll deck at tt (schematic, ab_zcd extracted, the static PFD with C1 109 pF) never locked
  in 8.24 us: FB - REF wandered from -50 to +64 ns with cycle slips and LOCK stayed low; the snapshot runs
  of make presets (bench/snap.sp, 8.5-10.9 us) locked and handed off at ss_cold and ss_hot but not at tt
  or ff_cold. A debug copy of the deck saving the PFD's nodes (not committed): at 742.36 ns REF rose with
  the REF side armed (b high, c low since REF's fall at 668.6 ns), and within that one 0.25 ns step b fell
  and c rose with no reset (rstb stayed high), so UP never came and DN ran 79 ns until the timer.
  `bench/blocks/pfdcp.sp`-style replays of the same REF and FB waveforms into ab_pfdcp alone (0.05 and
  0.25 ns steps) did not lose the edge.
- Cause: the cross-coupled NAND latch b/c has two stable states with a = 1; its nodes carry tens of fF,
  a time constant well under the decks' 0.25 ns step, and the solver converged to the other state. A
  static latch does not by itself keep a solver step from losing an edge; DR20's fault is a simulation
  artefact of the step as much as of the flops.
- Fix tried: a 20 fF MIM on each latch node (b, c, e, f), so that the capacitive current over a step is of
  the gates' own drive. Its runs (pll at tt and ff_cold, bench/blocks/pfdcp.sp at tt) are listed in
  docs/outside_ci.md; the presets and the receiver rows wait on them.

## Corner crossings: four blocks miss outside the sign-off corners (make crossings)
- ab_lockdet at ss with low R and C (ss_rclow): LOCK kept through a steady 25 ns error (no drop; a 70 ns
  step drops after 5.2 cycles). Cause, reasoned: the limiter's 75 kOhm x 0.4 pF (about 30 ns) falls to
  about 23 ns with the passives and cuts the sink before 25 ns. Not fixed.
- ab_vco at ff, 105 C, 1.62 V (ff_hot_lv): the range's bottom is 5.84 MHz, above f0 - 25 % (5.42 MHz), so
  lock sits near VCTRL 0.39 V, below the pump's 0.5-1.1 V. Cause: fast thresholds when hot with low Rv and C
  raise the whole range. Not fixed.
- PLL loop by hand: Kvco follows 1/(Rv C), 12.7-26.9 MHz/V over the crossings, so at k = 3 the margin is
  47.4 deg (ss_rclow) and 43.0 deg (ff_hot_lv), and at k = 1.05 the crossover 125 kHz (ff_rchigh). Not
  fixed: a Kvco held against the RC corner, or the code-dependent RUN pump.
- pll_core: no LOCK within 5 us at any crossing, run before the PFD's latch capacitors; not rerun.

## Rectifier presets: the duty held at its floor
- Seen: the rectifier deck from this head's untrimmed presets at tt delivered 152 mA at D = 0.496 (C_OUT
  +52 mA) in run 1 and the same in run 2 (VERR 20 mV higher), so the post's two-run interpolation had no
  gain to work with and printed vout_v = -1 and efficiency_pct = -1; ss_hot 120 and 115 mA.
- Cause: the snapshot runs end about 16 periods after the hand-off, while the EA's integrator (12-30 kHz
  crossover) still sits at the floor-duty preset that it holds until RUN; at the floor the duty does not
  follow VERR, and the zero of C_OUT's current lay 100-400 mV of VERR away, beyond two 20 mV steps.
- Fix: make trim became a scan (bench/trim.sp, one run a point of signoff sim's --at dverr sweep; tools/
  presets.py scan interpolates between the two points that bracket zero C_OUT current). The points and
  the moves are in docs/outside_ci.md.

## Restart check: a plain mean of uneven samples
- Seen: tools/restart_check.py gave 19.7 mA between the snapshot run and the run restarted from its
  whole state at tt (FB - REF within 0.14 ns), though VERR, VOUT and the coil current's peak agreed.
- Cause: it took each period's VOUT-pin current as the mean of the snapshot's raw samples, which ngspice
  spaces unevenly (dense at the switching edges); the restarted run's trace is on a uniform grid.
- Fix: a mean over time (time_mean, the trace interpolated on a uniform grid), with a known-answer test on
  uneven steps; the same pair of runs then differs by 0.83 mA.

## Rectifier presets: a trimmed column is not a whole state
- Seen: from the trimmed presets, the rectifier deck with a 3-period settle and a 6-period window put the
  zero of C_OUT's current 1.59 VERR steps below run 1 at tt (and +1.06 at ss_cold), against 0.52 with a
  4 + 8 period deck from the same presets (schematic, ab_zcd extracted).
- Cause: the trim moves VERR and C1's plate by up to 330 mV, but the tank, the PLL and the bridge in that
  column are still the floor duty's, so each run starts with the tank's current re-settling to the new duty,
  and a shorter settle reads more of that transient.
- Fix: make resnap: 16 periods from each trimmed column (bench/resnap.sp), then the column remade from that
  run's last point, so that run 1 starts at the operating point; the rectifier's columns now carry the
  checksum of run_state.spice and resnap.sp as well.

## Taps states: LOCK lost on the step from code 2 to code 1 at the floor duty
- Seen: make taps-states (schematic, ab_zcd extracted, VREF 1.3 V so that D sits at 0.5): from the settled
  code-2 state, PH at 1 lost LOCK and cleared RUN within the 24-period run at tt, ss_hot and ff_cold, so
  their code-1 entries are ACQUIRE states at code 2, and the code-0 entries (made from those) are states in
  the middle of the hand-off at code 2. At ss_cold (code 2 its own) codes 1 and 0 held, as did codes 3-7 at
  every corner. The entries say so (NOT SETTLED in bench/taps_presets.spice), and the taps bench judges no
  error at those codes.
- Cause: not studied yet. At code 1 and D = 0.5 the bridge fundamental leads the current (theta = 22.5 deg -
  45 deg), so the power and the current's shape change most on this step; the comparator's window is
  101 ns there, so the early-edge cliff of DR19 is not the obvious cause.
- Fix: none yet; tap_error stays pending with it.

## Rectifier deck: the AC run's operating point
- Seen: run 4 of the rectifier deck (the EA's AC response) at tt from the re-trimmed presets ran on in
  ngspice's transient op for more than 20 minutes after gmin and source stepping failed; a copy of the deck
  with every .ic removed did the same, so the presets were not the cause. Earlier runs of the same netlist
  had found the operating point.
- Cause: the AC run solves the operating point of the whole receiver, ring oscillator and latches included,
  though only the second ab_ea is wanted; whether Newton finds it is a matter of luck.
- Fix: the AC EA has its own supply and reference, and run 4 sets the receiver's VDD and EN to 0 V first; the
  response is the same within 0.08 % (tt), and the operating point is found at once. The AC EA no longer
  draws from the receiver's VDD source, so the control current and P_VDD lose its share (0.52 to 0.47 mA
  at tt between the last two tt runs).

## PLL deck: no lock by the deck's end at ss_cold, ss_hot and ff_cold
- Seen: CI's pll run: tt locks at 6.86 us; ss_cold shows no LOCK by 7.06 us, ss_hot has not finished its
  hand-off to code 4 by 8.54 us (window error 6.9 ns), ff_cold drops LOCK and RUN once and ends with 5.2 ns.
- Cause: the deck's end follows the plan's lock budget (LOCK by 5 us), but LOCK comes at 6.5-7.3 us on this
  head, so the hand-off and its window fall after the deck's end; ff_cold's drop is not studied yet.
- Fix: none yet (lock_time pending); a faster acquisition or a deck that ends after the hand-off.

## Regulation loop at ss_cold: the crossover under the EA's zero (loop_stability)
- Seen: CI's rectifier run at ss_cold (schematic, ab_zcd extracted): 37.6 deg at 3.4 kHz against 45. The
  modulator gain there is -0.08 A/V (D 0.575, near the floor), five times under the other corners' -0.41 to
  -0.52 A/V, so the loop crossed below the EA's zero (7.7 kHz at tt, 6.5 kHz at ss_cold), where the EA's
  integrator and C_OUT together lag by nearly 150 deg.
- Attempt 1: R2 twice as long (10 units of 98 kOhm) and C2 halved (1.35 pF): mid-band gain 21 instead of 11,
  the zero at 3.9 kHz instead of 7.7 kHz, the pole unchanged. By hand first, with each corner's measured gain
  and output conductance and CI's EA response scaled by the network's ratio: 57.5-73.3 deg at 3.9-21 kHz.
  Then the rectifier bench at each corner on a copy with the change (schematic, ab_zcd extracted, from the
  presets of the network before): tt 71.5 deg at 16.9 kHz, ss_cold 61.8 deg at 5.0 kHz, ss_hot 68.5 deg at
  22.6 kHz, ff_cold 69.5 deg at 17.4 kHz; output and efficiency as before (tt 4.197 V, 86.3 %). Met at every
  corner.
- Adopted: after the presets settled again from themselves missed the operating point (the note below), the
  change went into ip/ab_ea.spice with make trim at the four corners, make rest, make trim and make resnap at
  ss_cold (the note "Rectifier presets at ss_cold" below), make resnap at the others, make states and make
  taps-states. The rectifier bench at each corner of this head (signoff sim, schematic, ab_zcd extracted):
  tt 71.3 deg at 15.6 kHz, ss_cold 62.7 deg at 5.1 kHz, ss_hot 70.9 deg at 18.5 kHz, ff_cold 66.7 deg at
  10.9 kHz, with output 4.196-4.197 V and efficiency 86.4 / 91.8 / 76.6 / 80.2 %. Met at every corner.
- Not met by attempt 1 either: DR17's 12-30 kHz at ss_cold (5.0 kHz), which would need four times the gain
  there and would put the other corners above 30 kHz.

## Presets settled again after the EA's change: VERR off the operating point
- Seen: with attempt 1's network in ip/ab_ea.spice, make resnap (16 periods from each column), make states
  and make taps-resettle (24 periods from each taps entry), then CI's rectifier run of that head (535bdf1,
  schematic, ab_zcd extracted): pm_deg 70.9 / 64.6 / 69.2 / 58.2 deg at 17.0 / 6.3 / 23.7 / 8.0 kHz (tt /
  ss_cold / ss_hot / ff_cold), but the zero of C_OUT's current lay 3.52 VERR steps (ss_cold) and -2.39 steps
  (ff_cold) from the new presets, beyond the post's two-step reach, so efficiency_pct and vout_v printed -1
  there and the output and efficiency rows, met before, missed. tt and ss_hot held (86.3 % and 4.197 V; 76.6 %
  and 4.197 V). The run was stopped there; the taps and pll benches gave no figure.
- Cause: the network's proportional part, R2/Rin times VFB - VREF, doubled with R2. The snapshot's VFB - VREF
  (a few mV of ripple and offset) then puts VERR tens of mV from where the old network held it, and 16
  periods are far too short for the regulation loop (5-24 kHz) to bring it back; "no DC change" held for the
  circuit's balance, not for the state.
- Fix: the head went back to the network of gain 11 with its presets and taps states as they were; later
  the change went in with make trim first (four dverr points a corner, then make resnap; at ss_cold also
  make rest, the note below) and the taps states remade after them.

## Rectifier presets at ss_cold: the output below the EA's rest
- Seen: with the EA of gain 21 in ip/ab_ea.spice, make trim (four dverr points a corner) and make resnap at the
  four corners, then the rectifier bench at ss_cold (signoff sim, schematic, ab_zcd extracted): pm_deg 62.2
  deg at 5.28 kHz, but the zero of C_OUT's current lay 2.07 VERR steps from the preset (the post reaches 2), so
  output and efficiency printed -1. The trim had put VERR at 0.474 V; 16 periods of resnap brought it to 0.400
  V, and the run's first window went on down (0.388 V on average).
- Cause: ss_cold's column holds the output at 4.161 V, 34 mV under the output at which the EA's integrator
  rests (V(X) 9.7 mV under VREF): its snapshot from EN follows about 7.3 us of acquisition with the bridge
  off, in which the load drains C_OUT. With the output there, R2 carries the proportional part of the
  error, 20 x 9.7 mV across R2 with gain 21 (half that with gain 11), which settles through R2 C2 (1.2 us)
  and moves VERR tens of mV within the trim's and the resnap's runs; the other corners' columns hold their
  outputs at 4.196 V (tt), 4.197 V (ss_hot) and 4.209 V (ff_cold), within 12 mV of the rest output that CI's
  run of fb447a1 printed for them (4.196-4.197 V).
- Fix: make rest (tools/presets.py rest, its test in tests/test_presets.py) moves a column's output nodes
  to the EA's rest (+34.1 mV at ss_cold, from the same rectifier run's run 1), X with them through the
  divider, and C1's plate to VERR (no current in R2); then make trim and make resnap at ss_cold.

## Tap error: the RUN loop's slow mode in the states (tap_error)
- Seen: CI's taps run of fb447a1 (codes from their own states, 2 periods of settling, a 3-period window;
  schematic, ab_zcd extracted): ss_cold 3.91 ns worst (code 7), tt within 2.04 ns at codes 2-7, ss_hot up to
  3.47 ns and ff_cold up to 3.24 ns at codes 6-7, against 2 ns; codes 0-1 at tt, ss_hot and ff_cold not judged
  (their states lost LOCK, "Taps states: LOCK lost" above). A copy of the taps deck at ss_cold that also
  saved REF, FB, the tap and the gate path's nodes (2 + 3 periods from each state, schematic, ab_zcd
  extracted) shows the gate edge's error equal to FB - REF plus REF's 0.5 ns mux delay at every code: the
  replica and the taps hold their timing, and the loop itself sits 2.1 to 3.6 ns off.
- Attempt 1: the same copy at ss_cold, codes 2 and 7, run 40 periods before the window: code 2 went from
  3.92 to 1.66 ns and code 7 from 3.72 to 1.64 ns over 6.2 us, both decaying with about 7 us and scattered
  +/-0.4 ns from period to period. Cause: the RUN loop's slow mode (its zero R C1, 43 kOhm x 109 pF = 4.7 us
  at tt, more at ss_cold). A one-tap step is a 9.2 ns phase step at the PFD; with the crossover about four
  times the zero, about a fifth of it decays with R C1, and the chains of make taps-states (24 periods a step,
  one step after another) leave 2-4 ns of it. The states are not settled; the loop is not off.
- Attempt 2: every entry settled 24 periods more from itself at its own code (a make taps-resettle target on
  535bdf1, with the EA's new network). Not measured: CI's run of that head was stopped after the rectifier's
  miss above, before the taps bench finished, and the head went back (the target and its deck with it).
- Attempt 3: every state settled longer, made again with ab_ea's new network: 32 periods a state in the
  chains of make taps-states (24 before) and 32 at the corner's own code (16 before), so about 4.7 us after
  each step against the slow mode's 5-7 us. Expected by the mode's decay: about a third less error in the
  chains, short of 2 ns at ss_cold. CI's taps run of 87d9cff (schematic, ab_zcd extracted): ss_cold 3.55 ns
  (codes 0-7: 3.49 / 0.57 / 1.31 / 1.33 / 1.68 / 2.19 / 2.57 / 3.55 ns; drift -0.90 ns over the windows; 10
  edges more than T/4 off, summed over the eight runs), tt codes 2-7 within 1.80 ns (code 0 4.18 ns from a
  state that came through ACQUIRE, code 1 not judged), ss_hot codes 2-7 up to 3.30 ns (code 7), ff_cold codes
  2-7 up to 2.69 ns (code 6). Every corner improved (3.91, 2.04, 3.47 and 3.24 ns before) and none met. The
  row stays pending with these figures after three recorded attempts; what would close it is a state
  settled about 60 periods after its step (attempt 1), which the chains cannot afford (an estimated 3.5
  hours on eight cores, scaled from this remake's 1.8 hours at 32 periods), or a RUN loop whose slow mode is shorter.

## PLL: lock time, the recorded attempts (lock_time)
- Seen: CI's pll run before these attempts (above, "PLL deck: no lock by the deck's end").
- Attempt 1, a faster acquisition: the ACQUIRE pump doubled (gear sources and switches at twice the width,
  about 24 uA) with Ra halved (6.8 kOhm; Rb 36.2 kOhm, so RUN's R stays 43 kOhm) and the idle-node OTA's tail
  doubled: R C1 in ACQUIRE 0.82 us instead of 1.64 us, Icp R unchanged, by hand 52 deg at 500-650 kHz. The pll
  deck on a copy (schematic, ab_zcd extracted): at ss_cold FB - REF fell from 24 to 10 ns in 1.2 us (26 to 18
  ns before), then stayed near 2 ns (1.6-1.9 ns from 6 us on), and LOCK and RUN came at about 7.0 us (7.3 us
  before): no figure by the deck's end at 7.06 us. At ss_hot LOCK came at 3.97 us (5.64 us before), the
  hand-off reached code 4 at 6.22 us, and FB - REF then went from -9 ns through zero to +2.5 ns (8.3-9.1 us),
  static 2.98 ns at the end: no figure by 9.42 us. Not adopted: ss_cold's tail did not halve with R C1, so
  the filter's zero is not what holds it, and the RUN loop's slow mode (the note on tap error above) still
  follows every step of the hand-off.
- Attempt 2, the deck: the pll deck assumed LOCK by 5 us, the plan's budget, and ended there plus the
  hand-off; the row's limit is 10 us. The tried deck ran until the hand-off's end plus the window counted from
  RUN's own rise (a bench timer started by RUN and one stop condition; the edges file is read up to that
  end), and at most to 10 us plus the hand-off and the window. A first form paused at RUN's rise and resumed
  the transient; linearize then carried the last values on to the analysis's end, which the post read as a
  LOCK and RUN drop at tt; the timer form fixes that (the post reading up to t_end). On a copy at tt it gave
  lock_us 6.86 us, no drops (as before). Not kept: in CI on 47a57ca its ss_cold, ss_hot and ff_cold
  runs were still going after about 40 minutes (tt's ran at 277 CPU-s per us), so at ss_cold (about 9.4 us) it would pass the bench's 40-minute
  limit; the deck went back to the plan's budget, and lock_time stays pending with CI's figures of the landed
  head.
- Attempt 3, a faster lock qualification: ab_lockdet's integrator capacitors about halved (xci 31 to 14 fF,
  xcf 18 to 9 fF; the window, a ratio of currents, unchanged), so that LOCK comes sooner after the error
  settles. The block deck on a copy (bench/blocks/lockdet.sp, schematic) at tt / ss_cold / ss_hot / ff_cold:
  lock_cycles at 0 error 6.6 / 8.9 / 9.3 / 4.5 (8.8 / 12.0 / 12.2 / 6.0 before), at 2.5 ns 14.0 / 19.1 / 19.0 /
  9.0 (19.7 / 26.4 / 25.9 / 13.0), window 2.5 ns at each: about a quarter faster, not half (the nodes' other
  capacitance, devices and wiring, was not scaled; not separated further). At ff_cold a step from 0 to 25 ns no longer
  dropped LOCK (drop_cycles 999; 3.4 cycles before). Not adopted, so no receiver run; at ss_cold the quarter
  would move LOCK from about 7.3 to about 6.3 us, and the tails of the hand-off's steps (the RUN loop's slow
  mode) would still decide ss_hot's and ff_cold's figures. The row stays pending with CI's figures.

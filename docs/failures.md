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

* Alert-Bridge taps state at one phase code, settled again from its own entry (make taps-resettle, outside CI)
* From entry CORNER/c<tapto> of bench/taps_presets.spice, PH at tapto throughout: nsettle more periods at the
* same code, so that the RUN loop's slow mode (its zero at 34 kHz, R C1 about 4.7 us) decays further, or so
* that the entries follow a change to the cells that keeps the operating point; then every vector over the
* last period in snap.raw for the same entry.
.param tapto=0 tapcode={tapto}
.include taps_state_body.spice
.control
run
rusage time
write snap.raw
quit
.endc
.end

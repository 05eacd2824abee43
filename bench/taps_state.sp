* Alert-Bridge taps state at one phase code, from the next code's state (make taps-states, outside CI)
* From entry CORNER/c<tapcode> of bench/taps_presets.spice (tapcode: one code nearer the corner's own code
* than tapto), PH at tapto from t = 0: the sequencer steps the code at its next 8-period tick with the RUN
* pump (DR19), then the loop settles; VREF 1.3 V keeps the duty at its floor; the output nodes start with
* C_OUT at 4.2 V. nsettle periods (the step within 8, then 16 or more to settle), then every vector over the
* last period in snap.raw for entry CORNER/c<tapto>. Codes away from the corner's are made in two chains,
* up to 7 and down to 0 (Makefile, taps-states).
.param tapto=0 ccode={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param tapcode={tapto > ccode ? tapto - 1 : tapto + 1}
.include taps_state_body.spice
.control
run
rusage time
write snap.raw
quit
.endc
.end

#!/bin/bash
# One taps state settled again from itself (make taps-resettle): entry CORNER/c<code> of bench/taps_presets.spice
# run at its own code for the deck's nsettle periods (bench/taps_state_body.spice), then rewritten from that
# run's last point. Runs in build/taps_resettle/; entries are written one at a time (flock), as the runs end
# together. usage: tools/taps_resettle.sh CORNER CODE
set -u
corner=$1 code=$2
out=build/taps_resettle/$corner/c$code
mkdir -p "$out"
signoff sim bench/presets.toml tapresettle --corner "$corner" --at "tapto=$code" --out "$out/run" \
  > "$out/sim.log" 2>&1 || { echo "taps-resettle: $corner code $code: the run failed ($out/sim.log)"; exit 1; }
run=$(ls -d "$out/run/spec/tapresettle"/*/ | head -n 1)
nsettle=$(sed -n 's/^\.param nsettle=\([0-9]*\) .*/\1/p' bench/taps_state_body.spice)
[ -n "$nsettle" ] || { echo "taps-resettle: no nsettle in bench/taps_state_body.spice"; exit 1; }
flock build/taps_resettle/.lock python3 tools/presets.py tapsnap "$run" "$corner" "$code" \
  --source "make taps-states, then make taps-resettle ($corner, code $code, $nsettle periods)"

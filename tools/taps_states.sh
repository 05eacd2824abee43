#!/bin/bash
# The taps bench's states at one corner (make taps-states): entry CORNER/c<code> of bench/taps_presets.spice
# for the corner's own code from its rectifier preset (bench/taps_state0.sp), then two chains, up to code 7
# and down to code 0, each state from the one before it (bench/taps_state.sp). Runs in build/taps_states/.
# usage: tools/taps_states.sh CORNER OWN_CODE
set -u
corner=$1 own=$2
out=build/taps_states/$corner
mkdir -p "$out"

segment() {   # bench code
  local bench=$1 code=$2 at=()
  [ "$bench" = tapstate ] && at=(--at "tapto=$code")
  signoff sim bench/presets.toml "$bench" --corner "$corner" "${at[@]}" --out "$out/c$code" \
    > "$out/c$code.log" 2>&1 || { echo "taps-states: $corner code $code: the run failed ($out/c$code.log)"; return 1; }
  local run
  run=$(ls -d "$out/c$code/spec/$bench"/*/ | head -n 1)
  flock "$out/../.lock" python3 tools/presets.py tapsnap "$run" "$corner" "$code" --source "make taps-states ($corner, code $code)"
}

chain() {     # first last step
  local k
  for k in $(seq "$1" "$3" "$2"); do segment tapstate "$k" || return 1; done
}

segment tapstate0 "$own" || exit 1
pids=()
[ "$own" -lt 7 ] && { chain $((own + 1)) 7 1 & pids+=($!); }
[ "$own" -gt 0 ] && { chain $((own - 1)) 0 -1 & pids+=($!); }
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
exit $status

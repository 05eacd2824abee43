* Alert-Bridge settled state for the rectifier bench's presets (make presets, outside CI)
* The receiver from rest by EN (bench/from_en.spice) through ACQUIRE, LOCK and the hand-off to the corner's
* code, then nsettle periods in RUN there, to tsnap; every vector (each node's voltage, the devices'
* internal nodes, the inductors' currents) is saved from a period before tsnap to 5 periods after it and
* written to snap.raw. tools/presets.py takes the state at tsnap (t_snap) as the whole state (DR21); the 5
* periods after it are the reference for a run started from that state. phi_used is the EMF's phase at t = 0.
.include from_en.spice
.param nsettle=16 tsnap={thand + nsettle*tper}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tsnap + 5*tper} {tsnap - tper} 0.25n
.meas tran phi_used param='phi_emf'
.meas tran t_snap param='tsnap'
.control
run
rusage time
write snap.raw
quit
.endc
.end

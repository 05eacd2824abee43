* Alert-Bridge settled state at one phase code with the duty at its floor (make states, outside CI)
* As bench/snap.sp, with PH at code (1 unless the run sets it) and VREF raised to 1.3 V through its pin, so
* that the EA takes the duty to its floor (D = 0.5: every code's sensing window W >= 46 ns, DR14): from EN
* through the hand-off to that code, nsettle periods there, to tsnap; every vector from a period before
* tsnap to tsnap in snap.raw, whose last point tools/presets.py takes as the whole state.
.include from_en.spice
.param code=1 vrefv=1.3
.param nsettle=24 tsnap={thand + nsettle*tper}
.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 trtol=20 klu
.tran 0.1n {tsnap} {tsnap - tper} 0.25n
.meas tran phi_used param='phi_emf'
.meas tran t_snap param='tsnap'
.control
run
rusage time
write snap.raw
quit
.endc
.end

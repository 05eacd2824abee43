* The rectifier bench with its load step (step = 1): pm_deg from the decay after 100 -> 90 mA.
.include rectifier.sp
.param step=1

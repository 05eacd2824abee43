* The receiver in RUN at 4.2 V, settled, at an upward zero of the coil current (bench, not IP): included by
* the decks that start in RUN (rectifier, rectifier_step) after receiver.spice. The deck sets .param code,
* dverr and dvout (0 but for the rectifier's perturbed runs).
* The state taken from settled runs (the VCO's ring, VCTRL and C1's node, the ramp, the comparator's
* latch, VERR, C_RX's voltage, the EMF's phase, vtank0): generated, one column a corner
.include rectifier_presets.spice
* the EA at rest at that duty: VERR and C1's far plate at p_verr (no current in R2), X at VREF; with the
* rectifier's perturbations (dverr on VERR; dvout on VOUT and, through the divider, on VERR and C1's
* plate; the deck raises vrefv with VOUT, so X at VREF follows)
.ic v(xrx.VERR)={p_verr+dverr+dvout/3.5} v(xrx.xea.C1T)={p_verr+dverr+dvout/3.5} v(xrx.xea.X)={vrefv}
* state presets that follow from the code rather than from a run: RUN latched, the code register at the
* corner's code, the gear released, the 8-period counter cleared and the code marked equal to PH; ab_timing's
* flops are preset on their slave latch's node
.ic v(xrx.RUN)={vdd} v(xrx.xtim.RUNQB)=0
.ic v(VOUTB)={4.2+dvout} v(VCOUT)={4.2+dvout} v(VOUT)={4.2+dvout} v(VDRV)={4.2+dvout}
.ic v(xrx.xtim.c0X)={vdd*(1-bit0(code))} v(xrx.xtim.c1X)={vdd*(1-bit1(code))} v(xrx.xtim.c2X)={vdd*(1-bit2(code))} v(xrx.xtim.c3X)={vdd}
.ic v(xrx.xtim.gX)={vdd} v(xrx.xtim.j0X)={vdd} v(xrx.xtim.j1X)={vdd} v(xrx.xtim.j2X)={vdd} v(xrx.xtim.j3X)={vdd}
.ic v(xrx.xtim.ELX)=0 v(xrx.xtim.GLX)={vdd}
* the lock detector locked (its integrator and Schmitt trigger high, NOREF's timer empty); the PFD's flops
* idle (UP and DN low)
.ic v(xrx.xpll.xld.vint)={vdd} v(xrx.xpll.xld.vsch)={vdd} v(xrx.xpll.xld.lockb)=0 v(xrx.xpll.xld.vr)=0
.ic v(xrx.xpll.xpfd.xfu.a_1283_21#)={vdd} v(xrx.xpll.xpfd.xfd.a_1283_21#)={vdd}


* The receiver in RUN at 100 mA, settled (bench, not IP): included after receiver.spice by the decks that
* start in RUN (rectifier, rectifier_step), which run .tran with uic and set .param code, dverr and dvout (0
* but for the rectifier's perturbed runs).
* bench/rectifier_presets.spice holds the whole state of a settled run at the corner's code (every node's
* voltage, the inductors' currents through the fixture's il_ parameters, the EMF's phase; generated, one
* column a corner). The EA's integrating nodes and the output nodes are set here from its parameters, with
* the perturbations: dverr on VERR and C1's far plate; dvout on the output nodes and, through the divider,
* on VERR and C1's plate; X follows VREF, which the deck raises with dvout.
.include rectifier_presets.spice
.ic v(xrx.VERR)={p_verr+dverr+dvout/3.5} v(xrx.xea.C1T)={p_c1t+dverr+dvout/3.5} v(xrx.xea.X)={p_x+vrefv-1.2}
.ic v(VOUTB)={p_voutb+dvout} v(VCOUT)={p_vcout+dvout} v(VOUT)={p_vout+dvout} v(VDRV)={p_vdrv+dvout}

* Coil and link fixture (bench, not IP): architecture section 1.
* Thevenin form of the series-series link: open-circuit EMF {emf} (the corner's parameter, volts peak,
* 6.78 MHz, phase phi_emf in degrees at t = 0) behind R_refl = 8.51 Ohm (the TX side reflected at k = 0.04), the RX coil 0.95 uH with
* R_RX = 0.861 Ohm (Q = 47), series C_RX = 580 pF (board part, tuned to 6.78 MHz).
* Pins: power pins AC1 AC2 VOUT VDRV PGND 0.5 nH + 25 mOhm each (two bonds); signal pins 1 nH + 50 mOhm.
* Output: C_OUT 22 uF with 10 mOhm ESR, load resistor {rload} (42 Ohm = 100 mA at 4.2 V) and a load-step
* source ILSTEP (a current that the deck may inject into VOUTB from ilstep_t1 on, to lighten the load).
* Nodes for measurement: COIL1 COIL2 (coil terminals, the fixture side of the AC pins), VOUTB (board
* output), VCOUT (C_OUT's plate behind its ESR), and the pin inductors' branch currents:
* 0 V probes in series with the power pins: i(vmac1) flows from COIL1 into the chip's AC1, i(vmac2) from
* COIL2 into AC2, i(vmvout) from the chip's VOUT towards VOUTB, i(vmvdrv) from VDRV towards VOUTB, i(vmpgnd)
* from the chip's PGND to ground.
* Chip-side nodes: AC1 AC2 VOUT VDRV PGND VDD VSS VREF IBIAS.
* Inductor currents: each inductor's ic= is the parameter il_<name>, 0 here; a deck started with uic from a
* whole-state preset (bench/rectifier_presets.spice, included later) sets them all, and ngspice keeps the last
* definition of a parameter.
* The deck sets .param rload, vrefv (1.2; it steps to vrefv2 at tvref over 100 ns), tvref, vrefv2, phi_emf, ilstep_t1 and ilstep_a (the step's time and current) and vtank0,
* and may set temf, emf_dphi and emf_amp2 (a step of the EMF's phase or amplitude, below),
* and instantiates ab_rx on the chip-side nodes (bench/receiver.spice).
* Tank preset: vtank (in series with the coil) is vtank0 at t = 0 and 0 from 1 ps on. A deck that starts
* at a zero of the coil current with C_RX's voltage set by .ic on e4 chooses vtank0 = v(e1) - v(e4) at
* t = 0, so that the operating point carries no coil current; the 1 ps step moves the current by
* vtank0 * 1 ps / 0.95 uH (about 20 uA). Decks that start from rest set vtank0 = 0.

.param temf=1 emf_dphi=0 emf_amp2=1
.param il_lrx=0 il_lpac1=0 il_lpac2=0 il_lpvout=0 il_lpvdrv=0 il_lppgnd=0 il_lpvdd=0 il_lpvss=0 il_lpvref=0

* link and coil (the loop is closed through the bridge: COIL2 -> EMF -> ... -> COIL1)
vemf e1 e0 dc 0 sin(0 {emf} 6.78meg 0 0 {phi_emf})
* a step of the EMF (the bad-input and loss-of-lock cases): from temf on, over 1 ns, the EMF becomes
* emf_amp2 * emf * sin(w t + phi_emf + emf_dphi); before temf (1 s unless a deck sets it) this adds 0 V
bemfs e0 COIL2 v = {emf}*({emf_amp2}*sin(2*pi*6.78e6*time + {(phi_emf+emf_dphi)*pi/180}) - sin(2*pi*6.78e6*time + {phi_emf*pi/180}))*min(max((time-{temf})/1n, 0), 1)
rrefl e1 e2 8.51
lrx e2 e3 0.95u ic={il_lrx}
rrx e3 e3b 0.861
vtank e3b e4 dc 0 pwl(0 {vtank0} 1p 0)
crx e4 COIL1 580p

* power pins: 0.5 nH + 25 mOhm
vmac1 COIL1 ma1 dc 0
lpac1 ma1 pa1 0.5n ic={il_lpac1}
rpac1 pa1 AC1 0.025
vmac2 COIL2 ma2 dc 0
lpac2 ma2 pa2 0.5n ic={il_lpac2}
rpac2 pa2 AC2 0.025
vmvout VOUT mvo dc 0
lpvout mvo pvo 0.5n ic={il_lpvout}
rpvout pvo VOUTB 0.025
vmvdrv VDRV mvd dc 0
lpvdrv mvd pvd 0.5n ic={il_lpvdrv}
rpvdrv pvd VOUTB 0.025
vmpgnd PGND mpg dc 0
lppgnd mpg ppg 0.5n ic={il_lppgnd}
rppgnd ppg 0 0.025

* output capacitor and load
resr VOUTB VCOUT 0.01
cout VCOUT 0 22u
rload VOUTB 0 {rload}
ilstep 0 VOUTB dc 0 pwl(0 0 {ilstep_t1} 0 {ilstep_t1+10n} {ilstep_a})

* control rail, reference and bias inputs through signal pins
vvdd vddb 0 dc {vdd}
lpvdd vddb pvdd 1n ic={il_lpvdd}
rpvdd pvdd VDD 0.05
lpvss VSS pvss 1n ic={il_lpvss}
rpvss pvss 0 0.05
vvref vrefb 0 dc {vrefv} pwl(0 {vrefv} {tvref} {vrefv} {tvref+100n} {vrefv2})
lpvref vrefb pvref 1n ic={il_lpvref}
rpvref pvref VREF 0.05
iibias 0 IBIAS dc 10u

* ab_pll: the PLL of Alert-Bridge (a level, not a leaf cell): ab_pfdcp, ab_vco, ab_tapmux, ab_lockdet.
*
* REF (rising at the coil current's zero crossing, or the test clock) is compared with FB, the
* selected tap FBTAP after the gate-path replica outside this level. At lock FBTAP leads REF by the
* replica delay, and P0 rises k*T/16 after FBTAP's locked edge, k = PH[3:0] (FBTAP = P[(16-k) mod 16]).
* The charge pump takes IBCP, the VCO IBVCO (10 uA into each pin). P0 P4 P8 P12 leave this level (to
* ab_timing: one kit gate input each); the other twelve taps carry a capacitor of one gate input, and every
* tap has the same wire estimate, so the 16 taps are loaded alike.
*
* Ports: REF FB EN GEAR IBCP IBVCO VDD VSS PH0 PH1 PH2 PH3 P0 P4 P8 P12 FBTAP VCTRL LOCK NOREF
* Simulated: bench/blocks/pll_core.sp (lock from EN, static phase error, per code and gear) and in the
* receiver (bench/pll.sp), schematic with wire estimates, no mismatch. Decks keep a 0.25 ns maximum step
* (docs/failures.md). About 590 transistors with the 59-device lock detector.
*
.subckt ab_pll REF FB EN GEAR IBCP IBVCO VDD VSS PH0 PH1 PH2 PH3 P0 P4 P8 P12 FBTAP VCTRL LOCK NOREF
xpfd REF FB EN GEAR IBCP VDD VSS VCTRL UP DN ab_pfdcp
xvco VCTRL EN IBVCO VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 ab_vco
xmux P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 PH0 PH1 PH2 PH3 VDD VSS FBTAP ab_tapmux
xld UP DN REF FB EN VDD VSS LOCK NOREF ab_lockdet
* tap loads of the twelve taps that do not leave this level: one kit gate input each, as the exported
* taps see in ab_timing (P0, P8: a mux4_1 data input, 1.5 fF in the kit's Liberty; P4, P12: a nand2_1
* input, 2.3 fF): 2 fF each here (load (est.))
Cload_P1 P1 VSS 2f
Cload_P2 P2 VSS 2f
Cload_P3 P3 VSS 2f
Cload_P5 P5 VSS 2f
Cload_P6 P6 VSS 2f
Cload_P7 P7 VSS 2f
Cload_P9 P9 VSS 2f
Cload_P10 P10 VSS 2f
Cload_P11 P11 VSS 2f
Cload_P13 P13 VSS 2f
Cload_P14 P14 VSS 2f
Cload_P15 P15 VSS 2f
* wire load (est.): every tap alike (the route to ab_timing for the exported ones)
Cwire_P0 P0 VSS 10f
Cwire_P1 P1 VSS 10f
Cwire_P2 P2 VSS 10f
Cwire_P3 P3 VSS 10f
Cwire_P4 P4 VSS 10f
Cwire_P5 P5 VSS 10f
Cwire_P6 P6 VSS 10f
Cwire_P7 P7 VSS 10f
Cwire_P8 P8 VSS 10f
Cwire_P9 P9 VSS 10f
Cwire_P10 P10 VSS 10f
Cwire_P11 P11 VSS 10f
Cwire_P12 P12 VSS 10f
Cwire_P13 P13 VSS 10f
Cwire_P14 P14 VSS 10f
Cwire_P15 P15 VSS 10f
Cwire_UP UP VSS 5f
Cwire_DN DN VSS 5f
.ends ab_pll

* ab_pll: the PLL of Alert-Bridge (a level, not a leaf cell): ab_pfdcp, ab_vco, ab_tapmux, ab_lockdet.
*
* REF (rising at the coil current's zero crossing, or the test clock) is compared with FB, the
* selected tap FBTAP after the gate-path replica outside this level. At lock FBTAP leads REF by the
* replica delay, and P0 rises k*T/16 after FBTAP's locked edge, k = PH[3:0] (FBTAP = P[(16-k) mod 16]).
* The charge pump takes IBCP, the VCO IBVCO (10 uA into each pin). P0 P4 P8 P12 leave this level (to
* ab_timing and the ramp reset: two kit gate inputs each); the other twelve taps carry dummy loads of
* two kit inv_1 inputs each, and every tap has the same wire estimate, so the 16 taps are loaded alike.
*
* Ports: REF FB EN GEAR IBCP IBVCO VDD VSS PH0 PH1 PH2 PH3 P0 P4 P8 P12 FBTAP VCTRL LOCK NOREF
* Simulated: bench/blocks/pll_core.sp (lock from EN, static phase error, per code and gear), schematic
* with wire estimates, no mismatch. The deck needs a max step of 0.25 ns: with 1 ns, a kit flop in the
* PFD flipped state in one long step (a numerical artefact, gone at 0.25 ns). About 900 transistors,
* about 40 CPU minutes for 6 us at tt.
*
.subckt ab_pll REF FB EN GEAR IBCP IBVCO VDD VSS PH0 PH1 PH2 PH3 P0 P4 P8 P12 FBTAP VCTRL LOCK NOREF
xpfd REF FB EN GEAR IBCP VDD VSS VCTRL UP DN ab_pfdcp
xvco VCTRL EN IBVCO VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 ab_vco
xmux P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 PH0 PH1 PH2 PH3 VDD VSS FBTAP ab_tapmux
xld UP DN REF FB EN VDD VSS LOCK NOREF ab_lockdet
* dummy tap loads: two kit gate inputs, as P0/P4/P8/P12 see outside
xd1a P1 VSS VSS VDD VDD nc1a sky130_fd_sc_hd__inv_1
xd1b P1 VSS VSS VDD VDD nc1b sky130_fd_sc_hd__inv_1
xd2a P2 VSS VSS VDD VDD nc2a sky130_fd_sc_hd__inv_1
xd2b P2 VSS VSS VDD VDD nc2b sky130_fd_sc_hd__inv_1
xd3a P3 VSS VSS VDD VDD nc3a sky130_fd_sc_hd__inv_1
xd3b P3 VSS VSS VDD VDD nc3b sky130_fd_sc_hd__inv_1
xd5a P5 VSS VSS VDD VDD nc5a sky130_fd_sc_hd__inv_1
xd5b P5 VSS VSS VDD VDD nc5b sky130_fd_sc_hd__inv_1
xd6a P6 VSS VSS VDD VDD nc6a sky130_fd_sc_hd__inv_1
xd6b P6 VSS VSS VDD VDD nc6b sky130_fd_sc_hd__inv_1
xd7a P7 VSS VSS VDD VDD nc7a sky130_fd_sc_hd__inv_1
xd7b P7 VSS VSS VDD VDD nc7b sky130_fd_sc_hd__inv_1
xd9a P9 VSS VSS VDD VDD nc9a sky130_fd_sc_hd__inv_1
xd9b P9 VSS VSS VDD VDD nc9b sky130_fd_sc_hd__inv_1
xd10a P10 VSS VSS VDD VDD nc10a sky130_fd_sc_hd__inv_1
xd10b P10 VSS VSS VDD VDD nc10b sky130_fd_sc_hd__inv_1
xd11a P11 VSS VSS VDD VDD nc11a sky130_fd_sc_hd__inv_1
xd11b P11 VSS VSS VDD VDD nc11b sky130_fd_sc_hd__inv_1
xd13a P13 VSS VSS VDD VDD nc13a sky130_fd_sc_hd__inv_1
xd13b P13 VSS VSS VDD VDD nc13b sky130_fd_sc_hd__inv_1
xd14a P14 VSS VSS VDD VDD nc14a sky130_fd_sc_hd__inv_1
xd14b P14 VSS VSS VDD VDD nc14b sky130_fd_sc_hd__inv_1
xd15a P15 VSS VSS VDD VDD nc15a sky130_fd_sc_hd__inv_1
xd15b P15 VSS VSS VDD VDD nc15b sky130_fd_sc_hd__inv_1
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

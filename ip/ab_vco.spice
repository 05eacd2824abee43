* ab_vco: 6.78 MHz ring VCO of the Alert-Bridge PLL, 16 taps spaced T/16 = 9.22 ns.
*
* Eight pseudo-differential current-starved stages with one twisted link (stage 8's x output feeds
* stage 1's b input, its y output stage 1's a input): a 16-node ring whose rising edges step by one
* stage delay td = T/16. Each stage: two main inverters (a->x, b->y) and a cross-coupled latch pair
* (x<->y) that keeps x and y complementary; the main pair shares one starving PMOS/NMOS (Itot) and the
* latch pair another (Itot/2), so the latch has half the main drive. A MIM capacitor on every ring node
* sets the delay with a few uA (less sensitive to leakage, device caps and mismatch).
* Bias: the main starving current is Itot with Itot = Ioff + Iv; Ioff = 0.5*IB (sets the bottom of the range,
* so the ring always runs), Iv = (VCTRL - Vgs)/Rv from a source-degenerated NMOS (Kvco ~ 1/Rv).
* ab_pfdcp presets VCTRL from a copy of this V-to-I stage (same device, same Rv) fed 0.4*IB, so at
* preset Itot = 0.9*IB = 9 uA, which puts the ring near f0 at each corner.
* EN low: x1 pulled low and y1 high, the rest of the ring settles to a static state (no current but
* the bias); when EN rises x1/y1 are already driven the other way, so the ring starts at once.
* Taps: every ring node drives one weak long-channel inverter (low crowbar current on the slow ring
* edges) and then a kit inv_1; the 16 buffers are identical so the taps are equally loaded.
*
* Ports: VCTRL (control, 0.3 V .. VDD-0.4 V), EN (1.8 V logic, high = run), IB (10 uA into the pin),
*        VDD, VSS, P0..P15 (rail-to-rail taps; Pi+8 = not Pi; rising P0, P1, .. P15 step by T/16).
* Budget: f0 inside the range with +/-25% margin at every corner, tap spacing error <= 0.4 ns,
*         starts at every corner, <= 150 uA.
* Simulated (bench/blocks/pll_vco.sp, VCTRL at 0.3 V / preset / VDD-0.4 V, schematic with wire estimates):
*   tt      4.08 / 6.86 / 17.1 MHz, 33 / 47 / 95 uA, tap spacing error 0.11 ns
*   ss_cold 3.71 / 6.29 / 10.3 MHz, 29 / 40 / 58 uA, 0.11 ns
*   ff_cold 4.31 / 7.08 / 23.2 MHz, 35 / 50 / 128 uA, 0.10 ns
*   ss_hot not run. Falling tap edges sit ~2 ns off the rising edges' grid (tap duty ~ 50% - 2 ns / T):
*   only rising edges are timed downstream. Mismatch not simulated.
* In the loop: bench/blocks/pll_core.sp.
*
.subckt ab_vco VCTRL EN IB VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
* --- bias ---
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ IB diode, 2 units of 5 uA; long L for mirror accuracy
xmoff vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Ioff = 5 uA: bottom of the tuning range
xmv vbp VCTRL nrv VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ V-to-I device, copied in ab_pfdcp for the preset
xrv nrv VSS VSS sky130_fd_pr__res_high_po_0p35 l=26  $ Rv ~ 27 kOhm: range above the preset at ss_cold (VDD 1.62 V)
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS diode carrying Itot (4 units)
xmpm vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ Itot/2 to the NMOS diode
xmnb vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NMOS diode, Itot/4 per unit
* EN inverter
xmpe enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ENB for the x1 clamp
xmne enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfx x1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: x1 held low (overrides the starved drive)
xmfy y1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: y1 held high
* --- stage 1: y8->x1, x8->y1 ---
xs1pm vpm1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ main pull-up source, Itot
xs1nm vnm1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ main pull-down sink, Itot
xs1pl vpl1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ latch source, half the main
xs1nl vnl1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch sink
xs1pa x1 y8 vpm1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ main inverter switches, minimum L
xs1na x1 y8 vnm1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1pb y1 x8 vpm1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nb y1 x8 vnm1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1px x1 y1 vpl1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ latch y->x
xs1nx x1 y1 vnl1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1py y1 x1 vpl1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ latch x->y
xs1ny y1 x1 vnl1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1x x1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3  $ node cap (MIM + devices ~ 55 fF) sets td with ~10 uA
xc1y y1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 2: x1->x2, y1->y2 ---
xs2pm vpm2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nm vnm2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pl vpl2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nl vnl2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pa x2 x1 vpm2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2na x2 x1 vnm2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2pb y2 y1 vpm2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nb y2 y1 vnm2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2px x2 y2 vpl2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2nx x2 y2 vnl2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2py y2 x2 vpl2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2ny y2 x2 vnl2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2x x2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2y y2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 3: x2->x3, y2->y3 ---
xs3pm vpm3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3nm vnm3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pl vpl3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3nl vnl3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pa x3 x2 vpm3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3na x3 x2 vnm3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3pb y3 y2 vpm3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3nb y3 y2 vnm3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3px x3 y3 vpl3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3nx x3 y3 vnl3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3py y3 x3 vpl3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3ny y3 x3 vnl3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3x x3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc3y y3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 4: x3->x4, y3->y4 ---
xs4pm vpm4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4nm vnm4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4pl vpl4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4nl vnl4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4pa x4 x3 vpm4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4na x4 x3 vnm4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4pb y4 y3 vpm4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4nb y4 y3 vnm4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4px x4 y4 vpl4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4nx x4 y4 vnl4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4py y4 x4 vpl4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4ny y4 x4 vnl4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4x x4 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc4y y4 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 5: x4->x5, y4->y5 ---
xs5pm vpm5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5nm vnm5 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5pl vpl5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5nl vnl5 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5pa x5 x4 vpm5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5na x5 x4 vnm5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5pb y5 y4 vpm5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5nb y5 y4 vnm5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5px x5 y5 vpl5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5nx x5 y5 vnl5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5py y5 x5 vpl5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5ny y5 x5 vnl5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5x x5 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc5y y5 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 6: x5->x6, y5->y6 ---
xs6pm vpm6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6nm vnm6 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6pl vpl6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6nl vnl6 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6pa x6 x5 vpm6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6na x6 x5 vnm6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6pb y6 y5 vpm6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6nb y6 y5 vnm6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6px x6 y6 vpl6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6nx x6 y6 vnl6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6py y6 x6 vpl6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6ny y6 x6 vnl6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6x x6 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc6y y6 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 7: x6->x7, y6->y7 ---
xs7pm vpm7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7nm vnm7 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7pl vpl7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7nl vnl7 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7pa x7 x6 vpm7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7na x7 x6 vnm7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7pb y7 y6 vpm7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7nb y7 y6 vnm7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7px x7 y7 vpl7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7nx x7 y7 vnl7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7py y7 x7 vpl7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7ny y7 x7 vnl7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7x x7 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc7y y7 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- stage 8: x7->x8, y7->y8 ---
xs8pm vpm8 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8nm vnm8 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8pl vpl8 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8nl vnl8 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8pa x8 x7 vpm8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8na x8 x7 vnm8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs8pb y8 y7 vpm8 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8nb y8 y7 vnm8 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs8px x8 y8 vpl8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs8nx x8 y8 vnl8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8py y8 x8 vpl8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs8ny y8 x8 vnl8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8x x8 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc8y y8 VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* --- tap buffers: weak inverter (slow ring edge, little crowbar) + kit inv_1; same for all 16 ---
xb0p t0 y8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ long L: a few uA crowbar on the slow ring edge; P 3x N for a mid-rail threshold
xb0n t0 y8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0 t0 VSS VSS VDD VDD P0 sky130_fd_sc_hd__inv_1
xb1p t1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb1n t1 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1 t1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_1
xb2p t2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb2n t2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2 t2 VSS VSS VDD VDD P2 sky130_fd_sc_hd__inv_1
xb3p t3 y3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb3n t3 y3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3 t3 VSS VSS VDD VDD P3 sky130_fd_sc_hd__inv_1
xb4p t4 x4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb4n t4 x4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4 t4 VSS VSS VDD VDD P4 sky130_fd_sc_hd__inv_1
xb5p t5 y5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb5n t5 y5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5 t5 VSS VSS VDD VDD P5 sky130_fd_sc_hd__inv_1
xb6p t6 x6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb6n t6 x6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi6 t6 VSS VSS VDD VDD P6 sky130_fd_sc_hd__inv_1
xb7p t7 y7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb7n t7 y7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi7 t7 VSS VSS VDD VDD P7 sky130_fd_sc_hd__inv_1
xb8p t8 x8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb8n t8 x8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi8 t8 VSS VSS VDD VDD P8 sky130_fd_sc_hd__inv_1
xb9p t9 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb9n t9 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi9 t9 VSS VSS VDD VDD P9 sky130_fd_sc_hd__inv_1
xb10p t10 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb10n t10 y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi10 t10 VSS VSS VDD VDD P10 sky130_fd_sc_hd__inv_1
xb11p t11 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb11n t11 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi11 t11 VSS VSS VDD VDD P11 sky130_fd_sc_hd__inv_1
xb12p t12 y4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb12n t12 y4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi12 t12 VSS VSS VDD VDD P12 sky130_fd_sc_hd__inv_1
xb13p t13 x5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb13n t13 x5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi13 t13 VSS VSS VDD VDD P13 sky130_fd_sc_hd__inv_1
xb14p t14 y6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb14n t14 y6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi14 t14 VSS VSS VDD VDD P14 sky130_fd_sc_hd__inv_1
xb15p t15 x7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb15n t15 x7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi15 t15 VSS VSS VDD VDD P15 sky130_fd_sc_hd__inv_1
* wire load (est.)
Cwire_vbp vbp VSS 10f
Cwire_vbn vbn VSS 10f
Cwire_x1 x1 VSS 4f
Cwire_y1 y1 VSS 4f
Cwire_x2 x2 VSS 4f
Cwire_y2 y2 VSS 4f
Cwire_x3 x3 VSS 4f
Cwire_y3 y3 VSS 4f
Cwire_x4 x4 VSS 4f
Cwire_y4 y4 VSS 4f
Cwire_x5 x5 VSS 4f
Cwire_y5 y5 VSS 4f
Cwire_x6 x6 VSS 4f
Cwire_y6 y6 VSS 4f
Cwire_x7 x7 VSS 4f
Cwire_y7 y7 VSS 4f
Cwire_x8 x8 VSS 4f
Cwire_y8 y8 VSS 4f
Cwire_t0 t0 VSS 2f
Cwire_t1 t1 VSS 2f
Cwire_t2 t2 VSS 2f
Cwire_t3 t3 VSS 2f
Cwire_t4 t4 VSS 2f
Cwire_t5 t5 VSS 2f
Cwire_t6 t6 VSS 2f
Cwire_t7 t7 VSS 2f
Cwire_t8 t8 VSS 2f
Cwire_t9 t9 VSS 2f
Cwire_t10 t10 VSS 2f
Cwire_t11 t11 VSS 2f
Cwire_t12 t12 VSS 2f
Cwire_t13 t13 VSS 2f
Cwire_t14 t14 VSS 2f
Cwire_t15 t15 VSS 2f
.ends ab_vco

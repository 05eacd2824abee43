* ab_drvrep: replica of the bridge gate path, for the PLL feedback.
* IN (a VCO tap, 1.8 V) passes through copies of the cells on the real path, so that at lock QNA's gate
* (not the tap) is aligned with REF:
*   kit mux2_1        copy of ab_timing's REF mux (A0 = IN, A1 low, S low): stands for the delay the real
*                     REF mux adds to REF
*   kit and3_1        copy of ab_timing's set/enable cell (B, C high), with its 20 fF wire and both of
*                     ab_driver's input gates (inv_1 and nand3_1) as load
*   ab_driver's low-side path: inv_1, nand2_1, nand2_1, inv_2, the thick-oxide level shifter and the
*                     break-before-make NAND at full size (GP input held high), the first buffer at full
*                     size; the last two buffers scaled 1:50 with the first buffer's lost load restored by
*                     a dummy gate; the replica gate load is 1/50 of QNA's gate from a kit device
*   sense             a thick-oxide inverter on VOUT (threshold about 50% of VOUT), a thick-oxide
*                     inverter on VDD (down to 1.8 V), kit inv_2: FB RISES when the replica's GN falls.
* The sense chain adds about 0.2 ns that the real path does not have; the replica's last NMOS is 14 um
* (not 8) and the PMOS before it 3 um (not 2), so the replica gate falls that much early (sizes set by
* simulation at tt, VOUT = 4.2 V, against ab_driver into ab_bridge).
* Ports: IN VDD VSS VOUT PGND FB.
* Budget: IN -> FB tracks IN -> (mux2_1 copy) + and3_1 + ab_driver + bridge gate (GNA falling through
* 50% of VOUT) within 0.8 ns over corners and VOUT 3.8 to 4.6 V (DR6).
* Simulated (bench/blocks/driver.sp, same tap into this cell and into and3_1 + ab_driver + ab_bridge;
* schematic with estimated wire loads, no mismatch): error = (IN -> FB) - (mux2_1 copy delay) -
* (IN -> GNA falling), at the four corners and VOUT 3.8 / 4.2 / 4.6 V: -0.03 to +0.11 ns
* (tt +0.008, ss_cold +0.091, ss_hot +0.054, ff_cold -0.006 ns at 4.2 V); with the mux copy left in,
* +0.04 to +0.24 ns. At VOUT 2.5 and 5.5 V: -0.02 to +0.18 ns. VOUT charge about 4.8 pC a cycle at
* 4.2 V (32 uA). Not simulated: mismatch between the replica and the real path, the real REF mux's own
* load.
.subckt ab_drvrep IN VDD VSS VOUT PGND FB
* ---- copies of ab_timing's REF mux and set/enable cell
xmux IN VSS VSS VSS VSS VDD VDD M sky130_fd_sc_hd__mux2_1
xand M VDD VDD VSS VSS VDD VDD R sky130_fd_sc_hd__and3_1
* ---- ab_driver's 1.8 V low-side request logic (EN high, LSON low)
xi1 R VSS VSS VDD VDD INB sky130_fd_sc_hd__inv_1
xn1 VDD INB VSS VSS VDD VDD N1 sky130_fd_sc_hd__nand2_1
xn2 VDD N1 VSS VSS VDD VDD LSREQ sky130_fd_sc_hd__nand2_1
xi3 LSREQ VSS VSS VDD VDD LSREQB sky130_fd_sc_hd__inv_2
xn3 R VDD VDD VSS VSS VDD VDD HSDUM sky130_fd_sc_hd__nand3_1 $ load copy: ab_driver's IN also drives its nand3_1
* ---- level shifter, as ab_driver's low-side one
xmnl1 XL LSREQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ as ab_driver
xmnl2 YL LSREQB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ as ab_driver
xmpl1 XL YL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as ab_driver
xmpl2 YL XL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as ab_driver
* ---- break-before-make NAND, as ab_driver's, GP input held high (high side off)
xmna1 A1 YL NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as ab_driver
xmna2 NA VOUT PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as ab_driver, gate high
xmpa1 A1 YL VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as ab_driver: the critical pull-up
xmpa2 A1 VOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as ab_driver, off (load copy)
* ---- first buffer at full size
xmnb2 A2 A1 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ as ab_driver
xmpb2 A2 A1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3 $ as ab_driver
* dummy gate on A2: 49/50 of ab_driver's second buffer (60 um N, 100 um P), so A2 sees the real load
xmdn1 PGND A2 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 $ 56 um
xmdn2 PGND A2 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ + 3 um = 59 um
xmdp1 VOUT A2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=14 $ 98 um
* ---- second and last buffers scaled 1:50
xmnb3 A3 A2 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ 1.26 um (60/50)
xmpb3 A3 A2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ 3 um (100/50 = 2, raised: takes back the sense delay)
xmnb4 GNR A3 PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 $ 14 um (400/50 = 8, raised: takes back the sense delay): the falling edge copied
xmpb4 GNR A3 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 $ 12 um (600/50)
* replica gate load: QNA is 18 mm (1800 x 10 um); 1/50 is 36 fingers, gate to PGND as QNA at zero V_DS
xmload PGND GNR PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36 $ gate load, QNA / 50
* ---- sense back to 1.8 V
xmns1 S GNR PGND VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near VOUT/2 with the 3x PMOS
xmps1 S GNR VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ S rises as GNR falls past VOUT/2
xmns2 SB S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide: its gate sees VOUT
xmps2 SB S VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ source at VDD; Vgs up to VOUT - VDD, within thick-oxide rating
xfb SB VSS VSS VDD VDD FB sky130_fd_sc_hd__inv_2
* wire load (est.)
Cwire_r R VSS 20f
Cwire_yl YL VSS 5f
Cwire_a1 A1 PGND 5f
Cwire_a2 A2 PGND 10f
Cwire_a3 A3 PGND 1f
Cwire_gnr GNR PGND 5f
Cwire_s S PGND 2f
Cwire_sb SB VSS 2f
Cwire_fb FB VSS 15f
.ends ab_drvrep

* ab_bias: the receiver's bias currents, mirrored from the external 10 uA reference IBIAS.
* IBIAS flows into the pin (from the reference) and into an NMOS diode; an NMOS mirror feeds a PMOS diode
* whose mirrors source 10 uA into each block's IB pin. IOVP is always on (the over-voltage clamp works
* with EN low), and so are ICP and IVCO: ab_pfdcp presets VCTRL from a replica of the VCO's bias while EN
* is low, which needs its bias then. IZCD, IPWM, IEA and IRAMP follow EN through a series PMOS switch.
* Ports: IBIAS EN VDD VSS IZCD IOVP IPWM IEA IRAMP ICP IVCO.  Budget <= 60 uA of its own (here 10 uA).
.subckt ab_bias IBIAS EN VDD VSS IZCD IOVP IPWM IEA IRAMP ICP IVCO
xn1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, long L for output resistance
xn2 PD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 into the PMOS diode
xp0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS diode, Vsg ~0.8 V at 10 uA
* outputs: equal mirror devices (separate instances: each draws its own mismatch)
xpovp IOVP PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, always on
xpz  AZ PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xpp  AP PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xpe  AE PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xpr  AR PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xpc  ICP PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, always on (VCTRL preset)
xpv  IVCO PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, always on (VCTRL preset replica)
* enable switches: ~50 mV drop at 10 uA, small against the mirror's 0.8 V headroom
xinv EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
xsz IZCD ENB AZ VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN switch
xsp IPWM ENB AP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN switch
xse IEA ENB AE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN switch
xsr IRAMP ENB AR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ EN switch
* wire load (est.): the PMOS gate line runs to seven mirrors
Cwire_pd PD VSS 30f
.ends ab_bias

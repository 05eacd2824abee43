* The receiver started from rest by EN (bench, not IP): included by bench/pll.sp and bench/snap.sp.
* ab_rx in the coil fixture at 100 mA (42 Ohm), C_OUT preset to 4.2 V, the tank at rest, EN rising at ten
* = 20 ns, PH at the corner's code from the start (the table on emf: 6.5 V -> 2, 7.75 V -> 3, 9 V -> 4), so
* that the product's hand-off takes the code from 2 to it after LOCK; VREF at 1.2 V.
* thand: the end of the hand-off in the plan's lock budget: LOCK by 5 us (DR10), then (|code - 2| + 1) * 8
* periods (the entry at code 2 and one step every 8 periods, DR21).
.param rload=42 vrefv=1.2 tvref=1 vrefv2=1.2 vtank0=0 phi_emf=0 ten=20n
.param tper=147.4926n
.param code={emf < 7.1 ? 2 : (emf < 8.4 ? 3 : 4)}
.param code1={code} code2={code} tph1=1 tph2=1
.param ilstep_t1=1 ilstep_a=0
.param thand={5u + (abs(code-2)+1)*8*tper}
.include fixture.spice
.include receiver.spice
.ic v(VOUTB)=4.2 v(VCOUT)=4.2 v(VOUT)=4.2 v(VDRV)=4.2
.ic v(xrx.RUN)=0 v(xrx.xtim.RUNQB)={vdd}

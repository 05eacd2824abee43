* The receiver in the fixture (bench, not IP): ab_rx on the fixture's chip-side nodes, with its control
* inputs through 1 kOhm (a real source impedance) and the LOCK pad's 2 pF of board. Included by the
* receiver decks after fixture.spice.
* The deck sets .param ten (EN's rising edge, 2 ns long; ten = 0: EN high from the start) and the phase code
* on PH0..PH3 (2 ns edges, 1 kOhm): code until tph1, code1 until tph2, then code2 (a deck that
* keeps one code sets tph1 = tph2 = 1 s). EN falls again at ten2 and rises at ten3 (1 s and 2 s unless a deck
* sets them); TMODE rises at ttm (1 s unless set); TCLK is held low.
.include ../ip/ab_pll.spice
.include ../ip/ab_rx.spice
xrx AC1 AC2 VOUT VDRV PGND VDD VSS IBIAS VREF EN PH0 PH1 PH2 PH3 TMODE TCLK LOCK ab_rx
.param ten2=1 ten3=2 ttm=1
ven enb 0 dc {ten > 0 ? 0 : vdd} pwl(0 {ten > 0 ? 0 : vdd} {max(ten, 1p)} {ten > 0 ? 0 : vdd} {max(ten, 1p)+2n} {vdd}
+ {ten2} {vdd} {ten2+2n} 0 {ten3} 0 {ten3+2n} {vdd})
ren enb EN 1k
* PH pins: bit k of each code
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
.func bit3(c) {floor(c/8) - 2*floor(c/16)}
vph0 ph0b 0 dc {bit0(code)*vdd} pwl(0 {bit0(code)*vdd} {tph1} {bit0(code)*vdd} {tph1+2n} {bit0(code1)*vdd}
+ {tph2} {bit0(code1)*vdd} {tph2+2n} {bit0(code2)*vdd})
rph0 ph0b PH0 1k
vph1 ph1b 0 dc {bit1(code)*vdd} pwl(0 {bit1(code)*vdd} {tph1} {bit1(code)*vdd} {tph1+2n} {bit1(code1)*vdd}
+ {tph2} {bit1(code1)*vdd} {tph2+2n} {bit1(code2)*vdd})
rph1 ph1b PH1 1k
vph2 ph2b 0 dc {bit2(code)*vdd} pwl(0 {bit2(code)*vdd} {tph1} {bit2(code)*vdd} {tph1+2n} {bit2(code1)*vdd}
+ {tph2} {bit2(code1)*vdd} {tph2+2n} {bit2(code2)*vdd})
rph2 ph2b PH2 1k
vph3 ph3b 0 dc {bit3(code)*vdd} pwl(0 {bit3(code)*vdd} {tph1} {bit3(code)*vdd} {tph1+2n} {bit3(code1)*vdd}
+ {tph2} {bit3(code1)*vdd} {tph2+2n} {bit3(code2)*vdd})
rph3 ph3b PH3 1k
vtm tmb 0 dc 0 pwl(0 0 {ttm} 0 {ttm+2n} {vdd})
rtm tmb TMODE 1k
rtc TCLK 0 1k
clock LOCK 0 2p

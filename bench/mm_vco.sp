* mm_vco: ab_vco tap spacing at 6.78 MHz, taps loaded as in the receiver
*
* ab_vco with IB = 10 uA from ab_bias (external 10 uA reference); VCTRL from a source through the
* loop filter's impedance (R = 51 kOhm to a stiff node as C1 is, C2 ~0.5 pF on VCTRL). Tap loads as in
* ab_pll and ab_rx: every tap drives one mux4_1 data input of ab_tapmux (code 0) and 10 fF of wire;
* P0 and P8 also a mux4_1 data input of ab_timing's tap-path copy, P4 and P12 a nand2_1 input, the
* other twelve the 2 fF of one gate input (ab_pll's Cload_*).
* VCTRL: a 0.75 us run at 0.72 V (6.73 MHz at tt) gives P0's frequency (second to fourth rising
* edges); a 1.2 us run at VCTRL moved by (6.78 MHz - f)/Kvco (Kvco 17 MHz/V, tt's slope near
* 6.78 MHz) gives the figures, over P0's fourth to sixth rising edges (tap edges settle within
* 0.02 ns by the fourth; from the second, up to 0.1 ns off in some samples):
*   f_mhz       P0's frequency (two periods)
*   vctrl_v     the VCTRL source's value
*   tap_err_ns  worst |t(Pk rise) - t(P0 rise) - k*T/16| over k = 1..15 (rising edges at VDD/2)
*   spc_err_ns  worst |t(Pk) - t(Pk-1) - T/16|, adjacent taps (k = 1..16, P16 = P0's next edge)
* One sample a run (the kit's device mismatch, fixed seeds).
.csparam vdd={vdd}
Vdd VDD 0 {vdd}
* bias
Iref 0 IBIAS 10u
xb IBIAS VDD VDD 0 IZ IO IP IE IR IC IB ab_bias
Vz IZ 0 0
Vo IO 0 0
Vp IP 0 0
Ve IE 0 0
Vr IR 0 0
Vc IC 0 0
* enable with a real edge
Ven ENS 0 pwl(0 0 20n 0 20.2n {vdd})
Ren ENS EN 100
* control voltage through the loop filter's impedance
Vvc VCS 0 0.72
Rvc VCS VCTRL 51k
Cvc VCTRL 0 0.5p
xv VCTRL EN IB VDD 0 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 ab_vco
* tap mux at code 0
xmux P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 0 0 0 0 VDD 0 FBTAP ab_tapmux
xfb FBTAP 0 0 VDD VDD FBO sky130_fd_sc_hd__inv_2
* ab_timing's inputs on P0, P8 (mux4_1 A0, selects low), P4, P12 (nand2_1 A)
xt0 P0 0 0 0 0 0 0 0 VDD VDD T0Q sky130_fd_sc_hd__mux4_1
xt8 P8 0 0 0 0 0 0 0 VDD VDD T8Q sky130_fd_sc_hd__mux4_1
xt4 P4 VDD 0 0 VDD VDD T4Q sky130_fd_sc_hd__nand2_1
xt12 P12 VDD 0 0 VDD VDD T12Q sky130_fd_sc_hd__nand2_1
* ab_pll's gate-input estimates on the other taps
Cl1 P1 0 2f
Cl2 P2 0 2f
Cl3 P3 0 2f
Cl5 P5 0 2f
Cl6 P6 0 2f
Cl7 P7 0 2f
Cl9 P9 0 2f
Cl10 P10 0 2f
Cl11 P11 0 2f
Cl13 P13 0 2f
Cl14 P14 0 2f
Cl15 P15 0 2f
* wire: every tap alike
Cw0 P0 0 10f
Cw1 P1 0 10f
Cw2 P2 0 10f
Cw3 P3 0 10f
Cw4 P4 0 10f
Cw5 P5 0 10f
Cw6 P6 0 10f
Cw7 P7 0 10f
Cw8 P8 0 10f
Cw9 P9 0 10f
Cw10 P10 0 10f
Cw11 P11 0 10f
Cw12 P12 0 10f
Cw13 P13 0 10f
Cw14 P14 0 10f
Cw15 P15 0 10f
.ic v(VCTRL)=0.72
.save P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 VCTRL
.control
let vh = vdd/2
* first run: P0's frequency at 0.72 V
alter vvc dc = 0.72
tran 0.1n 0.75u 0 0.25n uic
meas tran ta when v(P0)=$&vh rise=2
meas tran tb when v(P0)=$&vh rise=4
let f0 = 2e-6/(tb - ta)
let vv = 0.72 + (6.78 - f0)/17
set vvs = "$&vv"
destroy all
* second run: near 6.78 MHz
alter vvc dc = $vvs
tran 0.1n 1.2u 0 0.25n uic
let vctrl_v = $vvs
meas tran ta when v(P0)=$&vh rise=4
meas tran tb when v(P0)=$&vh rise=6
let per = (tb - ta)/2
let f_mhz = 1e-6/per
let worst = 0
let wspc = 0
let tprev = ta
let k = 1
while k < 16
  meas tran tk when v(P$&k)=$&vh rise=1 td=ta
  let e = abs(tk - ta - k*per/16)
  if e > worst
    let worst = e
  end
  let e2 = abs(tk - tprev - per/16)
  if e2 > wspc
    let wspc = e2
  end
  let tprev = tk
  let k = k + 1
end
meas tran tn when v(P0)=$&vh rise=5
let e2 = abs(tn - tprev - per/16)
if e2 > wspc
  let wspc = e2
end
let tap_err_ns = worst*1e9
let spc_err_ns = wspc*1e9
echo "f_mhz = $&f_mhz"
echo "vctrl_v = $&vctrl_v"
echo "tap_err_ns = $&tap_err_ns"
echo "spc_err_ns = $&spc_err_ns"
.endc
.end

* ovp: ab_ovp trip points and current
*
* VOUT ramps 4.23 V -> 4.29 V in 120 us (0.5 mV/us) and back down to 4.21 V in 160 us, then, from
* 300 us, fast: 4.21 V -> 4.41 V in 200 ns and 4.41 V -> 4.11 V in 300 ns (1 mV/ns), all through the
* output capacitor's 20 mOhm ESR; VREF = 1.2 V through the VREF pin's 50 mOhm and 1 nH (as in
* bench/fixture.spice); IB 10 uA from ab_bias (EN low: the OVP mirror stays on), itself fed by the
* external 10 uA reference.
* trip_up_v: VOUT when OVP rises through VDD/2; trip_dn_v: VOUT when OVP falls through VDD/2.
* err_up_mv = trip_up_v - 4.26 V, err_dn_mv = trip_dn_v - 4.24 V, hyst_mv = trip_up_v - trip_dn_v.
* div_lo_ppm: the tap's share of VOUT at 20 us (OVP low) against 20/71; div_hi_ppm: at 150 us (OVP
* high, RD in the string) against 1.2/4.24.
* dly_up_ns: VOUT rising through 4.26 V to OVP rising, dly_dn_ns: VOUT falling through 4.24 V to OVP
* falling, on the 1 mV/ns ramps.
* Then VOUT over its range, 2.5 V -> 5.5 V -> 2.5 V (60 mV/us): range_errors counts OVP readings on
* the wrong side of VDD/2 at 2.5 V (before and after) and at 5.5 V; i55_ua is iovp_ua at 5.5 V.
* iovp_ua: the block's VDD branch plus its IB pin plus the divider's VOUT current, averaged over
* 10-40 us (VOUT 4.23-4.245 V, OVP low); idiv_ua the divider alone.
* Load: two kit gate inputs (ab_timing's and ab_driver's use of OVP).

Vdd VDD 0 {vdd}
Vm VDD VDDB 0
* bias: external reference into ab_bias, EN low
Iref 0 IBIAS 10u
Ven EN 0 0
xb IBIAS EN VDD 0 IZ IOVPB IP IE IR IC IV ab_bias
* the other bias outputs into their (absent) blocks' diodes: tied to VSS
Vz IZ 0 0
Vp IP 0 0
Ve IE 0 0
Vr IR 0 0
Vc IC 0 0
Vv IV 0 0
Vmb IOVPB IB 0
* reference through the pin
Vrefs VREFS 0 1.2
Lref VREFS VREFL 1n
Rref VREFL VREF 0.05
* output through the capacitor's ESR
Vout VOUTS 0 pwl(0 4.23 2u 4.23 122u 4.29 282u 4.21 300u 4.21 300.2u 4.41 305u 4.41 305.3u 4.11 310u 4.11
+ 320u 2.5 330u 2.5 380u 5.5 400u 5.5 450u 2.5 460u 2.5)
Vmo VOUTS VOUTR 0
Resr VOUTR VOUT 0.02
x1 VOUT VREF IB VDDB 0 OVP ab_ovp
* load: two kit gate inputs
xl1 OVP VDD 0 0 VDD VDD L1 sky130_fd_sc_hd__nand2_1
xl2 OVP VDD 0 0 VDD VDD L2 sky130_fd_sc_hd__nand2_1

.save v(vout) v(ovp) v(vdd) v(x1.cin) i(vm) i(vmo) i(vmb)

.control
tran 20n 460u
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran trip_up_v find v(vout) when v(ovp)=$vhs rise=1
meas tran trip_dn_v find v(vout) when v(ovp)=$vhs fall=1
meas tran vtap_lo find v(x1.cin) at=20u
meas tran vout_lo find v(vout) at=20u
meas tran vtap_hi find v(x1.cin) at=150u
meas tran vout_hi find v(vout) at=150u
meas tran tvu when v(vout)=4.26 rise=1 td=299u
meas tran tou when v(ovp)=$vhs rise=1 td=299u
meas tran tvd when v(vout)=4.24 fall=1 td=304u
meas tran tod when v(ovp)=$vhs fall=1 td=304u
meas tran iv avg i(vm) from=10u to=40u
meas tran ib avg i(vmb) from=10u to=40u
meas tran io avg i(vmo) from=10u to=40u
meas tran o25a find v(ovp) at=329u
meas tran o55 find v(ovp) at=395u
meas tran o25b find v(ovp) at=459u
meas tran iv55 avg i(vm) from=385u to=400u
meas tran ib55 avg i(vmb) from=385u to=400u
meas tran io55 avg i(vmo) from=385u to=400u
let iovp_ua = (iv + ib + io)*1e6
let idiv_ua = io*1e6
let err_up_mv = (trip_up_v - 4.26)*1000
let err_dn_mv = (trip_dn_v - 4.24)*1000
let hyst_mv = (trip_up_v - trip_dn_v)*1000
let div_lo_ppm = (vtap_lo/vout_lo/(20/71) - 1)*1e6
let div_hi_ppm = (vtap_hi/vout_hi/(1.2/4.24) - 1)*1e6
let dly_up_ns = (tou - tvu)*1e9
let dly_dn_ns = (tod - tvd)*1e9
let range_errors = (o25a gt vh) + (o55 lt vh) + (o25b gt vh)
let i55_ua = (iv55 + ib55 + io55)*1e6
echo "iovp_ua = $&iovp_ua"
echo "idiv_ua = $&idiv_ua"
echo "err_up_mv = $&err_up_mv"
echo "err_dn_mv = $&err_dn_mv"
echo "hyst_mv = $&hyst_mv"
echo "div_lo_ppm = $&div_lo_ppm"
echo "div_hi_ppm = $&div_hi_ppm"
echo "dly_up_ns = $&dly_up_ns"
echo "dly_dn_ns = $&dly_dn_ns"
echo "range_errors = $&range_errors"
echo "i55_ua = $&i55_ua"
.endc
.end

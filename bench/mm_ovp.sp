* mm_ovp: ab_ovp trip error against 4.26 V and 4.24 V (device mismatch)
*
* VOUT ramps 4.23 V -> 4.29 V in 120 us (0.5 mV/us) and back down to 4.21 V in 160 us, through the
* output capacitor's 20 mOhm ESR; VREF = 1.2 V through the VREF pin's 50 mOhm and 1 nH (as in
* bench/fixture.spice); IB 10 uA from ab_bias (EN low: the OVP mirror stays on), itself fed by the
* external 10 uA reference.
* trip_up_v: VOUT when OVP rises through VDD/2; trip_dn_v: VOUT when OVP falls through VDD/2.
* err_up_mv = trip_up_v - 4.26 V, err_dn_mv = trip_dn_v - 4.24 V, hyst_mv = trip_up_v - trip_dn_v.
* One sample a run (the kit's device mismatch, fixed seeds); the corners' trip points are in
* bench/blocks/ovp.sp.
* Load: two kit gate inputs (ab_timing's and ab_driver's use of OVP).

Vdd VDD 0 {vdd}
* bias: external reference into ab_bias, EN low
Iref 0 IBIAS 10u
Ven EN 0 0
xb IBIAS EN VDD 0 IZ IB IP IE IR IC IV ab_bias
* the other bias outputs into their (absent) blocks' diodes: tied to VSS
Vz IZ 0 0
Vp IP 0 0
Ve IE 0 0
Vr IR 0 0
Vc IC 0 0
Vv IV 0 0
* reference through the pin
Vrefs VREFS 0 1.2
Lref VREFS VREFL 1n
Rref VREFL VREF 0.05
* output through the capacitor's ESR
Vout VOUTS 0 pwl(0 4.23 2u 4.23 122u 4.29 282u 4.21)
Resr VOUTS VOUT 0.02
x1 VOUT VREF IB VDD 0 OVP ab_ovp
* load: two kit gate inputs
xl1 OVP VDD 0 0 VDD VDD L1 sky130_fd_sc_hd__nand2_1
xl2 OVP VDD 0 0 VDD VDD L2 sky130_fd_sc_hd__nand2_1

.save v(vout) v(ovp) v(vdd)

.control
tran 20n 282u
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran trip_up_v find v(vout) when v(ovp)=$vhs rise=1
meas tran trip_dn_v find v(vout) when v(ovp)=$vhs fall=1
let err_up_mv = (trip_up_v - 4.26)*1000
let err_dn_mv = (trip_dn_v - 4.24)*1000
let hyst_mv = (trip_up_v - trip_dn_v)*1000
echo "err_up_mv = $&err_up_mv"
echo "err_dn_mv = $&err_dn_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end

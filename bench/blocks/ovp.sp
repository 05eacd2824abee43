* ovp: ab_ovp trip points and current
*
* VOUT ramps slowly 4.20 V -> 4.30 V -> 4.20 V (100 us each way, 1 mV/us), VREF = 1.2 V ideal,
* IB 10 uA from the block's measured supply branch.
* trip_up_v: VOUT when OVP rises through VDD/2; trip_dn_v: VOUT when OVP falls through VDD/2.
* iovp_ua: average of the block's VDD branch (block plus its 10 uA IB) plus the divider's VOUT
* current, over 10-40 us (VOUT ~4.2 V, OVP low).

Vdd VDD 0 {vdd}
Vm VDD VDDB 0
Ib VDDB IB 10u
Vref VREF 0 1.2
Vout VOUTS 0 pwl(0 4.2 2u 4.2 102u 4.3 202u 4.2)
Vmo VOUTS VOUT 0
x1 VOUT VREF IB VDDB 0 OVP ab_ovp
* load: two kit gate inputs
xl1 OVP VDD 0 0 VDD VDD L1 sky130_fd_sc_hd__nand2_1
xl2 OVP VDD 0 0 VDD VDD L2 sky130_fd_sc_hd__nand2_1

.save v(vout) v(ovp) v(vdd) i(vm) i(vmo)

.control
tran 20n 202u
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran trip_up_v find v(vout) when v(ovp)=$vhs rise=1
meas tran trip_dn_v find v(vout) when v(ovp)=$vhs fall=1
meas tran iv avg i(vm) from=10u to=40u
meas tran io avg i(vmo) from=10u to=40u
let iovp_ua = (iv + io)*1e6
let idiv_ua = io*1e6
echo "iovp_ua = $&iovp_ua"
echo "idiv_ua = $&idiv_ua"
.endc
.end

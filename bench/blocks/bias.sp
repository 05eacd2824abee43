* ab_bias start-up deck: VDD ramps from 0 V to the corner's supply over 1 us with every node at 0 V and the
* 10 uA reference flowing into IBIAS from the start; EN rises with VDD. Each output sources into a 0.9 V
* sink (about an NMOS diode's gate in the block it feeds), through a 0 V probe.
* Printed: i_min_ua, i_max_ua (the seven outputs' currents at 3 us); settle_ns (from the ramp's start, the
* time after which every output stays within 5 % of its value at 3 us; VDD is up at 1000 ns); vdd90_ns (VDD
* at 90 %); ioff_na (the four EN-switched outputs with EN low, at the end: their leakage).
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0)
iref vdd ibias 10u
.ic v(ibias)=0 v(xb.pd)=0
xb ibias en vdd 0 izcd iovp ipwm iea iramp icp ivco ab_bias
vpz izcd sz 0.9
vpo iovp so 0.9
vpp ipwm sp 0.9
vpe iea se 0.9
vpr iramp sr 0.9
vpc icp sc 0.9
vpv ivco sv 0.9
rsz sz 0 1
rso so 0 1
rsp sp 0 1
rse se 0 1
rsr sr 0 1
rsc sc 0 1
rsv sv 0 1
.option method=gear reltol=1e-4
.tran 1n 5u 0 2n uic
.control
run
let tol = 0.05
meas tran vfin find v(vdd) at=3u
let v90 = 0.9*vfin
meas tran t90 when v(vdd)=$&v90 rise=1
let imin = 1
let imax = 0
let tset = 0
foreach p vpz vpo vpp vpe vpr vpc vpv
  let ip = i($p)
  meas tran ifin find ip at=3u
  let imin = (ifin lt imin) ? ifin : imin
  let imax = (ifin gt imax) ? ifin : imax
  let dev = abs(ip - ifin) - tol*ifin
  * the last time before 3 us at which the output is more than 5 % off its final value
  meas tran tlast when dev=0 cross=last from=0 to=3u
  let tset = (tlast gt tset) ? tlast : tset
end
let i_min_ua = 1e6*imin
let i_max_ua = 1e6*imax
let settle_ns = 1e9*tset
let ioffs = i(vpz) + i(vpp) + i(vpe) + i(vpr)
meas tran ioff find ioffs at=5u
let ioff_na = 1e9*abs(ioff)
echo i_min_ua = $&i_min_ua
echo i_max_ua = $&i_max_ua
echo settle_ns = $&settle_ns
let vdd90_ns = 1e9*t90
echo vdd90_ns = $&vdd90_ns
echo ioff_na = $&ioff_na
quit
.endc
.end

ab_vco alone: tuning range, current and tap spacing at fixed VCTRL values
* ab_vco with IB = 10 uA from a bench source, every tap loaded as in ab_pll (two kit inverter inputs
* and 10 fF of wire). VCTRL is swept over the charge pump's output range (0.3 V to VDD - 0.4 V) at 0.3 V, 0.9 V and VDD - 0.4 V;
* one transient per value. Prints, per value: f_mhz_<i>, idd_ua_<i> (fmin_mhz, fmax_mhz at the ends) (mean VDD current over 5 periods,
* bias and tap buffers included, tap loads excluded), and at the value nearest f0 the worst tap
* spacing error (spc_err_ns, against the measured period / 16) and the complement error P8 vs P0.
.param vc=0.9
.csparam vdd={vdd}
vdd VDD 0 {vdd}
vddl VDDL 0 {vdd}
ven EN 0 pwl(0 0 20n 0 20.1n {vdd})
vvc VCTRL 0 {vc}
iib VDD IB 10u
iibp VDDL IBP 10u
xp 0 0 0 0 IBP VDDL 0 VPRE upx dnx ab_pfdcp
xv VCTRL EN IB VDD 0 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 ab_vco
.subckt tapload T VDDL
xl1 T 0 0 VDDL VDDL o1 sky130_fd_sc_hd__inv_1
xl2 T 0 0 VDDL VDDL o2 sky130_fd_sc_hd__inv_1
cw T 0 10f
.ends
xl0 P0 VDDL tapload
xl1 P1 VDDL tapload
xl2 P2 VDDL tapload
xl3 P3 VDDL tapload
xl4 P4 VDDL tapload
xl5 P5 VDDL tapload
xl6 P6 VDDL tapload
xl7 P7 VDDL tapload
xl8 P8 VDDL tapload
xl9 P9 VDDL tapload
xl10 P10 VDDL tapload
xl11 P11 VDDL tapload
xl12 P12 VDDL tapload
xl13 P13 VDDL tapload
xl14 P14 VDDL tapload
xl15 P15 VDDL tapload
.option method=gear
.save VPRE P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 i(vdd) VCTRL
.control
op
let vpx = v(VPRE)
set vps = "$&vpx"
echo vpre_v = $vps
setplot const
let vtop = vdd - 0.4
let vlist = vector(3)
let vlist[0] = 0.3
let vlist[1] = $vps
let vlist[2] = vtop
destroy all
let i = 0
while i < 3
  alter vvc dc = vlist[i]
  tran 0.2n 2u 0 0.5n
  meas tran t1 when v(P0)='vdd/2' rise=2
  meas tran t2 when v(P0)='vdd/2' rise=5
  let per = (t2 - t1)/3
  let f = 1e-6/per
  meas tran iavg avg i(vdd) from=t1 to=t2
  let iua = -1e6*iavg
  echo idd_ua_$&i = $&iua
  if i = 0
    echo fmin_mhz = $&f
  end
  if i = 2
    echo fmax_mhz = $&f
  end
  if i = 1
    echo fpre_mhz = $&f
    meas tran t3 when v(P0)='vdd/2' rise=6
    let per = t3 - t2
    let worst = 0
    let k = 1
    while k < 16
      let kk = k
      meas tran tk when v(P$&kk)='vdd/2' rise=1 td=t2
      let km = k - 1
      if km = 0
        let tprev = t2
      else
        meas tran tp when v(P$&km)='vdd/2' rise=1 td=t2
        let tprev = tp
      end
      let e = abs(tk - tprev - per/16)
      if e > worst
        let worst = e
      end
      let k = k + 1
    end
    meas tran t15 when v(P15)='vdd/2' rise=1 td=t2
    let e = abs(t3 - t15 - per/16)
    if e > worst
      let worst = e
    end
    meas tran t8 when v(P8)='vdd/2' fall=1 td=t2
    let cerr = abs(t8 - t2)
    let spc = worst*1e9
    let cns = cerr*1e9
    echo spc_err_ns = $&spc
    echo cmpl_err_ns = $&cns
  end
  destroy all
  let i = i + 1
end
.endc
.end

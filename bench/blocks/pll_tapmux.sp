ab_tapmux: delay from the selected tap to FBTAP for every code
* One 6.78 MHz clock (0.5 ns edges) drives all sixteen tap inputs through equal 100 Ohm sources; FBTAP
* loaded by a kit buf_2 input and 20 fF. The code is swept 0..15 (one short transient each).
* Prints: tmux_min_ns, tmux_max_ns (rising-edge delay range over the codes), skew_ns (max - min),
* and the same for falling edges (skewf_ns).
.csparam vdd={vdd}
vdd VDD 0 {vdd}
vclk CK 0 pulse(0 {vdd} 5n 0.5n 0.5n 73n 147.5n)
r0 CK P0 100
r1 CK P1 100
r2 CK P2 100
r3 CK P3 100
r4 CK P4 100
r5 CK P5 100
r6 CK P6 100
r7 CK P7 100
r8 CK P8 100
r9 CK P9 100
r10 CK P10 100
r11 CK P11 100
r12 CK P12 100
r13 CK P13 100
r14 CK P14 100
r15 CK P15 100
vph0 PH0 0 0
vph1 PH1 0 0
vph2 PH2 0 0
vph3 PH3 0 0
xm P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 PH0 PH1 PH2 PH3 VDD 0 FBTAP ab_tapmux
xl FBTAP 0 0 VDD VDD lo sky130_fd_sc_hd__buf_2
cl FBTAP 0 20f
.control
let dmin = 1
let dmax = 0
let fmin = 1
let fmax = 0
let k = 0
while k < 16
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8)
  alter vph0 dc = b0*vdd
  alter vph1 dc = b1*vdd
  alter vph2 dc = b2*vdd
  alter vph3 dc = b3*vdd
  tran 5p 100n
  meas tran tin when v(CK)='vdd/2' rise=1
  meas tran tout when v(FBTAP)='vdd/2' rise=1
  meas tran tinf when v(CK)='vdd/2' fall=1
  meas tran toutf when v(FBTAP)='vdd/2' fall=1
  let d = tout - tin
  let df = toutf - tinf
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  if df < fmin
    let fmin = df
  end
  if df > fmax
    let fmax = df
  end
  let dps = d*1e12
  echo code_$&k = $&dps
  destroy all
  let k = k + 1
end
let a = dmin*1e9
let b = dmax*1e9
let s = (dmax - dmin)*1e9
let sf = (fmax - fmin)*1e9
echo tmux_min_ns = $&a
echo tmux_max_ns = $&b
echo skew_ns = $&s
echo skewf_ns = $&sf
.endc
.end

"""After the rectifier deck: efficiency, duty and the regulated output at zero C_OUT current, the
bridge's phase, the loss split's rest, lock and RUN drops, the regulation loop's margin and the cost.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument), run.log (the figures the deck's
.control block echoed: each of runs 1-3 with the suffix _r1.._r3, run 1's loss split and fundamentals)
and rectifier_main.txt (run 1's VOUTB, LOCK, RUN, VERR, coil current, ZC, GNA, REF and FB on a uniform
grid, and the current out of the chip's VOUT pin), and prints:
  efficiency_pct, duty   at the zero of C_OUT's mean current, interpolated between runs 1 and 2 (VERR at
                   its preset and 20 mV above, the same settle and window, DR18); efficiency -1 (a miss)
                   when either run's input or output power is at or below zero, or when the zero lies
                   more than EXTRAPOLATE steps from run 1
  verr_zero_v      VERR at that zero; zero_x, where it lies as a fraction of the step from run 1 to run 2
  vout_valid, vout_v   vout_v is the output at which the EA's integrator rests (mean VOUT - 3.5 (mean V(X)
                   - VREF), X the EA's inverting node, dV(X)/dVOUT = 2/7), interpolated to the zero; it is
                   printed (vout_valid = 1) only when the zero lies within EXTRAPOLATE steps of run 1,
                   VERR there inside the EA's output range and the duty off its floor (0.5) and ceiling
                   (1); otherwise vout_v = -1 (a miss) and the reason goes to the log
  vbridge_lag_deg  the bridge fundamental's lag behind the coil current in run 1 (DR1)
  ploss_mw, prest_mw   run 1's losses, and what is left after gate drive, pins and control (DR8)
  lock_drops, run_drops   LOCK's and RUN's falls in run 1 (the deck starts in RUN: both must be 0)
  zc_edges_min, zc_edges_max   ZC rises per period in run 1 (DR5, DR12)
  gm_ma_per_v, gout_ma_per_v   the modulator gain dI/dVERR and the bridge's dI/dVOUT at a fixed VERR,
                   from runs 1-3 (the delivered current: the load's plus C_OUT's, over each window)
  pm_deg, crossover_khz   (with pm_measured = 1; 0 when the operating point has no margin: no crossover,
                   or the loop's sign reversed, and then no pm_deg) the regulation loop broken at VERR
                   (DR16): L(s) = -gm H(s) Z(s), with H the EA's response with its divider (ea_ac.txt,
                   the deck's AC run) and Z the output network: the load, the bridge's output conductance
                   and C_OUT 22 uF with 10 mOhm
  cpu_s_per_us     ngspice analysis time per simulated microsecond, over the three transient runs
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

NAMES = ["voutb", "lock", "run", "verr", "icoil", "zc", "gna", "ref", "fb", "ivout"]
ECHOED = ["vbs", "vbc", "ibs", "ibc", "pgate_mw", "ppins_mw", "pctrl_mw", "t_end", "t_per", "v_dd", "r_load",
          "t_sim_us"]
PER_RUN = ["pin_mw", "pload_mw", "icout_ma", "idel_ma", "vout_avg_v", "vx_avg", "verr_avg_v", "duty", "v_ref"]
C_OUT, ESR = 22e-6, 0.01
DIVIDER = 3.5
# the zero of C_OUT's current may lie at most this many VERR steps (20 mV) from run 1 (beyond, the presets
# are too far from the operating point to read it from two short runs)
EXTRAPOLATE = 2.0
# the EA's output range: its second stage (a PMOS common source on a 30 uA sink) holds VERR linear from
# about 0.1 V to VDD - 0.2 V
VERR_LOW, VERR_HEADROOM = 0.1, 0.2
DUTY_FLOOR, DUTY_CEILING = 0.52, 0.98


def efficiency(pin_mw, pload_mw):
    """Output over input power in percent; -1 when either is at or below zero (no rectification)."""
    if pin_mw <= 0 or pload_mw <= 0:
        return -1.0
    return 100.0 * pload_mw / pin_mw


def zero_fraction(icout1, icout2):
    """x where C_OUT's current, linear between run 1 (x = 0) and run 2 (x = 1), is zero."""
    if abs(icout1 - icout2) < 1e-6:
        raise waves.MeasureError("runs 1 and 2 give the same C_OUT current: no zero to interpolate")
    return icout1 / (icout1 - icout2)


def at(x, value1, value2):
    """A figure interpolated (or extrapolated) to x between run 1 (0) and run 2 (1)."""
    return value1 + x * (value2 - value1)


def rest_vout(vout_avg, vx_avg, vref):
    """The output at which the EA's integrator rests: V(X) above VREF means VOUT above that."""
    return vout_avg - DIVIDER * (vx_avg - vref)


def output_check(x, verr0, duty0, vdd):
    """'' when the zero's output can be judged, else the reason it cannot."""
    if abs(x) > EXTRAPOLATE:
        return f"the zero of C_OUT's current lies {x:.2f} VERR steps from the preset (beyond {EXTRAPOLATE})"
    if not VERR_LOW <= verr0 <= vdd - VERR_HEADROOM:
        return f"VERR at the zero, {verr0:.3f} V, is outside the EA's range {VERR_LOW}-{vdd - VERR_HEADROOM:.2f} V"
    if not DUTY_FLOOR < duty0 < DUTY_CEILING:
        return f"the duty at the zero, {duty0:.3f}, is at its floor or ceiling"
    return ""


def lag_deg(vbs, vbc, ibs, ibc):
    """Phase of the bridge voltage's fundamental behind the current's, in degrees (-180 .. 180], from the
    sine and cosine integrals of each over whole periods (x = A sin(wt + phi): int x sin ~ cos phi,
    int x cos ~ sin phi)."""
    if math.hypot(vbs, vbc) == 0 or math.hypot(ibs, ibc) == 0:
        raise waves.MeasureError("no fundamental to take a phase from")
    return math.degrees(math.atan2(ibc * vbs - ibs * vbc, ibs * vbs + ibc * vbc))


def small_signal(runs):
    """(gm, gbv) in A/V from three runs (idel_ma, vout_v, verr_v): the delivered current's change against
    VERR's and VOUT's, the first run being the reference."""
    (i1, v1, e1), (i2, v2, e2), (i3, v3, e3) = runs
    matrix = np.array([[e2 - e1, v2 - v1], [e3 - e1, v3 - v1]])
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise waves.MeasureError("the perturbed runs do not separate VERR from VOUT")
    gm, gbv = np.linalg.solve(matrix, 1e-3 * np.array([i2 - i1, i3 - i1]))
    return float(gm), float(gbv)


def read_ac(path):
    """ea_ac.txt: frequency, then the real and imaginary parts of VERR per volt at the EA's VOUT input
    (wrdata of vr() and vi(); a complex frequency scale writes its zero imaginary part too)."""
    data = waves.read_rows(path)
    if len(data) < 10 or data.shape[1] not in (3, 6):
        raise waves.MeasureError(f"{path}: expected rows of 3 or 6 numbers")
    if data.shape[1] == 6:   # (f, 0, re, 0, im, 0) pairs for each column
        freq, re, im = data[:, 0], data[:, 2], data[:, 4]
    else:
        freq, re, im = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise waves.MeasureError(f"{path}: frequencies do not increase")
    return freq, re + 1j * im


def loop_margin(freq, h, gm, gbv, rload):
    """(pm_deg, crossover_khz) of L = -gm H Z, Z = 1 / (1/rload - gbv + 1/(ESR + 1/(s C_OUT))): the first
    fall of |L| through 1, interpolated on log frequency, and 180 deg plus L's phase there."""
    s = 2j * np.pi * freq
    z = 1.0 / (1.0 / rload - gbv + 1.0 / (ESR + 1.0 / (s * C_OUT)))
    loop = -gm * h * z
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise waves.MeasureError("the loop gain is below 1 at the lowest frequency: no crossover")
    below = np.nonzero(mag <= 1)[0]
    if len(below) == 0:
        raise waves.MeasureError("the loop gain stays above 1: no crossover in the AC run")
    k = below[0]
    lf = np.log(freq[k - 1:k + 1])
    lm = np.log(mag[k - 1:k + 1])
    fc = float(np.exp(lf[0] + (0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))
    phase = np.unwrap(np.angle(loop))
    # negative feedback with the EA's integrator lags by 90-180 deg at the lowest frequency; a phase there
    # of 0 to 180 deg is the loop's sign reversed (positive feedback), which no margin describes
    if not -np.pi < phase[0] < 0:
        raise waves.MeasureError("the loop gain leads at low frequency: its sign is reversed")
    ph = float(np.interp(np.log(fc), np.log(freq), phase))
    return 180.0 + math.degrees(ph), fc / 1e3


def falls_after_start(time, trace, half):
    return int(len(waves.crossings(time, trace, half, "fall")))


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    e = waves.log_values(log, ECHOED)
    r = [waves.log_values(log, [f"{name}_r{k}" for name in PER_RUN]) for k in (1, 2, 3)]
    r = [{name: run[f"{name}_r{k}"] for name in PER_RUN} for k, run in zip((1, 2, 3), r)]
    d = waves.read_wrdata(folder / "rectifier_main.txt", NAMES)
    t, half = d["time"], e["v_dd"] / 2
    out = {}
    # at the zero of C_OUT's current, between runs 1 and 2 (DR18)
    x = zero_fraction(r[0]["icout_ma"], r[1]["icout_ma"])
    eff = [efficiency(run["pin_mw"], run["pload_mw"]) for run in r[:2]]
    # an efficiency read further than EXTRAPOLATE steps away is not the operating point's: a miss
    out["efficiency_pct"] = at(x, *eff) if min(eff) > 0 and abs(x) <= EXTRAPOLATE else -1.0
    out["duty"] = at(x, r[0]["duty"], r[1]["duty"])
    out["verr_zero_v"] = at(x, r[0]["verr_avg_v"], r[1]["verr_avg_v"])
    out["zero_x"] = x
    reason = output_check(x, out["verr_zero_v"], out["duty"], e["v_dd"])
    out["vout_valid"] = int(not reason)
    if reason:
        print(f"rectifier_post: vout_v not judged: {reason}", file=sys.stderr)
        out["vout_v"] = -1.0
    else:
        out["vout_v"] = at(x, *[rest_vout(run["vout_avg_v"], run["vx_avg"], run["v_ref"]) for run in r[:2]])
    out["vbridge_lag_deg"] = lag_deg(e["vbs"], e["vbc"], e["ibs"], e["ibc"])
    out["ploss_mw"] = r[0]["pin_mw"] - r[0]["pload_mw"]
    out["prest_mw"] = out["ploss_mw"] - e["pgate_mw"] - e["ppins_mw"] - e["pctrl_mw"]
    if d["run"][0] < half:
        raise waves.MeasureError("RUN is low at the start: the presets did not take")
    out["lock_drops"] = falls_after_start(t, d["lock"], half)
    out["run_drops"] = falls_after_start(t, d["run"], half)
    zc = waves.crossings(t, d["zc"], half, "rise")
    if len(zc) == 0:
        raise waves.MeasureError("ZC never rises")
    # one bin a period, its bounds half a period away from the first ZC rise
    edges = np.arange(zc[0] - e["t_per"] / 2, t[-1] - e["t_per"], e["t_per"])
    edges = edges[edges >= t[0]]
    if len(edges) < 2:
        raise waves.MeasureError("the run is shorter than a period")
    counts = np.histogram(zc, bins=edges)[0]
    out["zc_edges_min"], out["zc_edges_max"] = int(counts.min()), int(counts.max())
    gm, gbv = small_signal([(run["idel_ma"], run["vout_avg_v"], run["verr_avg_v"]) for run in r])
    out["gm_ma_per_v"], out["gout_ma_per_v"] = 1e3 * gm, 1e3 * gbv
    freq, h = read_ac(folder / "ea_ac.txt")
    try:
        out["pm_deg"], out["crossover_khz"] = loop_margin(freq, h, gm, gbv, e["r_load"])
        out["pm_measured"] = 1
    except waves.MeasureError as error:
        # no margin exists for this operating point (no crossover, or the loop's sign reversed): pm_deg is
        # not printed, so the row misses, and the reason goes to the log
        print(f"rectifier_post: no phase margin: {error}", file=sys.stderr)
        out["pm_measured"] = 0
    out["cpu_s_per_us"] = total_analysis_seconds(log) / e["t_sim_us"]
    return out


def total_analysis_seconds(path):
    """The sum of ngspice's 'Total analysis time' lines (one after each run of the deck)."""
    return sum(waves.analysis_times(path))


if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "rectifier_post", sys.argv, os.environ))

"""After the rectifier deck: efficiency, the regulated output, the bridge's phase, the loss split's rest,
lock and RUN drops, and the simulation cost.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument), run.log (the figures the deck's
.control block echoed) and rectifier_main.txt (VOUTB, LOCK, RUN, VERR, the coil current, ZC, GNA, REF and
FB on a uniform grid), and prints:
  efficiency_pct   P_load / P_in over the window; -1 (a miss) when either is at or below zero
  vout_held        1 when C_OUT's mean current is within 1 mA of zero and the duty is off its floor (0.5)
                   and ceiling (1): the bridge itself carries the 100 mA
  vout_v           with vout_held, the output at which the EA's integrator is at rest:
                   mean VOUT - 3.5 (mean V(X) - VREF), X being the EA's inverting node (dV(X)/dVOUT =
                   2/7); otherwise -1 (a miss)
  vbridge_lag_deg  the bridge fundamental's lag behind the coil current (DR1)
  ploss_mw, prest_mw   losses, and what is left of them after gate drive, pins and control (DR8)
  lock_drops, run_drops   LOCK's and RUN's falls in the run (the deck starts in RUN: both must be 0)
  zc_edges_min, zc_edges_max   ZC rises per period (DR5, DR12)
  gm_ma_per_v, gout_ma_per_v   the modulator gain dI/dVERR and the bridge's dI/dVOUT at a fixed VERR,
                   from runs 1-3 (the delivered current: the load's plus C_OUT's, over each window)
  pm_deg, crossover_khz   (with pm_measured = 1; 0 when the operating point has no margin: no crossover,
                   or the loop's sign reversed, and then no pm_deg) the regulation loop broken at VERR (DR16): L(s) = -gm H(s) Z(s), with H the
                   EA's response with its divider (ea_ac.txt, the deck's AC run) and Z the output network:
                   the load, the bridge's output conductance and C_OUT 22 uF with 10 mOhm
  cpu_s_per_us     ngspice analysis time per simulated microsecond, over the three transient runs
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

NAMES = ["voutb", "lock", "run", "verr", "icoil", "zc", "gna", "ref", "fb"]
ECHOED = ["pin_mw", "pload_mw", "icout_ma", "duty", "vout_avg_v", "vx_avg", "vbs", "vbc", "ibs", "ibc",
          "pgate_mw", "ppins_mw", "pctrl_mw", "t_end", "t_per", "v_dd", "v_ref", "r_load"]
ECHOED_LOOP = ["idel1_ma", "vout1_v", "verr1_v", "idel2_ma", "vout2_v", "verr2_v", "idel3_ma", "vout3_v",
               "verr3_v", "t_sim_us"]
C_OUT, ESR = 22e-6, 0.01
ICOUT_HELD_MA = 1.0
DIVIDER = 3.5


def efficiency(pin_mw, pload_mw):
    """Output over input power in percent; -1 when either is at or below zero (no rectification)."""
    if pin_mw <= 0 or pload_mw <= 0:
        return -1.0
    return 100.0 * pload_mw / pin_mw


def regulated_vout(vout_avg, vx_avg, vref, icout_ma, duty):
    """(vout_held, vout_v): the output at which the EA's integrator rests, when the bridge holds the load."""
    held = abs(icout_ma) <= ICOUT_HELD_MA and 0.52 < duty < 0.98
    return int(held), (vout_avg - DIVIDER * (vx_avg - vref) if held else -1.0)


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
    d = waves.read_wrdata(folder / "rectifier_main.txt", NAMES)
    t, half = d["time"], e["v_dd"] / 2
    out = {"efficiency_pct": efficiency(e["pin_mw"], e["pload_mw"])}
    out["vout_held"], out["vout_v"] = regulated_vout(e["vout_avg_v"], e["vx_avg"], e["v_ref"], e["icout_ma"],
                                                     e["duty"])
    out["vbridge_lag_deg"] = lag_deg(e["vbs"], e["vbc"], e["ibs"], e["ibc"])
    out["ploss_mw"] = e["pin_mw"] - e["pload_mw"]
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
    loop = waves.log_values(log, ECHOED_LOOP)
    gm, gbv = small_signal([(loop[f"idel{k}_ma"], loop[f"vout{k}_v"], loop[f"verr{k}_v"]) for k in (1, 2, 3)])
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
    out["cpu_s_per_us"] = total_analysis_seconds(log) / loop["t_sim_us"]
    return out


def total_analysis_seconds(path):
    """The sum of ngspice's 'Total analysis time' lines (one after each run of the deck)."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise waves.MeasureError(f"{path}: no 'Total analysis time' line")
    return sum(float(x) for x in found)


if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "rectifier_post", sys.argv, os.environ))

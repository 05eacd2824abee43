"""After a deck that holds the receiver at one phase code from a settled state (the code-step cases), or
at each code 0-7 in turn (the taps bench): the gate edges' error at that code over both legs, its drift
over the window, ZC rises per period, cycle slips, and LOCK's and RUN's drops.

Reads run.log (t_per, t_win, t_end, v_dd, code_case: the code the window judges) and taps_edges.txt (ZC,
GNA, GNB, LOCK, RUN, VDRV, the code register PHR0..PHR3 on a uniform grid) in $SIGNOFF_DIR, or the folder
given as the first argument, and prints:
  tap_err_ns       worst abs error over both legs in the window [t_win, t_end) of QNA's (QNB's) gate fall
                   through 50% of VDRV against ZC's rise + k*T/16 (+ T/2 for leg B), k = code_case; not
                   printed when the code register is not at k through the window
  err_drift_ns     the mean error of the window's last 2 periods less that of its first 2
  slips            gate edges after the deck's start whose error exceeds T/4: a cycle slip
  zc_edges_min, zc_edges_max   ZC rises per period over the whole run
  lock_drops, run_drops   LOCK's and RUN's falls over the whole run
The taps bench (taps_edges_c0.txt .. taps_edges_c7.txt, one run a code, each with the same t_win and t_end,
and t_sim_us in run.log) prints tap_err_ns as the worst over the eight codes (only when every code was
judged; codes_judged says how many were), tap_err_c<k>_ns for each, err_drift_ns the drift of largest
magnitude, slips, lock_drops and run_drops summed, zc_edges_min/max over all runs, and cpu_s_per_us.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll_post  # noqa: E402
import waves  # noqa: E402

NAMES = ["zc", "gna", "gnb", "lock", "run", "vdrv", "phr0", "phr1", "phr2", "phr3"]


CODES = 8


def measure(folder):
    """One code (a case deck: taps_edges.txt and code_case), or the taps bench's eight (taps_edges_c<k>.txt)."""
    folder = Path(folder)
    if (folder / "taps_edges.txt").is_file():
        p = waves.log_values(folder / "run.log", ["t_per", "t_win", "t_end", "v_dd", "code_case"])
        return measure_code(folder / "taps_edges.txt", int(round(p["code_case"])), p)
    p = waves.log_values(folder / "run.log", ["t_per", "t_win", "t_end", "v_dd", "t_sim_us"])
    runs = [measure_code(folder / f"taps_edges_c{k}.txt", k, p) for k in range(CODES)]
    out = {}
    judged = [run["tap_err_ns"] for run in runs if "tap_err_ns" in run]
    out["codes_judged"] = len(judged)
    if len(judged) == CODES:
        # every code judged: the worst of the 16 targets; otherwise no figure, and the row misses
        out["tap_err_ns"] = max(judged)
    for k, run in enumerate(runs):
        if "tap_err_ns" in run:
            out[f"tap_err_c{k}_ns"] = run["tap_err_ns"]
    drifts = [run["err_drift_ns"] for run in runs if "err_drift_ns" in run]
    if drifts:
        out["err_drift_ns"] = pll_post.worst_abs(drifts)
    out["slips"] = sum(run["slips"] for run in runs)
    out["zc_edges_min"] = min(run["zc_edges_min"] for run in runs)
    out["zc_edges_max"] = max(run["zc_edges_max"] for run in runs)
    out["lock_drops"] = sum(run["lock_drops"] for run in runs)
    out["run_drops"] = sum(run["run_drops"] for run in runs)
    out["cpu_s_per_us"] = total_analysis_seconds(folder / "run.log") / p["t_sim_us"]
    return out


def total_analysis_seconds(path):
    """The eight runs' analysis time: one 'Total analysis time' line a code, or the run log is not whole."""
    found = waves.analysis_times(path)
    if len(found) != CODES:
        raise waves.MeasureError(f"{path}: {len(found)} 'Total analysis time' lines, not one a code")
    return sum(found)


def measure_code(path, k, p):
    """The figures of one run held at code k: its edges file and the deck's times p."""
    per, half, end, start = p["t_per"], p["v_dd"] / 2, p["t_end"], p["t_win"]
    d = waves.read_wrdata(path, NAMES)
    t = d["time"]
    zc = waves.crossings(t, d["zc"], half, "rise")
    if len(zc) < 2:
        raise waves.MeasureError("ZC rises fewer than twice")
    gna = waves.lasting_crossings(t, d["gna"] - 0.5 * d["vdrv"], 0.0, "fall", pll_post.GATE_HOLD)
    gnb = waves.lasting_crossings(t, d["gnb"] - 0.5 * d["vdrv"], 0.0, "fall", pll_post.GATE_HOLD)
    code = sum((d[f"phr{bit}"] > half) * (1 << bit) for bit in range(4))
    out = {}
    # slips: any edge of either leg, at the code it was aimed with, more than T/4 off
    slips = 0
    for falls, leg in ((gna, 0), (gnb, 8)):
        for f in falls:
            aimed = code[min(np.searchsorted(t, f), len(t) - 1)]
            if abs(pll_post.edge_errors(np.array([f]), zc, (aimed + leg) * per / 16)[0]) > per / 4:
                slips += 1
    out["slips"] = slips
    window = (t >= start) & (t < end)
    if np.any(window) and np.all(code[window] == k):
        a, b = gna[(gna >= start) & (gna < end)], gnb[(gnb >= start) & (gnb < end)]
        ea = pll_post.edge_errors(a, zc, k * per / 16) if len(a) else np.array([])
        eb = pll_post.edge_errors(b, zc, (k + 8) * per / 16) if len(b) else np.array([])
        both = np.concatenate([ea, eb])
        if len(both) == 0:
            raise waves.MeasureError("no gate edge in the window")
        out["tap_err_ns"] = 1e9 * abs(pll_post.worst_abs(both))
        times = np.concatenate([a, b])
        first, last = both[times < start + 2 * per], both[times >= end - 2 * per]
        if len(first) and len(last):
            out["err_drift_ns"] = 1e9 * (float(np.mean(last)) - float(np.mean(first)))
    edges = np.arange(zc[0] - per / 2, t[-1] - per, per)
    if len(edges) < 2:
        raise waves.MeasureError("the run is shorter than two periods")
    counts = np.histogram(zc, bins=edges)[0]
    out["zc_edges_min"], out["zc_edges_max"] = int(counts.min()), int(counts.max())
    out["lock_drops"] = len(waves.crossings(t, d["lock"], half, "fall"))
    out["run_drops"] = len(waves.crossings(t, d["run"], half, "fall"))
    return out


if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "taps_post", sys.argv, os.environ))

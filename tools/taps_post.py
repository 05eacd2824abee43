"""After a deck that holds the receiver at one phase code from a settled state (the code-step cases): the
gate edges' error at that code over both legs, its drift over the window, ZC rises per period, cycle
slips, and LOCK's and RUN's drops.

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
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll_post  # noqa: E402
import waves  # noqa: E402

NAMES = ["zc", "gna", "gnb", "lock", "run", "vdrv", "phr0", "phr1", "phr2", "phr3"]


def measure(folder):
    folder = Path(folder)
    p = waves.log_values(folder / "run.log", ["t_per", "t_win", "t_end", "v_dd", "code_case"])
    per, half, end, start = p["t_per"], p["v_dd"] / 2, p["t_end"], p["t_win"]
    k = int(round(p["code_case"]))
    d = waves.read_wrdata(folder / "taps_edges.txt", NAMES)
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

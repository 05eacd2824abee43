"""After the pll deck: lock time, pull-in time, tap error, lock drops and ZC edges per period.

Reads run.log (the deck's window times) and pll_edges.txt (ZC, GNA, GNB, REF, FB, LOCK, RUN and VDRV on
a uniform grid) in $SIGNOFF_DIR, or the folder given as the first argument. Definitions are in
bench/pll.sp's header. A lock that never happens leaves lock_us unprinted (the row then misses), with
locked = 0; likewise pullin_us.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

NAMES = ["zc", "gna", "gnb", "ref", "fb", "lock", "run", "vdrv"]
T_EN = 21e-9  # the deck's EN edge (20 ns + half its 2 ns rise)
TOLERANCE = 2e-9


def edge_errors(gate_falls, zc_rises, target):
    """Error of each gate fall against the nearest ZC rise plus its target delay, in seconds."""
    if len(zc_rises) == 0:
        raise waves.MeasureError("ZC never rises")
    aimed = gate_falls - target
    nearest = zc_rises[np.clip(np.searchsorted(zc_rises, aimed), 1, len(zc_rises) - 1)]
    before = zc_rises[np.clip(np.searchsorted(zc_rises, aimed) - 1, 0, len(zc_rises) - 1)]
    pick = np.where(np.abs(aimed - before) < np.abs(aimed - nearest), before, nearest)
    return aimed - pick


def worst_abs(values):
    """The value of largest magnitude, its sign kept (the worst of errors of either sign)."""
    values = np.asarray(values)
    if values.size == 0:
        raise waves.MeasureError("no edges to judge")
    return float(values[int(np.argmax(np.abs(values)))])


def settled_from(times, errors, limit, end):
    """The first time from which every error up to end stays within limit; None if none."""
    inside = np.abs(errors) < limit
    keep = times < end
    times, inside = times[keep], inside[keep]
    if len(times) == 0 or not inside[-1]:
        return None
    bad = np.nonzero(~inside)[0]
    return times[bad[-1] + 1] if len(bad) else times[0]


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    p = waves.log_values(log, ["t_per", "t_0code", "t_code", "t_end", "v_dd"])
    per, half = p["t_per"], p["v_dd"] / 2
    d = waves.read_wrdata(folder / "pll_edges.txt", NAMES)
    t = d["time"]
    zc = waves.crossings(t, d["zc"], half, "rise")
    gna = waves.crossings(t, d["gna"] - 0.5 * d["vdrv"], 0.0, "fall")
    gnb = waves.crossings(t, d["gnb"] - 0.5 * d["vdrv"], 0.0, "fall")
    ref = waves.crossings(t, d["ref"], half, "rise")
    fb = waves.crossings(t, d["fb"], half, "rise")
    run_rise = waves.crossings(t, d["run"], half, "rise")
    lock_rise = waves.crossings(t, d["lock"], half, "rise")
    out = {}
    # codes: 0 until t_0code, then k in [t_0code + (k-1) t_code, t_0code + k t_code)
    windows = [(0.0, p["t_0code"])] + [(p["t_0code"] + (k - 1) * p["t_code"], p["t_0code"] + k * p["t_code"])
                                       for k in range(1, 8)]
    errors = []
    for k, (start, end) in enumerate(windows):
        for falls, target in ((gna, k * per / 16), (gnb, (k + 8) * per / 16)):
            last = falls[(falls >= max(start, end - 2 * per)) & (falls < end)]
            if len(last) == 0:
                continue  # no gate edge for this target: tap_err_ns is then not printed (a miss)
            e = edge_errors(last, zc, target)
            errors.append(worst_abs(e))
            out[f"err_code{k}_{'a' if target < per / 2 else 'b'}_ns"] = 1e9 * worst_abs(e)
    out["tap_targets_seen"] = len(errors)
    if len(errors) == 16:
        out["tap_err_ns"] = 1e9 * abs(worst_abs(errors))
    # lock: code 0's edges, from RUN on
    locked = len(run_rise) > 0 and len(lock_rise) > 0
    if locked:
        falls = np.sort(np.concatenate([gna, gnb]))
        falls = falls[falls > run_rise[0]]
        target = np.where(np.isin(falls, gna), 0.0, 8 * per / 16)
        e = np.array([edge_errors(np.array([f]), zc, tg)[0] for f, tg in zip(falls, target)])
        settled = settled_from(falls, e, TOLERANCE, windows[0][1])
        locked = settled is not None
    out["locked"] = int(locked)
    if locked:  # no lock within the run: lock_us is not printed, so the row misses
        out["lock_us"] = 1e6 * (max(lock_rise[0], settled) - T_EN)
    # pull-in: REF/FB within T/8
    if len(ref) and len(fb):
        pair = edge_errors(fb, ref, 0.0)
        pulled = settled_from(fb, pair, per / 8, windows[0][1])
    else:
        pulled = None
    if pulled is not None:
        out["pullin_us"] = 1e6 * (pulled - T_EN)
    out["lock_drops"] = int(np.sum(waves.crossings(t, d["lock"], half, "fall") > run_rise[0])) if len(run_rise) else -1
    # ZC rising edges per period after RUN, windows centred away from the edges
    if len(run_rise):
        first = zc[zc > run_rise[0]]
        if len(first) == 0:
            raise waves.MeasureError("no ZC edge after RUN")
        edges = np.arange(first[0] - per / 2, t[-1] - per, per)
        counts = np.histogram(zc, bins=edges)[0]
        out["zc_edges_min"], out["zc_edges_max"] = int(counts.min()), int(counts.max())
    out["cpu_s_per_us"] = waves.analysis_seconds(log) / (p["t_end"] * 1e6)
    return out


if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "pll_post", sys.argv, os.environ))

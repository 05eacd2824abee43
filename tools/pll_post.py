"""After the pll deck: lock and pull-in times, the crossing's step at RUN entry, the settled window's
static and worst errors, lock and RUN drops and ZC edges per period.

Reads run.log (the deck's times) and pll_edges.txt (ZC, GNA, GNB, REF, FB, LOCK, RUN, VDRV, the code
register PHR0..2 and the coil current on a uniform grid) in $SIGNOFF_DIR, or the folder given as the first
argument. Definitions are in bench/pll.sp's header. A lock that never happens leaves lock_us unprinted
(the row then misses), with locked = 0; likewise pullin_us, and the window's errors when the code is not
the corner's there.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

NAMES = ["zc", "gna", "gnb", "ref", "fb", "lock", "run", "vdrv", "phr0", "phr1", "phr2", "icoil"]
TOLERANCE = 2e-9
GATE_HOLD = 3e-9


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


def code_intervals(time, code):
    """(code, start, end) for each stretch of a constant code."""
    change = np.nonzero(np.diff(code) != 0)[0] + 1
    bounds = [0, *change, len(code)]
    return [(int(code[a]), time[a], time[b - 1]) for a, b in zip(bounds[:-1], bounds[1:])]


def entry_step(crossings, t_run, per):
    """Largest shift of the 4 coil-current crossings after t_run against the line through the two
    crossings before it (the step the hand-off gives the crossing, DR11), in seconds."""
    before = crossings[crossings < t_run]
    after = crossings[crossings >= t_run][:4]
    if len(before) < 2 or len(after) == 0:
        raise waves.MeasureError("too few coil-current crossings around RUN's rise")
    period = before[-1] - before[-2]
    if abs(period - per) > per / 4:
        raise waves.MeasureError("the coil current's period before RUN is off the VCO's")
    aimed = before[-1] + period * np.round((after - before[-1]) / period)
    return worst_abs(after - aimed)


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    p = waves.log_values(log, ["t_per", "t_win", "t_end", "t_en", "v_dd", "code_pll"])
    per, half, end = p["t_per"], p["v_dd"] / 2, p["t_end"]
    d = waves.read_wrdata(folder / "pll_edges.txt", NAMES)
    t = d["time"]
    zc = waves.crossings(t, d["zc"], half, "rise")
    # a gate's fall counts when the gate stays below half of VDRV for 3 ns (its ringing at the rising edge
    # crosses the threshold too)
    gna = waves.lasting_crossings(t, d["gna"] - 0.5 * d["vdrv"], 0.0, "fall", GATE_HOLD)
    gnb = waves.lasting_crossings(t, d["gnb"] - 0.5 * d["vdrv"], 0.0, "fall", GATE_HOLD)
    ref = waves.crossings(t, d["ref"], half, "rise")
    fb = waves.crossings(t, d["fb"], half, "rise")
    run_rise = waves.crossings(t, d["run"], half, "rise")
    lock_rise = waves.crossings(t, d["lock"], half, "rise")
    code = (d["phr0"] > half) * 1 + (d["phr1"] > half) * 2 + (d["phr2"] > half) * 4
    corner_code = int(round(p["code_pll"]))
    out = {}

    def errors_at(start, stop):
        """(fall times, signed errors) of both legs' gate falls in [start, stop) at the corner's code."""
        a = gna[(gna >= start) & (gna < stop)]
        b = gnb[(gnb >= start) & (gnb < stop)]
        falls = np.sort(np.concatenate([a, b]))
        target = np.where(np.isin(falls, a), corner_code * per / 16, (corner_code + 8) * per / 16)
        return falls, np.array([edge_errors(np.array([f]), zc, tg)[0] for f, tg in zip(falls, target)])

    # lock: RUN, the code at the corner's code to the end, LOCK, and every edge from some time on within 2 ns
    last = code_intervals(t, code)[-1]
    at_code = len(run_rise) > 0 and last[0] == corner_code and last[1] >= run_rise[0]
    if at_code and len(lock_rise):
        falls, e = errors_at(last[1], end)
        settled = settled_from(falls, e, TOLERANCE, end) if len(falls) else None
        # settled means at least the last 4 periods inside: an edge inside at the very end proves nothing
        if settled is not None and settled <= end - 4 * per:
            out["lock_us"] = 1e6 * (max(settled, lock_rise[0]) - p["t_en"])
    out["locked"] = int("lock_us" in out)
    # the settled window: static error (mean over its last 4 periods) and the worst edge of either leg
    if at_code and last[1] <= p["t_win"]:
        falls, e = errors_at(p["t_win"], end)
        if len(falls):
            out["win_err_ns"] = 1e9 * abs(worst_abs(e))
            late = falls >= end - 4 * per
            if np.any(late):
                out["static_err_ns"] = 1e9 * float(np.mean(e[late]))
    # pull-in: REF/FB within T/8 to the end
    if len(ref) and len(fb):
        pair = edge_errors(fb, ref, 0.0)
        pulled = settled_from(fb, pair, per / 8, end)
        if pulled is not None:
            out["pullin_us"] = 1e6 * (pulled - p["t_en"])
    # the coil current's crossing at RUN's rise (DR11)
    if len(run_rise):
        icoil_up = waves.crossings(t, d["icoil"], 0.0, "rise")
        out["entry_step_ns"] = 1e9 * entry_step(icoil_up, run_rise[0], per)
        out["lock_drops"] = int(np.sum(waves.crossings(t, d["lock"], half, "fall") > run_rise[0]))
        out["run_drops"] = int(np.sum(waves.crossings(t, d["run"], half, "fall") > run_rise[0]))
        first = zc[zc > run_rise[0]]
        if len(first) == 0:
            raise waves.MeasureError("no ZC edge after RUN")
        edges = np.arange(first[0] - per / 2, t[-1] - per, per)
        if len(edges) < 2:
            raise waves.MeasureError("RUN came less than two periods before the end")
        counts = np.histogram(zc, bins=edges)[0]
        out["zc_edges_min"], out["zc_edges_max"] = int(counts.min()), int(counts.max())
    else:
        out["lock_drops"] = -1
    out["cpu_s_per_us"] = waves.analysis_seconds(log) / (end * 1e6)
    return out


if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "pll_post", sys.argv, os.environ))

"""After the pll deck: lock and pull-in times, the crossing's step at RUN entry, static and tap errors,
lock drops and ZC edges per period.

Reads run.log (the deck's times) and pll_edges.txt (ZC, GNA, GNB, REF, FB, LOCK, RUN, VDRV, GEAR, the
code register PHR0..2 and the coil current on a uniform grid) in $SIGNOFF_DIR, or the folder given as the
first argument. Definitions are in bench/pll.sp's header. A lock that never happens leaves lock_us
unprinted (the row then misses), with locked = 0; likewise pullin_us, and tap_err_ns when a code's
edges are missing.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

NAMES = ["zc", "gna", "gnb", "ref", "fb", "lock", "run", "vdrv", "gear", "phr0", "phr1", "phr2", "icoil"]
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
    p = waves.log_values(log, ["t_per", "t_sweep", "t_up", "t_end", "t_en", "v_dd", "code_pll"])
    per, half = p["t_per"], p["v_dd"] / 2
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
    out = {}
    sweep = p["t_sweep"]
    corner_code = int(round(p["code_pll"]))

    def errors_of(falls_a, falls_b, k):
        ea = edge_errors(falls_a, zc, k * per / 16) if len(falls_a) else np.array([])
        eb = edge_errors(falls_b, zc, (k + 8) * per / 16) if len(falls_b) else np.array([])
        return ea, eb

    # lock: RUN, the code at the corner's code, the gear dropped, every edge up to tsweep within 2 ns
    stretches = [s for s in code_intervals(t, code) if s[1] < sweep]
    locked = len(run_rise) > 0 and stretches and stretches[-1][0] == corner_code
    settled = None
    if locked:
        start = max(run_rise[0], stretches[-1][1])
        gear_fall = waves.crossings(t, d["gear"], half, "fall")
        gear_fall = gear_fall[(gear_fall > run_rise[0]) & (gear_fall < sweep)]
        falls = np.sort(np.concatenate([gna[(gna > start) & (gna < sweep)], gnb[(gnb > start) & (gnb < sweep)]]))
        if len(falls) and len(gear_fall):
            target = np.where(np.isin(falls, gna), corner_code * per / 16, (corner_code + 8) * per / 16)
            e = np.array([edge_errors(np.array([f]), zc, tg)[0] for f, tg in zip(falls, target)])
            settled = settled_from(falls, e, TOLERANCE, sweep)
            if settled is not None:
                out["lock_us"] = 1e6 * (max(settled, gear_fall[0], lock_rise[0] if len(lock_rise) else np.inf)
                                        - p["t_en"])
                last = falls[falls > sweep - 4 * per]
                out["static_err_ns"] = 1e9 * float(np.mean(e[-len(last):])) if len(last) else float("nan")
    out["locked"] = int("lock_us" in out)
    # pull-in: REF/FB within T/8 up to tsweep
    pulled = None
    if len(ref) and len(fb):
        pair = edge_errors(fb[fb < sweep], ref, 0.0)
        pulled = settled_from(fb[fb < sweep], pair, per / 8, sweep)
    if pulled is not None:
        out["pullin_us"] = 1e6 * (pulled - p["t_en"])
    # the coil current's crossing at RUN's rise (DR11)
    if len(run_rise):
        icoil_up = waves.crossings(t, d["icoil"], 0.0, "rise")
        out["entry_step_ns"] = 1e9 * entry_step(icoil_up, run_rise[0], per)
    # the sweep: each code's last 2 periods, after tsweep
    errors = []
    for k in range(8):
        held = [s for s in code_intervals(t, code) if s[0] == k and s[2] > sweep]
        if not held:
            continue
        end = held[-1][2]
        window = lambda f: f[(f >= max(held[-1][1], end - 2 * per)) & (f < end)]
        ea, eb = errors_of(window(gna), window(gnb), k)
        for leg, e in (("a", ea), ("b", eb)):
            if len(e):
                errors.append(worst_abs(e))
                out[f"err_code{k}_{leg}_ns"] = 1e9 * worst_abs(e)
    out["tap_targets_seen"] = len(errors)
    if len(errors) == 16:
        out["tap_err_ns"] = 1e9 * abs(worst_abs(errors))
    if len(run_rise):
        out["lock_drops"] = int(np.sum(waves.crossings(t, d["lock"], half, "fall") > run_rise[0]))
        first = zc[zc > run_rise[0]]
        if len(first) == 0:
            raise waves.MeasureError("no ZC edge after RUN")
        edges = np.arange(first[0] - per / 2, t[-1] - per, per)
        counts = np.histogram(zc, bins=edges)[0]
        out["zc_edges_min"], out["zc_edges_max"] = int(counts.min()), int(counts.max())
    else:
        out["lock_drops"] = -1
    out["cpu_s_per_us"] = waves.analysis_seconds(log) / (p["t_end"] * 1e6)
    return out


if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "pll_post", sys.argv, os.environ))

"""How closely a run started from a whole-state preset goes on where its snapshot was taken (DR21).

usage: python3 tools/restart_check.py SNAP_FOLDER RECTIFIER_FOLDER

SNAP_FOLDER holds snap.raw and run.log of bench/snap.sp (every vector from a period before t_snap to 5
periods after it); RECTIFIER_FOLDER holds run 1's rectifier_main.txt of the rectifier deck started from
that snapshot's untrimmed column (its t = 0 is t_snap). For each of the periods after the snapshot that both
runs cover it prints the difference (restarted less original) of FB's rise less REF's rise, and of the mean
current out of the chip's VOUT pin, then the worst of each from the second period on: fbref_diff_ns and
idel_diff_ma. The criterion of DR21 is 0.2 ns and 2 mA.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

F0 = 6.78e6


def time_mean(time, value, start, end, points=4001):
    """The mean of value over [start, end] in time (linear between samples): a simulator's raw file steps
    unevenly, so a plain mean of its samples weights the busy parts of the period."""
    grid = np.linspace(start, end, points)
    return float(np.mean(np.interp(grid, time, value)))


def per_period(time, fb, ref, ivout, t0, periods, half):
    """[(FB rise - REF rise, mean VOUT-pin current)] for each period k from t0 + k T, REF's rise opening it."""
    per = 1 / F0
    refs = waves.crossings(time, ref, half, "rise")
    fbs = waves.crossings(time, fb, half, "rise")
    out = []
    for k in range(periods):
        r = refs[(refs >= t0 + k * per) & (refs < t0 + (k + 1) * per)]
        if len(r) == 0:
            raise waves.MeasureError(f"no REF rise in period {k} after {t0:g} s")
        f = fbs[np.argmin(np.abs(fbs - r[0]))]
        inside = (time >= t0 + k * per) & (time < t0 + (k + 1) * per)
        if np.count_nonzero(inside) < 10:
            raise waves.MeasureError(f"period {k} has too few points")
        out.append((f - r[0], time_mean(time, ivout, t0 + k * per, t0 + (k + 1) * per)))
    return out


def compare(original, restarted):
    """(worst FB-REF difference in s, worst current difference in A) from the second period on."""
    if len(original) < 2 or len(restarted) < 2:
        raise waves.MeasureError("fewer than two periods to compare")
    n = min(len(original), len(restarted))
    dphase = [restarted[k][0] - original[k][0] for k in range(1, n)]
    dcur = [restarted[k][1] - original[k][1] for k in range(1, n)]
    return max(dphase, key=abs), max(dcur, key=abs)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    snap, rect = Path(argv[0]), Path(argv[1])
    values, _, _ = waves.read_raw(snap / "snap.raw")
    log = waves.log_values(snap / "run.log", ["t_snap"])
    need = ["v(xrx.fb)", "v(xrx.ref)", "i(vmvout)", "v(vdd)"]
    missing = [n for n in need if n not in values]
    if missing:
        raise waves.MeasureError(f"snap.raw lacks {', '.join(missing)}")
    half = float(np.mean(values["v(vdd)"])) / 2
    t = values["time"]
    periods = int((t[-1] - log["t_snap"]) * F0)
    a = per_period(t, values["v(xrx.fb)"], values["v(xrx.ref)"], values["i(vmvout)"], log["t_snap"], periods, half)
    d = waves.read_wrdata(rect / "rectifier_main.txt",
                          ["voutb", "lock", "run", "verr", "icoil", "zc", "gna", "ref", "fb", "ivout"])
    b = per_period(d["time"], d["fb"], d["ref"], d["ivout"], 0.0, periods, half)
    for k, (x, y) in enumerate(zip(a, b)):
        print(f"period {k}: FB-REF {1e9 * x[0]:+.3f} / {1e9 * y[0]:+.3f} ns, "
              f"VOUT pin {1e3 * x[1]:.2f} / {1e3 * y[1]:.2f} mA (original / restarted)")
    dphase, dcur = compare(a, b)
    print(f"fbref_diff_ns = {1e9 * dphase:.4f}")
    print(f"idel_diff_ma = {1e3 * dcur:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except waves.MeasureError as error:
        print(f"restart_check: {error}", file=sys.stderr)
        sys.exit(1)

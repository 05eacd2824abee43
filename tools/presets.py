"""Presets of the rectifier bench: the whole state of a settled receiver, one column a corner.

usage: python3 tools/presets.py snap RUN_FOLDER CORNER [--at T] [--source S] [--out FILE]
       python3 tools/presets.py trim RECTIFIER_FOLDER CORNER [--source S] [--out FILE]
       python3 tools/presets.py scan SCAN_FOLDER CORNER [--source S] [--out FILE]
       python3 tools/presets.py rest RECTIFIER_FOLDER CORNER [--source S] [--out FILE]
       python3 tools/presets.py check [--out FILE] [--corners C ...]
       python3 tools/presets.py tapsnap RUN_FOLDER CORNER CODE [--source S] [--taps FILE]
       python3 tools/presets.py tapscheck [--taps FILE] [--corners C ...]

snap reads RUN_FOLDER/snap.raw (ngspice's binary raw file of a run that saved every vector around the
snapshot: bench/snap.sp, bench/snap_code.sp, bench/resnap.sp) and RUN_FOLDER/run.log (phi_used, the EMF's phase at t = 0 of
that run, and t_snap). At the snapshot instant t_s (the raw file's last point at or before --at T, or
else t_snap, or else its last point) it takes:
  phi_emf          the EMF's phase at t_s, so that the next run's t = 0 is that instant
  il_<inductor>    every inductor's current (the fixture's coil and pins), for their ic= under uic
  p_verr p_c1t p_x the EA's output, its integrating capacitor's far plate and its inverting node
  p_voutb p_vcout p_vout p_vdrv   the output nodes (bench/run_state.spice adds the rectifier's
                   perturbations to these seven)
  .ic v(node)      every other node's voltage (the devices' internal body nodes, which .ic cannot
                   name, are left to the first step)
so that a run started from it with uic goes on where the snapshot was taken (DR21).
trim reads a rectifier run's log (its runs 1 and 2, at VERR's preset and 20 mV above it) and moves the
corner's p_verr and p_c1t by the step that brings C_OUT's mean current to zero (tools/rectifier_post.py's
interpolation).
scan reads every run.log under SCAN_FOLDER (bench/trim.sp at several dverr, the points of one --at sweep)
and moves p_verr and p_c1t by the dverr at which C_OUT's mean current, linear between the two neighbouring
points that bracket zero, is zero; it fails when no pair of points brackets zero.
rest reads a rectifier run's log (run 1) and puts the corner's output nodes where the EA's integrator rests
(tools/rectifier_post.py's rest_vout: V(X) at VREF), the EA's inverting node X with them through the divider,
and C1's plate at VERR, so that no current flows in R2: a column snapped before the output reached
regulation (ss_cold's, after its long acquisition with the bridge off) is then a state the EA holds. Run
make trim and make resnap after it.
check recomputes the checksum of the files the presets are made from (SOURCES; BASE_SOURCES with --sources
base, for a state made from EN alone) and fails (exit 1) when a
corner's column (of --corners, all four by default) is missing or was made from other files: a stale
preset.
tapsnap takes the same whole state from a run of bench/taps_state0.sp or bench/taps_state.sp (the receiver
held at phase code CODE with the duty at its floor) and writes it into entry CORNER/CODE of
bench/taps_presets.spice (or --taps), the taps bench's states: 32 entries, 8 codes a corner, each with its
checksum (SOURCES and the taps decks); tapscheck fails when an entry of the corners asked for is missing or
stale. Parallel runs of tapsnap take a lock on the file and replace it whole.
The values go into one column (the corner's) of bench/rectifier_presets.spice (or --out), keeping the other
corners' columns, each with its checksum and the run it came from.
"""
import argparse
import fcntl
import hashlib
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
F0 = 6.78e6
ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "bench" / "rectifier_presets.spice"
# what a column is made from: the netlists (ab_zcd through its layout script), the fixture, the receiver's
# bench wiring and the snapshot decks
BASE_SOURCES = ["ip/*.spice", "layout/ab_zcd.tcl", "bench/fixture.spice", "bench/receiver.spice",
                "bench/from_en.spice", "bench/snap.sp", "bench/snap_code.sp"]
# the rectifier's columns are snapped from EN, trimmed, then snapped again at the operating point (resnap.sp,
# which starts from run_state.spice)
SOURCES = BASE_SOURCES + ["bench/run_state.spice", "bench/resnap.sp"]
SOURCE_SETS = {"rectifier": SOURCES, "base": BASE_SOURCES}
# nodes that bench/run_state.spice presets itself, with the rectifier's perturbations
PARAM_NODES = {"v(xrx.verr)": "p_verr", "v(xrx.xea.c1t)": "p_c1t", "v(xrx.xea.x)": "p_x",
               "v(voutb)": "p_voutb", "v(vcout)": "p_vcout", "v(vout)": "p_vout", "v(vdrv)": "p_vdrv"}
TRIMMED = ("p_verr", "p_c1t")
OUTPUT_NODES = ("p_voutb", "p_vcout", "p_vout", "p_vdrv")
TAPS_OUT = ROOT / "bench" / "taps_presets.spice"
CODES = 8
# the taps states are made from the rectifier presets (the corner's own code; those columns carry the same
# SOURCES, and a trim moves VERR and C1's plate together, which taps_state0.sp resets) and from each other
TAPS_SOURCES = BASE_SOURCES + ["bench/taps_state0.sp", "bench/taps_state.sp"]
# bench nodes that touch only voltage sources and inductors (no diagonal element in the matrix, which KLU
# cannot give an .ic): their voltages follow from the sources and need no preset
NO_DIAGONAL = {"v(coil2)", "v(e0)", "v(ma1)", "v(ma2)", "v(mvo)", "v(mvd)", "v(mpg)", "v(vrefb)", "v(vddb)", "v(eaacx)"}


def checksum(root=ROOT, sources=SOURCES):
    """sha256 (first 16 hex digits) of the source files' paths and contents, in a fixed order."""
    digest = hashlib.sha256()
    files = sorted({path for pattern in sources for path in Path(root).glob(pattern)})
    if not files:
        raise waves.MeasureError(f"{root}: none of the preset sources exist")
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def snapshot(values, names, kinds, at=None):
    """(t_s, {name: value}) at the raw file's last point, or its last point at or before 'at'."""
    time = values.get("time")
    if time is None or names[0] != "time":
        raise waves.MeasureError("the raw file's scale is not time")
    if np.any(np.diff(time) <= 0):
        raise waves.MeasureError("time does not increase in the raw file")
    index = len(time) - 1 if at is None else int(np.searchsorted(time, at, side="right")) - 1
    if index < 0:
        raise waves.MeasureError(f"no point at or before {at:g} s")
    return float(time[index]), {n: float(values[n][index]) for n, k in zip(names, kinds) if n != "time"}, \
        dict(zip(names, kinds))


def whole_state(point, kinds, t_s, phi_used):
    """The deck's values, by key: phi_emf, il_<inductor>, the p_ parameters and v(node) for the .ic."""
    if "v(e1)" not in point or "i(lrx)" not in point:
        raise waves.MeasureError("the raw file lacks the fixture's nodes (v(e1), i(lrx)): not a receiver run")
    out = {"phi_emf": (phi_used + 360.0 * F0 * t_s) % 360.0}
    for name, value in point.items():
        if kinds[name] == "current":
            m = re.fullmatch(r"i\((l\w+)\)", name)
            if m:
                out[f"il_{m[1]}"] = value
        elif kinds[name] == "voltage":
            if name in NO_DIAGONAL:
                continue
            if name.startswith("v(m."):
                # a device's internal node (BSIM4's body network): .ic cannot name it; under uic the
                # device takes its junctions from its terminals' voltages, and the first step solves it
                continue
            if not re.fullmatch(r"v\(.+\)", name):
                raise waves.MeasureError(f"unexpected voltage name {name!r}")
            out[PARAM_NODES.get(name, name)] = value
    missing = [p for p in PARAM_NODES.values() if p not in out]
    if missing:
        raise waves.MeasureError(f"the raw file lacks {', '.join(missing)}")
    return out


def read_table(path):
    """Columns already in the presets file: ({key: [four values]}, [generated?] * 4, [checksum] * 4,
    [source] * 4)."""
    table, made, sums, sources = {}, [False] * 4, [""] * 4, [""] * 4
    if not Path(path).is_file():
        return table, made, sums, sources
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\* column (\w+): checksum ([0-9a-f]{16}); generated from (.*)$", line)
        if m and m[1] in CORNERS:
            i = CORNERS.index(m[1])
            made[i], sums[i], sources[i] = True, m[2], m[3]
            continue
        m = re.match(r"^\.(?:param (\w+)|ic (v\(.*\)))=\{sel\(([^)]*)\)\}$", line)
        if m:
            key = m[1] or m[2]
            numbers = [float(x) for x in m[3].split(",")]
            if len(numbers) != 4:
                raise waves.MeasureError(f"{path}: {key} has {len(numbers)} columns")
            table[key] = numbers
    return table, made, sums, sources


def write_table(path, table, made, sums, sources):
    if not any(made):
        raise waves.MeasureError("no column to write")
    first = made.index(True)
    lines = ["* Rectifier bench presets: the whole state of a settled receiver (every node's voltage, the",
             "* inductors' currents, the EMF's phase), one column a corner (tt, ss_cold, ss_hot, ff_cold).",
             "* Generated by tools/presets.py (make presets, make trim); do not edit. Each column names its",
             "* checksum of the files it was made from (tools/presets.py SOURCES) and the runs it came from."]
    for i, corner in enumerate(CORNERS):
        lines.append(f"* column {corner}: checksum {sums[i]}; generated from {sources[i]}" if made[i] else
                     f"* column {corner}: not generated (copied from column {CORNERS[first]})")
    lines += [".param cid={emf < 7.1 ? 1 : (emf < 8.4 ? 0 : (vdd < 1.8 ? 2 : 3))}",
              ".func sel(a,b,c,d) {cid < 0.5 ? a : (cid < 1.5 ? b : (cid < 2.5 ? c : d))}"]
    for key in sorted(table, key=lambda k: (k.startswith("v("), k)):
        column = [table[key][i] if made[i] else table[key][first] for i in range(4)]
        text = ",".join(f"{v:.9g}" for v in column)
        lines.append(f".ic {key}={{sel({text})}}" if key.startswith("v(") else f".param {key}={{sel({text})}}")
    Path(path).write_text("\n".join(lines) + "\n")


def taps_entry(corner, code):
    return CORNERS.index(corner) * CODES + code


def read_taps(path):
    """Entries already in the taps presets file: ({key: [32 values]}, made, sums, sources), entry
    corner * 8 + code."""
    count = len(CORNERS) * CODES
    table, made, sums, sources = {}, [False] * count, [""] * count, [""] * count
    if not Path(path).is_file():
        return table, made, sums, sources
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\* entry (\w+)/c(\d): checksum ([0-9a-f]{16}); generated from (.*)$", line)
        if m and m[1] in CORNERS and int(m[2]) < CODES:
            i = taps_entry(m[1], int(m[2]))
            made[i], sums[i], sources[i] = True, m[3], m[4]
            continue
        m = re.match(r"^\.(?:param (\w+)|ic (v\(.*\)))=\{tsel\((.*)\)\}$", line)
        if m:
            key = m[1] or m[2]
            groups = re.findall(r"s8\(([^)]*)\)", m[3])
            numbers = [float(x) for g in groups for x in g.split(",")]
            if len(groups) != len(CORNERS) or len(numbers) != count:
                raise waves.MeasureError(f"{path}: {key} has {len(numbers)} values, not {count}")
            table[key] = numbers
    return table, made, sums, sources


def write_taps(path, table, made, sums, sources):
    if not any(made):
        raise waves.MeasureError("no entry to write")
    first = made.index(True)
    name = lambda i: f"{CORNERS[i // CODES]}/c{i % CODES}"
    lines = ["* Taps bench states: the whole state of the receiver held at one phase code with the duty at its",
             "* floor (VREF 1.3 V), 8 codes at each corner. Generated by tools/presets.py tapsnap (make",
             "* taps-states); do not edit. Each entry names its checksum of the files it was made from",
             "* (tools/presets.py TAPS_SOURCES) and the run it came from. The deck sets tapcode (0-7).",
             ".param tcid={emf < 7.1 ? 1 : (emf < 8.4 ? 0 : (vdd < 1.8 ? 2 : 3))}",
             ".func tsel(a,b,c,d) {tcid < 0.5 ? a : (tcid < 1.5 ? b : (tcid < 2.5 ? c : d))}",
             ".func s8(a,b,c,d,e,f,g,h) {tapcode < 0.5 ? a : (tapcode < 1.5 ? b : (tapcode < 2.5 ? c : "
             "(tapcode < 3.5 ? d : (tapcode < 4.5 ? e : (tapcode < 5.5 ? f : (tapcode < 6.5 ? g : h))))))}"]
    for i in range(len(made)):
        lines.append(f"* entry {name(i)}: checksum {sums[i]}; generated from {sources[i]}" if made[i] else
                     f"* entry {name(i)}: not generated (copied from entry {name(first)})")
    for key in sorted(table, key=lambda k: (k.startswith("v("), k)):
        values = [table[key][i] if made[i] else table[key][first] for i in range(len(made))]
        text = ",".join("s8(" + ",".join(f"{v:.9g}" for v in values[c * CODES:(c + 1) * CODES]) + ")"
                        for c in range(len(CORNERS)))
        lines.append(f".ic {key}={{tsel({text})}}" if key.startswith("v(") else f".param {key}={{tsel({text})}}")
    temp = Path(str(path) + ".tmp")
    temp.write_text("\n".join(lines) + "\n")
    os.replace(temp, path)


def held(point):
    """(code register, RUN high, LOCK high) at a snapshot point: whether the receiver was in RUN at its code."""
    need = ["v(vdd)", "v(xrx.run)", "v(lock)"] + [f"v(xrx.phr{bit})" for bit in range(4)]
    missing = [n for n in need if n not in point]
    if missing:
        raise waves.MeasureError(f"the raw file lacks {', '.join(missing)}")
    half = point["v(vdd)"] / 2
    register = sum((point[f"v(xrx.phr{bit})"] > half) << bit for bit in range(4))
    return register, point["v(xrx.run)"] > half, point["v(lock)"] > half


def tapsnap(folder, corner, code, out, root, source):
    """Entry corner/code of the taps presets from a state run's snap.raw, under a lock on the file. The
    entry's comment says what the receiver held at the snapshot (code register, RUN, LOCK): a run that lost
    lock on its way leaves a state that is not at its code, and the taps bench then judges no error there."""
    values, names, kinds = waves.read_raw(Path(folder) / "snap.raw")
    logged = waves.log_values(Path(folder) / "run.log", ["phi_used", "t_snap", "code_state"])
    if int(round(logged["code_state"])) != code:
        raise waves.MeasureError(f"the run held code {logged['code_state']:g}, not {code}")
    t_s, point, kind_of = snapshot(values, names, kinds, logged["t_snap"])
    register, run, lock = held(point)
    status = (f"in RUN at code {code} with LOCK" if (register, run, lock) == (code, True, True) else
              f"NOT SETTLED: code register {register}, RUN {'high' if run else 'low'}, "
              f"LOCK {'high' if lock else 'low'}")
    source = f"{source or folder}; {status}"
    new = whole_state(point, kind_of, t_s, logged["phi_used"])
    with open(str(out) + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        table, made, sums, sources = read_taps(out)
        if table and set(table) != set(new):
            table, made, sums = {}, [False] * len(made), [""] * len(made)
            sources = [""] * len(made)
        i = taps_entry(corner, code)
        for key, value in new.items():
            table.setdefault(key, [value] * len(made))[i] = value
        made[i], sums[i] = True, checksum(Path(root), TAPS_SOURCES)
        sources[i] = f"{source} at t = {t_s * 1e6:.4f} us"
        write_taps(out, table, made, sums, sources)
    return t_s, new


def trim_step(log):
    """VERR's step that zeroes C_OUT's mean current, from runs 1 and 2 of a rectifier run (volts)."""
    import rectifier_post  # noqa: E402
    v = waves.log_values(log, ["icout_ma_r1", "verr_avg_v_r1", "icout_ma_r2", "verr_avg_v_r2"])
    x = rectifier_post.zero_fraction(v["icout_ma_r1"], v["icout_ma_r2"])
    return x * (v["verr_avg_v_r2"] - v["verr_avg_v_r1"])


def scan_step(points):
    """The dverr (V) at the zero of C_OUT's mean current from [(dverr, icout_ma)], between the two
    neighbouring points (in dverr) whose currents bracket zero."""
    points = sorted(points)
    if len(points) < 2:
        raise waves.MeasureError(f"a scan needs two points or more, not {len(points)}")
    if len({d for d, _ in points}) != len(points):
        raise waves.MeasureError("two scan points at the same dverr")
    for (d1, i1), (d2, i2) in zip(points, points[1:]):
        if i1 == 0:
            return d1
        if (i1 > 0) != (i2 > 0) or i2 == 0:
            return d1 + (d2 - d1) * i1 / (i1 - i2)
    raise waves.MeasureError("no two points bracket zero C_OUT current: "
                             + ", ".join(f"{d * 1e3:+.0f} mV -> {i:.1f} mA" for d, i in points))


def rest_step(log):
    """The output nodes' step (V) to the EA's rest, from run 1 of a rectifier run."""
    import rectifier_post  # noqa: E402
    v = waves.log_values(log, ["vout_avg_v_r1", "vx_avg_r1", "v_ref_r1"])
    return rectifier_post.rest_vout(v["vout_avg_v_r1"], v["vx_avg_r1"], v["v_ref_r1"]) - v["vout_avg_v_r1"]


def rest(table, col, step):
    """Column col moved to the EA's rest: the output nodes by step, X by step / 3.5 (the divider), C1's
    plate to VERR (no current in R2)."""
    import rectifier_post  # noqa: E402
    for key in OUTPUT_NODES:
        table[key][col] += step
    table["p_x"][col] += step / rectifier_post.DIVIDER
    table["p_c1t"][col] = table["p_verr"][col]


def scan_points(folder):
    """[(dverr, icout_ma)] from the run.log files under folder (one per point of the sweep)."""
    logs = sorted(Path(folder).rglob("run.log"))
    if not logs:
        raise waves.MeasureError(f"{folder}: no run.log")
    points = []
    for log in logs:
        v = waves.log_values(log, ["dverr_used", "icout_ma"])
        points.append((v["dverr_used"], v["icout_ma"]))
    return points


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["snap", "trim", "scan", "rest", "check", "tapsnap", "tapscheck"])
    parser.add_argument("folder", nargs="?")
    parser.add_argument("corner", nargs="?", choices=CORNERS)
    parser.add_argument("code", nargs="?", type=int, choices=range(CODES))
    parser.add_argument("--taps", default=str(TAPS_OUT))
    parser.add_argument("--at", type=float, help="snap: the last point at or before this time (s)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--source", default="", help="the run's name, for the column's comment")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    parser.add_argument("--sources", choices=sorted(SOURCE_SETS), default="rectifier",
                        help="snap, trim, scan, check: the files a column is made from (base: a state made "
                        "from EN alone, as bench/code1_presets.spice)")
    parser.add_argument("--root", default=str(ROOT), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.action == "tapscheck":
        now = checksum(Path(args.root), TAPS_SOURCES)
        _, made, sums, _ = read_taps(args.taps)
        stale = [f"{c}/c{k}" for c in args.corners for k in range(CODES)
                 if not made[taps_entry(c, k)] or sums[taps_entry(c, k)] != now]
        if stale:
            print(f"presets: stale or missing taps entries in {args.taps}: {', '.join(stale)} (sources now "
                  f"{now}); remake them: make taps-states", file=sys.stderr)
            return 1
        print(f"presets: every taps entry made from the sources as they are ({now})")
        return 0
    if args.action == "tapsnap":
        if args.folder is None or args.corner is None or args.code is None:
            parser.error("tapsnap needs a run folder, a corner and a code")
        t_s, new = tapsnap(args.folder, args.corner, args.code, args.taps, args.root, args.source)
        print(f"{args.corner}/c{args.code}: t_s = {t_s * 1e6:.4f} us, phi_emf = {new['phi_emf']:.2f} deg")
        return 0
    table, made, sums, sources = read_table(args.out)
    now = checksum(Path(args.root), SOURCE_SETS[args.sources])
    if args.action == "check":
        stale = [c for i, c in enumerate(CORNERS) if c in args.corners and (not made[i] or sums[i] != now)]
        if stale:
            print(f"presets: stale or missing columns in {args.out}: {', '.join(stale)} (sources now {now}); "
                  "remake them: make presets", file=sys.stderr)
            return 1
        print(f"presets: every column made from the sources as they are ({now})")
        return 0
    if args.folder is None or args.corner is None:
        parser.error("snap, trim, scan and rest need a run folder and a corner")
    folder, col = Path(args.folder), CORNERS.index(args.corner)
    if args.action == "rest":
        if not made[col]:
            raise waves.MeasureError(f"the {args.corner} column was never generated: nothing to move")
        step = rest_step(folder / "run.log")
        rest(table, col, step)
        sums[col] = now
        sources[col] += (f"; the output moved {step * 1e3:+.1f} mV to the EA's rest, C1's plate to VERR "
                         f"({args.source or folder})")
        write_table(args.out, table, made, sums, sources)
        print(f"output moved {step * 1e3:+.2f} mV to the EA's rest; C1's plate to VERR")
        return 0
    if args.action in ("trim", "scan"):
        if not made[col]:
            raise waves.MeasureError(f"the {args.corner} column was never generated: nothing to trim")
        step = trim_step(folder / "run.log") if args.action == "trim" else scan_step(scan_points(folder))
        for key in TRIMMED:
            table[key][col] += step
        sums[col] = now
        sources[col] += f"; VERR and C1's plate moved {step * 1e3:+.1f} mV ({args.source or folder})"
        write_table(args.out, table, made, sums, sources)
        print(f"VERR and C1's plate moved {step * 1e3:+.2f} mV")
        return 0
    values, names, kinds = waves.read_raw(folder / "snap.raw")
    logged = waves.log_values(folder / "run.log", ["phi_used", "t_snap"])
    at = args.at if args.at is not None else logged["t_snap"]
    t_s, point, kind_of = snapshot(values, names, kinds, at)
    new = whole_state(point, kind_of, t_s, logged["phi_used"])
    if table and set(table) != set(new):
        # another netlist: the other columns' nodes differ, so they are dropped (remade by make presets)
        table, made, sums, sources = {}, [False] * 4, [""] * 4, [""] * 4
    for key, value in new.items():
        table.setdefault(key, [value] * 4)[col] = value
    made[col], sums[col] = True, now
    sources[col] = f"{args.source or folder} at t = {t_s * 1e6:.4f} us"
    write_table(args.out, table, made, sums, sources)
    print(f"t_s = {t_s * 1e6:.4f} us, phi_emf = {new['phi_emf']:.2f} deg, {len(new)} values")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except waves.MeasureError as error:
        print(f"presets: {error}", file=sys.stderr)
        sys.exit(1)

"""Presets of the rectifier bench: the state of a settled run at an upward zero of the coil current.

usage: python3 tools/presets.py RUN_FOLDER CORNER [--before T] [--verr DV] [--out FILE]
       python3 tools/presets.py --trim RECTIFIER_FOLDER CORNER [--out FILE]

Reads RUN_FOLDER/state.txt (wrdata with wr_vecnames: the coil current i(vmac1), e1, e4 and the state
nodes) and RUN_FOLDER/run.log (the EMF phase phi_used the run had at t = 0). At t*, the last upward zero
of the coil current before T (default: one period before the end), it takes:
  phi_emf   the EMF's phase at t* (so that the deck's t = 0 is that instant)
  vtank0    v(e1) - v(e4) at t* (fixture.spice: the operating point then carries no coil current)
  .ic       every other state node's voltage at t*
--verr DV moves the EA's two integrating nodes (VERR and C1's far plate) by DV: the step that tools/
rectifier_post.py computes from the modulator gain so that C_OUT's mean current is zero.
--trim reads a rectifier run's log instead (its three transient runs) and moves only VERR and C1's node of
the corner's column by -icout / (dI/dVERR), the step that brings C_OUT's mean current to zero.
The values go into one column (the corner's) of bench/rectifier_presets.spice (or --out), keeping the
other corners' columns; a corner never generated takes the first generated column and is marked so.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
F0 = 6.78e6
TPER = 1 / F0
OUT = Path(__file__).resolve().parent.parent / "bench" / "rectifier_presets.spice"
SHIFTED = ("p_verr",)
# VERR is written as the parameter p_verr: bench/run_state.spice presets VERR and C1's far plate to it (the EA
# at rest, no current in R2) and X to VREF, with the deck's perturbations
VERR = "v(xrx.verr)"
# read for t* and vtank0, or set by the deck itself (VOUT, the latches and the code): never preset here
NOT_PRESET = {"i(vmac1)", "v(e1)", "v(coil1)", "v(coil2)", "v(voutb)", "v(lock)", "v(xrx.run)", "v(xrx.gear)",
              "v(xrx.phr0)", "v(xrx.phr1)", "v(xrx.phr2)", "v(xrx.xea.c1t)", "v(xrx.xea.x)"}


def read_state(path):
    """wrdata with a header line of vector names (wr_vecnames, wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
    if len(header) < 2 or header[0].lower() != "time":
        raise waves.MeasureError(f"{path}: no header of vector names")
    names = [name.lower() for name in header[1:]]
    data = waves.read_wrdata(path, names)
    return data, names


def snapshot(data, names, before):
    """t*: the last upward zero of i(vmac1) before 'before'; every vector's value there."""
    if "i(vmac1)" not in names:
        raise waves.MeasureError("the state has no coil current i(vmac1)")
    time = data["time"]
    zeros = waves.crossings(time, data["i(vmac1)"], 0.0, "rise")
    zeros = zeros[zeros < before]
    if len(zeros) == 0:
        raise waves.MeasureError(f"no upward zero of the coil current before {before:g} s")
    t_star = zeros[-1]
    return t_star, {name: float(np.interp(t_star, time, data[name])) for name in names}


def presets(values, t_star, phi_used, verr_shift):
    """The deck's values: phi_emf, vtank0 and the .ic node voltages, by node name."""
    for need in ("v(e1)", "v(e4)"):
        if need not in values:
            raise waves.MeasureError(f"the state has no {need}")
    out = {"phi_emf": (phi_used + 360.0 * F0 * t_star) % 360.0,
           "vtank0": values["v(e1)"] - values["v(e4)"]}
    for name, value in values.items():
        if name in NOT_PRESET or not name.startswith("v("):
            continue
        if name == VERR:
            out["p_verr"] = value + verr_shift
        else:
            out[name] = value
    return out


def read_table(path):
    """Columns already in the presets file: {key: [four values or None]}, and which were generated."""
    table, made = {}, [False] * 4
    if not Path(path).is_file():
        return table, made
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\* column (\w+): (generated|copied)", line)
        if m and m[1] in CORNERS:
            made[CORNERS.index(m[1])] = m[2] == "generated"
        m = re.match(r"^\.(?:param (\w+)|ic (v\([^)]*\)))=\{sel\(([^)]*)\)[^}]*\}", line)
        if m:
            key = m[1] or m[2].lower()
            numbers = [float(x) for x in m[3].split(",")]
            if len(numbers) != 4:
                raise waves.MeasureError(f"{path}: {key} has {len(numbers)} columns")
            table[key] = numbers
    return table, made


def write_table(path, table, made, sources):
    first = made.index(True)
    lines = ["* Rectifier bench presets: the state of a settled run at an upward zero of the coil current, one",
             "* column a corner (tt, ss_cold, ss_hot, ff_cold). Generated by tools/presets.py; do not edit.",
             "* Each column names the run it came from."]
    for i, corner in enumerate(CORNERS):
        lines.append(f"* column {corner}: " + (f"generated from {sources[i]}" if made[i] else
                                               f"copied from column {CORNERS[first]} (not generated yet)"))
    lines += [".param cid={emf < 7.1 ? 1 : (emf < 8.4 ? 0 : (vdd < 1.8 ? 2 : 3))}",
              ".func sel(a,b,c,d) {cid < 0.5 ? a : (cid < 1.5 ? b : (cid < 2.5 ? c : d))}"]
    for key in sorted(table, key=lambda k: (k.startswith("v("), k)):
        column = [table[key][i] if made[i] else table[key][first] for i in range(4)]
        text = ",".join(f"{v:.6g}" for v in column)
        if not key.startswith("v("):
            lines.append(f".param {key}={{sel({text})}}")
        else:
            lines.append(f".ic {key}={{sel({text})}}")
    Path(path).write_text("\n".join(lines) + "\n")


def sources_of(path):
    found = ["", "", "", ""]
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            m = re.match(r"^\* column (\w+): generated from (.*)$", line)
            if m and m[1] in CORNERS:
                found[CORNERS.index(m[1])] = m[2]
    return found


def trim_step(log):
    """VERR's step that zeroes C_OUT's mean current, from a rectifier run's echoed figures (volts)."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import rectifier_post  # noqa: E402
    v = waves.log_values(log, [f"{k}{i}_{u}" for i in (1, 2, 3) for k, u in (("idel", "ma"), ("vout", "v"),
                                                                               ("verr", "v"))] + ["icout_ma"])
    gm, _ = rectifier_post.small_signal([(v[f"idel{i}_ma"], v[f"vout{i}_v"], v[f"verr{i}_v"]) for i in (1, 2, 3)])
    if gm == 0:
        raise waves.MeasureError("no modulator gain to trim with")
    return -1e-3 * v["icout_ma"] / gm


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--before", type=float)
    parser.add_argument("--verr", type=float, default=0.0)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--source", default="", help="the run's name, for the column's comment")
    parser.add_argument("--trim", action="store_true", help="FOLDER is a rectifier run: trim VERR only")
    parser.add_argument("--set-verr", type=float, help="with --trim: set the corner's VERR to this value instead")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    col = CORNERS.index(args.corner)
    if args.trim:
        table, made = read_table(args.out)
        if not made[col]:
            raise waves.MeasureError(f"the {args.corner} column was never generated: nothing to trim")
        if "p_verr" not in table:
            raise waves.MeasureError(f"{args.out}: no VERR preset to trim")
        step = (args.set_verr - table["p_verr"][col]) if args.set_verr is not None else trim_step(folder / "run.log")
        if "p_verr" not in table:
            raise waves.MeasureError(f"{args.out}: no VERR preset to trim")
        for key in SHIFTED:
            if key in table:
                table[key][col] += step
        sources = sources_of(args.out)
        sources[col] += f"; VERR moved {step * 1e3:+.1f} mV ({args.source or folder})"
        write_table(args.out, table, made, sources)
        print(f"VERR and C1's node moved {step * 1e3:+.2f} mV")
        return 0
    data, names = read_state(folder / "state.txt")
    phi_used = waves.log_values(folder / "run.log", ["phi_used"])["phi_used"]
    before = args.before if args.before is not None else data["time"][-1] - TPER
    t_star, values = snapshot(data, names, before)
    new = presets(values, t_star, phi_used, args.verr)
    table, made = read_table(args.out)
    sources = sources_of(args.out)
    for key, value in new.items():
        table.setdefault(key, [value] * 4)[col] = value
    made[col] = True
    sources[col] = f"{args.source or folder} at t = {t_star * 1e6:.4f} us, VERR moved {args.verr * 1e3:+.1f} mV"
    write_table(args.out, table, made, sources)
    print(f"t* = {t_star * 1e6:.4f} us, phi_emf = {new['phi_emf']:.2f} deg, vtank0 = {new['vtank0']:.3f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except waves.MeasureError as error:
        print(f"presets: {error}", file=sys.stderr)
        sys.exit(1)

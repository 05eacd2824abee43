"""Waveform measurements that ngspice's .meas cannot make: reading wrdata files and run logs, edge
times, counting edges, and a regulation loop's phase margin from the decay of a load-step response.

Every reader raises MeasureError on a missing, empty or garbled input: a measurement that cannot be made
is never returned as a zero.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_rows(path):
    """The rows of numbers of an ngspice wrdata file (a first line of vector names, wr_vecnames, is
    skipped); every row must have as many numbers as the first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue  # a header of vector names (wr_vecnames)
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    return np.array(rows)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale set (columns: time, then one per vector).

    names: the vectors' names, in the order written. Returns {'time': array, name: array}."""
    data = read_rows(path)
    if data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": time, **{name: data[:, i + 1] for i, name in enumerate(names)}}


def read_raw(path):
    """An ngspice binary raw file of one real-valued analysis (a transient): ({name: array}, names in
    order, kinds in order), the first name being the scale (time); a kind is the raw file's type word
    (time, voltage, current). Names are lower-cased as written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: not a binary raw file (no 'Binary:' line)")
    header = blob[:mark].decode("ascii", errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data; a transient's raw file is real")
    start = next((i for i, line in enumerate(header) if line.strip().lower() == "variables:"), None)
    if start is None or len(header) < start + 1 + count:
        raise MeasureError(f"{path}: the variable list is cut short")
    names, kinds = [], []
    for line in header[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
        kinds.append(words[2].lower())
    data = np.frombuffer(blob[mark + len(b"Binary:\n"):], dtype="<f8")
    if points < 1 or data.size < count * points:
        raise MeasureError(f"{path}: {data.size} numbers, expected {count * points}")
    data = data[:count * points].reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, i] for i, name in enumerate(names)}, names, kinds


def log_values(path, names):
    """The figures 'name = number' that ngspice printed in a run log, for the names asked; a name printed
    more than once (a deck that runs again) takes its first value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match[1].lower() in names and match[1].lower() not in found:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return found


def analysis_seconds(path):
    """ngspice's 'Total analysis time' (rusage) from a run log, in seconds."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not match:
        raise MeasureError(f"{path}: no 'Total analysis time' line")
    return float(match[1])


def analysis_times(path):
    """Every 'Total analysis time' (rusage) of a run log, in seconds: one after each run of a deck that runs
    several times."""
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError(f"{path}: no 'Total analysis time' line")
    return [float(x) for x in found]


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (direction 'rise') or falling ('fall'), by linear
    interpolation between samples."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def lasting_crossings(time, value, level, direction, hold):
    """Crossings (as crossings()) after which value stays on the new side of level for at least hold
    seconds: a gate's ringing around its threshold on the opposite edge is not counted as an edge."""
    found = crossings(time, value, level, direction)
    keep = []
    for t0 in found:
        window = (time > t0) & (time <= t0 + hold)
        after = value[window]
        if t0 + hold > time[-1] or len(after) == 0:
            continue
        if (direction == "rise" and np.all(after > level)) or (direction == "fall" and np.all(after < level)):
            keep.append(t0)
    return np.array(keep)


def period_average(time, value, period):
    """Moving average over one period (removes the switching ripple); time must be uniform."""
    step = time[1] - time[0]
    width = max(1, int(round(period / step)))
    kernel = np.ones(width) / width
    return np.convolve(value, kernel, mode="same")


def zeta_to_pm(zeta):
    """Phase margin (degrees) of the loop whose closed-loop pair has damping zeta (second-order model)."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def step_phase_margin(time, value, t_step, period):
    """Phase margin from the decay of a step response that starts at t_step.

    The record after t_step is averaged over one switching period, its final value taken as the mean of
    the last fifth, and the damping found from the logarithmic decrement of the first two extremes of
    opposite sign around that value. Returns (pm_deg, zeta, rings): with no second extreme above the
    record's noise the response does not ring, zeta >= 1, and pm_deg = zeta_to_pm(1) is a lower bound
    (rings = False)."""
    keep = time >= t_step
    t, v = time[keep], value[keep]
    if len(t) < 50:
        raise MeasureError("the step response has fewer than 50 samples")
    smooth = period_average(t, v, period)
    edge = max(1, int(round(period / (t[1] - t[0]))))
    t, smooth = t[edge:-edge], smooth[edge:-edge]
    final = np.mean(smooth[-len(smooth) // 5:])
    noise = max(np.std(smooth[-len(smooth) // 5:]), 1e-12)
    error = smooth - final
    # lobes: the stretches between sign changes of the error; the first lobe that stands above the noise
    # is the step's first excursion, the next lobe its first overshoot
    change = np.nonzero(np.diff(np.sign(error)) != 0)[0] + 1
    bounds = [0, *change, len(error)]
    lobes = [error[a:b] for a, b in zip(bounds[:-1], bounds[1:]) if b > a]
    peaks = [lobe[int(np.argmax(np.abs(lobe)))] for lobe in lobes]
    big = [i for i, peak in enumerate(peaks) if abs(peak) > 3 * noise]
    if not big:
        raise MeasureError("the step response does not move above its noise")
    first = big[0]
    peak1 = peaks[first]
    if first + 1 >= len(peaks) or abs(peaks[first + 1]) <= 3 * noise:
        return zeta_to_pm(1.0), 1.0, False
    peak2 = peaks[first + 1]
    if abs(peak2) >= abs(peak1):
        raise MeasureError("the step response grows: the loop is unstable")
    delta = math.log(abs(peak1) / abs(peak2))
    zeta = delta / math.sqrt(math.pi ** 2 + delta ** 2)
    return zeta_to_pm(min(zeta, 1.0)), zeta, True


def run_post(measure, name, argv, environ):
    """The command line of a bench's post script: measure the folder in argv[1] or $SIGNOFF_DIR, print
    each figure as 'name = value', and exit non-zero (printing why) when a measurement cannot be made."""
    folder = argv[1] if len(argv) > 1 else environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0

"""After the rectifier deck: the figures that .meas cannot give.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument), run.log (the deck's printed window
times) and rectifier_slow.txt (VOUTB, LOCK, RUN and VERR on a uniform 2 ns grid), and prints:
  (only when the deck ran its load step, step = 1; the CI run leaves it out)
  pm_deg          regulation loop's phase margin from the decay after the 100 -> 90 mA step
                  (second-order model; 76.3 = the value at zeta = 1, a lower bound, when nothing rings)
  pm_rings        1 when the response rang (pm_deg measured), 0 when it is the zeta >= 1 bound
  vout_dip_mv     the step's largest excursion of VOUT from its final value (period-averaged)
  lock_drops      LOCK's falling edges after RUN first rises (must be 0, DR4)
  run_drops       RUN's falling edges after it first rises
  cpu_s_per_us    ngspice analysis time per simulated microsecond (DR9)
"""
import os
import sys

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

NAMES = ["voutb", "lock", "run", "verr"]


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    times = waves.log_values(log, ["t_ts2", "t_end", "t_per", "v_dd"])
    data = waves.read_wrdata(folder / "rectifier_slow.txt", NAMES)
    time = data["time"]
    half = times["v_dd"] / 2
    figures = {}
    if times["t_ts2"] < times["t_end"]:  # the deck ran the load step (step = 1)
        pm, zeta, rings = waves.step_phase_margin(time, data["voutb"], times["t_ts2"], times["t_per"])
        keep = time >= times["t_ts2"]
        settled = waves.period_average(time[keep], data["voutb"][keep], times["t_per"])
        final = settled[-len(settled) // 5:].mean()
        after = settled[len(settled) // 50:]
        dip = after[np.argmax(abs(after - final))] - final
        figures = {"pm_deg": pm, "pm_rings": int(rings), "vout_dip_mv": 1000 * dip}
    run_rise = waves.crossings(time, data["run"], half, "rise")
    start = run_rise[0] if len(run_rise) else (time[0] if data["run"][0] > half else None)
    if start is None:
        lock_drops = run_drops = -1  # RUN never rose: printed as a miss
    else:
        lock_drops = int(np.sum(waves.crossings(time, data["lock"], half, "fall") > start))
        run_drops = int(np.sum(waves.crossings(time, data["run"], half, "fall") > start))
    cpu = waves.analysis_seconds(log) / (times["t_end"] * 1e6)
    return {**figures, "lock_drops": lock_drops, "run_drops": run_drops, "cpu_s_per_us": cpu}



if __name__ == "__main__":
    sys.exit(waves.run_post(measure, "rectifier_post", sys.argv, os.environ))

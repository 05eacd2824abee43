"""Known answers for tools/waves.py: edge times, the phase margin from a step's decay, and bad inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import waves  # noqa: E402


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 1e-6, 10001)
    y = np.where((t > 0.2e-6) & (t < 0.7e-6), 1.8, 0.0)
    rise = waves.crossings(t, y, 0.9, "rise")
    fall = waves.crossings(t, y, 0.9, "fall")
    assert len(rise) == 1 and len(fall) == 1
    assert abs(rise[0] - 0.2e-6) < 0.2e-9
    assert abs(fall[0] - 0.7e-6) < 0.2e-9


def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 2.0])
    assert waves.crossings(t, y, 0.25, "rise")[0] == pytest.approx(0.25)


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_phase_margin_from_a_known_second_order_decay(zeta):
    wn, period = 2 * math.pi * 30e3, 147.5e-9
    t = np.arange(0, 200e-6, 2e-9)
    wd = wn * math.sqrt(1 - zeta ** 2)
    # disturbance response of a second-order loop: a dip that rings back to 4.2 V
    v = 4.2 - 0.05 * np.exp(-zeta * wn * t) * np.sin(wd * t)
    v += 1e-4 * np.sin(2 * math.pi * 13.56e6 * t)  # switching ripple
    pm, found, rings = waves.step_phase_margin(t, v, 0.0, period)
    assert rings
    assert found == pytest.approx(zeta, rel=0.08)
    assert pm == pytest.approx(waves.zeta_to_pm(zeta), abs=3)


def test_phase_margin_table_values():
    # the second-order relation: zeta 0.5 -> 51.8 deg, 0.7 -> 65.2 deg (a factor-of-2 slip would miss)
    assert waves.zeta_to_pm(0.5) == pytest.approx(51.8, abs=0.2)
    assert waves.zeta_to_pm(0.7) == pytest.approx(65.2, abs=0.2)


def test_a_response_that_does_not_ring_gives_the_bound():
    t = np.arange(0, 100e-6, 2e-9)
    v = 4.2 - 0.05 * np.exp(-t / 10e-6)
    pm, zeta, rings = waves.step_phase_margin(t, v, 0.0, 147.5e-9)
    assert not rings and zeta == 1.0 and pm == pytest.approx(76.3, abs=0.2)


def test_a_growing_response_fails():
    t = np.arange(0, 100e-6, 2e-9)
    v = 4.2 - 0.01 * np.exp(t / 30e-6) * np.sin(2 * math.pi * 40e3 * t)
    with pytest.raises(waves.MeasureError):
        waves.step_phase_margin(t, v, 0.0, 147.5e-9)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    data = waves.read_wrdata(path, ["a", "b"])
    assert list(data["b"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", "time a\n0 1\n", "0 1 2\n1e-9 x 4\n", "0 1\n1e-9 2\n", "0 1 2\n0 1 2\n"])
def test_wrdata_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(path, ["a", "b"])


def test_missing_files_fail(tmp_path):
    with pytest.raises(waves.MeasureError):
        waves.read_wrdata(tmp_path / "none.txt", ["a"])
    with pytest.raises(waves.MeasureError):
        waves.log_values(tmp_path / "none.log", ["a"])
    with pytest.raises(waves.MeasureError):
        waves.analysis_seconds(tmp_path / "none.log")


def test_log_values_needs_every_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_ts2               =  1.234000e-05\nother = 3\n")
    assert waves.log_values(log, ["t_ts2"])["t_ts2"] == pytest.approx(1.234e-5)
    with pytest.raises(waves.MeasureError):
        waves.log_values(log, ["t_ts2", "t_end"])


def test_run_post_fails_without_a_folder_or_with_a_bad_one(tmp_path, capsys):
    def measure(folder):
        raise waves.MeasureError("nothing there")
    assert waves.run_post(measure, "x", ["x"], {}) == 2
    assert waves.run_post(measure, "x", ["x", str(tmp_path)], {}) == 1
    assert waves.run_post(lambda folder: {"a": 1.5}, "x", ["x"], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    assert "a = 1.5" in capsys.readouterr().out


def test_lasting_crossings_ignore_ringing():
    t = np.arange(0, 100e-9, 0.1e-9)
    x = np.zeros_like(t)
    x[(t >= 10e-9) & (t < 40e-9)] = 1.0          # a pulse from 10 to 40 ns
    x[(t >= 40.3e-9) & (t < 40.6e-9)] = 1.0      # ringing after its end
    falls = waves.crossings(t, x, 0.5, "fall")
    assert len(falls) == 2                        # the plain count sees the ring
    lasting = waves.lasting_crossings(t, x, 0.5, "fall", 3e-9)
    assert len(lasting) == 1 and abs(lasting[0] - 40.6e-9) < 0.1e-9
    rises = waves.lasting_crossings(t, x, 0.5, "rise", 3e-9)
    assert len(rises) == 1 and abs(rises[0] - 10e-9) < 0.1e-9   # the ring's short rise is not an edge


def test_log_values_takes_the_first_of_repeated_names(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_avg_v = 4.1965\nvx_avg = 1.2\nvout_avg_v = 4.2163\n")
    assert waves.log_values(log, ["vout_avg_v", "vx_avg"]) == {"vout_avg_v": 4.1965, "vx_avg": 1.2}
    log.write_text("vout_avg_v = 4.2163\nvout_avg_v = 4.1965\n")
    assert waves.log_values(log, ["vout_avg_v"]) == {"vout_avg_v": 4.2163}

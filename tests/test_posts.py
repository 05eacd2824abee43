"""Known answers for the benches' post-processing (tools/pll_post.py, tools/rectifier_post.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pll_post  # noqa: E402
import rectifier_post  # noqa: E402
import waves  # noqa: E402

T = 147.4926e-9


def test_edge_error_sign_and_size():
    zc = np.arange(10) * T + 5e-9
    late = zc[3:6] + 3 * T / 16 + 0.5e-9      # code 3, leg A, 0.5 ns late
    assert np.allclose(pll_post.edge_errors(late, zc, 3 * T / 16), 0.5e-9, atol=1e-12)
    early = zc[3:6] + 3 * T / 16 - 1.2e-9     # 1.2 ns early: negative
    assert np.allclose(pll_post.edge_errors(early, zc, 3 * T / 16), -1.2e-9, atol=1e-12)


def test_edge_error_wraps_into_the_next_period():
    zc = np.arange(10) * T
    # leg B at code 7: target (7 + 8) T/16, so the gate falls almost a whole period after its ZC edge
    falls = zc[2:5] + 15 * T / 16 + 0.3e-9
    assert np.allclose(pll_post.edge_errors(falls, zc, 15 * T / 16), 0.3e-9, atol=1e-12)


def test_worst_abs_keeps_the_largest_either_order():
    assert pll_post.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert pll_post.worst_abs([-1.0, 3.0, -2.0]) == 3.0
    assert pll_post.worst_abs([3.0, -1.0]) == 3.0
    assert pll_post.worst_abs([-1.0, -3.0]) == -3.0
    with pytest.raises(waves.MeasureError):
        pll_post.worst_abs([])


def test_settled_from_is_the_first_time_that_stays_inside():
    t = np.arange(8.0)
    e = np.array([5, 3, 1, 2.5, 1, 0.5, 0.2, 0.1])
    assert pll_post.settled_from(t, e, 2.0, 100) == 4.0
    assert pll_post.settled_from(t, e[::-1], 2.0, 100) is None   # ends outside: never settled
    assert pll_post.settled_from(t, -e, 2.0, 100) == 4.0          # sign does not matter


def _write_pll_log(folder, **override):
    values = {"t_per": T, "t_0code": 1e-6, "t_code": 1e-6, "t_end": 8e-6, "v_dd": 1.8, **override}
    text = "".join(f"{k:20s}=  {v:.6e}\n" for k, v in values.items())
    (folder / "run.log").write_text(text + "Total analysis time (seconds) = 45\n")


def test_pll_post_fails_without_its_files(tmp_path):
    with pytest.raises(waves.MeasureError):
        pll_post.measure(tmp_path)
    _write_pll_log(tmp_path)
    with pytest.raises(waves.MeasureError):
        pll_post.measure(tmp_path)   # no pll_edges.txt


def test_pll_post_known_answer(tmp_path):
    _write_pll_log(tmp_path)
    step = 0.1e-9
    t = np.arange(0, 8e-6, step)
    vdd, vdrv = 1.8, 4.2
    zc_rise = np.arange(0.05e-6, 8e-6, T)
    def pulse_train(rises, width, high):
        y = np.zeros_like(t)
        for r in rises:
            y[(t >= r) & (t < r + width)] = high
        return y
    zc = pulse_train(zc_rise, T / 2, vdd)
    # gate falls: code k in each window; leg A error +0.4 ns, leg B error -0.7 ns, from 0.3 us on
    windows = [(0, 1e-6)] + [(1e-6 + (k - 1) * 1e-6, 1e-6 + k * 1e-6) for k in range(1, 8)]
    gna_fall, gnb_fall = [], []
    for k, (a, b) in enumerate(windows):
        for z in zc_rise[(zc_rise >= a) & (zc_rise < b)]:
            if z < 0.3e-6:
                continue
            gna_fall.append(z + k * T / 16 + 0.4e-9)
            gnb_fall.append(z + (k + 8) * T / 16 - 0.7e-9)
    gna = vdrv - pulse_train(np.array(gna_fall), 30e-9, vdrv)
    gnb = vdrv - pulse_train(np.array(gnb_fall), 30e-9, vdrv)
    ref = zc
    fb = pulse_train(zc_rise + 0.2e-9, T / 2, vdd)
    lock = np.where(t > 0.25e-6, vdd, 0.0)
    run = np.where(t > 0.28e-6, vdd, 0.0)
    cols = np.column_stack([t, zc, gna, gnb, ref, fb, lock, run, np.full_like(t, vdrv)])
    np.savetxt(tmp_path / "pll_edges.txt", cols)
    out = pll_post.measure(tmp_path)
    assert out["tap_err_ns"] == pytest.approx(0.7, abs=0.1)  # edges sit on a 0.1 ns grid
    assert out["err_code0_a_ns"] == pytest.approx(0.4, abs=0.1)
    assert out["err_code5_b_ns"] == pytest.approx(-0.7, abs=0.1)
    assert out["locked"] == 1 and out["lock_drops"] == 0
    assert out["lock_us"] == pytest.approx(0.30, abs=0.16)
    assert out["zc_edges_min"] == 1 and out["zc_edges_max"] == 1
    assert out["cpu_s_per_us"] == pytest.approx(45 / 8)


def test_rectifier_post_counts_drops(tmp_path):
    (tmp_path / "run.log").write_text("t_ts2 = 1\nt_end = 2e-6\nt_per = 1.47e-7\nv_dd = 1.8\n"
                                      "Total analysis time (seconds) = 200\n")
    t = np.arange(0, 2e-6, 2e-9)
    lock = np.where((t > 0.5e-6) & ~((t > 1.2e-6) & (t < 1.3e-6)), 1.8, 0.0)   # one drop after RUN
    run = np.where(t > 0.6e-6, 1.8, 0.0)
    cols = np.column_stack([t, np.full_like(t, 4.2), lock, run, np.full_like(t, 1.1)])
    np.savetxt(tmp_path / "rectifier_slow.txt", cols)
    out = rectifier_post.measure(tmp_path)
    assert out["lock_drops"] == 1 and out["run_drops"] == 0
    assert "pm_deg" not in out        # no load step in this run: no phase margin is claimed
    assert out["cpu_s_per_us"] == pytest.approx(100.0)


def test_rectifier_post_garbled_data_fails(tmp_path):
    (tmp_path / "run.log").write_text("t_ts2 = 1\nt_end = 2e-6\nt_per = 1.47e-7\nv_dd = 1.8\n")
    (tmp_path / "rectifier_slow.txt").write_text("0 4.2 0 0\n1e-9 4.2 nonsense 0 1\n")
    with pytest.raises(waves.MeasureError):
        rectifier_post.measure(tmp_path)


def test_pll_post_leaves_out_tap_error_when_targets_are_missing(tmp_path):
    _write_pll_log(tmp_path)
    t = np.arange(0, 8e-6, 0.1e-9)
    zc = np.where((t % T) < T / 2, 1.8, 0.0)
    flat = np.full_like(t, 4.2)          # gates never switch: RUN never came
    cols = np.column_stack([t, zc, flat, flat, zc, zc, np.zeros_like(t), np.zeros_like(t), flat])
    np.savetxt(tmp_path / "pll_edges.txt", cols)
    out = pll_post.measure(tmp_path)
    assert "tap_err_ns" not in out and out["tap_targets_seen"] == 0
    assert out["locked"] == 0 and "lock_us" not in out   # no lock: no figure that could pass the row

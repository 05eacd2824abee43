"""Known answers for tools/taps_post.py (a receiver held at one code from a settled state)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import taps_post  # noqa: E402
import waves  # noqa: E402

T = 1 / 6.78e6


def _write(folder, err_a, err_b, k=0, code_from=None, slip_at=None, t_end=3e-6, t_win=1.5e-6, double_zc=None):
    """ZC rising every T from 50 ns; leg A's gate falls k T/16 + err_a(t) after each rise, leg B's
    (k + 8) T/16 + err_b(t); the code is k (or code_from until 1 us)."""
    (folder / "run.log").write_text(f"t_per = {T}\nt_win = {t_win}\nt_end = {t_end}\nv_dd = 1.8\ncode_case = {k}\n")
    t = np.arange(0, t_end, 0.1e-9)
    vdd, vdrv = 1.8, 4.2
    rises = np.arange(50e-9, t_end, T)
    if double_zc is not None:
        rises = np.sort(np.append(rises, double_zc))

    def pulses(starts, width, high):
        y = np.zeros_like(t)
        for r in starts:
            y[(t >= r) & (t < r + width)] = high
        return y
    zr = np.arange(50e-9, t_end, T)
    fa = np.array([z + k * T / 16 + err_a(z) for z in zr])
    fb = np.array([z + (k + 8) * T / 16 + err_b(z) for z in zr])
    if slip_at is not None:
        fa = np.where(np.abs(zr - slip_at) < T / 2, fa + 40e-9, fa)
    zc = pulses(rises, 20e-9, vdd)
    gna = vdrv - pulses(fa, 30e-9, vdrv)
    gnb = vdrv - pulses(fb, 30e-9, vdrv)
    code = np.full_like(t, k, dtype=int) if code_from is None else np.where(t < 1e-6, code_from, k)
    phr = [np.where((code >> bit) & 1, vdd, 0.0) for bit in range(4)]
    cols = [t, zc, gna, gnb, np.full_like(t, vdd), np.full_like(t, vdd), np.full_like(t, vdrv), *phr]
    np.savetxt(folder / "taps_edges.txt", np.column_stack(cols))


def test_known_answer_worst_leg_either_order_and_drift(tmp_path):
    # leg A +0.5 ns; leg B from -0.2 ns drifting to -1.4 ns over 3 us
    _write(tmp_path, lambda z: 0.5e-9, lambda z: -0.2e-9 - 0.4e-9 * z / 1e-6, k=1, code_from=2)
    out = taps_post.measure(tmp_path)
    assert out["tap_err_ns"] == pytest.approx(1.4, abs=0.1)
    # drift: the mean of both legs over the last 2 periods less over the first 2 of the window
    assert out["err_drift_ns"] == pytest.approx(-0.4 * 1.5 / 2, abs=0.12)
    assert out["slips"] == 0 and out["zc_edges_min"] == 1 and out["zc_edges_max"] == 1
    _write(tmp_path, lambda z: -1.6e-9, lambda z: 0.3e-9)
    out = taps_post.measure(tmp_path)
    assert out["tap_err_ns"] == pytest.approx(1.6, abs=0.1)     # leg A the worst this time


def test_slip_and_double_edge_are_counted(tmp_path):
    _write(tmp_path, lambda z: 0.0, lambda z: 0.0, slip_at=0.6e-6, double_zc=0.9e-6)
    out = taps_post.measure(tmp_path)
    assert out["slips"] == 1
    assert out["zc_edges_max"] == 2


def test_no_error_figure_when_the_code_moves_in_the_window(tmp_path):
    _write(tmp_path, lambda z: 0.0, lambda z: 0.0, k=0, code_from=1, t_win=0.5e-6)
    out = taps_post.measure(tmp_path)
    assert "tap_err_ns" not in out


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        taps_post.measure(tmp_path)
    _write(tmp_path, lambda z: 0.0, lambda z: 0.0)
    (tmp_path / "taps_edges.txt").write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(waves.MeasureError):
        taps_post.measure(tmp_path)


def test_restart_check_compares_from_the_second_period():
    import restart_check
    # original: FB 1.0 ns after REF each period, 100 mA; restarted: 1.3, 1.1, 0.95 ns and 100, 101.5, 99 mA
    original = [(1.0e-9, 0.100), (1.0e-9, 0.100), (1.0e-9, 0.100)]
    restarted = [(1.3e-9, 0.100), (1.1e-9, 0.1015), (0.95e-9, 0.099)]
    dphase, dcur = restart_check.compare(original, restarted)
    assert dphase == pytest.approx(0.1e-9)          # the first period's 0.3 ns is not judged
    assert dcur == pytest.approx(0.0015)            # +1.5 mA outweighs -1 mA
    dphase, dcur = restart_check.compare(restarted, original)
    assert dphase == pytest.approx(-0.1e-9) and dcur == pytest.approx(-0.0015)   # swapped: signs swap
    with pytest.raises(waves.MeasureError):
        restart_check.compare(original[:1], restarted)


def test_restart_check_per_period_known_answer():
    import restart_check
    t = np.arange(0, 3 * T, 0.05e-9)
    ref = np.where((t % T) < T / 2, 1.8, 0.0)
    fb = np.where(((t - 0.7e-9) % T) < T / 2, 1.8, 0.0)
    cur = np.full_like(t, 0.1)
    rows = restart_check.per_period(t, fb, ref, cur, -0.01e-9, 2, 0.9)
    assert rows[0][0] == pytest.approx(0.7e-9, abs=0.06e-9) and rows[1][1] == pytest.approx(0.1)
    with pytest.raises(waves.MeasureError):
        restart_check.per_period(t, fb, np.zeros_like(t), cur, 0.0, 2, 0.9)   # REF never rises
    # uneven steps: 0.2 A for the first tenth of a period in 1000 points, 0 A for the rest in 100 points;
    # the mean over time is 20 mA, where a plain mean of the samples gives about 180 mA
    t = np.concatenate([np.linspace(0, 0.1 * T, 1000, endpoint=False), np.linspace(0.1 * T, T, 100)])
    cur = np.where(t < 0.1 * T, 0.2, 0.0)
    assert restart_check.time_mean(t, cur, 0.0, T) == pytest.approx(0.020, abs=0.001)


def _taps_bench(folder, errors, t_end=1.5e-6, t_win=0.6e-6):
    """The taps bench's eight runs: code k's legs off by errors[k] (ns, both legs), each run its own file."""
    for k in range(8):
        sub = folder / f"c{k}"
        sub.mkdir(exist_ok=True)
        _write(sub, lambda z, e=errors[k]: e * 1e-9, lambda z, e=errors[k]: e * 1e-9, k=k, t_end=t_end, t_win=t_win)
        (folder / f"taps_edges_c{k}.txt").write_bytes((sub / "taps_edges.txt").read_bytes())
    times = "\n".join(f"Total analysis time (seconds) = {10 + k}" for k in range(8))
    (folder / "run.log").write_text(f"t_per = {T}\nt_win = {t_win}\nt_end = {t_end}\nv_dd = 1.8\n"
                                    f"t_sim_us = 4\n{times}\n")


def test_taps_bench_worst_code_either_order(tmp_path):
    # code 5 is the worst at -1.7 ns; the others within 0.6 ns of either sign
    errors = [0.2, -0.3, 0.5, 0.1, -0.6, -1.7, 0.4, 0.3]
    _taps_bench(tmp_path, errors)
    out = taps_post.measure(tmp_path)
    assert out["codes_judged"] == 8
    assert out["tap_err_ns"] == pytest.approx(1.7, abs=0.1)
    assert out["tap_err_c5_ns"] == pytest.approx(1.7, abs=0.1) and out["tap_err_c0_ns"] == pytest.approx(0.2, abs=0.1)
    assert out["cpu_s_per_us"] == pytest.approx(sum(10 + k for k in range(8)) / 4)
    _taps_bench(tmp_path, list(reversed(errors)))                 # the worst now at code 2
    out = taps_post.measure(tmp_path)
    assert out["tap_err_ns"] == pytest.approx(1.7, abs=0.1) and out["tap_err_c2_ns"] == pytest.approx(1.7, abs=0.1)


def test_taps_bench_missing_code_fails(tmp_path):
    _taps_bench(tmp_path, [0.1] * 8)
    (tmp_path / "taps_edges_c6.txt").unlink()
    with pytest.raises(waves.MeasureError):
        taps_post.measure(tmp_path)

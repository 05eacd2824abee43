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
    values = {"t_per": T, "t_win": 3e-6, "t_end": 4e-6, "t_en": 20e-9, "v_dd": 1.8, "code_pll": 3, **override}
    text = "".join(f"{k:20s}=  {v:.6e}\n" for k, v in values.items())
    (folder / "run.log").write_text(text + "Total analysis time (seconds) = 45\n")


def test_pll_post_fails_without_its_files(tmp_path):
    with pytest.raises(waves.MeasureError):
        pll_post.measure(tmp_path)
    _write_pll_log(tmp_path)
    with pytest.raises(waves.MeasureError):
        pll_post.measure(tmp_path)   # no pll_edges.txt


def _pll_waves(t, err_a=0.4e-9, err_b=-0.7e-9, step=2e-9, t_settle=2.0e-6, code_end=3):
    """A synthetic pll run: LOCK at 0.9 us, RUN at 1 us (code 2), code_end from 1.5 us to the end; gate
    edges 3 ns late until t_settle, then err_a / err_b off target; the coil current's crossing steps by
    'step' at RUN's rise."""
    vdd, vdrv = 1.8, 4.2
    code = np.where(t < 1.5e-6, 2, code_end)
    zc_rise = np.arange(0.05e-6, t[-1], T)

    def pulses(rises, width, high):
        y = np.zeros_like(t)
        for r in rises:
            y[(t >= r) & (t < r + width)] = high
        return y
    code_at = lambda z: code[min(int(z / (t[1] - t[0])), len(t) - 1)]
    zr = zc_rise[zc_rise > 1.0e-6]
    off = lambda z, e: 3e-9 if z < t_settle else e
    gna = vdrv - pulses(np.array([z + code_at(z) * T / 16 + off(z, err_a) for z in zr]), 30e-9, vdrv)
    gnb = vdrv - pulses(np.array([z + (code_at(z) + 8) * T / 16 + off(z, err_b) for z in zr]), 30e-9, vdrv)
    zc = pulses(zc_rise, T / 2, vdd)
    fb = pulses(zc_rise + 0.2e-9, T / 2, vdd)
    lock = np.where(t > 0.9e-6, vdd, 0.0)
    run = np.where(t > 1.0e-6, vdd, 0.0)
    phr = [np.where((code >> bit) & 1, vdd, 0.0) for bit in range(3)]
    shift = np.where(t > 1.0e-6, step, 0.0)
    icoil = np.sin(2 * np.pi * (t - 0.05e-6 - shift) / T)
    return np.column_stack([t, zc, gna, gnb, zc, fb, lock, run, np.full_like(t, vdrv), *phr, icoil])


def test_pll_post_known_answer(tmp_path):
    _write_pll_log(tmp_path)
    t = np.arange(0, 4e-6, 0.1e-9)
    np.savetxt(tmp_path / "pll_edges.txt", _pll_waves(t))
    out = pll_post.measure(tmp_path)
    assert out["win_err_ns"] == pytest.approx(0.7, abs=0.1)   # edges sit on a 0.1 ns grid
    assert out["locked"] == 1 and out["lock_drops"] == 0 and out["run_drops"] == 0
    # the first good edge: leg A's, 3 taps after the first ZC rise past 2.0 us (leg B's edge of the ZC rise
    # before is still 3 ns late), less EN's 20 ns; LOCK came earlier
    zr = np.arange(0.05e-6, 4e-6, T)
    first = zr[zr >= 2.0e-6][0] + 3 * T / 16
    assert out["lock_us"] == pytest.approx(1e6 * (first - 20e-9), abs=0.01)
    assert out["static_err_ns"] == pytest.approx(-0.15, abs=0.1)  # mean of +0.4 (A) and -0.7 (B)
    assert out["entry_step_ns"] == pytest.approx(2.0, abs=0.1)
    assert out["zc_edges_min"] == 1 and out["zc_edges_max"] == 1
    assert out["cpu_s_per_us"] == pytest.approx(45 / 4)


def test_pll_post_errors_keep_their_sign_either_leg(tmp_path):
    _write_pll_log(tmp_path)
    t = np.arange(0, 4e-6, 0.1e-9)
    np.savetxt(tmp_path / "pll_edges.txt", _pll_waves(t, err_a=-1.3e-9, err_b=0.5e-9, step=-3e-9))
    out = pll_post.measure(tmp_path)
    assert out["win_err_ns"] == pytest.approx(1.3, abs=0.1)
    assert out["static_err_ns"] == pytest.approx(-0.4, abs=0.1)
    assert out["entry_step_ns"] == pytest.approx(-3.0, abs=0.1)
    np.savetxt(tmp_path / "pll_edges.txt", _pll_waves(t, err_a=0.5e-9, err_b=-1.3e-9))
    assert pll_post.measure(tmp_path)["win_err_ns"] == pytest.approx(1.3, abs=0.1)   # the other leg worst


def test_pll_post_no_lock_figure_off_the_code_or_outside_2ns(tmp_path):
    _write_pll_log(tmp_path)
    t = np.arange(0, 4e-6, 0.1e-9)
    np.savetxt(tmp_path / "pll_edges.txt", _pll_waves(t, err_a=2.5e-9))   # leg A stays 2.5 ns off
    out = pll_post.measure(tmp_path)
    assert out["locked"] == 0 and "lock_us" not in out
    np.savetxt(tmp_path / "pll_edges.txt", _pll_waves(t, code_end=4))     # the code never reaches 3
    out = pll_post.measure(tmp_path)
    assert out["locked"] == 0 and "lock_us" not in out and "win_err_ns" not in out


def test_efficiency_known_answer_and_misses():
    assert rectifier_post.efficiency(500.0, 400.0) == pytest.approx(80.0)
    assert rectifier_post.efficiency(400.0, 500.0) == pytest.approx(125.0)   # not clipped: a fault shows
    assert rectifier_post.efficiency(-27.0, 400.0) == -1.0   # power pushed back into the coil
    assert rectifier_post.efficiency(500.0, 0.0) == -1.0


def test_zero_of_cout_current_interpolates_and_extrapolates():
    # -3 mA at the preset, +5 mA 20 mV higher: the zero lies 3/8 of the way
    x = rectifier_post.zero_fraction(-3.0, 5.0)
    assert x == pytest.approx(0.375)
    assert rectifier_post.zero_fraction(5.0, -3.0) == pytest.approx(0.625)   # either order
    assert rectifier_post.at(x, 84.0, 88.0) == pytest.approx(85.5)
    x = rectifier_post.zero_fraction(2.0, 1.0)     # beyond run 2: extrapolated
    assert x == pytest.approx(2.0)
    assert rectifier_post.at(x, 0.80, 0.82) == pytest.approx(0.84)
    with pytest.raises(waves.MeasureError):
        rectifier_post.zero_fraction(1.0, 1.0)     # runs alike: no zero


def test_rest_vout_sign_and_scale():
    # V(X) 5.7 mV above VREF: the integrator rests 20 mV lower (x 3.5)
    assert rectifier_post.rest_vout(4.21, 1.2057143, 1.2) == pytest.approx(4.19, abs=1e-4)
    assert rectifier_post.rest_vout(4.21, 1.1942857, 1.2) == pytest.approx(4.23, abs=1e-4)


def test_output_check_names_each_reason():
    assert rectifier_post.output_check(0.4, 0.8, 0.8, 1.8) == ""
    assert "steps" in rectifier_post.output_check(2.5, 0.8, 0.8, 1.8)
    assert "steps" in rectifier_post.output_check(-2.5, 0.8, 0.8, 1.8)
    assert "range" in rectifier_post.output_check(0.4, 0.05, 0.8, 1.8)
    assert "range" in rectifier_post.output_check(0.4, 1.7, 0.8, 1.62)
    assert "floor" in rectifier_post.output_check(0.4, 0.8, 0.5, 1.8)
    assert "ceiling" in rectifier_post.output_check(0.4, 0.8, 0.99, 1.8)


def _fundamental_integrals(phi_deg):
    w = 2 * np.pi * 6.78e6
    t = np.linspace(0, 16 * T, 16 * 2000, endpoint=False)
    x = np.sin(w * t + np.radians(phi_deg))
    dt = t[1] - t[0]
    return float(np.sum(x * np.sin(w * t)) * dt), float(np.sum(x * np.cos(w * t)) * dt)


def test_bridge_lag_sign_and_size():
    vbs, vbc = _fundamental_integrals(-70.0)   # the bridge voltage 70 deg behind
    ibs, ibc = _fundamental_integrals(0.0)
    assert rectifier_post.lag_deg(vbs, vbc, ibs, ibc) == pytest.approx(70.0, abs=0.1)
    assert rectifier_post.lag_deg(ibs, ibc, vbs, vbc) == pytest.approx(-70.0, abs=0.1)   # swapped: a lead
    with pytest.raises(waves.MeasureError):
        rectifier_post.lag_deg(0.0, 0.0, ibs, ibc)


def test_small_signal_separates_verr_and_vout():
    gm, gbv = -0.2, -0.01   # A/V
    runs = [(100.0, 4.2, 1.1),
            (100.0 + 1e3 * gm * 0.02, 4.2, 1.12),
            (100.0 + 1e3 * (gbv * 0.02 + gm * 0.005), 4.22, 1.105)]
    assert rectifier_post.small_signal(runs) == pytest.approx((gm, gbv), rel=1e-6)
    with pytest.raises(waves.MeasureError):   # runs 2 and 3 alike: nothing to separate
        rectifier_post.small_signal([runs[0], runs[1], runs[1]])


def test_loop_margin_of_a_known_type_ii_loop(monkeypatch):
    # H = A (wz / s)(1 + s / wz), Z ~ 1 / (s C) (no ESR, a 1 kOhm load whose pole sits at 7 Hz):
    # PM = atan(fc / fz) at crossover fc
    monkeypatch.setattr(rectifier_post, "ESR", 0.0)
    fz, fc, c = 10e3, 30e3, rectifier_post.C_OUT
    wz, wc = 2 * np.pi * fz, 2 * np.pi * fc
    gain = wc ** 2 * c / (wz * np.hypot(1, wc / wz))
    freq = np.logspace(2, 7, 401)
    s = 2j * np.pi * freq
    h = (wz / s) * (1 + s / wz)
    pm, fck = rectifier_post.loop_margin(freq, h, -gain, 0.0, 1e3)
    assert fck == pytest.approx(30.0, rel=0.01)
    assert pm == pytest.approx(np.degrees(np.arctan(3.0)), abs=0.3)   # 71.6 deg
    pm2, fck2 = rectifier_post.loop_margin(freq, h, -2 * gain, 0.0, 1e3)   # twice the gain: higher fc, more PM
    assert fck2 > 1.5 * fck and pm2 > pm + 5
    with pytest.raises(waves.MeasureError):   # the sign reversed: positive feedback, no margin
        rectifier_post.loop_margin(freq, h, gain, 0.0, 1e3)


def test_read_ac_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(waves.MeasureError):
        rectifier_post.read_ac(tmp_path / "ea_ac.txt")
    (tmp_path / "ea_ac.txt").write_text("100 1 0\n200 nonsense 0\n")
    with pytest.raises(waves.MeasureError):
        rectifier_post.read_ac(tmp_path / "ea_ac.txt")


def test_pll_post_leaves_out_lock_when_run_never_came(tmp_path):
    _write_pll_log(tmp_path)
    t = np.arange(0, 4e-6, 0.1e-9)
    zc = np.where((t % T) < T / 2, 1.8, 0.0)
    flat = np.full_like(t, 4.2)          # gates never switch: RUN never came
    low = np.zeros_like(t)
    cols = np.column_stack([t, zc, flat, flat, zc, zc, low, low, flat, low, low, low, np.sin(t)])
    np.savetxt(tmp_path / "pll_edges.txt", cols)
    out = pll_post.measure(tmp_path)
    assert "win_err_ns" not in out and out["lock_drops"] == -1
    assert out["locked"] == 0 and "lock_us" not in out   # no lock: no figure that could pass the row

"""Known answers for tools/presets.py: the snapshot instant, the EMF's phase, vtank0 and the table."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import presets  # noqa: E402
import waves  # noqa: E402

T = 1 / 6.78e6


def _state(folder, phi_used=30.0, zero=0.3 * T):
    """Coil current rising through zero at zero + k T; e1 = 5 V, e4 = -16 V; VERR 1.1 V."""
    t = np.arange(0, 5 * T, 0.1e-9)
    i = np.sin(2 * np.pi * (t - zero) / T)
    cols = [t, i, np.full_like(t, 5.0), np.full_like(t, -16.0), np.full_like(t, 1.1), 0.7 + 0.01 * t / T]
    names = ["time", "i(vmac1)", "v(e1)", "v(e4)", "v(xrx.verr)", "v(xrx.vctrl)"]
    np.savetxt(folder / "state.txt", np.column_stack(cols), header=" ".join(names), comments="")
    (folder / "run.log").write_text(f"phi_used = {phi_used}\n")


def test_snapshot_at_the_last_upward_zero(tmp_path):
    _state(tmp_path)
    data, names = presets.read_state(tmp_path / "state.txt")
    t_star, values = presets.snapshot(data, names, before=4.5 * T)
    assert t_star == pytest.approx(4.3 * T, abs=0.02e-9)       # not 4.8 T (a downward zero), not after 'before'
    assert values["v(xrx.vctrl)"] == pytest.approx(0.7 + 0.043, abs=1e-4)
    new = presets.presets(values, t_star, phi_used=30.0, verr_shift=0.005)
    # the EMF's phase moves 360 deg a period: 30 + 4.3 * 360 = 1578 = 138 deg (mod 360)
    assert new["phi_emf"] == pytest.approx(138.0, abs=0.1)
    assert new["vtank0"] == pytest.approx(21.0)                 # e1 - e4, not e4 - e1
    assert new["p_verr"] == pytest.approx(1.105)                # moved by --verr
    assert "v(xrx.verr)" not in new
    assert "i(vmac1)" not in new and "v(e1)" not in new


def test_table_keeps_the_other_corners(tmp_path):
    out = tmp_path / "p.spice"
    _state(tmp_path)
    assert presets.main([str(tmp_path), "ss_hot", "--out", str(out)]) == 0
    text = out.read_text()
    assert "column ss_hot: generated" in text and "column tt: copied" in text
    table, made = presets.read_table(out)
    assert made == [False, False, True, False]
    _state(tmp_path, phi_used=60.0)
    assert presets.main([str(tmp_path), "tt", "--out", str(out)]) == 0
    table, made = presets.read_table(out)
    assert made == [True, False, True, False]
    tt, ss_hot = table["phi_emf"][0], table["phi_emf"][2]
    assert (tt - ss_hot) % 360 == pytest.approx(30.0, abs=0.1)   # each column from its own run
    assert ".param p_verr={sel(" in out.read_text() and ".ic v(xrx.vctrl)={sel(" in out.read_text()


def test_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        presets.read_state(tmp_path / "state.txt")
    (tmp_path / "state.txt").write_text("time i(vmac1)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(waves.MeasureError):
        presets.read_state(tmp_path / "state.txt")
    t = np.arange(0, 2 * T, 0.1e-9)
    np.savetxt(tmp_path / "state.txt", np.column_stack([t, np.ones_like(t)]), header="time i(vmac1)",
               comments="")
    data, names = presets.read_state(tmp_path / "state.txt")
    with pytest.raises(waves.MeasureError):   # the current never crosses zero
        presets.snapshot(data, names, before=2 * T)


def test_trim_moves_verr_against_the_surplus(tmp_path):
    out = tmp_path / "p.spice"
    _state(tmp_path)
    assert presets.main([str(tmp_path), "tt", "--out", str(out)]) == 0
    before = presets.read_table(out)[0]["p_verr"][0]
    # dI/dVERR = -0.2 A/V; C_OUT charging at 2 mA: VERR must rise by 10 mV (a longer pulse, less current)
    log = ("idel1_ma = 100\nvout1_v = 4.2\nverr1_v = 1.1\nidel2_ma = 96\nvout2_v = 4.2\nverr2_v = 1.12\n"
           "idel3_ma = 98.8\nvout3_v = 4.22\nverr3_v = 1.105\nicout_ma = 2\n")
    rect = tmp_path / "rect"
    rect.mkdir()
    (rect / "run.log").write_text(log)
    assert presets.main(["--trim", str(rect), "tt", "--out", str(out)]) == 0
    after = presets.read_table(out)[0]["p_verr"][0]
    assert after - before == pytest.approx(0.010, abs=1e-6)
    (rect / "run.log").write_text(log.replace("icout_ma = 2", "icout_ma = -2"))
    assert presets.main(["--trim", str(rect), "tt", "--out", str(out)]) == 0
    assert presets.read_table(out)[0]["p_verr"][0] == pytest.approx(before, abs=1e-6)
    with pytest.raises(waves.MeasureError):   # a corner never generated cannot be trimmed
        presets.main(["--trim", str(rect), "ss_cold", "--out", str(out)])

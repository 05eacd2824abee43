"""Known answers for tools/presets.py (the whole-state presets) and tools/waves.py's raw reader, and the
check that the committed presets were made from the sources as they are."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import presets  # noqa: E402
import waves  # noqa: E402

T = 1 / 6.78e6
NODES = ["v(e1)", "v(xrx.vctrl)", "v(m.xrx.x1.msky130_fd_pr__nfet_01v8#body)", "v(coil2)", "v(xrx.verr)",
         "v(xrx.xea.c1t)", "v(xrx.xea.x)", "v(voutb)", "v(vcout)", "v(vout)", "v(vdrv)"]
# the receiver's status nodes (VDD, RUN, LOCK, the code register), read by tapsnap
STATUS = ["v(vdd)", "v(xrx.run)", "v(lock)", "v(xrx.phr0)", "v(xrx.phr1)", "v(xrx.phr2)", "v(xrx.phr3)"]
CURRENTS = ["i(lrx)", "i(lpac1)", "i(vmac1)"]


def write_raw(path, time, columns, names, kinds, points=None):
    """An ngspice binary raw file: the header, then each point's values as little-endian doubles."""
    count = len(names) + 1
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {len(time) if points is None else points}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{i + 1}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    data = np.column_stack([time] + columns).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def _snap(folder, phi_used=30.0, t_end=4.3 * T, status=None):
    """Three points ending at t_end; each node's value is its index + 0.5 at the end, 9 before; with status
    (code register, RUN, LOCK), the status nodes too, at 1.8 V logic."""
    folder.mkdir(exist_ok=True)
    time = np.array([t_end - 2e-9, t_end - 1e-9, t_end])
    nodes = NODES + (STATUS if status else [])
    names = nodes + CURRENTS
    columns = [np.array([9.0, 9.0, i + 0.5]) for i in range(len(NODES))]
    if status:
        code, run, lock = status
        logic = [1.8, 1.8 * run, 1.8 * lock] + [1.8 * ((code >> bit) & 1) for bit in range(4)]
        columns += [np.full(3, v) for v in logic]
    columns += [np.array([9.0, 9.0, len(NODES) + i + 0.5]) for i in range(len(CURRENTS))]
    write_raw(folder / "snap.raw", time, columns, names, ["voltage"] * len(nodes) + ["current"] * len(CURRENTS))
    (folder / "run.log").write_text(f"phi_used            =  {phi_used:.6e}\nt_snap = {t_end:.9e}\n")


def _tree(root):
    """A source tree for the checksum: one netlist and the fixture."""
    (root / "ip").mkdir(parents=True, exist_ok=True)
    (root / "bench").mkdir(exist_ok=True)
    (root / "ip" / "ab_x.spice").write_text(".subckt ab_x a\n.ends\n")
    (root / "bench" / "fixture.spice").write_text("* fixture\n")


def test_raw_reader_known_answer_and_garbled(tmp_path):
    _snap(tmp_path)
    values, names, kinds = waves.read_raw(tmp_path / "snap.raw")
    assert names[0] == "time" and kinds[0] == "time" and kinds[-1] == "current"
    assert values["v(xrx.vctrl)"][-1] == pytest.approx(1.5) and values["v(xrx.vctrl)"][0] == pytest.approx(9.0)
    with pytest.raises(waves.MeasureError):
        waves.read_raw(tmp_path / "none.raw")
    (tmp_path / "bad.raw").write_bytes((tmp_path / "snap.raw").read_bytes()[:-16])   # cut short
    with pytest.raises(waves.MeasureError):
        waves.read_raw(tmp_path / "bad.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 1\n")                    # an ascii raw file
    with pytest.raises(waves.MeasureError):
        waves.read_raw(tmp_path / "text.raw")


def test_whole_state_of_the_last_point(tmp_path):
    _snap(tmp_path)
    values, names, kinds = waves.read_raw(tmp_path / "snap.raw")
    t_s, point, kind_of = presets.snapshot(values, names, kinds)
    assert t_s == pytest.approx(4.3 * T)
    state = presets.whole_state(point, kind_of, t_s, phi_used=30.0)
    # the EMF's phase moves 360 deg a period: 30 + 4.3 * 360 = 1578 = 138 deg (mod 360)
    assert state["phi_emf"] == pytest.approx(138.0, abs=1e-6)
    assert state["v(xrx.vctrl)"] == pytest.approx(1.5)                 # the last point, not an earlier one
    assert state["il_lrx"] == pytest.approx(11.5) and state["il_lpac1"] == pytest.approx(12.5)
    assert state["p_verr"] == pytest.approx(4.5) and state["p_vdrv"] == pytest.approx(10.5)
    assert "v(xrx.verr)" not in state and "i(vmac1)" not in state and "il_vmac1" not in state
    assert "v(coil2)" not in state                                     # no diagonal: follows the sources
    assert not any(key.startswith("v(m.") for key in state)            # a device's internal node
    t_at, point_at, _ = presets.snapshot(values, names, kinds, at=4.3 * T - 1.5e-9)
    assert t_at == pytest.approx(4.3 * T - 2e-9) and point_at["v(xrx.vctrl)"] == pytest.approx(9.0)
    with pytest.raises(waves.MeasureError):
        presets.snapshot(values, names, kinds, at=0.0)                  # before the first point


def test_table_keeps_the_other_corners_and_their_checksums(tmp_path):
    root, out = tmp_path / "root", tmp_path / "p.spice"
    _tree(root)
    _snap(tmp_path / "a")
    assert presets.main(["snap", str(tmp_path / "a"), "ss_hot", "--out", str(out), "--root", str(root)]) == 0
    table, made, sums, sources = presets.read_table(out)
    assert made == [False, False, True, False] and sums[2] == presets.checksum(root)
    assert "column tt: not generated" in out.read_text()
    _snap(tmp_path / "b", phi_used=60.0)
    assert presets.main(["snap", str(tmp_path / "b"), "tt", "--out", str(out), "--root", str(root)]) == 0
    table, made, sums, sources = presets.read_table(out)
    assert made == [True, False, True, False]
    assert (table["phi_emf"][0] - table["phi_emf"][2]) % 360 == pytest.approx(30.0, abs=1e-6)
    assert ".param il_lrx={sel(" in out.read_text() and ".ic v(xrx.vctrl)={sel(" in out.read_text()


def test_check_fails_on_a_missing_or_stale_column(tmp_path):
    root, out = tmp_path / "root", tmp_path / "p.spice"
    _tree(root)
    for corner in presets.CORNERS[:3]:
        _snap(tmp_path / corner)
        presets.main(["snap", str(tmp_path / corner), corner, "--out", str(out), "--root", str(root)])
    assert presets.main(["check", "--out", str(out), "--root", str(root)]) == 1     # ff_cold missing
    _snap(tmp_path / "ff")
    presets.main(["snap", str(tmp_path / "ff"), "ff_cold", "--out", str(out), "--root", str(root)])
    assert presets.main(["check", "--out", str(out), "--root", str(root)]) == 0
    (root / "ip" / "ab_x.spice").write_text(".subckt ab_x a b\n.ends\n")             # a netlist changed
    assert presets.main(["check", "--out", str(out), "--root", str(root)]) == 1
    assert presets.main(["check", "--out", str(tmp_path / "none.spice"), "--root", str(root)]) == 1
    assert presets.main(["check", "--out", str(out), "--root", str(root), "--corners", "tt"]) == 1


def test_trim_moves_verr_to_the_zero_either_way(tmp_path):
    root, out = tmp_path / "root", tmp_path / "p.spice"
    _tree(root)
    _snap(tmp_path / "a")
    presets.main(["snap", str(tmp_path / "a"), "tt", "--out", str(out), "--root", str(root)])
    before = presets.read_table(out)[0]["p_verr"][0]
    rect = tmp_path / "rect"
    rect.mkdir()
    # C_OUT +2 mA at 1.10 V, -6 mA at 1.12 V: the zero lies a quarter of the step up, +5 mV
    (rect / "run.log").write_text("icout_ma_r1 = 2\nverr_avg_v_r1 = 1.10\nicout_ma_r2 = -6\nverr_avg_v_r2 = 1.12\n")
    assert presets.main(["trim", str(rect), "tt", "--out", str(out), "--root", str(root)]) == 0
    table = presets.read_table(out)[0]
    assert table["p_verr"][0] - before == pytest.approx(0.005, abs=1e-9)
    assert table["p_c1t"][0] - 5.5 == pytest.approx(0.005, abs=1e-9)          # C1's plate moves with VERR
    (rect / "run.log").write_text("icout_ma_r1 = -6\nverr_avg_v_r1 = 1.10\nicout_ma_r2 = 2\nverr_avg_v_r2 = 1.12\n")
    assert presets.main(["trim", str(rect), "tt", "--out", str(out), "--root", str(root)]) == 0
    assert presets.read_table(out)[0]["p_verr"][0] - before == pytest.approx(0.020, abs=1e-9)   # +15 mV more
    with pytest.raises(waves.MeasureError):   # a corner never generated cannot be trimmed
        presets.main(["trim", str(rect), "ss_cold", "--out", str(out), "--root", str(root)])


def test_committed_presets_are_fresh():
    """bench/rectifier_presets.spice: every corner's column made from the sources as they are (make presets
    remakes them after a change to ip/, the layout script, the fixture or the decks); likewise the settled
    code-1 state at ss_cold of bench/code1_presets.spice (make states), made from EN alone."""
    assert presets.main(["check"]) == 0
    assert presets.main(["check", "--out", str(presets.ROOT / "bench" / "code1_presets.spice"),
                         "--corners", "ss_cold", "--sources", "base"]) == 0


def test_committed_taps_states_are_fresh():
    """bench/taps_presets.spice: all 32 entries (8 codes at each corner) made from the sources as they are
    (make taps-states remakes them)."""
    assert presets.main(["tapscheck"]) == 0


def test_scan_step_brackets_the_zero(tmp_path):
    # +30 mA at 80 mV, -10 mA at 160 mV: zero at 80 + 80 * 30 / 40 = 140 mV; the points in any order
    points = [(0.16, -10.0), (0.08, 30.0), (0.24, -40.0)]
    assert presets.scan_step(points) == pytest.approx(0.14)
    assert presets.scan_step(list(reversed(points))) == pytest.approx(0.14)
    # a zero below the first point needs no second bracket: a negative step is found too
    assert presets.scan_step([(-0.04, 12.0), (0.0, -4.0)]) == pytest.approx(-0.01)
    with pytest.raises(waves.MeasureError):
        presets.scan_step([(0.08, 30.0), (0.16, 10.0)])                 # both above zero: no bracket
    with pytest.raises(waves.MeasureError):
        presets.scan_step([(0.08, 30.0)])
    for i, (d, c) in enumerate(points):
        run = tmp_path / f"p{i}"
        run.mkdir()
        (run / "run.log").write_text(f"dverr_used = {d}\nicout_ma = {c}\n")
    assert sorted(presets.scan_points(tmp_path)) == sorted(points)
    (tmp_path / "p0" / "run.log").write_text("dverr_used = 0.16\n")    # a run that printed no current
    with pytest.raises(waves.MeasureError):
        presets.scan_points(tmp_path)
    with pytest.raises(waves.MeasureError):
        presets.scan_points(tmp_path / "none")


def test_taps_entries_round_trip_and_check(tmp_path):
    _tree(tmp_path)
    out = tmp_path / "taps.spice"
    snap = tmp_path / "run"
    _snap(snap, status=(5, True, True))
    (snap / "run.log").write_text((snap / "run.log").read_text() + "code_state = 5\n")
    presets.tapsnap(snap, "ss_hot", 5, out, tmp_path, "first")
    table, made, sums, sources = presets.read_taps(out)
    i = presets.taps_entry("ss_hot", 5)
    assert i == 2 * 8 + 5 and made[i] and sum(made) == 1 and "first" in sources[i]
    assert "in RUN at code 5 with LOCK" in sources[i]
    assert table["v(xrx.vctrl)"][i] == pytest.approx(1.5) and table["v(xrx.vctrl)"][0] == pytest.approx(1.5)
    # a second entry keeps the first; its values differ (the raw file's last point is shifted by 1)
    # a run that lost lock on its way: RUN low and the register back at code 2
    _snap(snap, status=(2, False, False))
    (snap / "run.log").write_text((snap / "run.log").read_text() + "code_state = 0\n")
    presets.tapsnap(snap, "tt", 0, out, tmp_path, "second")
    table, made, _, sources = presets.read_taps(out)
    assert made[0] and made[i] and sum(made) == 2
    assert "NOT SETTLED: code register 2, RUN low, LOCK low" in sources[0]
    # a raw file without the status nodes cannot say what was held
    _snap(snap)
    (snap / "run.log").write_text((snap / "run.log").read_text() + "code_state = 1\n")
    with pytest.raises(waves.MeasureError):
        presets.tapsnap(snap, "tt", 1, out, tmp_path, "third")
    _snap(snap, status=(2, False, False))
    # the check: only the two entries exist, so a corner's eight are missing
    assert presets.main(["tapscheck", "--taps", str(out), "--root", str(tmp_path), "--corners", "tt"]) == 1
    for k in range(1, 8):
        (snap / "run.log").write_text(f"phi_used = 0\nt_snap = {4.3 * T:.9e}\ncode_state = {k}\n")
        presets.tapsnap(snap, "tt", k, out, tmp_path, "more")
    assert presets.main(["tapscheck", "--taps", str(out), "--root", str(tmp_path), "--corners", "tt"]) == 0
    (tmp_path / "ip" / "ab_x.spice").write_text(".subckt ab_x a b\n.ends\n")            # a changed netlist
    assert presets.main(["tapscheck", "--taps", str(out), "--root", str(tmp_path), "--corners", "tt"]) == 1
    # a run that held another code than the one asked for
    with pytest.raises(waves.MeasureError):
        presets.tapsnap(snap, "tt", 3, out, tmp_path, "wrong")


def test_rest_moves_the_output_to_the_eas_rest_either_way(tmp_path):
    root, out = tmp_path / "root", tmp_path / "p.spice"
    _tree(root)
    _snap(tmp_path / "a")
    presets.main(["snap", str(tmp_path / "a"), "tt", "--out", str(out), "--root", str(root)])
    rect = tmp_path / "rect"
    rect.mkdir()
    # V(X) 10 mV under VREF: the EA rests with the output 3.5 x 10 mV higher
    (rect / "run.log").write_text("vout_avg_v_r1 = 4.16\nvx_avg_r1 = 1.19\nv_ref_r1 = 1.2\n")
    assert presets.main(["rest", str(rect), "tt", "--out", str(out), "--root", str(root)]) == 0
    table = presets.read_table(out)[0]
    for key, start in (("p_voutb", 7.5), ("p_vcout", 8.5), ("p_vout", 9.5), ("p_vdrv", 10.5)):
        assert table[key][0] - start == pytest.approx(0.035, abs=1e-9)
    assert table["p_x"][0] - 6.5 == pytest.approx(0.010, abs=1e-9)            # X with VFB, through the divider
    assert table["p_c1t"][0] == pytest.approx(4.5, abs=1e-9)                   # C1's plate at VERR
    assert table["p_verr"][0] == pytest.approx(4.5, abs=1e-9)                  # VERR itself stays
    (rect / "run.log").write_text("vout_avg_v_r1 = 4.24\nvx_avg_r1 = 1.21\nv_ref_r1 = 1.2\n")
    assert presets.main(["rest", str(rect), "tt", "--out", str(out), "--root", str(root)]) == 0
    assert presets.read_table(out)[0]["p_vcout"][0] - 8.5 == pytest.approx(0.0, abs=1e-9)   # back down 35 mV
    (rect / "run.log").write_text("vout_avg_v_r1 = 4.16\nv_ref_r1 = 1.2\n")
    with pytest.raises(waves.MeasureError):   # V(X) missing from the log
        presets.main(["rest", str(rect), "tt", "--out", str(out), "--root", str(root)])

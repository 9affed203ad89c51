"""column.converter: frames, decimated values, errors and power from a synthetic bench record."""

import numpy as np
import pytest

from column import converter

T = 78.125e-9
VDDD = 1.2
VDD = 3.3


def record(frame_codes, inputs, iavdd=-1e-3, idvdd=-1e-4, gap=3, lead=5):
    """A record like the bench's: CLK rises at k*T, codes change at rising edges, VALID high
    for each frame's 64 codes, a gap of `gap` cycles between frames."""
    steps = []
    for codes, u in zip(frame_codes, inputs):
        steps += [(None, u)] * gap + [(code, u) for code in codes]
    steps = [(None, inputs[0])] * lead + steps + [(None, inputs[-1])] * 4
    times, columns = [], {name: [] for name in converter.VECTORS}
    for k, (code, u) in enumerate(steps):
        for phase, clk in ((0.02, VDDD), (0.48, VDDD), (0.52, 0.0), (0.98, 0.0)):
            times.append((k + phase) * T)
            columns["clk"].append(clk)
            columns["code0"].append(VDDD * ((code or 0) & 1))
            columns["code1"].append(VDDD * (((code or 0) >> 1) & 1))
            columns["valid"].append(VDDD * (code is not None))
            columns["ready"].append(VDDD)
            columns["inps"].append(1.5 + u / 2)
            columns["inns"].append(1.5 - u / 2)
            columns["iavdd"].append(iavdd)
            columns["idvdd"].append(idvdd)
    return {name: (np.array(times), np.array(values)) for name, values in columns.items()}


def write(path, rec):
    names = converter.VECTORS
    rows = np.column_stack([part for name in names for part in rec[name]])
    np.savetxt(path, rows, fmt="%.9e")


def test_known_frames_and_power():
    # All codes 2: v = +0.3 V, u_hat = 0.3 exactly. Input 0.31 V: error -0.625 %FS.
    # All codes 0: v = -0.9 V; input -0.79 V: error (-0.9 + 0.79)/1.6 = -6.875 %FS.
    rec = record([[2] * 64, [0] * 64], [0.31, -0.79])
    results, power = converter.analyse(rec, VDD, VDDD)
    assert [round(r["u_hat"], 9) for r in results] == [0.3, -0.9]
    assert results[0]["error_pct_fs"] == pytest.approx(-0.625, abs=1e-6)
    assert results[1]["error_pct_fs"] == pytest.approx(-6.875, abs=1e-6)
    assert results[1]["u"] == pytest.approx(-0.79, abs=1e-9)
    # 1 mA at 3.3 V and 0.1 mA at 1.2 V: 3.42 mW (a swapped sign or supply would differ)
    assert power == pytest.approx(3.42, rel=1e-9)


def test_codes_in_both_orders_weigh_differently():
    # w_n = 64 - n: a 3 in the first cycle weighs 64, in the last 1.
    first = [3] + [1] * 63
    last = [1] * 63 + [3]
    (a,), _ = converter.analyse(record([first], [0.0]), VDD, VDDD)
    (b,), _ = converter.analyse(record([last], [0.0]), VDD, VDDD)
    assert a["u_hat"] == pytest.approx(-0.3 + 1.2 * 64 / 2080, abs=1e-12)
    assert b["u_hat"] == pytest.approx(-0.3 + 1.2 * 1 / 2080, abs=1e-12)


def test_file_round_trip(tmp_path):
    rec = record([[1] * 64], [-0.3])
    write(tmp_path / "codes.txt", rec)
    read = converter.read_wrdata(tmp_path / "codes.txt", converter.VECTORS)
    (result,), _ = converter.analyse(read, VDD, VDDD)
    assert result["u_hat"] == pytest.approx(-0.3, abs=1e-12)


def test_short_frame_is_refused():
    rec = record([[2] * 63], [0.3])
    with pytest.raises(ValueError, match="63 valid codes"):
        converter.analyse(rec, VDD, VDDD)


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(ValueError, match="no such record"):
        converter.read_wrdata(tmp_path / "absent.txt", converter.VECTORS)
    rec = record([[2] * 64], [0.3])
    write(tmp_path / "codes.txt", rec)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 8: not a number"):
        converter.read_wrdata(tmp_path / "bad.txt", converter.VECTORS)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    (tmp_path / "cut.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line 4: 16 columns"):
        converter.read_wrdata(tmp_path / "cut.txt", converter.VECTORS)


def test_no_frame_is_refused():
    rec = record([], [0.0])
    with pytest.raises(ValueError):
        converter.analyse(rec, VDD, VDDD)


def cut(rec, t_end):
    """The record up to t_end, as a run that ngspice stopped there would leave it."""
    return {name: (t[t <= t_end], v[t <= t_end]) for name, (t, v) in rec.items()}


def test_partial_drops_only_a_frame_cut_short():
    # Frames of codes 2 (+0.3 V) and 0 (-0.9 V), then a third frame stopped after 20 codes.
    rec = record([[2] * 64, [0] * 64, [3] * 64], [0.3, -0.9, 0.9], gap=3, lead=5)
    stopped = cut(rec, (5 + 3 + 64 + 3 + 64 + 3 + 20) * T)
    with pytest.raises(ValueError, match="valid codes, not 64"):
        converter.analyse(stopped, VDD, VDDD)
    assert converter.cut_short(stopped, VDDD) and not converter.cut_short(rec, VDDD)
    results, _ = converter.analyse(stopped, VDD, VDDD, partial=True)
    assert [round(r["u_hat"], 9) for r in results] == [0.3, -0.9]
    # A record that ends between frames loses nothing under partial.
    between = cut(rec, (5 + 3 + 64 + 1.5) * T)
    assert not converter.cut_short(between, VDDD)
    (only,), _ = converter.analyse(between, VDD, VDDD, partial=True)
    assert only["u_hat"] == pytest.approx(0.3, abs=1e-12)


def test_partial_run_prints_and_still_fails(tmp_path, monkeypatch, capsys):
    rec = record([[2] * 64, [3] * 64], [0.3, 0.9])
    write(tmp_path / "codes.txt", cut(rec, (5 + 3 + 64 + 3 + 10) * T))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    with pytest.raises(SystemExit, match="1 frames, the bench runs 6"):
        converter.main(["converter", str(tmp_path), "--partial"])
    out = capsys.readouterr().out
    assert "u_hat_1 = 0.300000" in out and "frames_cut = 1" in out
    with pytest.raises(SystemExit, match="usage"):
        converter.main(["converter", str(tmp_path), "--partal"])

"""column.swing: ota1's linear swing from the ota1_loop bench's sweep records (R21)."""

import numpy as np
import pytest

from column import swing


def record(v1, a0=5000.0, step=0.02, reach=2.0, sign=1):
    """A sweep from zero output outwards on one side: vid = -vod (1 + (vod/v1)^2) / a0, so that
    the incremental gain -d(vod)/d(vid) is a0 / (1 + 3 (vod/v1)^2), 10 % down at v1/sqrt(27)."""
    vod = sign * np.arange(0.0, reach + step / 2, step)
    vid = -vod * (1 + (vod / v1) ** 2) / a0
    return vod, vid


def write(path, vod, vid):
    vsw = np.linspace(0, 1, len(vod))
    path.write_text("".join(f" {s:.6e} {o:.9e} {s:.6e} {i:.9e}\n" for s, o, i in zip(vsw, vod, vid)))
    return path


def test_known_answer_each_side():
    found = swing.swing([record(5.0, sign=1), record(4.0, sign=-1)])
    assert found["swing_a0"] == pytest.approx(5000.0, rel=1e-3)
    assert found["swing_pos_v"] == pytest.approx(5.0 / 27 ** 0.5, abs=3e-3)     # 0.962
    assert found["swing_neg_v"] == pytest.approx(4.0 / 27 ** 0.5, abs=3e-3)     # 0.770
    assert found["swing_10pct_v"] == pytest.approx(4.0 / 27 ** 0.5, abs=3e-3)


def test_the_smaller_side_in_both_orders():
    a = swing.swing([record(4.0, sign=1), record(5.0, sign=-1)])["swing_10pct_v"]
    b = swing.swing([record(5.0, sign=1), record(4.0, sign=-1)])["swing_10pct_v"]
    assert a == pytest.approx(4.0 / 27 ** 0.5, abs=3e-3) and b == pytest.approx(a, abs=1e-9)


def test_gain_is_the_fitted_slope_with_its_sign():
    vod = np.linspace(0, 0.1, 11)
    pts = swing.gains(vod, -vod / 2000.0)
    assert len(pts) == 11 - 4 and all(g == pytest.approx(2000.0) for _, g in pts)
    assert swing.gains(vod, vod / 2000.0)[0][1] == pytest.approx(-2000.0)   # a sign slip shows


def test_records_from_files_and_main(tmp_path, monkeypatch, capsys):
    write(tmp_path / "swing_pos.txt", *record(5.0, sign=1))
    write(tmp_path / "swing_neg.txt", *record(4.0, sign=-1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    swing.main(["swing"])
    out = capsys.readouterr().out
    assert "swing_10pct_v = 0.77" in out and "swing_pos_v = 0.96" in out


@pytest.mark.parametrize("text, why", [
    (" 0 1 0\n" * 12, "four finite numbers"),
    (" 0 1 0 abc\n" * 12, "not a row of numbers"),
    (" 0 1 0 nan\n" * 12, "four finite numbers"),
    (" 0 1 0 1e-4\n" * 3, "3 steps, at least 10"),
])
def test_a_garbled_or_short_record_fails(tmp_path, text, why):
    (tmp_path / "r.txt").write_text(text)
    with pytest.raises(swing.SwingError, match=why):
        swing.read_sweep(tmp_path / "r.txt")


def test_missing_record_fails(tmp_path, monkeypatch):
    write(tmp_path / "swing_pos.txt", *record(5.0, sign=1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="cannot read .*swing_neg.txt"):
        swing.main(["swing"])
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        swing.main(["swing"])


def test_a_gain_that_never_falls_far_enough_fails():
    # v1 = 20 V: 10 % down only at 3.85 V, beyond the sweep's 2 V
    with pytest.raises(swing.SwingError, match="positive side: the sweep is too short"):
        swing.swing([record(20.0, sign=1), record(4.0, sign=-1)])


def test_an_input_that_does_not_move_fails():
    vod = np.linspace(0, 0.2, 11)
    with pytest.raises(swing.SwingError, match="does not move"):
        swing.gains(vod, np.zeros(11))

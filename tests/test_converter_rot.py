"""column.converter with element rotation (ROT): the run's mode from SIGNOFF_ROT, the DAC's unit
selection read from its gates and judged against the rotated selection of the codes, and the
model run in the same mode."""

import numpy as np
import pytest

from column import converter, model
from tests.test_converter import (T, VDD, VDDD, decided_record, figure_lines, record, supplies,
                                  units_record, write, write_run)
from tests.test_model_agreement import ENV, runner_giving


def rot_env(monkeypatch, rot):
    supplies(monkeypatch, "2")
    if rot is None:
        monkeypatch.delenv("SIGNOFF_ROT", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_ROT", rot)


@pytest.mark.parametrize("text, want", [(None, False), ("0", False), ("1", True), ("0.0", False),
                                        ("1.0", True)])
def test_the_mode_from_the_row(text, want):
    environ = {} if text is None else {"SIGNOFF_ROT": text}
    assert converter.expected_rot(environ) is want


@pytest.mark.parametrize("text", ["2", "-1", "0.5", "yes", "", "nan", "inf", "high"])
def test_a_garbled_mode_stops_the_script_before_any_figure(text, tmp_path, monkeypatch, capsys):
    with pytest.raises(ValueError, match="SIGNOFF_ROT = .* is not 0 or 1"):
        converter.expected_rot({"SIGNOFF_ROT": text})
    write_run(tmp_path, record([[2] * 64, [2] * 64], [0.3, 0.3]))
    rot_env(monkeypatch, text)
    with pytest.raises(SystemExit, match="converter: SIGNOFF_ROT"):
        converter.main(["converter", str(tmp_path)])
    assert capsys.readouterr().out == ""


def test_selected_units_read_in_the_phi2_of_each_code():
    # codes 1 1 1 ... with ROT high: unit 0, 1, 2, 0, ...; with ROT low unit 0 each cycle
    rec = record([[1] * 64], [-0.3])
    found = converter.frames(rec, VDDD)
    (picked,) = converter.selected_units(units_record(rec, True), VDD, found)
    assert picked[:4].tolist() == [[1, 0, 0], [0, 1, 0], [0, 0, 1], [1, 0, 0]]
    (picked,) = converter.selected_units(units_record(rec, False), VDD, found)
    assert (picked == [1, 0, 0]).all()
    # a unit with both gates high is on neither side: -1
    (picked,) = converter.selected_units(units_record(rec, True, stuck=[(0, 4, 2)]), VDD, found)
    assert picked[4].tolist() == [0, 1, -1]


@pytest.mark.parametrize("codes, saved, judged, count", [
    # codes 1: the pointer moves every cycle; p = 0 in 22 of the 64 cycles (n = 0, 3, ..., 63),
    # where both modes select unit 0 alone
    ([1] * 64, True, True, 0), ([1] * 64, False, False, 0),
    ([1] * 64, True, False, 42), ([1] * 64, False, True, 42),
    # codes 2: p = 0, 2, 1, 0, ...: units 01, 20, 12; again 42 cycles off p = 0
    ([2] * 64, True, False, 42), ([2] * 64, False, True, 42),
    # codes 0 and 3 select no unit or all three, and leave p where it is: no difference
    ([0, 3] * 32, True, False, 0), ([0, 3] * 32, False, True, 0),
])
def test_units_against_the_codes_in_the_mode_asked_for(codes, saved, judged, count):
    rec = record([codes], [0.0])
    found = converter.frames(rec, VDDD)
    (flags,) = converter.unit_flags(units_record(rec, saved), VDD, found, judged)
    assert int(np.sum(flags)) == count


def test_two_frames_each_start_the_pointer_at_zero():
    # the second frame's selection starts at unit 0 again: a pointer carried over from the
    # first frame (64 ones leave p at 1) would select unit 1 first
    rec = record([[1] * 64, [1] * 64], [-0.3, -0.3])
    found = converter.frames(rec, VDDD)
    first, second = converter.selected_units(units_record(rec, True), VDD, found)
    assert first[0].tolist() == second[0].tolist() == [1, 0, 0]
    assert [int(np.sum(f)) for f in converter.unit_flags(units_record(rec, True), VDD, found, True)] == [0, 0]


@pytest.mark.parametrize("rot", ["0", "1"])
def test_main_judges_the_units_and_counts_each_cycle_once(rot, tmp_path, monkeypatch, capsys):
    # frame 1, cycle 5: count and units both wrong (one cycle); frame 2, cycle 10: units alone;
    # frame 2, cycle 20: one unit on both rails
    high = rot == "1"
    frames = [[1, 2] * 32, [2, 1, 1] * 21 + [2]]
    rec = record(frames, [0.1, 0.2])
    write_run(tmp_path, rec, high)
    write(tmp_path / "decisions.txt", decided_record(rec, wrong=[(0, 5)]), converter.DECISIONS)
    write(tmp_path / "units.txt", units_record(rec, high, wrong=[(0, 5), (1, 10)], stuck=[(1, 20, 0)]),
          converter.UNITS)
    rot_env(monkeypatch, rot)
    monkeypatch.setattr(model, "agreement", runner_giving(0.0))
    converter.main(["converter", str(tmp_path)])
    out = figure_lines(capsys.readouterr().out)
    assert out["rot"] == rot
    assert out["count_mismatches"] == "1" and out["unit_mismatches"] == "3"
    assert out["code_mismatches"] == "3"


def test_units_of_the_other_mode_fail_the_row(tmp_path, monkeypatch, capsys):
    # a deck that left ROT low under a row that sets rot = 1 (or the reverse) is caught
    rec = record([[1] * 64, [2] * 64], [-0.3, 0.3])
    write_run(tmp_path, rec, rot=False)
    rot_env(monkeypatch, "1")
    monkeypatch.setattr(model, "agreement", runner_giving(0.0))
    converter.main(["converter", str(tmp_path)])
    out = figure_lines(capsys.readouterr().out)
    assert out["count_mismatches"] == "0" and out["code_mismatches"] == "84"


def test_main_needs_the_units_record(tmp_path, monkeypatch):
    rec = record([[2] * 64, [1] * 64], [0.3, -0.3])
    write_run(tmp_path, rec)
    rot_env(monkeypatch, None)
    (tmp_path / "units.txt").unlink()
    with pytest.raises(SystemExit, match="units.txt: no such record"):
        converter.main(["converter", str(tmp_path)])
    # a record of the units that ends inside the second frame
    units = units_record(rec)
    end = converter.frames(rec, VDDD)[1][1][0]
    write(tmp_path / "units.txt", {k: (t[t < end], v[t < end]) for k, (t, v) in units.items()},
          converter.UNITS)
    with pytest.raises(SystemExit, match="units.txt holds no dp0 at the phi2 of every code of frame 2"):
        converter.main(["converter", str(tmp_path)])
    # a record with a column missing
    lines = (tmp_path / "units.txt").read_text().splitlines()
    (tmp_path / "units.txt").write_text("\n".join(" ".join(l.split()[:-2]) for l in lines) + "\n")
    with pytest.raises(SystemExit, match="units.txt, line 1: 10 columns, expected 12"):
        converter.main(["converter", str(tmp_path)])


@pytest.mark.parametrize("text, want", [(None, False), ("0", False), ("1", True)])
def test_the_model_runs_in_the_runs_mode(text, want, capsys):
    env = dict(ENV) if text is None else dict(ENV, SIGNOFF_ROT=text)
    modes = []
    converter.model_agreement([{"u": -0.41, "u_hat": -0.41}], "/run", env, runner_giving(-0.41, modes=modes))
    assert modes == [want]
    assert figure_lines(capsys.readouterr().out)["model_diff_pct_fs"] == "0.0000"


def test_a_garbled_mode_leaves_the_model_figure_nan(capsys):
    modes = []
    env = dict(ENV, SIGNOFF_ROT="2")
    assert converter.model_agreement([{"u": 0.0, "u_hat": 0.0}], "/run", env,
                                     runner_giving(0.0, modes=modes)) is None
    out = capsys.readouterr().out
    assert modes == [] and "model_diff_pct_fs = nan" in out and "SIGNOFF_ROT = '2'" in out

"""column/logic.py: the logic bench's summary line, its frame dump, the SUM check against
decimate.py and the unit-selection check against rotated_units.

Inputs in tests/cases/logic/, worked by hand (weights 64..1; unit selection as the digit
s0 + 2*s1 + 4*s2, unit j to VREFP when s_j = 1). frames_good.txt holds four frames:
  0  ROT low,  '1221' repeated: 1.5*2080 = 3120; selection the thermometer, '1331' repeated
  1  ROT high, 3 then 63 zeros: 3*64 = 192; '7' then zeros (k = 0 and 3 leave p at 0)
  2  ROT low,  63 zeros then 3: 3*1 = 3
  3  ROT high, the block '031031031222' five times, then '1221'. The block takes every pointer
     step (p, k) once and leaves p at 0: p = 0 0 0 1 1 1 2 2 2 0 2 1 before its codes, selection
     '0 7 1 0 7 2 0 7 4 3 5 6'; the tail '1221' from p = 0 selects '1 6 3 4'. SUM: each block
     adds (64 - 12 b)*18 - 111 (sum of i*c_i over the block = 111), 18*200 - 5*111 = 3045 for
     the five, and the tail 4*1 + 3*2 + 2*2 + 1*1 = 15: 3060.
A frame of 2s from p = 0 rotated selects '356' repeated (units 0 1, then 2 0, then 1 2).
"""
import numpy as np

from pathlib import Path

import pytest

from column import logic
from column.decimate import code_sum, rotated_units

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


def test_summary_parses_to_its_counts():
    s = logic.parse_log(text("summary_3_failures.log"))
    assert s["failures"] == 3 and s["unknown_outputs"] == 2 and s["frames"] == 4
    assert s["checks"] == 900 and s["cycles"] == 450 and s["back_to_back"] == 1


@pytest.mark.parametrize("name, what", [
    ("summary_truncated.log", "no summary line"),
    ("summary_twice.log", "2 summary lines"),
    ("summary_nothing_checked.log", "checked nothing"),
])
def test_a_garbled_summary_fails(name, what):
    with pytest.raises(ValueError, match=what):
        logic.parse_log(text(name))


def test_an_empty_log_fails():
    with pytest.raises(ValueError, match="no summary line"):
        logic.parse_log("")


def test_hand_worked_sums_agree_with_decimate():
    frames = logic.parse_frames(text("frames_good.txt"))
    assert [f.sum for f in frames] == [3120, 192, 3, 3060]
    assert [int(code_sum(f.codes)) for f in frames] == [3120, 192, 3, 3060]
    assert frames[1].u == pytest.approx(-0.844615)
    assert logic.frame_failures(frames, 4) == []


def test_the_frame_line_gives_mode_and_unit_selection():
    frames = logic.parse_frames(text("frames_good.txt"))
    assert [f.rot for f in frames] == [False, True, False, True]
    assert all(len(f.units) == 64 for f in frames)
    # the hand-worked block of frame 3: '0 7 1 0 7 2 0 7 4 3 5 6'
    assert frames[3].units[:12] == [0, 7, 1, 0, 7, 2, 0, 7, 4, 3, 5, 6]
    sel = frames[3].selection()
    assert sel.shape == (64, 3)
    # unit 0 is the digit's lowest bit: '1' is unit 0 alone, '4' unit 2 alone, '6' units 1 and 2
    assert sel[2].tolist() == [1, 0, 0] and sel[8].tolist() == [0, 0, 1]
    assert sel[11].tolist() == [0, 1, 1] and sel[10].tolist() == [1, 0, 1]
    assert frames[0].selection()[:4].tolist() == [[1, 0, 0], [1, 1, 0], [1, 1, 0], [1, 0, 0]]


def test_the_hand_worked_rotation_is_rotated_units():
    f = logic.parse_frames(text("frames_good.txt"))[3]
    assert np.array_equal(f.selection(), rotated_units(f.codes, True))
    assert not np.array_equal(f.selection(), rotated_units(f.codes, False))


def test_wrong_unit_selections_are_counted():
    messages = logic.frame_failures(logic.parse_frames(text("frames_bad_units.txt")), 5)
    assert messages == [
        # the pointer stuck at 0: the 2 at p = 1 and the 1 at p = 2 of each '1221' differ
        "frame 0 (rot = 1): unit selection differs from rotated_units in 32 cycles, first cycle 1: "
        "units [1, 1, 0], expected [0, 1, 1] (code 2)",
        # the pointer moved the wrong way (p <- p - k, or unit j taking d_(j + p)): '1532'
        "frame 1 (rot = 1): unit selection differs from rotated_units in 32 cycles, first cycle 1: "
        "units [1, 0, 1], expected [0, 1, 1] (code 2)",
        # a frame of ROT low rotated: two of every three 2s
        "frame 2 (rot = 0): unit selection differs from rotated_units in 42 cycles, first cycle 1: "
        "units [1, 0, 1], expected [1, 1, 0] (code 2)",
        "frame 3: 63 unit selections for 64 codes",
    ]


def test_coverage_wants_frames_of_both_modes():
    high = logic.frame_failures(logic.parse_frames(text("frames_no_rot_high.txt")), 3)
    low = logic.frame_failures(logic.parse_frames(text("frames_no_rot_low.txt")), 3)
    assert high == ["coverage: no dumped frame with ROT high"]
    assert low == ["coverage: no dumped frame with ROT low"]


def test_coverage_wants_every_pointer_step():
    # the frames of ROT high: 3 then zeros, steps (0, 3) and (0, 0); '1221' repeated, steps
    # (0, 1), (1, 2), (0, 2), (2, 1). p = 1 and 2 never meet 0 or 3, nor p = 1 a 1, p = 2 a 2.
    messages = logic.frame_failures(logic.parse_frames(text("frames_steps_untaken.txt")), 4)
    assert messages == ["coverage: pointer step(s) (p, k) [(1, 0), (1, 1), (1, 3), (2, 0), (2, 2), "
                        "(2, 3)] never taken in a frame with ROT high"]


def test_pointer_steps_of_a_frame():
    assert logic.pointer_steps([1, 2, 2, 1]) == {(0, 1), (1, 2), (0, 2), (2, 1)}
    assert logic.pointer_steps([0, 3, 1, 0, 3, 1, 0, 3, 1, 2, 2, 2]) == \
        {(p, k) for p in range(3) for k in range(4)}


def test_sums_that_disagree_are_counted():
    # frame 0 doubled (6240 for 3120); frames 1 and 2 swapped (3 and 192: the codes' order reversed)
    messages = logic.frame_failures(logic.parse_frames(text("frames_bad_sums.txt")), 4)
    assert len(messages) == 3
    assert "frame 0" in messages[0] and "SUM 6240" in messages[0] and "gives 3120" in messages[0]
    assert "SUM 3" in messages[1] and "gives 192" in messages[1]
    assert "SUM 192" in messages[2] and "gives 3" in messages[2]


def test_missing_and_extra_frames_are_counted_both_ways():
    frames = logic.parse_frames(text("frames_good.txt"))
    fewer = logic.frame_failures(frames, 6)      # the reference completed 6, the dump holds 4
    more = logic.frame_failures(frames, 1)       # the reference completed 1, the dump holds 4
    assert len(fewer) == 2 and all("absent from the dump" in m for m in fewer)
    assert len(more) == 3 and all("beyond the 1" in m for m in more)


def test_a_frame_of_63_codes_is_a_failure():
    messages = logic.frame_failures(logic.parse_frames(text("frames_63_codes.txt")), 2)
    assert any("frame 0: 63 codes" in m for m in messages)


def test_codes_that_never_occur_are_a_failure():
    # the frame of ROT high holds only 2s: it takes the steps (0, 2), (2, 2), (1, 2) alone
    messages = logic.frame_failures(logic.parse_frames(text("frames_no_code_0_3.txt")), 2)
    assert messages == ["coverage: code(s) [0, 3] never occur in the dumped frames",
                        "coverage: pointer step(s) (p, k) [(0, 0), (0, 1), (0, 3), (1, 0), (1, 1), "
                        "(1, 3), (2, 0), (2, 1), (2, 3)] never taken in a frame with ROT high"]


@pytest.mark.parametrize("name, what", [
    ("frames_truncated.txt", "line 5: cannot read"),
    ("frames_no_header.txt", "expected a first line"),
    ("frames_skipped_index.txt", "frame 2, expected frame 1"),
    ("frames_rot_2.txt", "line 3: cannot read"),       # a mode neither 0 nor 1
    ("frames_no_units.txt", "line 3: cannot read"),    # a line without its unit selections
    ("frames_unit_8.txt", "line 3: cannot read"),      # a selection digit beyond 7
])
def test_a_garbled_dump_fails(name, what):
    with pytest.raises(ValueError, match=what):
        logic.parse_frames(text(name))


def test_an_empty_dump_fails():
    with pytest.raises(ValueError, match="expected a first line"):
        logic.parse_frames("")


def test_figures_add_the_frame_failures_to_the_bench_failures():
    f = logic.figures(text("summary_3_failures.log"), text("frames_bad_sums.txt"))
    assert f["failures"] == 3 + 3
    assert f["unknown_outputs"] == 2
    assert f["codes_checked"] == 4 * 64
    assert f["rot_frames"] == 2
    clean = logic.figures(text("summary_clean.log"), text("frames_good.txt"))
    assert clean["failures"] == 0 and clean["unknown_outputs"] == 0 and clean["frames"] == 4
    assert clean["rot_frames"] == 2
    units = logic.figures(text("summary_clean.log"), text("frames_bad_units.txt"))
    assert units["failures"] == 4 + 1          # four selection messages, one frame beyond the 4


def test_a_missing_source_fails_before_any_tool_runs(tmp_path):
    with pytest.raises(RuntimeError, match="missing source"):
        logic.run(tmp_path / "out", root=tmp_path)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="output folder"):
        logic.main(["logic"])

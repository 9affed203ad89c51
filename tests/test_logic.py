"""column/logic.py: the logic bench's summary line, its frame dump and the SUM check against decimate.py.

Inputs in tests/cases/logic/: frames_good.txt holds four frames whose SUMs are worked by hand
(weights 64..1): '1221' repeated, 1.5*2080 = 3120 (each group of four adds 0 to the mean);
3 then 63 zeros, 3*64 = 192; 63 zeros then 3, 3*1 = 3; all 2, 2*2080 = 4160.
"""

from pathlib import Path

import pytest

from column import logic
from column.decimate import code_sum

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
    assert [f.sum for f in frames] == [3120, 192, 3, 4160]
    assert [int(code_sum(f.codes)) for f in frames] == [3120, 192, 3, 4160]
    assert frames[1].u == pytest.approx(-0.844615)
    assert logic.frame_failures(frames, 4) == []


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
    messages = logic.frame_failures(logic.parse_frames(text("frames_no_code_0_3.txt")), 2)
    assert messages == ["coverage: code(s) [0, 3] never occur in the dumped frames"]


@pytest.mark.parametrize("name, what", [
    ("frames_truncated.txt", "line 5: cannot read"),
    ("frames_no_header.txt", "expected a first line"),
    ("frames_skipped_index.txt", "frame 2, expected frame 1"),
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
    clean = logic.figures(text("summary_clean.log"), text("frames_good.txt"))
    assert clean["failures"] == 0 and clean["unknown_outputs"] == 0 and clean["frames"] == 4


def test_a_missing_source_fails_before_any_tool_runs(tmp_path):
    with pytest.raises(RuntimeError, match="missing source"):
        logic.run(tmp_path / "out", root=tmp_path)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="output folder"):
        logic.main(["logic"])

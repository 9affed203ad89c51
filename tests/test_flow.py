"""column.flow: the stock flow's reports give the three figures; a bad report fails clearly.

The inputs are tests/cases/flow/ (trimmed reports of one run of flow/run_flow.sh), laid out as the
flow's WORK_HOME in a temporary folder, with one line changed where a test says so.
"""

import re
import shutil
from pathlib import Path

import pytest

from column import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work(tmp_path, log="route_clean.log", drc="drc_clean.rpt", edits=None):
    """A WORK_HOME holding the case files; edits = {name: (old, new)} changes one line of a file."""
    files = {
        Path("logs") / flow.STAGE / "5_2_route.log": log,
        Path("reports") / flow.STAGE / "5_route_drc.rpt": drc,
        Path("results") / flow.STAGE / "6_final.sdc": "6_final.sdc",
        Path("sta_slow.rpt"): "sta_slow.rpt",
        Path("sta_fast.rpt"): "sta_fast.rpt",
    }
    for dest, case in files.items():
        (tmp_path / dest).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / dest)
    for name, (old, new) in (edits or {}).items():
        path = next(tmp_path / dest for dest in files if dest.name == name)
        text = path.read_text()
        assert text.count(old) == 1, f"the case {name} must hold '{old}' once"
        path.write_text(text.replace(old, new))
    return tmp_path


def test_known_run_parses_to_its_values(tmp_path):
    result, corners = flow.figures(work(tmp_path))
    assert result == {"route_violations": 0, "setup_slack_ns": 31.5890, "hold_slack_ns": 0.1509}
    assert corners == {"slow": (31.5890, 0.3632, 0), "fast": (31.8723, 0.1509, 0)}


def test_route_and_antenna_violations_add_up(tmp_path):
    edits = {"sta_fast.rpt": ("Found 0 net violations", "Found 2 net violations")}
    result, _ = flow.figures(work(tmp_path, log="route_left3.log", drc="drc_3.rpt", edits=edits))
    assert result["route_violations"] == 3 + 2


def test_negative_slacks_come_through_with_their_sign(tmp_path):
    edits = {"sta_slow.rpt": ("worst slack max 31.5890", "worst slack max -0.2500"),
             "sta_fast.rpt": ("worst slack min 0.1509", "worst slack min -0.0421")}
    result, _ = flow.figures(work(tmp_path, edits=edits))
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.0421


@pytest.mark.parametrize("slow, fast", [(5.0, 7.0), (7.0, 5.0)])
def test_worst_setup_of_the_two_corners_in_both_orders(tmp_path, slow, fast):
    edits = {"sta_slow.rpt": ("worst slack max 31.5890", f"worst slack max {slow}"),
             "sta_fast.rpt": ("worst slack max 31.8723", f"worst slack max {fast}")}
    result, _ = flow.figures(work(tmp_path, edits=edits))
    assert result["setup_slack_ns"] == 5.0


@pytest.mark.parametrize("slow, fast", [(0.5, 0.7), (0.7, 0.5)])
def test_worst_hold_of_the_two_corners_in_both_orders(tmp_path, slow, fast):
    edits = {"sta_slow.rpt": ("worst slack min 0.3632", f"worst slack min {slow}"),
             "sta_fast.rpt": ("worst slack min 0.1509", f"worst slack min {fast}")}
    result, _ = flow.figures(work(tmp_path, edits=edits))
    assert result["hold_slack_ns"] == 0.5


def test_main_prints_the_three_figures(tmp_path, capsys):
    assert flow.main([str(work(tmp_path))]) == 0
    lines = [l for l in capsys.readouterr().out.splitlines() if not l.startswith("#")]
    assert lines == ["route_violations = 0", "setup_slack_ns = 31.5890", "hold_slack_ns = 0.1509"]


@pytest.mark.parametrize("name, old, new, message", [
    ("sta_slow.rpt", "worst slack max 31.5890", "worst slack max 31.5x90", "not a number"),
    ("sta_slow.rpt", "worst slack max 31.5890", "worst slack max INF", "no path was timed"),
    ("sta_fast.rpt", "worst slack min 0.1509\n", "", "0 lines of 'worst slack min'"),
    ("sta_fast.rpt", "worst slack min 0.1509", "worst slack min 0.1509\nworst slack min 0.2", "2 lines"),
    ("sta_fast.rpt", "check_setup clean", "check_setup issues", "unconstrained"),
    ("sta_fast.rpt", "corner fast", "corner slow", "expected fast"),
    ("sta_slow.rpt", "[INFO ANT-0002] Found 0 net violations.\n", "", "antenna"),
    ("5_2_route.log", "Number of violations = 0.", "Number of violations = 2.", "lists 0 violations"),
    ("6_final.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -late 1.1000", "-late 1.05"),
    ("6_final.sdc", "set_timing_derate -early 0.9500\n", "", "-early 0.95"),
])
def test_garbled_report_fails_clearly(tmp_path, name, old, new, message):
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.figures(work(tmp_path, edits={name: (old, new)}))


def test_unfinished_routing_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="routing did not end"):
        flow.figures(work(tmp_path, log="drc_clean.rpt"))


@pytest.mark.parametrize("missing", ["sta_fast.rpt", "6_final.sdc", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, missing):
    root = work(tmp_path)
    next(root.rglob(missing)).unlink()
    with pytest.raises(flow.FlowError, match=f"no report .*{missing}"):
        flow.figures(root)
    assert flow.main([str(root)]) == 1
    assert "column.flow: no report" in capsys.readouterr().err


def test_empty_work_folder_fails(tmp_path):
    assert flow.main([str(tmp_path)]) == 1

"""Figures of column_seq through the kit's stock OpenROAD flow: the reader of flow/run_flow.sh.

Run as `python3 -m column.flow WORK`, WORK being the flow's WORK_HOME after run_flow.sh. It reads
    logs/ihp-sg13g2/column_seq/base/5_2_route.log   the detailed router's last
                                                    "[INFO DRT-0199]   Number of violations = N."
    reports/ihp-sg13g2/column_seq/base/5_route_drc.rpt
                                                    one "violation type:" line a violation; its
                                                    count must agree with the log's N
    results/ihp-sg13g2/column_seq/base/6_final.sdc  must hold the 5% derate
                                                    (set_timing_derate -early 0.95, -late 1.05)
    sta_slow.rpt, sta_fast.rpt                      flow/sta_corner.tcl at each Liberty corner:
                                                    "check_setup clean", "worst slack max X"
                                                    (setup, recovery), "worst slack min Y" (hold,
                                                    removal), "Found N net violations" (antenna)
and prints
    route_violations = detailed-route violations + antenna-violating nets (worst corner report)
    setup_slack_ns   = the smaller "worst slack max" of the two corners
    hold_slack_ns    = the smaller "worst slack min" of the two corners
A missing file, a missing or repeated line, or a value that is not a number is an error (exit 1).
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "column_seq" / "base"
DERATE = {"early": 0.95, "late": 1.05}


class FlowError(Exception):
    """A report of the flow is missing or can't be read."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def _number(token, what, path):
    try:
        value = float(token)
    except ValueError:
        raise FlowError(f"{path}: {what} is not a number: {token!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: {what} is {token} (no path was timed)")
    return value


def _one(pattern, text, what, path):
    """The single group of the one line that matches pattern, or an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} lines of {what}, expected one")
    return found[0]


def route_violations(log_path, drc_path):
    """Violations left by the detailed router: the log's last count, checked against the report."""
    log = _text(log_path)
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.MULTILINE)
    if not counts:
        raise FlowError(f"{log_path}: no 'Number of violations' line (DRT-0199): routing did not end")
    last = _number(counts[-1], "the violation count", log_path)
    listed = len(re.findall(r"^violation type: ", _text(drc_path), re.MULTILINE))
    if listed != last:
        raise FlowError(f"{drc_path} lists {listed} violations, the router's log says {last:g}")
    return int(last)


def read_corner(path, corner):
    """(setup slack, hold slack, antenna-violating nets) from one sta_corner.tcl report."""
    text = _text(path)
    name = _one(r"^corner (\S+)", text, "'corner NAME'", path)
    if name != corner:
        raise FlowError(f"{path}: the report is of corner {name}, expected {corner}")
    if _one(r"^check_setup (\S+)$", text, "check_setup", path) != "clean":
        raise FlowError(f"{path}: check_setup found unclocked or unconstrained logic")
    setup = _number(_one(r"^worst slack max (\S+)$", text, "'worst slack max'", path), "setup slack", path)
    hold = _number(_one(r"^worst slack min (\S+)$", text, "'worst slack min'", path), "hold slack", path)
    nets = _number(_one(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, "antenna net violations",
                        path), "the antenna count", path)
    return setup, hold, int(nets)


def check_derate(sdc_path):
    """The final SDC must carry the 5% derate on late and early paths."""
    text = _text(sdc_path)
    for side, value in DERATE.items():
        found = re.findall(rf"^set_timing_derate -{side} (\S+)$", text, re.MULTILINE)
        if len(found) != 1 or abs(_number(found[0], f"the {side} derate", sdc_path) - value) > 1e-9:
            raise FlowError(f"{sdc_path}: no 'set_timing_derate -{side} {value}' (found {found})")


def figures(work):
    """The three figures and each corner's slacks, from the flow's work folder."""
    work = Path(work)
    check_derate(work / "results" / STAGE / "6_final.sdc")
    drc = route_violations(work / "logs" / STAGE / "5_2_route.log", work / "reports" / STAGE / "5_route_drc.rpt")
    corners = {c: read_corner(work / f"sta_{c}.rpt", c) for c in CORNERS}
    return {
        "route_violations": drc + max(ant for _, _, ant in corners.values()),
        "setup_slack_ns": min(setup for setup, _, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold, _ in corners.values()),
    }, corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m column.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        result, corners = figures(argv[0])
    except FlowError as error:
        print(f"column.flow: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold, ant) in corners.items():
        print(f"# {corner} corner: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns, "
              f"{ant} antenna nets (5% derate, extracted routing)")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""column.clkgen: the decision-to-P2D slack and the rotated selection, on records drawn here.

A record is drawn from its edges as the bench's would be: the pin clock, u alternating +-1 mV,
d0 high, d2 low, d1 crossing AVDD/2 a given time after each strobe, P2D rising 4.5 ns after the
strobe and falling 1.5 ns after the next CLK rise, the pointer rh moving 3 ns after each CLK rise,
and each unit's DP or DN making 0.4 ns after the P2D rise and breaking 0.3 ns after its fall.
tests/cases/clkgen/ss_cold_like.txt is record(TD) written out by write_wrdata.
"""

import os

import numpy as np
import pytest

from column import clkgen
from column.waves import read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases", "clkgen")
TCK, T0 = 78.125e-9, 10e-9
VDD, VDDD = 3.0, 1.08
EDGE = 0.2e-9
P2D_AT, MAKE_AT, BREAK_AT, FALL_AT = 4.5e-9, 0.4e-9, 0.3e-9, 1.5e-9
# cycles 0 to 2 warm up; 3 (d1 rises) and 4 (falls) with p = 0; 5 (rises) with p = 1 and
# 6 (falls) with p = 2
POINTER = (0, 0, 0, 0, 0, 1, 2)
TD = (3.0e-9, 3.0e-9, 3.0e-9, 3.6e-9, 3.5e-9, 3.7e-9, 3.9e-9)


def signal(initial, changes):
    """Breakpoints of a signal from its initial value and its (mid-edge time, new value)."""
    points, value = [], initial
    for t, new in sorted(changes):
        if new != value:
            points += [(t - EDGE / 2, value), (t + EDGE / 2, new)]
            value = new
    return initial, points


def record(td=TD, pointer=POINTER, flip=None, wrong_unit=None, pulse=None):
    """{name: (t, v)} of a bench record. flip: a cycle whose u has the wrong sign for its d1;
    wrong_unit: (cycle, j), unit j's DP and DN exchanged in that phi2; pulse: (cycle, name), a
    1 ns pulse on that gate output in the middle of that phi2."""
    n = len(td)
    strobes = [T0 + k * TCK + TCK / 2 for k in range(n)]
    u = [1e-3 if k % 2 else -1e-3 for k in range(n)]
    d1 = [x > 0 for x in u]
    if flip is not None:
        u[flip] = -u[flip]
    sig = {}
    clk = []
    for k in range(n + 1):
        clk.append((T0 + k * TCK, VDDD))
        if k < n:
            clk.append((strobes[k], 0.0))
    sig["clk"] = signal(0.0, clk)
    sig["u"] = signal(u[0], [(strobes[k - 1] + 25e-9, u[k]) for k in range(1, n)])
    sig["d0"] = signal(VDD, [])
    sig["d1"] = signal(VDD * d1[0], [(strobes[k] + td[k], VDD * d1[k]) for k in range(1, n)])
    sig["d2"] = signal(0.0, [])
    rise = [s + P2D_AT for s in strobes]
    fall = [T0 + (k + 1) * TCK + FALL_AT for k in range(n)]
    sig["p2d"] = signal(0.0, [e for k in range(n) for e in ((rise[k], VDD), (fall[k], 0.0))])
    for m in range(3):
        sig[f"rh{m}"] = signal(VDD * (pointer[0] == m),
                               [(T0 + k * TCK + 3e-9, VDD * (pointer[k] == m)) for k in range(1, n)])
    gates = {f"{side}{j}": [] for side in ("dp", "dn") for j in range(3)}
    for k in range(n):
        d = (True, d1[k], False)
        for j in range(3):
            on = d[(j - pointer[k]) % 3]
            if wrong_unit == (k, j):
                on = not on
            name = f"dp{j}" if on else f"dn{j}"
            gates[name] += [(rise[k] + MAKE_AT, VDD), (fall[k] + BREAK_AT, 0.0)]
    if pulse is not None:
        k, name = pulse
        middle = 0.5 * (rise[k] + fall[k])
        high = any(abs(t - (rise[k] + MAKE_AT)) < 1e-12 for t, _ in gates[name])
        gates[name] += [(middle - 0.5e-9, 0.0 if high else VDD), (middle + 0.5e-9, VDD if high else 0.0)]
    for name, changes in gates.items():
        sig[name] = signal(0.0, changes)
    end = T0 + n * TCK + 10e-9
    t = np.unique(np.concatenate([[0.0, end]] + [[p for p, _ in pts] for _, pts in sig.values()]))
    out = {}
    for name in clkgen.VECTORS:
        initial, pts = sig[name]
        if pts:
            tp, vp = zip(*pts)
            v = np.interp(t, (0.0,) + tp + (end,), (initial,) + vp + (vp[-1],))
        else:
            v = np.full_like(t, initial)
        out[name] = (t, v)
    return out


def write_wrdata(path, rec):
    """The record as ngspice's wrdata writes it: a (time, value) pair for each vector."""
    with open(path, "w") as stream:
        t = rec[clkgen.VECTORS[0]][0]
        for i in range(len(t)):
            stream.write(" ".join(f"{t[i]:.9g} {rec[name][1][i]:.6g}" for name in clkgen.VECTORS) + "\n")


def test_case_file_known_answer():
    figures = clkgen.measure(read_wrdata(os.path.join(CASES, "ss_cold_like.txt"), clkgen.VECTORS), VDD, VDDD)
    # p = 0: 4.5 - 3.6 and 4.5 - 3.5 ns; p = 1 and 2: 4.5 - 3.7 and 4.5 - 3.9 ns
    assert figures["slack_norot_ns"] == pytest.approx(0.9, abs=1e-6)
    assert figures["slack_rot_ns"] == pytest.approx(0.6, abs=1e-6)
    assert figures["slack_ns"] == pytest.approx(0.6, abs=1e-6)
    assert figures["decision_ns"] == pytest.approx(3.9, abs=1e-6)
    assert figures["p2d_ns"] == pytest.approx(4.5, abs=1e-6)
    assert figures["dac_ns"] == pytest.approx(4.9, abs=1e-6)
    assert figures["selection_errors"] == 0 and figures["dac_glitches"] == 0


def test_case_file_is_the_drawn_record(tmp_path):
    path = tmp_path / "clkgen.txt"
    write_wrdata(path, record())
    assert path.read_text() == open(os.path.join(CASES, "ss_cold_like.txt")).read()


def test_worst_is_picked_in_both_orders():
    rot_worse = clkgen.measure(record(), VDD, VDDD)
    norot_worse = clkgen.measure(record(td=TD[:3] + (4.0e-9, 3.5e-9, 3.7e-9, 3.8e-9)), VDD, VDDD)
    assert rot_worse["slack_ns"] == pytest.approx(rot_worse["slack_rot_ns"]) == pytest.approx(0.6, abs=1e-6)
    assert norot_worse["slack_ns"] == pytest.approx(norot_worse["slack_norot_ns"]) == pytest.approx(0.5, abs=1e-6)
    assert norot_worse["slack_rot_ns"] == pytest.approx(0.7, abs=1e-6)


def test_late_decision_is_negative_slack():
    figures = clkgen.measure(record(td=TD[:6] + (4.8e-9,)), VDD, VDDD)
    assert figures["slack_rot_ns"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["slack_ns"] == pytest.approx(-0.3, abs=1e-6)


def test_rotated_selection_is_checked():
    # the same record judged as if the pointer had stayed at 1-0-0: cycles 5 and 6 steer other units
    rec = record()
    assert clkgen.measure(rec, VDD, VDDD)["selection_errors"] == 0
    wrong = record(wrong_unit=(5, 2))
    assert clkgen.measure(wrong, VDD, VDDD)["selection_errors"] == 1
    stale = dict(rec)
    for m in range(3):
        stale[f"rh{m}"] = record(pointer=(0,) * 7)[f"rh{m}"]
    with pytest.raises(ValueError, match="p = 1 or 2"):
        clkgen.measure(stale, VDD, VDDD)


def test_gate_moving_while_p2d_is_high_is_a_glitch():
    figures = clkgen.measure(record(pulse=(5, "dn1")), VDD, VDDD)
    # dn1 is off in cycle 5 (unit 1 takes d0 = 1 with p = 1): two crossings, and DP1 and DN1 high together
    assert figures["dac_glitches"] == 3
    assert figures["slack_ns"] == pytest.approx(0.6, abs=1e-6)


def test_wrong_decision_fails():
    with pytest.raises(ValueError, match="d1"):
        clkgen.measure(record(flip=4), VDD, VDDD)


def test_pointer_not_one_hot_fails():
    rec = record()
    t, v = rec["rh1"]
    rec["rh1"] = (t, np.maximum(v, rec["rh0"][1]))
    with pytest.raises(ValueError, match="not one-hot"):
        clkgen.measure(rec, VDD, VDDD)


def test_no_rising_decision_at_p0_fails():
    # cycle 3 steered by p = 1: the p = 0 cycles hold a falling decision only
    with pytest.raises(ValueError, match="p = 0.*a rising"):
        clkgen.measure(record(pointer=(0, 0, 0, 1, 0, 1, 2)), VDD, VDDD)


def test_no_p2d_fails():
    rec = record()
    t, _ = rec["p2d"]
    rec["p2d"] = (t, np.zeros_like(t))
    with pytest.raises(ValueError, match="no P2D rise"):
        clkgen.measure(rec, VDD, VDDD)


def test_missing_and_garbled_records_fail():
    with pytest.raises(ValueError, match="no such record"):
        read_wrdata(os.path.join(CASES, "absent.txt"), clkgen.VECTORS)
    with pytest.raises(ValueError, match="not a number"):
        read_wrdata(os.path.join(CASES, "garbled.txt"), clkgen.VECTORS)


def test_main_fails_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.08")
    with pytest.raises(SystemExit, match="no such record"):
        clkgen.main(["clkgen", str(tmp_path)])
    monkeypatch.delenv("SIGNOFF_VDDD")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        clkgen.main(["clkgen", str(tmp_path)])


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "clkgen.txt", record())
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.08")
    clkgen.main(["clkgen", str(tmp_path)])
    out = capsys.readouterr().out
    assert "slack_ns = 0.6000\n" in out and "slack_rot_ns = 0.6000\n" in out
    assert "slack_norot_ns = 0.9000\n" in out and "selection_errors = 0\n" in out

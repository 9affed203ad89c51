"""column.bias_check: settling error of the bias currents, the band, and the wake-up count."""

import math

import numpy as np
import pytest

from column import bias_check

T = 78.125e-9
VDDD = 1.2


def currents(t, final=(10e-6, 8e-6), tau=(0.2e-6, 0.1e-6), start=0.0):
    return {name: (t, f * (1 - np.exp(-np.clip(t - start, 0, None) / k)))
            for name, f, k in zip(bias_check.CURRENTS, final, tau)}


def test_error_known_answer_worst_of_two():
    t = np.linspace(0, 10e-6, 100001)
    rec = currents(t)
    worst, final, ok = bias_check.bias_error_pct(rec, [1e-6])
    # at 1 us: ib1 is off by exp(-5) = 0.674 %, ib2 by exp(-10) = 0.0045 %: the worst is ib1
    assert worst == pytest.approx(100 * math.exp(-5), rel=1e-3)
    assert final["ib1"] == pytest.approx(10, rel=1e-6) and ok
    # swap the two: the worst follows the slow one
    rec2 = currents(t, final=(8e-6, 10e-6), tau=(0.1e-6, 0.2e-6))
    worst2, _, _ = bias_check.bias_error_pct(rec2, [1e-6])
    assert worst2 == pytest.approx(worst, rel=1e-6)


def test_dead_generator_is_out_of_band():
    t = np.linspace(0, 10e-6, 1001)
    rec = {name: (t, np.full_like(t, 1e-12)) for name in bias_check.CURRENTS}
    worst, final, ok = bias_check.bias_error_pct(rec, [1e-6])
    assert worst == pytest.approx(0, abs=1e-9) and not ok  # a still line is 0 % off: only the band catches it


def clock_record(pd_fall, ready_edge, n=40):
    t = np.linspace(0, n * T, n * 400 + 1)
    clk = np.where((t % T) < T / 2, VDDD, 0.0)  # rises at k*T
    pd = np.where(t < pd_fall, VDDD, 0.0)
    ready = np.where(t > ready_edge * T + 2e-9, VDDD, 0.0)
    return {"clk": (t, clk), "pd": (t, pd), "ready": (t, ready)}


def test_ready_cycles_counts_edges():
    # PD falls 20 ns before edge 3: edges 3..18 are 16 edges; READY after edge 18
    rec = clock_record(3 * T - 20e-9, 18)
    assert [c for c, _ in bias_check.ready_cycles(rec, VDDD)] == [16]
    rec = clock_record(3 * T - 20e-9, 19)
    assert [c for c, _ in bias_check.ready_cycles(rec, VDDD)] == [17]


def test_missing_ready_fails():
    rec = clock_record(3 * T - 20e-9, 100)
    with pytest.raises(ValueError, match="READY never rose"):
        bias_check.ready_cycles(rec, VDDD)


def test_final_window_ends_at_the_pd_rise():
    # two awake periods: the currents settle to 10 and 8 uA while awake, and read zero while
    # PD is high; the finals come from the window before the PD rise, not the record's end
    t = np.linspace(0, 4e-6, 40001)
    pd = np.where((t < 0.2e-6) | ((t > 2.5e-6) & (t < 3e-6)), VDDD, 0.0)
    awake = pd < VDDD / 2
    rec = {name: (t, np.where(awake, f, 0.0)) for name, f in zip(bias_check.CURRENTS, (10e-6, 8e-6))}
    rec["pd"] = (t, pd)
    end = bias_check.awake_end(rec, VDDD)
    assert end == pytest.approx(2.5e-6, abs=1e-9)
    _, final, ok = bias_check.bias_error_pct(rec, [2e-6], end)
    assert final["ib1"] == pytest.approx(10, rel=1e-3) and final["ib2"] == pytest.approx(8, rel=1e-3) and ok


def test_pd_that_never_rises_again_fails():
    t = np.linspace(0, 4e-6, 4001)
    rec = {"pd": (t, np.where(t < 0.2e-6, VDDD, 0.0))}
    with pytest.raises(ValueError, match="PD does not fall and rise again"):
        bias_check.awake_end(rec, VDDD)


def test_final_window_outside_the_record_fails():
    t = np.linspace(0, 4e-6, 4001)
    rec = {name: (t, np.full_like(t, 1e-5)) for name in bias_check.CURRENTS}
    with pytest.raises(ValueError, match="outside the record"):
        bias_check.finals(rec, 0.3e-6)

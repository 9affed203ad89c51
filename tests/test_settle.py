"""column.settle: a first-order step with a known time constant settles in tau*ln(2000)."""

import math

import numpy as np
import pytest

from column import settle

VDD = 3.3


def record(tau, step=0.4, ringing=0.0):
    t = np.linspace(0, 200e-9, 40001)
    rst = np.where(t < 20e-9, VDD, 0.0)
    # P2 high from 60 to 95 ns (after the release at 20 ns), and from 140 ns on
    p2 = np.where(((t > 60e-9) & (t < 95e-9)) | (t > 140e-9), VDD, 0.0)
    x1 = np.zeros_like(t)
    on = t >= 60.01e-9  # the step starts just after the P2 crossing
    s = t[on] - 60.01e-9
    x1[on] = step * (1 - np.exp(-s / tau)) + ringing * np.exp(-s / (2 * tau)) * np.sin(s / tau * 3)
    x1[t >= 95e-9] = x1[t < 95e-9][-1]
    # the pin clock: low while P2 is high, its rise at 95 ns ends the measured phi2
    clk = np.where((t < 60e-9) | ((t >= 95e-9) & (t < 134e-9)), 1.2, 0.0)
    return {"clk": (t, clk), "p2": (t, p2), "rsti": (t, rst), "x1": (t, x1)}


def test_first_order_known_answer():
    tau = 3e-9
    seconds, step, final = settle.settle(record(tau), VDD, 1.2)
    # |x1 - final| = 0.4*(exp(-s/tau) - exp(-34.99n/tau)), final read at the CLK rise that ends phi2 = 0.0002 -> s slightly above tau*ln(2000)
    expected = -tau * math.log(5e-4 + math.exp(-34.99e-9 / tau))
    assert seconds == pytest.approx(expected, rel=2e-3)
    assert step == pytest.approx(0.4 * (1 - math.exp(-34.99e-9 / tau)), rel=1e-4)


def test_slower_is_longer_both_orders():
    fast, _, _ = settle.settle(record(2e-9), VDD, 1.2)
    slow, _, _ = settle.settle(record(3e-9), VDD, 1.2)
    assert slow > fast * 1.4 and fast < slow


def test_negative_step_same_time():
    up, _, _ = settle.settle(record(3e-9, 0.4), VDD, 1.2)
    down, step, _ = settle.settle(record(3e-9, -0.4), VDD, 1.2)
    assert down == pytest.approx(up, rel=1e-6) and step < 0


def test_no_release_and_no_step_fail():
    rec = record(3e-9)
    t = rec["rsti"][0]
    with pytest.raises(ValueError, match="never released"):
        settle.settle({**rec, "rsti": (t, np.full_like(t, VDD))}, VDD, 1.2)
    with pytest.raises(ValueError, match="no step"):
        settle.settle({**rec, "x1": (t, np.zeros_like(t))}, VDD, 1.2)

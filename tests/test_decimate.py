"""column/decimate.py: DAC levels, CoI2 decimation, the ideal loop and the residue identity (R3)."""

import numpy as np
import pytest

from column.decimate import (STARTING, WEIGHT_SUM, WEIGHTS, Gains, code_sum, decimate, ideal_loop,
                             levels, residue)


def test_weights_are_64_down_to_1():
    assert WEIGHTS[0] == 64 and WEIGHTS[-1] == 1 and len(WEIGHTS) == 64
    assert WEIGHT_SUM == 2080


def test_levels_of_the_four_codes():
    assert levels([0, 1, 2, 3]) == pytest.approx([-0.9, -0.3, 0.3, 0.9], abs=1e-15)
    assert levels([0, 3], span=0.8) == pytest.approx([-0.8, 0.8], abs=1e-15)


def test_decimate_full_scale_codes():
    assert decimate([3] * 64) == pytest.approx(0.9, abs=1e-15)
    assert decimate([0] * 64) == pytest.approx(-0.9, abs=1e-15)


def test_decimate_weighs_the_first_code_most():
    # w_0 = 64, w_63 = 1: one top code first, or last, among bottom codes
    first = decimate([3] + [0] * 63)
    last = decimate([0] * 63 + [3])
    assert first == pytest.approx((64 * 0.9 - 2016 * 0.9) / 2080, abs=1e-15)  # -0.84462
    assert last == pytest.approx((1 * 0.9 - 2079 * 0.9) / 2080, abs=1e-15)  # -0.89913


@pytest.mark.parametrize("codes, what", [
    ([1] * 63, "exactly 64"),
    ([1] * 65, "exactly 64"),
    ([1] * 63 + [4], "not an integer 0..3"),
    ([-1] + [1] * 63, "not an integer 0..3"),
    ([1.5] + [1] * 63, "not an integer 0..3"),
    ([float("nan")] + [1] * 63, "not an integer 0..3"),
    (["1"] * 64, "expected integer codes"),
])
def test_decimate_refuses_a_garbled_frame(codes, what):
    with pytest.raises(ValueError, match=what):
        decimate(codes)


def test_hand_worked_conversion_at_0p1_volt():
    # u = 0.1 V, starting gains.  n = 0: y = 0.1 -> code 2, v = +0.3; x1 = 0.1 - 0.3 = -0.2.
    # n = 1: y = 0.1 + 2*(-0.2) = -0.3 -> code 1, v = -0.3; x2 = 0.5*(-0.2) = -0.1, x1 = +0.2.
    # n = 2: y = 0.1 + 2*0.2 + 2*(-0.1) = 0.3 -> code 2; x2 = -0.1 + 0.1 = 0, x1 = 0: period 3.
    codes, x1, x2 = ideal_loop(0.1, STARTING)
    assert list(codes[:6]) == [2, 1, 2, 2, 1, 2]
    assert list(codes) == [1 if n % 3 == 1 else 2 for n in range(64)]
    assert x1[:4] == pytest.approx([0.0, -0.2, 0.2, 0.0], abs=1e-15)
    assert x2[:4] == pytest.approx([0.0, 0.0, -0.1, 0.0], abs=1e-15)
    # sum(w*v) = 0.3*2080 - 0.6*(63 + 60 + ... + 3) = 624 - 0.6*693 = 208.2
    assert decimate(codes) == pytest.approx(208.2 / 2080, abs=1e-15)
    assert x1[64] == pytest.approx(-0.2, abs=1e-12) and x2[64] == pytest.approx(0.0, abs=1e-12)
    # u - u_hat = (0 + 0.5*(-0.2))/(1*0.5*2080) = -96.15 uV
    assert residue(x1[64], x2[64], 1.0, 0.5) == pytest.approx(-0.1 / 1040, abs=1e-15)


def test_residue_identity_on_the_ideal_loop():
    u = np.linspace(-0.85, 0.85, 1999)
    for gains, shifts, errors in [
        (STARTING, (0.0, 0.0, 0.0), None),
        (Gains(c1=0.75, c2=0.375, k1=2.0, k2=2.0), (0.045, -0.045, 0.02), None),
        (Gains(c1=1.0, c2=0.5, k1=2.0, k2=5 / 3), (-0.045, 0.045, -0.045), {"c1": 0.01, "c2": -0.01, "k1": 0.01, "b": -0.01}),
    ]:
        codes, x1, x2 = ideal_loop(u, gains, shifts, errors)
        real = gains.with_errors(errors)
        err = u - decimate(codes)
        assert np.abs(err).max() > 1e-5  # the identity is not trivially zero
        assert np.abs(err - residue(x1[:, 64], x2[:, 64], real.c1, real.c2)).max() < 1e-12


def test_residue_without_the_c2_x1_term_misses():
    # R3: x2[N]/(c1*c2*2080) alone is wrong for two delaying integrators
    u = np.linspace(-0.8, 0.8, 401)
    codes, x1, x2 = ideal_loop(u, STARTING)
    err = u - decimate(codes)
    assert np.abs(err - x2[:, 64] / (0.5 * 2080)).max() > 1e-5


def test_shift_raises_a_threshold():
    # u = 0.1 V, the first decision: y = 0.1; a +0.15 V shift of the middle threshold turns code 2 to 1
    assert ideal_loop(0.1, STARTING, shifts=(0.0, 0.15, 0.0))[0][0] == 1
    assert ideal_loop(0.1, STARTING, shifts=(0.0, 0.05, 0.0))[0][0] == 2
    assert ideal_loop(0.1, STARTING, shifts=(0.0, -0.15, 0.0))[0][0] == 2


def test_gain_errors_scale_the_integrator():
    # n = 0 at u = 0.1: x1[1] = c1*(1 + e)*(u - 0.3)
    _, x1, _ = ideal_loop(0.1, STARTING, gain_errors={"c1": 0.01})
    assert x1[1] == pytest.approx(-0.2 * 1.01, abs=1e-15)
    with pytest.raises(ValueError, match="unknown gain names"):
        ideal_loop(0.1, STARTING, gain_errors={"c3": 0.01})


def test_clip_holds_the_states_and_breaks_the_identity():
    u = np.linspace(-0.8, 0.8, 161)
    codes, x1, x2 = ideal_loop(u, STARTING, clip=0.3)
    assert np.abs(x1).max() <= 0.3 and np.abs(x2).max() <= 0.3
    err = u - decimate(codes)
    assert np.abs(err - residue(x1[:, 64], x2[:, 64], 1.0, 0.5)).max() > 1e-4


def test_shifts_need_three_thresholds():
    with pytest.raises(ValueError, match="3 threshold shifts"):
        ideal_loop(0.1, STARTING, shifts=(0.0, 0.0))


def test_code_sum_is_the_rtl_decimator_count():
    # S = sum((64 - n)*code_n): 3 first weighs 64, 3 last weighs 1; all 3 is 3*2080
    assert code_sum([3] + [0] * 63) == 192
    assert code_sum([0] * 63 + [3]) == 3
    assert code_sum([3] * 64) == 6240 and code_sum([0] * 64) == 0
    assert code_sum([[2] * 64, [1] * 64]).tolist() == [4160, 2080]
    # u_hat = 0.9*(S - 3120)/3120
    assert decimate([3] + [0] * 63) == pytest.approx(0.9 * (192 - 3120) / 3120, abs=1e-15)
    with pytest.raises(ValueError, match="exactly 64"):
        code_sum([1] * 63)
    with pytest.raises(ValueError, match="not an integer 0..3"):
        code_sum([4] + [1] * 63)

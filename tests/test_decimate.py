"""column/decimate.py: DAC levels, CoI2 decimation, the ideal loop and the residue identity (R3)."""

import numpy as np
import pytest

from column.decimate import (SPAN, STARTING, WEIGHT_SUM, WEIGHTS, Gains, code_sum, dac_errors,
                             dac_share, decimate, ideal_loop, levels, residue, rotated_units,
                             shaping_bound)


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


# ---- the first DAC's units and their rotation (architecture.md section 9) -----------------------

LOOP = Gains(c1=1.0, c2=3.0 / 7.0, k1=2.0, k2=2.0, b=1.0)   # the drawn units (column/gains.toml)
RAMP = np.linspace(-0.72, 0.72, 1000)                       # model_ramp's 90% FS ramp


def test_rotated_units_hand_worked():
    # codes 1 1 1 2 2 0 3 from p = 0: unit 0; p 1: unit 1; p 2: unit 2; p 0: units 0, 1;
    # p 2: units 2, 0; p 1: none; p 1: all three (p stays 1)
    codes = [1, 1, 1, 2, 2, 0, 3]
    assert rotated_units(codes, True).tolist() == [
        [1, 0, 0], [0, 1, 0], [0, 0, 1], [1, 1, 0], [1, 0, 1], [0, 0, 0], [1, 1, 1]]
    # ROT low: unit j takes d_j, the thermometer of the code
    assert rotated_units(codes, False).tolist() == [
        [1, 0, 0], [1, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 0], [0, 0, 0], [1, 1, 1]]
    assert rotated_units(codes, 1).tolist() == rotated_units(codes, True).tolist()
    # the same codes in the other order: 3 and 0 at p = 0 leave it there; 2 at p 0: units 0, 1;
    # 2 at p 2: units 2, 0; then 1 at p 1, 2, 0: units 1, 2, 0
    assert rotated_units(codes[::-1], True).tolist() == [
        [1, 1, 1], [0, 0, 0], [1, 1, 0], [1, 0, 1], [0, 1, 0], [0, 0, 1], [1, 0, 0]]


def test_rotated_units_start_each_frame_at_zero():
    # two frames on the leading axis: the second does not carry the first's pointer
    frames = rotated_units([[1, 1, 2], [2, 1, 1]], True)
    assert frames.shape == (2, 3, 3)
    assert frames[0].tolist() == [[1, 0, 0], [0, 1, 0], [1, 0, 1]]
    assert frames[1].tolist() == [[1, 1, 0], [0, 0, 1], [1, 0, 0]]
    # each cycle selects code units, whatever the pointer
    codes = ideal_loop(RAMP, LOOP)[0]
    assert (rotated_units(codes, True).sum(axis=-1) == codes).all()


@pytest.mark.parametrize("codes, rot, what", [
    ([1, 4, 2], True, "not an integer 0..3"),
    ([1, -1, 2], False, "not an integer 0..3"),
    ([1, 1.5, 2], True, "not an integer 0..3"),
    (["1", "2"], True, "expected integer codes"),
    (2, True, "expected a frame of codes"),
    ([], True, "expected a frame of codes"),
    ([1, 2], 2, "rot must be"),
    ([1, 2], "1", "rot must be"),
    ([1, 2], None, "rot must be"),
])
def test_rotated_units_refuse_bad_input(codes, rot, what):
    with pytest.raises(ValueError, match=what):
        rotated_units(codes, rot)


def test_dac_errors_and_share_refuse_bad_input():
    with pytest.raises(ValueError, match="selection of 0/1"):
        dac_errors([[1, 0]], (0.0, 0.0, 0.0))
    with pytest.raises(ValueError, match="selection of 0/1"):
        dac_errors([[2, 0, 0]], (0.0, 0.0, 0.0))
    with pytest.raises(ValueError, match="3 relative unit errors"):
        dac_errors([[1, 0, 0]], (0.01, 0.0))
    with pytest.raises(ValueError, match="must be finite"):
        dac_errors([[1, 0, 0]], (0.01, float("nan"), 0.0))
    with pytest.raises(ValueError, match="exactly 64"):
        dac_share([1] * 63, True, (0.01, 0.0, 0.0))
    with pytest.raises(ValueError, match="3 relative unit errors"):
        ideal_loop(0.1, LOOP, unit_errors=(0.01, 0.0), rot=True)
    with pytest.raises(ValueError, match="rot must be"):
        ideal_loop(0.1, LOOP, rot="yes")
    with pytest.raises(ValueError, match="one set of 3"):
        shaping_bound([[0.01, 0.0, 0.0]] * 2)


def test_dac_errors_follow_the_unit():
    # unit 0 +1%, the others ideal: +-0.3*e0 by whether unit 0 is selected, 0.3 V a unit
    e = (0.01, 0.0, 0.0)
    rot = dac_errors(rotated_units([1, 1, 1, 2], True), e)
    assert rot == pytest.approx([0.003, -0.003, -0.003, 0.003], abs=1e-15)
    # ROT low: code 1 always takes unit 0
    assert dac_errors(rotated_units([1, 1, 1, 2], False), e) == pytest.approx([0.003] * 4, abs=1e-15)


@pytest.mark.parametrize("units", [(0.0, 0.0, 0.0), (0.002, 0.002, 0.002)])
def test_rotation_with_equal_units_gives_the_rot_low_output_exactly(units):
    # equal units (ideal, or all alike) make the selection immaterial: codes and states bit for bit
    low = ideal_loop(RAMP, LOOP, unit_errors=units, rot=False)
    high = ideal_loop(RAMP, LOOP, unit_errors=units, rot=True)
    for a, b in zip(low, high):
        assert np.array_equal(a, b)
    assert np.array_equal(decimate(low[0]), decimate(high[0]))
    if any(units):   # not trivially the ideal loop
        assert not np.array_equal(low[0], ideal_loop(RAMP, LOOP)[0])


def test_unit_errors_cycle_by_cycle_follow_unit_j():
    """u = 0.1: codes 2, 1, 2 (test_hand_worked_conversion_at_0p1_volt). e0 = +1%, e_m = e0/3.
    n = 0, p = 0: units 0, 1 (v = +0.3 + 0.3*e0); p -> 2. n = 1, p = 2: unit 2 alone, so unit 0
    goes to VREFN (v = -0.3 - 0.3*e0). ROT low takes unit 0 in both cycles (v = -0.3 + 0.3*e0)."""
    e0, u = 0.01, 0.1
    gain = 1 + e0 / 3
    x1_0 = gain * u - (0.3 + 0.3 * e0)
    for rot, v1 in ((True, -0.3 - 0.3 * e0), (False, -0.3 + 0.3 * e0)):
        codes, x1, x2 = ideal_loop(u, LOOP, unit_errors=(e0, 0.0, 0.0), rot=rot)
        assert list(codes[:2]) == [2, 1]
        assert x1[1] == pytest.approx(x1_0, rel=1e-12)
        assert x1[2] == pytest.approx(x1_0 + gain * u - v1, rel=1e-12)
        assert x2[2] == pytest.approx(3.0 / 7.0 * x1_0, rel=1e-12)


@pytest.mark.parametrize("rot", [False, True])
def test_identity_with_the_dacs_share(rot):
    """(1 + e_m)*u - u_hat = residue + sum(w*eps)/2080, exactly, ROT low and high."""
    e = (0.003, -0.001, -0.0005)
    codes, x1, x2 = ideal_loop(RAMP, LOOP, unit_errors=e, rot=rot)
    share = dac_share(codes, rot, e)
    left = (1 + np.mean(e)) * RAMP - decimate(codes)
    assert np.abs(share).max() > 1e-5   # not trivially zero
    assert np.abs(left - residue(x1[:, 64], x2[:, 64], LOOP.c1, LOOP.c2) - share).max() < 1e-12


def shaped_share_by_hand(codes, e, span=SPAN):
    """sum(E_n, n = 1..64)/2080 for one frame, E_n = (2*span/3)*F(P_n), written out cycle by
    cycle: P_n the codes' running sum, F(P) the running sum of d_(i mod 3), i < P."""
    d = [x - sum(e) / 3 for x in e]
    total, pointer = 0.0, 0
    for k in codes:
        pointer += int(k)
        total += (2 * span / 3) * sum(d[i % 3] for i in range(pointer))
    return total / 2080


@pytest.mark.parametrize("e", [(0.003, -0.001, -0.0005), (-0.0005, -0.001, 0.003),
                               (0.0009, -0.0009, 0.0009), (-0.0009, 0.0009, -0.0009)])
def test_rotation_shapes_the_mismatch(e):
    """Unequal unit errors in both orders. With rotation the DAC's mismatch share in u_hat is
    sum(E_n)/2080 (section 9), within 64*E_max/2080; without it, the unshaped share is more than
    thirty times larger somewhere on the ramp."""
    em = np.mean(e)
    codes, _, _ = ideal_loop(RAMP, LOOP, unit_errors=e, rot=True)
    shaped = dac_share(codes, True, e) - em * decimate(codes)
    for i in range(0, len(RAMP), 97):
        assert shaped[i] == pytest.approx(shaped_share_by_hand(codes[i], e), abs=1e-15)
    bound = shaping_bound(e)
    # E_max: the largest |F| of 0, d0, d0 + d1, times 2*span/3
    d = np.array(e) - em
    assert bound == pytest.approx(64 * 0.6 * max(abs(d[0]), abs(d[0] + d[1])) / 2080, rel=1e-12)
    assert np.abs(shaped).max() <= bound * (1 + 1e-12)
    assert np.abs(shaped).max() > 0.25 * bound   # the bound is not loose by orders
    codes_low, _, _ = ideal_loop(RAMP, LOOP, unit_errors=e, rot=False)
    unshaped = dac_share(codes_low, False, e) - em * decimate(codes_low)
    assert np.abs(unshaped).max() > 30 * np.abs(shaped).max()
    assert np.abs(unshaped).max() > 5 * bound    # a rotation that does nothing breaks the bound


def test_orders_of_the_errors_are_not_alike():
    # the same errors in the other order (unit 0 <-> unit 2) give other shares frame by frame:
    # e_j follows its own unit
    a, b = (0.003, -0.001, -0.0005), (-0.0005, -0.001, 0.003)
    for rot in (False, True):
        ca = ideal_loop(RAMP, LOOP, unit_errors=a, rot=rot)[0]
        cb = ideal_loop(RAMP, LOOP, unit_errors=b, rot=rot)[0]
        assert not np.allclose(dac_share(ca, rot, a), dac_share(cb, rot, b), atol=1e-6)


def test_rotation_takes_the_mismatch_off_the_ramp():
    """+-1% units: ROT low 0.657 mV rms after gain and offset, ROT high 0.086 mV, near the
    quantization floor of ideal units (0.0835 mV), whichever order the errors come in."""
    from column import ramp
    floor, _ = ramp.rms_and_peak(RAMP, decimate(ideal_loop(RAMP, LOOP)[0]))
    assert floor == pytest.approx(0.0835e-3, rel=0.02)
    for e in ((0.01, -0.01, 0.0), (0.0, -0.01, 0.01)):
        low, _ = ramp.rms_and_peak(RAMP, decimate(ideal_loop(RAMP, LOOP, unit_errors=e)[0]))
        high, _ = ramp.rms_and_peak(RAMP, decimate(ideal_loop(RAMP, LOOP, unit_errors=e, rot=True)[0]))
        assert low == pytest.approx(0.657e-3, rel=0.01)
        assert high == pytest.approx(0.0859e-3, rel=0.01)

"""column/gains.py: swing check, loop-product invariance, rounding to units, the gains file."""

import tomllib
from pathlib import Path

import numpy as np
import pytest

from column import gains as G
from column.decimate import STARTING, Gains, ideal_loop

# The set that column/gains.py chose (c1 = 3/3, c2 = 3/7, k1 = 6/3, k2 = 6/3), typed in here:
# loop products A = k1*c1 = 2, B = k2*c1*c2 = 6/7.
KNOWN_GOOD = Gains(c1=1.0, c2=3 / 7, k1=2.0, k2=2.0)
B_GOOD = 6 / 7
TOML = Path(G.__file__).with_name("gains.toml")


def test_error_patterns_are_the_worst_sign_patterns():
    shifts, errors = G.error_patterns()
    assert shifts.shape == (257, 3) and errors.shape == (257, 5)
    assert not shifts[0].any() and not errors[0].any()
    assert np.allclose(np.abs(shifts[1:]), 0.045, rtol=0, atol=1e-15)
    assert np.allclose(np.abs(errors[1:]), 0.01, rtol=0, atol=1e-15)
    assert len({tuple(r) for r in np.hstack([shifts, errors])}) == 257


def test_known_good_set_holds_the_swings():
    m1, m2, e100, e90 = G.check_gains(KNOWN_GOOD)
    assert 0.6 < m1 <= 0.8 and 0.6 < m2 <= 0.8
    assert 80e-6 < e90 < e100 < 100e-6


def test_scaled_up_set_breaks_the_swings():
    # same loop products, integrators 1.5x (x1) and 2x (x2): the decisions stay, the swings grow
    with pytest.raises(ValueError, match=r"max\|x1\|"):
        G.check_gains(Gains(c1=1.5, c2=3 / 7, k1=2.0 / 1.5, k2=2.0 / 1.5))
    with pytest.raises(ValueError, match=r"max\|x2\|"):
        G.check_gains(Gains(c1=1.0, c2=6 / 7, k1=2.0, k2=1.0))


def test_starting_gains_break_x2_under_threshold_shifts():
    # NTF (1 - z^-1)^2 with c2 = 0.5: x2 reaches about 1.16 V under +-3 sigma shifts
    with pytest.raises(ValueError, match=r"max\|x2\| = 1\.1"):
        G.check_gains(STARTING)


def test_swings_scale_with_c1_and_c1c2_at_fixed_products():
    shifts, errors = G.error_patterns()
    a = G.swings(KNOWN_GOOD, shifts, errors, n_inputs=101)
    b = G.swings(Gains(c1=0.75, c2=0.25, k1=2.0 / 0.75, k2=B_GOOD / (0.75 * 0.25)), shifts, errors, n_inputs=101)
    assert b[0] == pytest.approx(0.75 * a[0], rel=1e-9)  # x1 scales with c1
    assert b[1] == pytest.approx(0.75 * 0.25 / (3 / 7) * a[1], rel=1e-9)  # x2 with c1*c2


def test_resolution_depends_on_the_products_only():
    e = G.rms_error(KNOWN_GOOD, n_inputs=2000)
    assert G.rms_error(Gains(c1=1.5, c2=3 / 7, k1=4 / 3, k2=4 / 3), n_inputs=2000) == pytest.approx(e, rel=1e-9)
    assert G.rms_error(Gains(c1=1.0, c2=0.5, k1=2.0, k2=2.0), n_inputs=2000) != pytest.approx(e, rel=1e-3)


def test_the_worst_pattern_is_found_in_both_orders():
    big = (np.array([0.045, -0.045, 0.045]), np.array([0.01, 0.01, 0.01, 0.01, 0.01]))
    small = (np.zeros(3), np.zeros(5))
    one_big = G.swings(KNOWN_GOOD, [big[0]], [big[1]], n_inputs=401)
    one_small = G.swings(KNOWN_GOOD, [small[0]], [small[1]], n_inputs=401)
    assert one_big[0] != pytest.approx(one_small[0], rel=1e-3)
    assert one_big[1] != pytest.approx(one_small[1], rel=1e-3)
    for order, i_big in (((big, small), 0), ((small, big), 1)):
        m1, m2, per1, per2 = G.swings(KNOWN_GOOD, [p[0] for p in order], [p[1] for p in order], n_inputs=401)
        assert m1 == max(one_big[0], one_small[0]) and m2 == max(one_big[1], one_small[1])
        assert per1[i_big] == one_big[0] and per1[1 - i_big] == one_small[0]
        assert per2[i_big] == one_big[1] and per2[1 - i_big] == one_small[1]


def test_rounding_gives_whole_units_within_tolerance():
    A, B = 1.8049, 0.8299
    pairs = G.rounded_products(A, B)
    assert pairs and pairs[0][0] == pytest.approx(5 / 3)  # the nearer A' first
    assert (2.0, pytest.approx(B_GOOD)) in pairs and (2.0, pytest.approx(5 / 6)) in pairs
    for A2, B2 in pairs:
        assert abs(A2 / A - 1) <= G.ROUND_TOL_A and abs(B2 / B - 1) <= G.ROUND_TOL_B
    un = G.units_for(2.0, B_GOOD, S1=0.751, S2=1.521)
    assert un == G.Units(ci1=3, cs2=3, ci2=7, ck1=6, ck2=6)
    un.check()
    g = un.gains
    assert (g.c1, g.c2, g.k1, g.k2) == (3 / 3, 3 / 7, 6 / 3, 6 / 3)
    assert un.products == pytest.approx((2.0, B_GOOD), rel=1e-15)
    assert abs(un.products[0] / A - 1) <= G.ROUND_TOL_A and abs(un.products[1] / B - 1) <= G.ROUND_TOL_B
    # B' = 5/6 has a smaller summer (Ck2 = 5, c2 = 1/2) while x2 holds, none when it does not
    assert G.units_for(2.0, 5 / 6, S1=0.766, S2=1.454) == G.Units(ci1=3, cs2=1, ci2=2, ck1=6, ck2=5)
    assert G.units_for(2.0, 5 / 6, S1=0.766, S2=1.7) is None  # Ck2 = 6 needs c2 = 5/12, off the grid
    assert G.units_for(2.0, B_GOOD, S1=0.9, S2=1.521) is None  # c1 = 1 is the only c1 with k1 = 2


@pytest.mark.parametrize("units, what", [
    (G.Units(ci1=7, cs2=1, ci2=2, ck1=6, ck2=5), "Ci1 in 2..6"),
    (G.Units(ci1=3, cs2=9, ci2=2, ck1=6, ck2=5), "Cs2, Ci2 must be 1..8"),
    (G.Units(ci1=3, cs2=1, ci2=2, ck1=7, ck2=5), "Ck1, Ck2 must be 1..6"),
    (G.Units(ci1=3, cs2=1, ci2=2, ck1=6, ck2=5, cr=(-1, 0, 2)), "Cr = 2"),
    (G.Units(ci1=3, cs2=1, ci2=2, ck1=6, ck2=5, cr=(1, 0, -1)), "Cr = 1"),
    (G.Units(ci1=3, cs2=1.5, ci2=2, ck1=6, ck2=5), "not a whole number"),
])
def test_units_off_the_grid_are_refused(units, what):
    with pytest.raises(ValueError, match=what):
        units.check()


def test_writer_refuses_a_set_that_breaks_the_swings(tmp_path):
    out = tmp_path / "gains.toml"
    with pytest.raises(ValueError, match=r"break the swings: max\|x1\|"):
        G.write_toml(G.Units(ci1=2, cs2=1, ci2=2, ck1=4, ck2=3), out)  # c1 = 1.5, A = 2
    assert not out.exists()


def test_writer_writes_a_good_set(tmp_path):
    out = tmp_path / "gains.toml"
    G.write_toml(G.Units(ci1=3, cs2=1, ci2=2, ck1=6, ck2=5), out)  # B = 5/6: also holds
    assert out.read_text().splitlines()[0] == G.HEADER
    data = tomllib.loads(out.read_text())
    assert data["gains"]["k2"] == pytest.approx(5 / 3, abs=1e-6)
    assert data["units"]["cr"] == [-1, 0, 1]
    assert data["predicted"]["max_abs_x1_v"] <= 0.8 and data["predicted"]["max_abs_x2_v"] <= 0.8


def test_committed_gains_file_agrees_with_the_code():
    text = TOML.read_text()
    assert text.splitlines()[0] == "# Generated by column/gains.py (python3 -m column.gains); do not edit."
    data = tomllib.loads(text)
    u = data["units"]
    un = G.Units(ci1=u["ci1"], cs2=u["cs2"], ci2=u["ci2"], ck1=u["ck1"], ck2=u["ck2"], cb=u["cb"],
                 cs1=u["cs1"], cr=tuple(u["cr"]))
    un.check()
    for name in ("c1", "c2", "k1", "k2", "b"):
        assert data["gains"][name] == pytest.approx(getattr(un.gains, name), abs=1e-6)
    p = data["predicted"]
    assert p["max_abs_x1_v"] <= 0.8 and p["max_abs_x2_v"] <= 0.8
    # step 2 from the recorded optimum lands on the same units
    chosen, _ = G.choose(data["optimum"]["a_product"], data["optimum"]["b_product"])
    assert chosen == un


def test_swings_match_the_loop_trajectories_on_both_sides():
    # all thresholds 0.1 V up: the loop is no longer odd-symmetric, so the largest |x| is on one side
    shifts, errors = [[0.1, 0.1, 0.1]], [[0.0] * 5]
    m1, m2, _, _ = G.swings(KNOWN_GOOD, shifts, errors, n_inputs=401)
    _, x1, x2 = ideal_loop(np.linspace(-0.8, 0.8, 401), KNOWN_GOOD, shifts=(0.1, 0.1, 0.1))
    assert m1 == np.abs(x1).max() and m2 == np.abs(x2).max()
    assert x1.max() != pytest.approx(-x1.min(), rel=1e-3) or x2.max() != pytest.approx(-x2.min(), rel=1e-3)


def committed_gains():
    """The gains that column/gains.toml commits."""
    data = tomllib.loads(TOML.read_text())["gains"]
    return Gains(**{name: data[name] for name in ("c1", "c2", "k1", "k2", "b")})


def test_committed_gains_hold_the_measured_comparator():
    # The comparator of doc/failures.md, entry 22, attempt 3 (a StrongARM on the sum node, no
    # preamplifier; comparator bench, schematic, tt): the outer thresholds sat 32.7 mV outward
    # referred to y with no mismatch, and the offset sigma of 10 samples was 16.35 mV, above the
    # 15 mV that the gains were chosen for. The committed gains still hold the swings with the
    # outward shift and +-3 sigma on every threshold.
    gains = committed_gains()
    mean = np.array([-0.0327, 0.0, 0.0327])
    shifts, errors = G.error_patterns(sigma=0.01635)
    shifts = shifts + mean
    m1, m2, _, _ = G.swings(gains, shifts, errors, n_inputs=401)
    assert m1 <= G.SWING_LIMIT and m2 <= G.SWING_LIMIT
    # the same shifts inward are the harder case, and still hold
    m1_in, m2_in, _, _ = G.swings(gains, shifts - 2 * mean, errors, n_inputs=401)
    assert m1_in <= G.SWING_LIMIT and m2_in <= G.SWING_LIMIT
    assert max(m1_in, m2_in) > max(m1, m2)


def test_committed_gains_hold_the_preamplified_comparator():
    # The committed comparator, a preamplifier with auto-zero ahead of the StrongARM
    # (doc/failures.md, entries 48 and 51; comparator bench, schematic, tt, the CI of 67dd3fe):
    # the ten samples' mean lies 25.6 mV outward referred to y, their sigma is 7.85 mV. Outward
    # and inward, with +-3 sigma on every threshold, x1 and x2 stay inside the 0.8 V budget,
    # where the sigma of the StrongARM alone (22.65 mV) swung x2 to 1.09 V inward (entry 47).
    gains = committed_gains()
    mean = np.array([-0.0256, 0.0, 0.0256])
    shifts, errors = G.error_patterns(sigma=0.00785)
    out1, out2, _, _ = G.swings(gains, shifts + mean, errors, n_inputs=401)
    in1, in2, _, _ = G.swings(gains, shifts - mean, errors, n_inputs=401)
    assert max(out1, out2, in1, in2) <= G.SWING_LIMIT
    # outward 0.654/0.425 V, inward 0.751/0.477 V (entry 51)
    assert (out1, out2) == pytest.approx((0.6545, 0.4249), abs=2e-3)
    assert (in1, in2) == pytest.approx((0.7514, 0.4774), abs=2e-3)
    # and with the StrongARM alone (entry 47) the inward x2 breaks the budget
    old = np.array([-0.03315, 0.0, 0.03315])
    shifts, errors = G.error_patterns(sigma=0.02265)
    _, in2_old, _, _ = G.swings(gains, shifts - old, errors, n_inputs=401)
    assert in2_old > G.SWING_LIMIT

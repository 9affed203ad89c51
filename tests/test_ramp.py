"""column/ramp.py: gain and offset fit, corrected error, rms and peak, ramp records."""

import math

import numpy as np
import pytest

from column import ramp

N = 1001  # odd: the centre input sits on the cosine's crest


def cosine_ramp(amplitude, k=3, gain=0.98, offset=0.012, sign=1.0):
    """Inputs over 90% FS and outputs G*(u + e) + O, with e = a*cos(2 pi k (i - (N-1)/2)/N).

    On N evenly spaced inputs this e sums to zero and is even about the centre, so the least
    squares line leaves it whole: rms = a/sqrt(2) and peak = a exactly."""
    u = np.linspace(-0.72, 0.72, N)
    i = np.arange(N)
    e = sign * amplitude * np.cos(2 * np.pi * k * (i - (N - 1) / 2) / N)
    return u, gain * (u + e) + offset, e


def test_fit_recovers_gain_and_offset():
    u, o, _ = cosine_ramp(0.5e-3)
    gain, offset = ramp.fit(u, o)
    assert gain == pytest.approx(0.98, rel=1e-12)
    assert offset == pytest.approx(0.012, abs=1e-12)


def test_cosine_error_rms_and_peak_in_closed_form():
    u, o, e = cosine_ramp(0.5e-3)
    assert ramp.errors(u, o) == pytest.approx(e, abs=1e-12)
    rms, peak = ramp.rms_and_peak(u, o)
    assert rms == pytest.approx(0.5e-3 / math.sqrt(2), rel=1e-9)  # 0.35355 mV
    assert peak == pytest.approx(0.5e-3, rel=1e-9)


def test_error_keeps_its_sign_and_the_input_unit():
    # an output above the line reads as a positive input error, divided by the gain
    u, o, _ = cosine_ramp(0.5e-3, gain=2.0)
    assert ramp.errors(u, o)[(N - 1) // 2] == pytest.approx(+0.5e-3, rel=1e-9)
    u, o, _ = cosine_ramp(0.5e-3, gain=2.0, sign=-1.0)
    assert ramp.errors(u, o)[(N - 1) // 2] == pytest.approx(-0.5e-3, rel=1e-9)


def test_a_straight_line_has_no_error():
    u = np.linspace(-0.72, 0.72, 11)
    rms, peak = ramp.rms_and_peak(u, -1.5 * u + 0.2)
    assert rms < 1e-15 and peak < 1e-15


@pytest.mark.parametrize("centre, side, far, peak", [
    (-0.8e-3, +0.7e-3, -0.3e-3, 0.8e-3),   # the largest is negative, at the centre
    (+0.8e-3, -0.7e-3, +0.3e-3, 0.8e-3),   # the same, positive
    (+0.2e-3, -0.7e-3, +0.6e-3, 0.7e-3),   # the largest away from the centre
    (-0.2e-3, +0.7e-3, -0.6e-3, 0.7e-3),
])
def test_peak_is_the_largest_magnitude_in_both_orders(centre, side, far, peak):
    # errors even about the centre with zero sum: the fitted line leaves them whole
    n = 21
    u = np.linspace(-0.5, 0.5, n)
    e = np.zeros(n)
    e[10] = centre
    e[10 - 3] = e[10 + 3] = side
    e[10 - 8] = e[10 + 8] = far
    assert e.sum() == pytest.approx(0.0, abs=1e-18)
    for uu, ee in ((u, e), (u[::-1], e[::-1])):
        rms, pk = ramp.rms_and_peak(uu, uu + ee)
        assert pk == pytest.approx(peak, rel=1e-9)
        assert rms == pytest.approx(math.sqrt(np.mean(e * e)), rel=1e-9)


def test_read_record_round_trip(tmp_path):
    p = tmp_path / "ramp.csv"
    p.write_text("input_v,output_v\n-0.5,-0.49\n0.0,0.01\n0.5,0.52\n")
    u, o = ramp.read_record(p)
    assert list(u) == [-0.5, 0.0, 0.5] and list(o) == [-0.49, 0.01, 0.52]


@pytest.mark.parametrize("text, where, what", [
    ("", "", "empty"),
    ("output_v,input_v\n0,0\n1,1\n2,2\n", "line 1", "header"),
    ("input_v output_v\n0,0\n1,1\n2,2\n", "line 1", "header"),
    ("input_v,output_v\n0,0\n1,1,1\n2,2\n", "line 3", "3 fields"),
    ("input_v,output_v\n0,0\n1\n2,2\n", "line 3", "1 fields"),
    ("input_v,output_v\n0,0\n1,x\n2,2\n", "line 3", "not a pair of numbers"),
    ("input_v,output_v\n0,0\n1,nan\n2,2\n", "line 3", "not a finite number"),
    ("input_v,output_v\n0,0\n2,2\n1,1\n", "line 4", "not above"),
    ("input_v,output_v\n0,0\n0,1\n2,2\n", "line 3", "not above"),
    ("input_v,output_v\n0,0\n\n2,2\n", "line 3", "0 fields|1 fields|not a pair"),
    ("input_v,output_v\n0,0\n1,1\n", "", "at least 3"),
])
def test_read_record_refuses_a_garbled_record(tmp_path, text, where, what):
    p = tmp_path / "bad.csv"
    p.write_text(text)
    with pytest.raises(ValueError, match=what) as info:
        ramp.read_record(p)
    assert str(p) in str(info.value) and where in str(info.value)


def test_read_record_refuses_a_missing_record(tmp_path):
    p = tmp_path / "none.csv"
    with pytest.raises(ValueError, match="cannot read") as info:
        ramp.read_record(p)
    assert str(p) in str(info.value)


def test_main_prints_the_figures(tmp_path, capsys):
    u, o, _ = cosine_ramp(0.5e-3)
    p = tmp_path / "ramp.csv"
    p.write_text("input_v,output_v\n" + "".join(f"{float(a)!r},{float(b)!r}\n" for a, b in zip(u, o)))
    assert ramp.main([str(p)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0] == "rms_error_mv = 0.353553" and out[1] == "peak_error_mv = 0.5"
    assert ramp.main([str(tmp_path / "none.csv")]) == 1

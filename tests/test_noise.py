"""column/noise.py: .noise records, integration, flicker fit, decimation scaling, estimate."""

import math

import numpy as np
import pytest

from column import noise

# ngspice wrdata of onoise_spectrum, 1 kOhm into 1 pF at 27 C, `noise v(out) V1 dec 2 1 1e6`:
# sqrt(4kTR) = 4.0714 nV/sqrt(Hz), flat well below the 159 MHz pole.
WRDATA = """\
 1.00000000e+00  4.07137153e-09 
 3.16227766e+00  4.07137153e-09 
 1.00000000e+01  4.07137153e-09 
 3.16227766e+01  4.07137153e-09 
 1.00000000e+02  4.07137153e-09 
 3.16227766e+02  4.07137153e-09 
 1.00000000e+03  4.07137153e-09 
 3.16227766e+03  4.07137153e-09 
 1.00000000e+04  4.07137152e-09 
 3.16227766e+04  4.07137145e-09 
 1.00000000e+05  4.07137073e-09 
 3.16227766e+05  4.07136349e-09 
 1.00000000e+06  4.07129117e-09 
"""
KT_300 = 1.380649e-23 * 300.15


def write(tmp_path, text, name="onoise.txt"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_read_density_of_an_ngspice_record(tmp_path):
    f, d = noise.read_density(write(tmp_path, WRDATA))
    assert len(f) == 13 and f[0] == 1.0 and f[-1] == 1e6
    assert d[0] == pytest.approx(math.sqrt(4 * KT_300 * 1e3), rel=1e-6)


def test_white_resistor_noise_integrates_to_sqrt_4kTR_B(tmp_path):
    f, d = noise.read_density(write(tmp_path, WRDATA))
    # 4kTR/(1 + (f/fp)^2) from 1 Hz to 1 MHz = 4kTR*fp*(atan(1e6/fp) - atan(1/fp)), fp = 159 MHz
    fp = 1 / (2 * math.pi * 1e3 * 1e-12)
    exact = math.sqrt(4 * KT_300 * 1e3 * fp * (math.atan(1e6 / fp) - math.atan(1 / fp)))
    assert noise.integrate(f, d, 1.0, 1e6) == pytest.approx(exact, rel=5e-6)  # 4.0713 uV


def test_white_band_between_record_points():
    f = np.logspace(0, 6, 25)
    d = np.full_like(f, 10e-9)
    assert noise.integrate(f, d, 2e3, 5e5) == pytest.approx(10e-9 * math.sqrt(5e5 - 2e3), rel=1e-12)


def test_one_over_f_integrates_to_kf_ln_ratio():
    kf = 4e-12  # V^2
    f = np.logspace(0, 7, 15)
    d = np.sqrt(kf / f)
    assert noise.integrate(f, d, 1.0, 1e7) == pytest.approx(math.sqrt(kf * math.log(1e7)), rel=1e-12)
    assert noise.integrate(f, d, 30.0, 7e4) == pytest.approx(math.sqrt(kf * math.log(7e4 / 30)), rel=1e-12)


def test_integrate_refuses_a_band_outside_the_record():
    f = np.logspace(0, 6, 13)
    d = np.full_like(f, 1e-9)
    with pytest.raises(ValueError, match="within the record"):
        noise.integrate(f, d, 0.5, 1e3)
    with pytest.raises(ValueError, match="within the record"):
        noise.integrate(f, d, 1e3, 1e3)


def test_fit_flicker_recovers_kf_and_white():
    f = np.logspace(0, 7, 36)
    kf, white = 2.5e-12, 9e-17  # corner kf/white = 27.8 kHz
    got_kf, got_white = noise.fit_flicker(f, np.sqrt(kf / f + white))
    assert got_kf == pytest.approx(kf, rel=1e-9)
    assert got_white == pytest.approx(white, rel=1e-9)


def test_fit_flicker_of_white_only_gives_no_kf():
    f = np.logspace(0, 7, 36)
    kf, white = noise.fit_flicker(f, np.full_like(f, 3e-9))
    assert kf == pytest.approx(0.0, abs=1e-30) and white == pytest.approx(9e-18, rel=1e-9)


def test_decimation_factor_of_64_cycles():
    # sqrt(64*65*129/6)/2080 = sqrt(89440)/2080
    assert noise.decimation_factor() == pytest.approx(0.143781, abs=1e-6)
    assert noise.decimation_factor(np.ones(64)) == pytest.approx(1 / 8, rel=1e-15)


def test_decimation_gain_dc_and_parseval():
    fs = 12.8e6
    assert noise.decimation_gain2(0.0, fs) == pytest.approx(1.0, rel=1e-15)
    # mean of G over 256 evenly spaced frequencies in [0, fs) = sum w^2/(sum w)^2
    g = noise.decimation_gain2(np.arange(256) * fs / 256, fs)
    assert g.mean() == pytest.approx(noise.decimation_factor() ** 2, rel=1e-12)


def test_flicker_with_flat_weighting_is_kf_ln_ratio():
    kf, fs = 1e-12, 12.8e6
    got = noise.flicker_through_decimation(kf, fs, f_lo=1.0, f_hi=1e6, weights=[1.0])
    assert got == pytest.approx(math.sqrt(kf * math.log(1e6)), rel=1e-12)


def test_flicker_below_the_decimation_band_passes_whole():
    # G is 1 to within 1e-8 below 10 Hz: the decade 1..10 Hz adds kf*ln(10)
    kf, fs = 1e-12, 12.8e6
    a = noise.flicker_through_decimation(kf, fs, f_lo=1.0)
    b = noise.flicker_through_decimation(kf, fs, f_lo=10.0)
    assert a * a - b * b == pytest.approx(kf * math.log(10), rel=1e-6)
    # the CoI2 response cuts it off near fs/64: less than the flat 1 Hz..fs/2 integral
    assert a < noise.flicker_through_decimation(kf, fs, f_lo=1.0, weights=[1.0])


def test_estimate_shares():
    # the plan's per-cycle figures at 85 C: switches 0.79e-8 V^2, OTA 1.5e-8 V^2
    kf, fs = 1e-12, 12.8e6
    s = noise.estimate(0.79e-8, 1.5e-8, kf, fs)
    assert s["switch_uv"] == pytest.approx(math.sqrt(0.79e-8) * 0.1437814 * 1e6, rel=1e-6)  # 12.78
    assert s["ota_uv"] == pytest.approx(math.sqrt(1.5e-8) * 0.1437814 * 1e6, rel=1e-6)  # 17.61
    assert s["flicker_uv"] == pytest.approx(noise.flicker_through_decimation(kf, fs) * 1e6, rel=1e-12)
    assert s["total_uv"] == pytest.approx(math.sqrt(s["switch_uv"] ** 2 + s["ota_uv"] ** 2 + s["flicker_uv"] ** 2), rel=1e-12)
    assert noise.estimate(0.79e-8, 1.5e-8, 0.0, fs)["total_uv"] == pytest.approx(21.758, abs=1e-3)
    with pytest.raises(ValueError, match="per_cycle_ota_v2"):
        noise.estimate(0.79e-8, -1e-9, kf, fs)


GOOD = [f" {10.0 ** (i / 2):.8e}  {4e-9:.8e} " for i in range(13)]


def garble(i, line):
    lines = list(GOOD)
    lines[i] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, where, what", [
    (garble(3, " 3.16e+01  abc "), "line 4", "not a number"),
    (" frequency onoise_spectrum\n" + "\n".join(GOOD) + "\n", "line 1", "not a number"),
    (garble(3, " 3.16e+01  4e-9  0.0 "), "line 4", "3 columns"),
    (garble(3, " 3.16e+01 "), "line 4", "1 columns"),
    (garble(3, " 1.00e+01  4e-9 "), "line 4", "not above"),
    (garble(3, " 3.16e+00  4e-9 "), "line 4", "not above"),
    (garble(3, " 3.16e+01  -4e-9 "), "line 4", "negative"),
    (garble(3, " 3.16e+01  nan "), "line 4", "nan"),
    (garble(3, " nan  4e-9 "), "line 4", "nan"),
    (garble(0, " -1.0  4e-9 "), "line 1", "not positive"),
    (garble(0, " 0.0  4e-9 "), "line 1", "not positive"),
    (garble(3, ""), "line 4", "empty line"),
    ("\n".join(GOOD[:9]) + "\n", "", "9 lines; at least 10"),
    ("", "", "0 lines; at least 10"),
])
def test_read_density_refuses_a_garbled_record(tmp_path, text, where, what):
    p = write(tmp_path, text, "bad.txt")
    with pytest.raises(ValueError, match=what) as info:
        noise.read_density(p)
    assert str(p) in str(info.value) and where in str(info.value)


def test_read_density_refuses_a_missing_record(tmp_path):
    p = tmp_path / "none.txt"
    with pytest.raises(ValueError, match="cannot read") as info:
        noise.read_density(p)
    assert str(p) in str(info.value)

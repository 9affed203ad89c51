"""column.noise_bench: the shares from synthetic spectra with known integrals."""

import math

import numpy as np
import pytest

from column import noise, noise_bench


def write(path, f, d):
    np.savetxt(path, np.column_stack([f, d]), fmt="%.9e")


def spectra(tmp_path, ph1=1e-9, ci=2e-9, gain=0.5, kf=1e-12, white=4e-9):
    f = np.logspace(0, 11, 221)
    write(tmp_path / "noise_ph1.txt", f, np.full_like(f, ph1))        # white, V/rtHz
    write(tmp_path / "noise_ph2_out.txt", f, np.full_like(f, ci))
    write(tmp_path / "noise_ph2_in.txt", f, np.full_like(f, ci / gain))
    write(tmp_path / "noise_ota_in.txt", f, np.sqrt(kf / f + white ** 2))
    return f


def test_ktc_known_answer():
    # 2.496 pF at 85 C: kT/C = 1.9807e-9 V^2 (44.5 uV); wcs caps are 10 % larger
    assert noise_bench.ktc_v2(85, "typ", 3) == pytest.approx(1.380649e-23 * 358.15 / 2.496e-12, rel=1e-12)
    assert noise_bench.ktc_v2(85, "wcs", 3) == pytest.approx(noise_bench.ktc_v2(85, "typ", 3) / 1.1, rel=1e-12)
    with pytest.raises(ValueError, match="nokit"):
        noise_bench.ktc_v2(85, "nokit", 3)


def test_shares_known_answer(tmp_path):
    f = spectra(tmp_path)
    r = noise_bench.shares(tmp_path, 85, "typ", 3)
    k = noise.decimation_factor()
    # OTA: (2 nV)^2 over 1 MHz..100 GHz, over c1^2 = 0.25
    ota = math.sqrt(4e-18 * (1e11 - 1e6) / 0.25) * k * 1e6
    assert r["ota_uv"] == pytest.approx(ota, rel=1e-6)
    assert r["c1"] == pytest.approx(0.5, rel=1e-9)
    # switch: the simulated 1 nV/rtHz over 1 Hz..100 GHz is 3.2e-8 V^2 a side, above kT/C
    sim = 1e-18 * (1e11 - 1)
    assert r["switch_uv"] == pytest.approx(math.sqrt(2 * sim) * k * 1e6, rel=1e-6)
    assert r["total_uv"] == pytest.approx(math.sqrt(r["switch_uv"] ** 2 + r["ota_uv"] ** 2 + r["flicker_uv"] ** 2), rel=1e-12)


def test_switch_floor_is_ktc(tmp_path):
    spectra(tmp_path, ph1=1e-12)  # far below kT/C
    r = noise_bench.shares(tmp_path, 85, "typ", 3)
    floor = math.sqrt(2 * noise_bench.ktc_v2(85, "typ", 3)) * noise.decimation_factor() * 1e6
    assert r["switch_uv"] == pytest.approx(floor, rel=1e-9)
    assert r["switch_sim_uv"] < r["switch_uv"]


def test_missing_spectrum_fails(tmp_path):
    spectra(tmp_path)
    (tmp_path / "noise_ota_in.txt").unlink()
    with pytest.raises(ValueError):
        noise_bench.shares(tmp_path, 85, "typ", 3)

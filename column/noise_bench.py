"""Post script of benches/noise.sp: the input-referred conversion noise, an estimate from .noise.

Spectra (wrdata, V/sqrt(Hz)) that the bench writes:
  noise_ph1.txt      phase 1: mean bottom plate less top plate of Cs1, P side
  noise_ph2_out.txt  phase 2: the voltage across Ci1 (differential): the charge a cycle keeps
  noise_ph2_in.txt   phase 2: referred to the VREFP source, which enters like the input
  noise_ota_in.txt   phase 2: referred to the OTA's own input (a source at its pin)

Per conversion cycle, referred to the input u (differential):
  switch:  2 * max(integral(S_ph1), kT/Cs1)   both sides sample independently. The kit's MOS
           give a triode switch about half of 4kT*g_ds in .noise (a lone switch and capacitor
           read 0.73 of sqrt(kT/C)), so the physical kT/Cs1 of the nominal array (units from
           column/gains.toml, times the corner's capacitor factor) stands in as a floor
  OTA:     integral over [F_WHITE, f_max] of S_ci / c1^2, c1 = |S_ci/S_in|^(1/2) at F_GAIN;
           this share holds the phase-2 switches' thermal noise too, as Ci1 keeps it
  flicker: the OTA's input-referred density S_ota = kf/f + white, fitted over
           [F_FIT_LO, F_FIT_HI]; a slow OTA offset moves Cs1's charge once a cycle as an input
           offset does, so kf maps one to one onto u and passes the decimation response
           (column.noise.flicker_through_decimation), f_lo = 1 Hz
Then column.noise.estimate: white shares times the decimation factor, flicker through G(f), and
their root sum of squares: input_noise_uv.
"""

import math
import os
import sys

import numpy as np

from column import noise
from column import cpu

FS = 12.8e6
F_WHITE = 1e6
F_GAIN = 1e5
F_FIT_LO, F_FIT_HI = 10.0, 1e6
K_BOLTZMANN = 1.380649e-23
UNIT_CS1_F = 0.832e-12
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def ktc_v2(temp_c, cap_corner, units):
    """kT/C of one side's sampling array, V^2."""
    if cap_corner not in CAP_FACTOR:
        raise ValueError(f"capacitor corner {cap_corner!r} is not one of {sorted(CAP_FACTOR)}")
    return K_BOLTZMANN * (temp_c + 273.15) / (units * UNIT_CS1_F * CAP_FACTOR[cap_corner])


def shares(folder, temp_c, cap_corner, units):
    f1, d1 = noise.read_density(os.path.join(folder, "noise_ph1.txt"))
    fo, do = noise.read_density(os.path.join(folder, "noise_ph2_out.txt"))
    fi, di = noise.read_density(os.path.join(folder, "noise_ph2_in.txt"))
    if len(fo) != len(fi) or np.any(fo != fi):
        raise ValueError("the phase-2 output and input spectra have different frequencies")
    simulated_v2 = noise.integrate(f1, d1, f1[0], f1[-1]) ** 2
    switch_v2 = 2 * max(simulated_v2, ktc_v2(temp_c, cap_corner, units))
    gain = float(np.interp(math.log(F_GAIN), np.log(fo), do / di))
    if not (0.1 < gain < 10):
        raise ValueError(f"the signal gain to x1 at {F_GAIN:g} Hz is {gain:.4g}, not an integrator gain c1")
    ota_v2 = noise.integrate(fo, do, F_WHITE, fo[-1]) ** 2 / gain ** 2
    fa, da = noise.read_density(os.path.join(folder, "noise_ota_in.txt"))
    band = (fa >= F_FIT_LO) & (fa <= F_FIT_HI)
    kf, white = noise.fit_flicker(fa[band], da[band])
    result = noise.estimate(switch_v2, ota_v2, kf, FS)
    result.update({"c1": gain, "kf": kf, "white_nv_rthz": math.sqrt(white) * 1e9,
                   "switch_sim_uv": math.sqrt(2 * simulated_v2) * noise.decimation_factor() * 1e6})
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        import tomllib
        with open(os.path.join(os.path.dirname(__file__), "gains.toml"), "rb") as stream:
            units = int(tomllib.load(stream)["units"]["cs1"])
        result = shares(folder, float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CAP"], units)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"noise_bench: {error}")
    print(f"switch_sim_uv = {result['switch_sim_uv']:.3f}")
    print(f"switch_uv = {result['switch_uv']:.3f}")
    print(f"ota_uv = {result['ota_uv']:.3f}")
    print(f"flicker_uv = {result['flicker_uv']:.3f}")
    print(f"c1_gain = {result['c1']:.4f}")
    print(f"ota_white_nv_rthz = {result['white_nv_rthz']:.3f}")
    print(f"input_noise_uv = {result['total_uv']:.3f}")
    cpu.report()


if __name__ == "__main__":
    main(sys.argv)

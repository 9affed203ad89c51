"""Input-referred conversion noise: an estimate from .noise, scaled by the decimation weights.

ngspice has no periodic noise analysis; the noise of the clocked circuit is estimated from the
.noise densities of its networks, and every figure here says so.

Records.  An ngspice `wrdata` file of one noise vector: one line a frequency, two columns,
frequency (Hz, positive, strictly increasing) and noise density (V/sqrt(Hz), not negative), at
least MIN_LINES lines (write it without `wr_vecnames`: a header line is refused).

Integration.  V_rms = sqrt(integral from f_lo to f_hi of S(f) df), S = density^2 (V^2/Hz).
Between two points S is taken as a power law, a straight line on log-log axes as a sweep by
decade draws it, S(f) = S_i*(f/f_i)^a with a = ln(S_i+1/S_i)/ln(f_i+1/f_i), integrated exactly:

    integral = S_i*f_i*(r^(a+1) - 1)/(a+1),   r = f_i+1/f_i     (S_i*f_i*ln r when a = -1)

so white and 1/f densities integrate without error (a segment with a zero end is a trapezoid).

Flicker fit.  S(f) = kf/f + white, kf in V^2 and white in V^2/Hz, both not negative, by least
squares on the relative error (each point's residual divided by its S_i).

Decimation.  The decimated output is sum(w_n*x_n)/sum(w_n), w_n = 64 - n, n = 0..63, so
  - white noise of variance s^2 a sample (independent samples) gives
        s * sqrt(sum w_n^2)/sum w_n,   decimation factor = 0.14378 for 64 cycles;
  - a noise density S(f) sampled at fs passes with the power gain
        G(f) = |sum w_n exp(-j*2*pi*f*n/fs)|^2 / (sum w_n)^2     (G(0) = 1),
    and flicker S = kf/f gives
        V_rms = sqrt(integral from f_lo to f_hi of kf/f * G(f) df)
    on a log-spaced grid (trapezoids in ln f), f_hi = fs/2 and f_lo a stated argument
    (default 1 Hz: below it the 1/f integral keeps growing by kf*ln(10) a decade; the choice
    is printed with the figure).

estimate() returns the three shares (switch and OTA white noise per sample times the
decimation factor; flicker through G) and their root sum of squares, in uV.
"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from column.decimate import WEIGHTS

MIN_LINES = 10
F_LO_DEFAULT = 1.0  # Hz
POINTS_PER_DECADE = 1000


def read_density(path):
    """(f in Hz, density in V/sqrt(Hz)) from an ngspice wrdata file; ValueError otherwise."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read the noise record ({exc.strerror or exc})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    f, d = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}, line {number}: empty line")
        if len(fields) != 2:
            raise ValueError(f"{path}, line {number}: {len(fields)} columns; expected 2 "
                             "(frequency in Hz, noise density in V/sqrt(Hz))")
        try:
            fi, di = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in '{line.strip()}' "
                             "(a header line? write with wr_vecnames unset)") from None
        if math.isnan(fi) or math.isnan(di) or math.isinf(fi) or math.isinf(di):
            raise ValueError(f"{path}, line {number}: nan or inf in '{line.strip()}'")
        if fi <= 0:
            raise ValueError(f"{path}, line {number}: frequency {fi!r} Hz is not positive")
        if di < 0:
            raise ValueError(f"{path}, line {number}: negative noise density {di!r} V/sqrt(Hz)")
        if f and fi <= f[-1]:
            raise ValueError(f"{path}, line {number}: frequency {fi!r} Hz is not above the line "
                             f"before's {f[-1]!r} Hz")
        f.append(fi)
        d.append(di)
    if len(f) < MIN_LINES:
        raise ValueError(f"{path}: {len(f)} lines; at least {MIN_LINES} needed")
    return np.array(f), np.array(d)


def _check_spectrum(f, density):
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2:
        raise ValueError(f"noise: f and density must be 1-D of one length >= 2; got {f.shape}, {d.shape}")
    if not (np.isfinite(f).all() and np.isfinite(d).all()):
        raise ValueError("noise: f and density must be finite")
    if (f <= 0).any() or (np.diff(f) <= 0).any():
        raise ValueError("noise: frequencies must be positive and strictly increasing")
    if (d < 0).any():
        raise ValueError("noise: negative noise density")
    return f, d


def _segment(f0, f1, s0, s1):
    """Integral of S over [f0, f1] with S a power law through (f0, s0), (f1, s1)."""
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    L = math.log(f1 / f0)
    x = (math.log(s1 / s0) / L + 1.0) * L  # (a + 1)*ln r
    return s0 * f0 * L * (math.expm1(x) / x if abs(x) > 1e-12 else 1.0)


def _at(f, s, fx):
    """S at fx on the power law between its neighbours (linear where one is zero)."""
    i = int(np.searchsorted(f, fx, side="right")) - 1
    i = min(max(i, 0), len(f) - 2)
    f0, f1, s0, s1 = f[i], f[i + 1], s[i], s[i + 1]
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (fx - f0) / (f1 - f0)
    return s0 * (fx / f0) ** (math.log(s1 / s0) / math.log(f1 / f0))


def integrate(f, density, f_lo, f_hi):
    """V rms = sqrt(integral of density^2 from f_lo to f_hi), power law between points."""
    f, d = _check_spectrum(f, density)
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise ValueError(f"noise: band {f_lo!r}..{f_hi!r} Hz must lie within the record's "
                         f"{f[0]!r}..{f[-1]!r} Hz with f_lo < f_hi")
    s = d * d
    inner = (f > f_lo) & (f < f_hi)
    fb = np.concatenate([[f_lo], f[inner], [f_hi]])  # the band's points
    sb = np.concatenate([[_at(f, s, f_lo)], s[inner], [_at(f, s, f_hi)]])
    total = sum(_segment(fb[i], fb[i + 1], sb[i], sb[i + 1]) for i in range(len(fb) - 1))
    return math.sqrt(total)


def fit_flicker(f, density):
    """(kf in V^2, white in V^2/Hz) of S(f) = kf/f + white, relative least squares, both >= 0."""
    f, d = _check_spectrum(f, density)
    s = d * d
    if (s <= 0).any():
        raise ValueError("noise: fit_flicker needs a positive density at every frequency")
    design = np.column_stack([1.0 / f, np.ones_like(f)]) / s[:, None]
    (kf, white), _ = nnls(design, np.ones_like(f))
    return float(kf), float(white)


def decimation_factor(weights=WEIGHTS):
    """sqrt(sum w^2)/sum w: rms of the decimated output per unit rms of white samples."""
    w = np.asarray(weights, dtype=float)
    return float(math.sqrt(w @ w) / w.sum())


def decimation_gain2(f, fs, weights=WEIGHTS):
    """G(f) = |sum w_n exp(-j 2 pi f n / fs)|^2 / (sum w_n)^2."""
    w = np.asarray(weights, dtype=float)
    n = np.arange(len(w))
    fa = np.asarray(f, dtype=float)
    W = np.exp(-2j * np.pi * np.multiply.outer(fa / fs, n)) @ w
    g = np.abs(W) ** 2 / w.sum() ** 2
    return float(g) if fa.ndim == 0 else g


def flicker_through_decimation(kf, fs, f_lo=F_LO_DEFAULT, f_hi=None, weights=WEIGHTS,
                               points_per_decade=POINTS_PER_DECADE):
    """V rms = sqrt(integral from f_lo to f_hi of kf/f * G(f) df), f_hi = fs/2 by default."""
    f_hi = fs / 2 if f_hi is None else f_hi
    if not (kf >= 0 and math.isfinite(kf)):
        raise ValueError(f"noise: kf = {kf!r} V^2 must be a finite number >= 0")
    if not (0 < f_lo < f_hi):
        raise ValueError(f"noise: need 0 < f_lo < f_hi; got f_lo = {f_lo!r}, f_hi = {f_hi!r} Hz")
    n = int(math.ceil(math.log10(f_hi / f_lo) * points_per_decade)) + 1
    lnf = np.linspace(math.log(f_lo), math.log(f_hi), n)
    g = decimation_gain2(np.exp(lnf), fs, weights)
    # kf/f df = kf d(ln f): trapezoids in ln f
    return math.sqrt(kf * float(np.sum(0.5 * (g[1:] + g[:-1]) * np.diff(lnf))))


def estimate(per_cycle_switch_v2, per_cycle_ota_v2, kf, fs, f_lo=F_LO_DEFAULT):
    """Shares of the input-referred conversion noise, an estimate from .noise, in uV:
    switch and OTA (white, per sample, times the decimation factor), flicker (through G) and
    their root sum of squares."""
    for name, value in (("per_cycle_switch_v2", per_cycle_switch_v2), ("per_cycle_ota_v2", per_cycle_ota_v2)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"noise: {name} = {value!r} V^2 must be a finite number >= 0")
    k = decimation_factor()
    shares = {
        "switch_uv": math.sqrt(per_cycle_switch_v2) * k * 1e6,
        "ota_uv": math.sqrt(per_cycle_ota_v2) * k * 1e6,
        "flicker_uv": flicker_through_decimation(kf, fs, f_lo) * 1e6,
    }
    shares["total_uv"] = math.sqrt(sum(v * v for v in shares.values()))
    return shares

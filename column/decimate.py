"""The ideal loop, its DAC levels and the decimation of one conversion's 64 codes.

The loop, per cycle n = 0..N-1 (N = 64), differential volts, both integrators delaying:

    y_n     = b*u + k1*x1[n] + k2*x2[n]
    d_i     = [y_n > th_i + o_i]          th = (-0.6, 0, +0.6) V, o = comparator threshold shifts
    code_n  = popcount(d)                 0..3
    v_n     = span*(2*code_n - 3)/3       span 0.9 V: DAC levels -0.9, -0.3, +0.3, +0.9 V
    x2[n+1] = x2[n] + c2*x1[n]            (the x1 of before this cycle's update)
    x1[n+1] = x1[n] + c1*(u - v_n)
    x1[0] = x2[0] = 0

Decimation with cascade-of-integrators weights w_n = N - n (64 ... 1, sum 2080):

    u_hat = sum(w_n*v_n) / sum(w_n) = span*(S - 3120)/3120,   S = sum(w_n*code_n) in 0..6240

S is the integer that rtl/column_decim.sv counts (code_sum, bit for bit).

Summing the updates, x1[N] = c1*sum(u - v_n) and x2[N] = c1*c2*sum((N - 1 - n)*(u - v_n)),
so the conversion error is the final state of the loop filter (design review R3):

    u - u_hat = (x2[N] + c2*x1[N]) / (c1*c2*sum(w_n))

The identity holds for any thresholds, shifts and gains k1, k2, b, with c1 and c2 the values
that the integrators really have; it fails only where an integrator clips.
"""

from dataclasses import dataclass
from typing import Mapping, Optional

import numpy as np

N_CYCLES = 64
WEIGHTS = np.arange(N_CYCLES, 0, -1, dtype=float)  # w_n = 64 - n, n = 0..63
WEIGHT_SUM = float(WEIGHTS.sum())  # 2080
THRESHOLDS = np.array([-0.6, 0.0, 0.6])  # V, referred to y
SPAN = 0.9  # V, VREFP - VREFN


@dataclass(frozen=True)
class Gains:
    """Loop gains: integrators c1, c2; summer k1 (x1), k2 (x2), b (u)."""

    c1: float
    c2: float
    k1: float
    k2: float
    b: float = 1.0

    def with_errors(self, errors: Optional[Mapping[str, float]]) -> "Gains":
        """Each gain times (1 + its relative error); errors is {name: relative error}."""
        if not errors:
            return self
        names = ("c1", "c2", "k1", "k2", "b")
        unknown = set(errors) - set(names)
        if unknown:
            raise ValueError(f"gain errors: unknown gain names {sorted(unknown)}; use {names}")
        return Gains(**{g: getattr(self, g) * (1.0 + errors.get(g, 0.0)) for g in names})


# Starting gains of the plan: NTF = (1 - z^-1)^2 (k1*c1 = 2, k2*c1*c2 = 1).
STARTING = Gains(c1=1.0, c2=0.5, k1=2.0, k2=2.0, b=1.0)


def _check_code_values(codes, who: str) -> np.ndarray:
    """Codes as floats; ValueError naming the first one that is not an integer 0..3."""
    c = np.asarray(codes)
    if c.dtype.kind not in "iuf":
        raise ValueError(f"{who}: expected integer codes 0..3, got dtype {c.dtype}")
    cf = c.astype(float)
    bad = ~np.isfinite(cf) | (cf != np.round(cf)) | (cf < 0) | (cf > 3)
    if bad.any():
        i = tuple(int(j) for j in np.argwhere(np.atleast_1d(bad))[0])
        value = np.atleast_1d(c)[i]
        raise ValueError(f"{who}: code at index {i} is {value!r}, not an integer 0..3")
    return cf


def levels(codes, span: float = SPAN) -> np.ndarray:
    """DAC level of each code: v = span*(2*code - 3)/3 (V)."""
    return span * (2.0 * _check_code_values(codes, "levels") - 3.0) / 3.0


def code_sum(codes) -> np.ndarray:
    """S = sum(w_n*code_n) over the last axis of exactly 64 codes: an integer 0..6240.

    This is the count that rtl/column_decim.sv's SUM holds after a frame, bit for bit.
    """
    c = np.asarray(codes)
    if c.ndim == 0 or c.shape[-1] != N_CYCLES:
        raise ValueError(f"decimate: expected exactly {N_CYCLES} codes a conversion (last axis), "
                         f"got shape {c.shape}")
    return _check_code_values(c, "decimate").astype(np.int64) @ WEIGHTS.astype(np.int64)


CODE_SUM_MID = 3 * int(WEIGHT_SUM) // 2  # 3120: S of u_hat = 0


def decimate(codes, span: float = SPAN):
    """u_hat = sum(w_n*v_n)/2080 over the last axis of exactly 64 codes (V).

    With v_n = span*(2*code_n - 3)/3 this is span*(S - 3120)/3120, S = code_sum(codes).
    """
    return span * (code_sum(codes) - CODE_SUM_MID) / CODE_SUM_MID


def cycles(u, gains: Gains, shifts=(0.0, 0.0, 0.0), clip: Optional[float] = None,
           span: float = SPAN, n_cycles: int = N_CYCLES):
    """Run the loop; yield (code_n, x1[n+1], x2[n+1]) for n = 0..n_cycles-1.

    u broadcasts with the gains (scalars or arrays) and with shifts[..., 0..2]; this lets one
    call run a whole ramp under many threshold and gain patterns.  clip (V) limits |x1|, |x2|
    after each update, as an integrator's output swing would.
    """
    u = np.asarray(u, dtype=float)
    o = np.asarray(shifts, dtype=float)
    if o.shape[-1:] != (3,):
        raise ValueError(f"shifts: expected 3 threshold shifts (last axis), got shape {o.shape}")
    th = THRESHOLDS + o  # (..., 3)
    g = gains
    x1 = np.zeros(np.broadcast_shapes(u.shape, o.shape[:-1], np.shape(g.c1), np.shape(g.c2),
                                      np.shape(g.k1), np.shape(g.k2), np.shape(g.b)))
    x2 = np.zeros_like(x1)
    for _ in range(n_cycles):
        y = g.b * u + g.k1 * x1 + g.k2 * x2
        code = (y[..., None] > th).sum(axis=-1)
        v = span * (2.0 * code - 3.0) / 3.0
        x2 = x2 + g.c2 * x1
        x1 = x1 + g.c1 * (u - v)
        if clip is not None:
            x1 = np.clip(x1, -clip, clip)
            x2 = np.clip(x2, -clip, clip)
        yield code, x1, x2


def ideal_loop(u, gains: Gains = STARTING, shifts=(0.0, 0.0, 0.0),
               gain_errors: Optional[Mapping[str, float]] = None, clip: Optional[float] = None):
    """One conversion of the loop above.

    Returns (codes, x1, x2): codes[..., n] for n = 0..63, and x1[..., n], x2[..., n] for
    n = 0..64 (x[..., 0] = 0, x[..., 64] the final state).  gain_errors is
    {name: relative error}, applied as gain*(1 + error).
    """
    g = gains.with_errors(gain_errors)
    codes, x1s, x2s = [], [], []
    for code, x1, x2 in cycles(u, g, shifts, clip):
        codes.append(code)
        x1s.append(x1)
        x2s.append(x2)
    zero = np.zeros_like(x1s[0])
    return (np.stack(codes, axis=-1), np.stack([zero] + x1s, axis=-1),
            np.stack([zero] + x2s, axis=-1))


def residue(x1N, x2N, c1: float, c2: float):
    """u - u_hat = (x2[N] + c2*x1[N]) / (c1*c2*2080) (V)."""
    return (np.asarray(x2N) + c2 * np.asarray(x1N)) / (c1 * c2 * WEIGHT_SUM)

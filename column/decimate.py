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

The first DAC's units (architecture.md section 9). Unit j (j = 0..2) moves (span/3)*(1 + e_j)
towards VREFP (selected) or VREFN, and u is sampled on all three, so that with mean error
e_m = (e0 + e1 + e2)/3

    v_n     = span*(2*code_n - 3)/3 + eps_n,   eps_n = (span/3)*sum_j e_j*(2*s_nj - 1)
    x1[n+1] = x1[n] + c1*((1 + e_m)*u - v_n)

with s_nj = 1 when unit j is selected in cycle n. ROT low: unit j takes decision d_j, the
thermometer of code_n (s_nj = [j < code_n]). ROT high (data-weighted averaging): a pointer p,
0 at the frame's start; unit j takes d_((j - p) mod 3), so that the code_n units p, p+1, ...
(mod 3) are selected, then p <- (p + code_n) mod 3. e_j belongs to unit j whichever decision
drives it; CODE stays popcount(d), so the decimation is unchanged.

With errors the identity gains the DAC's share (u_hat from the codes' nominal levels):

    (1 + e_m)*u - u_hat = residue + sum(w_n*eps_n)/2080                      (dac_share)

and with d_j = e_j - e_m, eps_n = e_m*span*(2*code_n - 3)/3 + (2*span/3)*sum_j d_j*s_nj. The
first term is a gain, which the (1 + e_m) of the input cancels. With rotation the second is a
first difference: with P_n = sum(code_m, m < n) and F(P) = sum(d_(i mod 3), i < P), which is
periodic and bounded since sum(d_j) = 0, the units of cycle n give F(P_(n+1)) - F(P_n), and the
CoI2 weights (w_n - w_(n+1) = 1) sum the differences to

    sum(w_n*eps_n)/2080 - e_m*u_hat = sum(E_n, n = 1..64)/2080,   E_n = (2*span/3)*F(P_n)

at most 64*E_max/2080, E_max = (2*span/3)*max|F| (shaping_bound), about a thirtieth of the
unshaped error (2*span/3)*max|d_j|.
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


def _check_rot(rot, who: str) -> bool:
    """ROT as a bool: False/True or 0/1; ValueError for anything else (a mode that selects nothing)."""
    if isinstance(rot, (bool, np.bool_)) or (isinstance(rot, (int, np.integer)) and rot in (0, 1)):
        return bool(rot)
    raise ValueError(f"{who}: rot must be False/True or 0/1, got {rot!r}")


def _check_unit_errors(unit_errors, who: str) -> np.ndarray:
    """The three unit errors as floats (last axis 3, finite); ValueError otherwise."""
    e = np.asarray(unit_errors)
    if e.dtype.kind not in "iuf" or e.shape[-1:] != (3,):
        raise ValueError(f"{who}: expected 3 relative unit errors (last axis), got shape {e.shape} "
                         f"of dtype {e.dtype}")
    e = e.astype(float)
    if not np.isfinite(e).all():
        raise ValueError(f"{who}: unit errors must be finite, got {unit_errors!r}")
    return e


def rotated_units(codes, rot):
    """The first DAC's unit selection, cycle by cycle: s[..., n, j] = 1 when unit j goes to VREFP.

    codes[..., n] are one frame's per-cycle codes k (0..3), the pointer p at 0 at the first
    (the frame's reset). rot False: unit j takes d_j, the thermometer [j < k]. rot True: unit j
    takes d_((j - p) mod 3), so that the k units p, p+1, ... (mod 3) are selected, then
    p <- (p + k) mod 3. Returns an integer array of shape codes.shape + (3,).
    """
    rot = _check_rot(rot, "rotated_units")
    c = np.asarray(codes)
    if c.ndim == 0 or c.shape[-1] == 0:
        raise ValueError(f"rotated_units: expected a frame of codes (last axis, at least one), "
                         f"got shape {c.shape}")
    k = _check_code_values(c, "rotated_units").astype(np.int64)
    j = np.arange(3)
    if not rot:
        return (j < k[..., None]).astype(np.int64)
    # pointer before each cycle: 0, then the running sum of the codes before it, mod 3
    p = np.concatenate([np.zeros(k.shape[:-1] + (1,), np.int64),
                        np.cumsum(k, axis=-1)[..., :-1]], axis=-1) % 3
    return (((j - p[..., None]) % 3) < k[..., None]).astype(np.int64)


def dac_errors(units, unit_errors=(0.0, 0.0, 0.0), span: float = SPAN) -> np.ndarray:
    """eps_n = (span/3)*sum_j e_j*(2*s_nj - 1): the first DAC's level less its nominal, for the
    unit selection s[..., n, 3] (rotated_units) and the relative unit errors e_j of unit j (V)."""
    s = np.asarray(units)
    if s.ndim < 2 or s.shape[-1] != 3 or not np.isin(s, (0, 1)).all():
        raise ValueError(f"dac_errors: expected a selection of 0/1, shape (..., n, 3), got shape {s.shape}")
    e = _check_unit_errors(unit_errors, "dac_errors")
    return (span / 3.0) * ((2.0 * s - 1.0) * e[..., None, :]).sum(axis=-1)


def dac_share(codes, rot, unit_errors, span: float = SPAN):
    """sum(w_n*eps_n)/2080 over one frame's 64 codes (V): the DAC's share of the error in
    (1 + e_m)*u - u_hat (the module's identity), with eps_n = dac_errors of the frame's
    selection."""
    c = np.asarray(codes)
    if c.ndim == 0 or c.shape[-1] != N_CYCLES:
        raise ValueError(f"dac_share: expected exactly {N_CYCLES} codes a conversion (last axis), "
                         f"got shape {c.shape}")
    return dac_errors(rotated_units(c, rot), unit_errors, span) @ WEIGHTS / WEIGHT_SUM


def shaping_bound(unit_errors, span: float = SPAN) -> float:
    """64*E_max/2080 (V): the largest mismatch share that rotation leaves in u_hat, with
    E_max = (2*span/3)*max|F| and F the running sums of d_j = e_j - e_m (0, d_0, d_0 + d_1)."""
    e = _check_unit_errors(unit_errors, "shaping_bound")
    if e.ndim != 1:
        raise ValueError(f"shaping_bound: one set of 3 unit errors, got shape {e.shape}")
    d = e - e.mean()
    e_max = (2.0 * span / 3.0) * max(abs(d[0]), abs(d[0] + d[1]))
    return N_CYCLES * e_max / WEIGHT_SUM


def cycles(u, gains: Gains, shifts=(0.0, 0.0, 0.0), clip: Optional[float] = None,
           span: float = SPAN, n_cycles: int = N_CYCLES, unit_errors=(0.0, 0.0, 0.0),
           rot=False):
    """Run the loop; yield (code_n, x1[n+1], x2[n+1]) for n = 0..n_cycles-1.

    u broadcasts with the gains (scalars or arrays), with shifts[..., 0..2] and with
    unit_errors[..., 0..2]; this lets one call run a whole ramp under many threshold, gain and
    unit error patterns.  clip (V) limits |x1|, |x2| after each update, as an integrator's
    output swing would.  unit_errors e_j belong to the first DAC's unit j; rot selects the units
    by the pointer (rotated_units), reset at the frame's start.
    """
    rot = _check_rot(rot, "cycles")
    u = np.asarray(u, dtype=float)
    o = np.asarray(shifts, dtype=float)
    if o.shape[-1:] != (3,):
        raise ValueError(f"shifts: expected 3 threshold shifts (last axis), got shape {o.shape}")
    e = _check_unit_errors(unit_errors, "unit_errors")
    th = THRESHOLDS + o  # (..., 3)
    g = gains
    x1 = np.zeros(np.broadcast_shapes(u.shape, o.shape[:-1], e.shape[:-1], np.shape(g.c1),
                                      np.shape(g.c2), np.shape(g.k1), np.shape(g.k2),
                                      np.shape(g.b)))
    x2 = np.zeros_like(x1)
    p = np.zeros(x1.shape, dtype=np.int64)  # the rotation's pointer, 0 at the frame's start
    j = np.arange(3)
    gain_u = 1.0 + e.mean(axis=-1)          # u is sampled on all three units
    units = bool(e.any())                   # ideal units: the selection moves nothing
    for _ in range(n_cycles):
        y = g.b * u + g.k1 * x1 + g.k2 * x2
        code = (y[..., None] > th).sum(axis=-1)
        v = span * (2.0 * code - 3.0) / 3.0
        if units:
            if rot:
                sel = ((j - p[..., None]) % 3) < code[..., None]
                p = (p + code) % 3          # after this cycle's units are taken
            else:
                sel = j < code[..., None]
            v = v + (span / 3.0) * ((2.0 * sel - 1.0) * e).sum(axis=-1)
        x2 = x2 + g.c2 * x1
        x1 = x1 + g.c1 * (gain_u * u - v)
        if clip is not None:
            x1 = np.clip(x1, -clip, clip)
            x2 = np.clip(x2, -clip, clip)
        yield code, x1, x2


def ideal_loop(u, gains: Gains = STARTING, shifts=(0.0, 0.0, 0.0),
               gain_errors: Optional[Mapping[str, float]] = None, clip: Optional[float] = None,
               unit_errors=(0.0, 0.0, 0.0), rot=False):
    """One conversion of the loop above.

    Returns (codes, x1, x2): codes[..., n] for n = 0..63, and x1[..., n], x2[..., n] for
    n = 0..64 (x[..., 0] = 0, x[..., 64] the final state).  gain_errors is
    {name: relative error}, applied as gain*(1 + error).  unit_errors are the first DAC's
    relative unit errors e_0..e_2 of units 0..2; rot turns on the units' rotation.
    """
    g = gains.with_errors(gain_errors)
    codes, x1s, x2s = [], [], []
    for code, x1, x2 in cycles(u, g, shifts, clip, unit_errors=unit_errors, rot=rot):
        codes.append(code)
        x1s.append(x1)
        x2s.append(x2)
    zero = np.zeros_like(x1s[0])
    return (np.stack(codes, axis=-1), np.stack([zero] + x1s, axis=-1),
            np.stack([zero] + x2s, axis=-1))


def residue(x1N, x2N, c1: float, c2: float):
    """u - u_hat = (x2[N] + c2*x1[N]) / (c1*c2*2080) (V)."""
    return (np.asarray(x2N) + c2 * np.asarray(x1N)) / (c1 * c2 * WEIGHT_SUM)

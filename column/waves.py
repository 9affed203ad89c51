"""Reading ngspice wrdata records and finding edges in them, for the benches' post scripts.

wrdata writes, for each vector, a pair of columns (time, value); every pair shares the time.
"""

import math
import os

import numpy as np


def read_wrdata(path, names, least=10):
    """{name: (t, values)} from a wrdata file that holds one (time, value) pair per name."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: no such record")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise ValueError(f"{path}, line {number}: {len(words)} columns, expected {2 * len(names)} ({', '.join(names)} as time-value pairs)")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}, line {number}: not a number in {line.strip()[:80]!r}") from None
            if not all(map(math.isfinite, values)):
                raise ValueError(f"{path}, line {number}: a value is not finite")
            rows.append(values)
    if len(rows) < least:
        raise ValueError(f"{path}: {len(rows)} lines, too short to be a transient record")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase at line {int(np.argmin(np.diff(time))) + 2}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(t, v, threshold, rising):
    """Times where v crosses threshold upward (rising) or downward, by linear interpolation."""
    above = v > threshold
    index = np.where(~above[:-1] & above[1:])[0] if rising else np.where(above[:-1] & ~above[1:])[0]
    return t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def at(t, v, times):
    return np.interp(times, t, v)


def average(t, v, begin, end):
    """Time average of v over [begin, end] (trapezoids on the simulator's own time steps)."""
    if begin < t[0] or end > t[-1] or end <= begin:
        raise ValueError(f"the window {begin:.4g}..{end:.4g} s is not inside the record {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > begin) & (t < end)
    tw = np.concatenate(([begin], t[inside], [end]))
    vw = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.trapezoid(vw, tw) / (end - begin))

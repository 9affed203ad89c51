"""DC ramp error after gain and offset correction.

A ramp record holds inputs u_i (V) and the converter's decimated outputs o_i (V).  The
straight line fitted by least squares,

    o_i ~ G*u_i + O,   G = sum((u_i - mean(u))*(o_i - mean(o))) / sum((u_i - mean(u))^2),
                       O = mean(o) - G*mean(u),

is removed, and the error is referred back to the input:

    e_i = (o_i - O)/G - u_i                          (V, the input's unit)
    rms = sqrt(mean(e_i^2)),   peak = max|e_i|

A record is a CSV file: the header line `input_v,output_v`, then one `input,output` pair a line
in volts, inputs strictly increasing (a ramp), at least MIN_POINTS lines.

Run as `python3 -m column.ramp RECORD.csv`: prints rms_error_mv and peak_error_mv.
"""

import sys
from pathlib import Path

import numpy as np

HEADER = "input_v,output_v"
MIN_POINTS = 3  # two points define the line; a third gives an error


def _arrays(inputs, outputs):
    u = np.asarray(inputs, dtype=float)
    o = np.asarray(outputs, dtype=float)
    if u.ndim != 1 or u.shape != o.shape:
        raise ValueError(f"ramp: inputs and outputs must be 1-D of one length; got {u.shape} and {o.shape}")
    if len(u) < MIN_POINTS:
        raise ValueError(f"ramp: {len(u)} points; at least {MIN_POINTS} needed")
    if not (np.isfinite(u).all() and np.isfinite(o).all()):
        raise ValueError("ramp: inputs and outputs must be finite numbers")
    if np.ptp(u) == 0:
        raise ValueError("ramp: all inputs are equal; no gain can be fitted")
    return u, o


def fit(inputs, outputs):
    """(G, O): the least-squares line o = G*u + O."""
    u, o = _arrays(inputs, outputs)
    du = u - u.mean()
    gain = float(du @ (o - o.mean()) / (du @ du))
    if gain == 0:
        raise ValueError("ramp: fitted gain is zero; the outputs do not follow the inputs")
    return gain, float(o.mean() - gain * u.mean())


def errors(inputs, outputs):
    """e_i = (o_i - O)/G - u_i, in the input's unit."""
    u, o = _arrays(inputs, outputs)
    gain, offset = fit(u, o)
    return (o - offset) / gain - u


def rms_and_peak(inputs, outputs):
    """(rms, peak) of the corrected error, in the input's unit; peak = max|e_i|."""
    e = errors(inputs, outputs)
    return float(np.sqrt(np.mean(e * e))), float(np.max(np.abs(e)))


def read_record(path):
    """(inputs, outputs) in V from a ramp record; ValueError naming the file and line otherwise."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read the ramp record ({exc.strerror or exc})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    lines = text.splitlines()
    if not lines:
        raise ValueError(f"{path}: empty; expected the header '{HEADER}'")
    if lines[0].strip() != HEADER:
        raise ValueError(f"{path}, line 1: header is '{lines[0].strip()}', expected '{HEADER}'")
    inputs, outputs = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != 2:
            raise ValueError(f"{path}, line {number}: {len(fields)} fields in '{line}'; "
                             "expected input_v,output_v")
        try:
            u, o = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a pair of numbers: '{line}'") from None
        if not (np.isfinite(u) and np.isfinite(o)):
            raise ValueError(f"{path}, line {number}: not a finite number: '{line}'")
        if inputs and u <= inputs[-1]:
            raise ValueError(f"{path}, line {number}: input {u!r} V is not above the line before's "
                             f"{inputs[-1]!r} V; a ramp's inputs increase")
        inputs.append(u)
        outputs.append(o)
    if len(inputs) < MIN_POINTS:
        raise ValueError(f"{path}: {len(inputs)} data lines; at least {MIN_POINTS} needed")
    return np.array(inputs), np.array(outputs)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m column.ramp RECORD.csv", file=sys.stderr)
        return 2
    try:
        rms, peak = rms_and_peak(*read_record(argv[0]))
    except ValueError as exc:
        print(f"column.ramp: {exc}", file=sys.stderr)
        return 1
    print(f"rms_error_mv = {rms * 1e3:.6g}")
    print(f"peak_error_mv = {peak * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Post-processing of the converter bench: decimated outputs, their error and the power.

The bench (benches/converter.sp) writes codes.txt with ngspice's wrdata: for each vector a pair
of columns (time, value), in this order:

    v(clk) v(code0) v(code1) v(valid) v(ready) v(inps) v(inns) i(vavdd) i(vdvdd)

Codes are read at each falling CLK edge while VALID is high (the sequencer changes them at the
rising edge). Each run of consecutive valid codes is one frame; a frame has exactly 64 codes.

    u_hat = sum((64 - n) * v_n) / 2080,   v_n = span * (2*code_n - 3)/3       (column.decimate)
    error = (u_hat - u) / FS * 100 %FS,   FS = 1.6 V, u = v(inps) - v(inns) at the frame's centre
    power = -(vdd * <i(vavdd)> + vddd * <i(vdvdd)>), time averages over whole frames: from the
            start edge of the first frame (three cycles before its first valid code) to the end
            of the last one.

Run as `python3 -m column.converter [DIR] [--partial]` (DIR defaults to $SIGNOFF_DIR); it
prints `name = number` lines for signoff. --partial is for a run that ngspice stopped early (the
design review runs of the Makefile): a last frame that the record's end cut short is dropped and
counted as frames_cut, and the frames before it are printed. Either way the script exits
non-zero unless the record holds the bench's six whole frames.
"""

import os
import sys

import numpy as np

from column.decimate import decimate
from column.waves import at as sample, average, crossings, read_wrdata

FS_V = 1.6
CYCLES = 64
VECTORS = ("clk", "code0", "code1", "valid", "ready", "inps", "inns", "iavdd", "idvdd")


def frames(record, vddd, partial=False):
    """A list of frames: each (codes, times of the codes). With partial, a last frame whose
    VALID is still high at the record's last falling CLK edge (a run cut short) is dropped."""
    t, clk = record["clk"]
    edges = crossings(t, clk, vddd / 2, rising=False)
    if len(edges) < CYCLES:
        raise ValueError(f"only {len(edges)} falling CLK edges in the record")
    valid = sample(*record["valid"], edges) > vddd / 2
    bits = [(sample(*record[name], edges) > vddd / 2).astype(int) for name in ("code0", "code1")]
    codes = bits[0] + 2 * bits[1]
    found, start = [], None
    for k, flag in enumerate(list(valid) + [False]):
        if flag and start is None:
            start = k
        elif not flag and start is not None:
            found.append((codes[start:k], edges[start:k]))
            start = None
    if partial and found and cut_short(record, vddd):
        found.pop()     # the record ended inside this frame
    for codes_, _ in found:
        if len(codes_) != CYCLES:
            raise ValueError(f"a frame holds {len(codes_)} valid codes, not {CYCLES}")
    return found


def cut_short(record, vddd):
    """True when VALID is still high at the record's last falling CLK edge: the run ended
    inside a frame."""
    t, clk = record["clk"]
    edges = crossings(t, clk, vddd / 2, rising=False)
    return bool(len(edges)) and bool(sample(*record["valid"], edges[-1:])[0] > vddd / 2)


def analyse(record, vdd, vddd, span=0.9, partial=False):
    """Decimated values, inputs, errors (%FS) and power (mW) of every frame in the record."""
    found = frames(record, vddd, partial)
    if not found:
        raise ValueError("no whole frame in the record (VALID never rose, or the run ended inside the first frame)")
    period = float(np.median(np.diff(found[0][1])))
    results = []
    for codes, times in found:
        centre = float(np.mean(times))
        u = float(sample(*record["inps"], centre) - sample(*record["inns"], centre))
        u_hat = decimate([int(code) for code in codes], span)
        results.append({"u": u, "u_hat": u_hat, "error_pct_fs": (u_hat - u) / FS_V * 100, "first_code": int(codes[0])})
    begin, end = found[0][1][0] - 3.5 * period, found[-1][1][-1] + 0.5 * period
    power = -sum(volts * average(*record[name], begin, end) for name, volts in (("iavdd", vdd), ("idvdd", vddd)))
    return results, power * 1e3


def main(argv):
    args = [arg for arg in argv[1:] if arg != "--partial"]
    partial = len(args) < len(argv) - 1
    if any(arg.startswith("-") for arg in args) or len(args) > 1:
        raise SystemExit(f"converter: usage: python3 -m column.converter [DIR] [--partial], not {argv[1:]}")
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise SystemExit("converter: give the run folder, or set SIGNOFF_DIR")
    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        raise SystemExit("converter: SIGNOFF_VDD and SIGNOFF_VDDD must hold the supplies in volts")
    try:
        record = read_wrdata(os.path.join(folder, "codes.txt"), VECTORS)
        results, power_mw = analyse(record, vdd, vddd, partial=partial)
        cut = int(partial and cut_short(record, vddd))
    except ValueError as error:
        raise SystemExit(f"converter: {error}")
    for k, result in enumerate(results, 1):
        print(f"u_in_{k} = {result['u']:.6f}")
        print(f"u_hat_{k} = {result['u_hat']:.6f}")
        print(f"error_pct_fs_{k} = {result['error_pct_fs']:.4f}")
        print(f"first_code_{k} = {result['first_code']}")
    print(f"frames = {len(results)}")
    if partial:
        print(f"frames_cut = {cut}")
    print(f"max_error_pct_fs = {max(abs(result['error_pct_fs']) for result in results):.4f}")
    print(f"power_mw = {power_mw:.4f}")
    if len(results) != 6:
        raise SystemExit(f"converter: {len(results)} frames, the bench runs 6")


if __name__ == "__main__":
    main(sys.argv)

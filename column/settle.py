"""Settling of the first integrator: post script of benches/settle.sp.

The bench writes settle.txt (wrdata) with the pin clock, v(p2), RSTI and x1 = v(x1p) - v(x1n).
After the reset is released, the first phi2 integrates c1*(u - v) = 0.4 V. With t0 the P2 rise
of that phase (its crossing of AVDD/2) and t1 the CLK rise that ends it (crossing DVDD/2): the
settling window closes there, before the phase change couples into x1 (the comparators' reset
and the phase drivers move x1 by about 2 mV in the last nanosecond before P2 falls):

    final   = x1(t1)
    step    = final - x1(t0)
    band    = 0.05% of |step|
    settle  = (last time after t0 at which |x1 - final| > band) - t0

Run as `python3 -m column.settle [DIR]`; prints settle_ns, step_v and final_v.
"""

import os
import sys

import numpy as np

from column.waves import at, crossings, read_wrdata
from column import cpu

VECTORS = ("clk", "p2", "rsti", "x1")
BAND = 5e-4


def settle(record, vdd, vddd):
    """(settle time in s, step in V, final value in V) of the first phi2 after the reset."""
    t, p2 = record["p2"]
    released = crossings(*record["rsti"], vdd / 2, rising=False)
    if len(released) == 0:
        raise ValueError("the integrator reset is never released (RSTI never falls)")
    rises = crossings(t, p2, vdd / 2, rising=True)
    falls = crossings(*record["clk"], vddd / 2, rising=True)
    rises = rises[rises > released[0]]
    if len(rises) == 0:
        raise ValueError("no phi2 after the reset release")
    t0 = rises[0]
    later = falls[falls > t0]
    if len(later) == 0:
        raise ValueError("the record ends inside the measured phi2")
    t1 = later[0]
    tx, x1 = record["x1"]
    final = float(at(tx, x1, t1))
    step = final - float(at(tx, x1, t0))
    if abs(step) < 1e-3:
        raise ValueError(f"no step: x1 moved {step * 1e3:.3f} mV in the measured phi2")
    window = (tx > t0) & (tx < t1)
    outside = np.abs(x1[window] - final) > BAND * abs(step)
    if not outside.any():
        return 0.0, step, final
    k = np.where(window)[0][np.where(outside)[0][-1]]
    # interpolate the exit between sample k and k + 1
    e0, e1 = abs(x1[k] - final), abs(x1[k + 1] - final)
    band = BAND * abs(step)
    frac = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(tx[k] + frac * (tx[k + 1] - tx[k]) - t0), step, final


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
        seconds, step, final = settle(read_wrdata(os.path.join(folder, "settle.txt"), VECTORS), vdd, vddd)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"settle: {error}")
    print(f"settle_ns = {seconds * 1e9:.3f}")
    print(f"step_v = {step:.5f}")
    print(f"final_v = {final:.5f}")
    cpu.report()


if __name__ == "__main__":
    main(sys.argv)

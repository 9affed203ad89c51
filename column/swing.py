"""ota1's linear output swing from the ota1_loop bench (design review R21).

The bench holds ota1 in its DC loop (1 GOhm from each output to its virtual ground) and sweeps
a differential drive vsw from zero outwards, once each way, writing at each step the OTA's
differential output vod and its differential input vid (its pins, v(vgpa) - v(vgna)):
swing_pos.txt and swing_neg.txt, ngspice wrdata records (vsw, vod, vsw, vid). The OTA's own
incremental gain at each step is

    gain = -d(vod)/d(vid)

the slope of a straight line fitted to vod against vid over WINDOW neighbouring steps. a0 is
the gain at zero output, interpolated between the two steps around vod = 0. On each side the
swing is the output level at which the gain first falls to (1 - DROOP) * a0, interpolated
between the steps around that crossing:

    swing_pos_v    the positive side's level (V differential)
    swing_neg_v    the negative side's, as a magnitude
    swing_10pct_v  the smaller of the two: the differential swing at which ota1's gain falls by 10 %
    swing_a0       a0 (V/V)

A missing or garbled record, too few steps, a gain that is not positive at zero output, a
record that never reaches zero output, or a gain that never falls that far fails (no figure)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

DROOP = 0.10
WINDOW = 5
MIN_STEPS = 2 * WINDOW


class SwingError(ValueError):
    """The records do not give the swing; the message says why."""


def read_sweep(path):
    """(vod, vid) arrays of one wrdata record of the sweep, in the sweep's order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SwingError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SwingError(f"{path}, line {number}: not a row of numbers: '{line.strip()}'") from None
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise SwingError(f"{path}, line {number}: expected four finite numbers (vsw, vod, vsw, vid)")
        rows.append(values)
    if len(rows) < MIN_STEPS:
        raise SwingError(f"{path}: {len(rows)} steps, at least {MIN_STEPS} are needed")
    data = np.array(rows)
    return data[:, 1], data[:, 3]


def gains(vod, vid, window=WINDOW):
    """[(vod, gain)] at each step whose window of neighbours lies inside the record: gain is
    minus the slope of vod against vid fitted over the window."""
    half = window // 2
    out = []
    for k in range(half, len(vod) - half):
        x, y = vid[k - half:k + half + 1], vod[k - half:k + half + 1]
        dx = x - x.mean()
        if not np.any(dx):
            raise SwingError(f"the OTA's input does not move between steps {k - half} and {k + half}")
        slope = float(np.sum(dx * (y - y.mean())) / np.sum(dx * dx))
        out.append((float(vod[k]), -slope))
    return out


def gain_at_zero(pts):
    """a0: the gain interpolated at vod = 0 between the steps on either side of it."""
    below = [p for p in pts if p[0] <= 0]
    above = [p for p in pts if p[0] > 0]
    if not below or not above:
        raise SwingError("the records never cross zero output")
    (x0, y0), (x1, y1) = below[-1], above[0]
    a0 = y0 if x1 == x0 else y0 + (0 - x0) * (y1 - y0) / (x1 - x0)
    if not a0 > 0:
        raise SwingError(f"the gain at zero output is {a0:.4g}, not positive")
    return a0


def side(pts, a0, sign):
    """The output level (a magnitude) at which the gain first falls to (1 - DROOP) * a0, going
    out from zero on the side `sign` (+1 or -1)."""
    target = (1 - DROOP) * a0
    out = sorted((p for p in pts if p[0] * sign > 0), key=lambda p: abs(p[0]))
    prev = (0.0, a0)
    for vod, gain in out:
        if gain <= target:
            return abs(prev[0] + (target - prev[1]) * (vod - prev[0]) / (gain - prev[1]))
        prev = (vod, gain)
    reach = abs(out[-1][0]) if out else 0.0
    raise SwingError(f"the gain does not fall by {DROOP:.0%} within {reach:.3g} V on the "
                     f"{'positive' if sign > 0 else 'negative'} side: the sweep is too short")


def swing(records):
    """{swing_a0, swing_pos_v, swing_neg_v, swing_10pct_v} from the sweep's records, each a
    (vod, vid) pair of arrays."""
    pts = sorted(p for vod, vid in records for p in gains(vod, vid))
    a0 = gain_at_zero(pts)
    pos, neg = side(pts, a0, +1), side(pts, a0, -1)
    return {"swing_a0": a0, "swing_pos_v": pos, "swing_neg_v": neg, "swing_10pct_v": min(pos, neg)}


def main(argv):
    if len(argv) > 1:
        raise SystemExit("swing: usage: python3 -m column.swing (a post script; reads "
                         "swing_pos.txt and swing_neg.txt in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("swing: SIGNOFF_DIR is not set (signoff sets it)")
    try:
        found = swing([read_sweep(Path(folder) / name) for name in ("swing_pos.txt", "swing_neg.txt")])
    except SwingError as error:
        raise SystemExit(f"swing: {error}")
    print(f"swing_a0 = {found['swing_a0']:.6g}")
    print(f"swing_pos_v = {found['swing_pos_v']:.4f}")
    print(f"swing_neg_v = {found['swing_neg_v']:.4f}")
    print(f"swing_10pct_v = {found['swing_10pct_v']:.4f}")


if __name__ == "__main__":
    main(sys.argv)

"""The first DAC's gates against the P2D rise: post script of benches/clkgen.sp.

The bench writes clkgen.txt (wrdata): the pin clock, u = v(inps) - v(inns), the driver nodes
d0..d2, P2D, the pointer rh0..rh2 as clkgen's gates see it, and the gate outputs DP0..DP2 and
DN0..DN2. Each CLK fall strobes the comparators; the phi2 that follows is the P2D pulse after
it. For each cycle past the first WARMUP strobes:

    decision   d_j at the middle of the phi2 is u > TH_j (the 1 mV decision went the right way)
    pointer    p = the one rh_m above AVDD/2 at the middle of the phi2 (one-hot)
    slack      t(P2D rises through AVDD/2) - t(last crossing of AVDD/2 by a d that switched
               at this strobe), over the d that switched; a cycle where no d switched gives none
    selection  unit j must have DP_j high and DN_j low where d_((j - p) mod 3) is high, and the
               reverse where it is low (design review R19: DPb_j = not(P2D and (R0 d_j +
               R1 d_(j-1) + R2 d_(j-2))))
    glitches   a gate output crossing AVDD/2 from MAKE after the P2D rise until its fall (a
               late decision, or the pointer moving while the DAC is closed), or DP_j and DN_j
               above AVDD/2 together between the P2D rise and BREAK after its fall

slack_norot_ns is the least slack of the cycles with p = 0 (the gate as ROT low drives it),
slack_rot_ns that of the cycles with p = 1 or 2, slack_ns the least of the two. Each of the
two sets must hold a rising and a falling decision, or the record measures nothing and the
script fails, as it does for a decision that went the wrong way or a pointer that is not
one-hot.

Run as `python3 -m column.clkgen [DIR]`; prints slack_ns, slack_rot_ns, slack_norot_ns,
decision_ns (latest d crossing after the CLK fall), p2d_ns (earliest P2D rise after it),
dac_ns (latest make of a selected gate after it), selection_errors and dac_glitches.
"""

import os
import sys

import numpy as np

from column.waves import at, crossings, read_wrdata
from column import cpu

VECTORS = ("clk", "u", "d0", "d1", "d2", "p2d", "rh0", "rh1", "rh2",
           "dp0", "dp1", "dp2", "dn0", "dn1", "dn2")
TH = (-0.6, 0.0, 0.6)   # the comparators' thresholds, referred to y (= u with x1 = x2 = 0)
WARMUP = 3              # strobes left out: the supply ramp and the summer's first resets
MAKE = 2e-9             # the make edge after the P2D rise, outside the glitch window
BREAK = 3e-9            # the break edge after the P2D fall, inside the overlap window
SAMPLE = 5e-9           # u is read this long before the strobe, late in phi1


def phases(record, vdd, vddd):
    """[(strobe, P2D rise, P2D fall)] for every CLK fall followed by a whole P2D pulse."""
    strobes = crossings(*record["clk"], vddd / 2, rising=False)
    t, p2d = record["p2d"]
    rises = crossings(t, p2d, vdd / 2, rising=True)
    falls = crossings(t, p2d, vdd / 2, rising=False)
    out = []
    for k, strobe in enumerate(strobes):
        following = strobes[k + 1] if k + 1 < len(strobes) else np.inf
        up = rises[(rises > strobe) & (rises < following)]
        if len(up) == 0:
            if following < np.inf:
                raise ValueError(f"no P2D rise after the CLK fall at {strobe * 1e9:.3f} ns")
            break       # the record ends in the phi2 of its last strobe
        down = falls[falls > up[0]]
        if len(down) == 0:
            break       # the record ends inside this phi2
        out.append((float(strobe), float(up[0]), float(down[0])))
    return out


def state(record, names, moment, vdd):
    return [bool(at(*record[name], moment) > vdd / 2) for name in names]


def measure(record, vdd, vddd):
    """Figures of the record: a dict of slack_ns, slack_rot_ns, slack_norot_ns, decision_ns,
    p2d_ns, dac_ns, selection_errors and dac_glitches."""
    cycles = phases(record, vdd, vddd)
    if len(cycles) < WARMUP + 2:
        raise ValueError(f"{len(cycles)} whole phi2 pulses in the record, fewer than {WARMUP + 2}")
    slack = {False: [], True: []}           # rotated: [(slack in s, d rose)]
    decision, p2d, dac = [], [], []
    errors = glitches = 0
    before = None
    for k, (strobe, rise, fall) in enumerate(cycles):
        middle = 0.5 * (rise + fall)
        d = state(record, ("d0", "d1", "d2"), middle, vdd)
        if k < WARMUP:
            before = d
            continue
        u = float(at(*record["u"], strobe - SAMPLE))
        for j in range(3):
            if d[j] != (u > TH[j]):
                raise ValueError(f"cycle {k}: u = {u * 1e3:.3f} mV, but d{j} = {int(d[j])} after the "
                                 f"strobe at {strobe * 1e9:.3f} ns (threshold {TH[j]} V)")
        r = state(record, ("rh0", "rh1", "rh2"), middle, vdd)
        if sum(r) != 1:
            raise ValueError(f"cycle {k}: the pointer rh0..rh2 = {''.join(str(int(b)) for b in r)} "
                             f"in the phi2 after {strobe * 1e9:.3f} ns is not one-hot")
        p = r.index(True)
        p2d.append(rise - strobe)

        # slack of each d that switched at this strobe
        for j in range(3):
            if d[j] == before[j]:
                continue
            t, v = record[f"d{j}"]
            found = crossings(t, v, vdd / 2, rising=d[j])
            found = found[(found > strobe) & (found < middle)]
            if len(found) == 0:
                raise ValueError(f"cycle {k}: d{j} switched but does not cross AVDD/2 after the strobe")
            decision.append(found[-1] - strobe)
            slack[p != 0].append((rise - found[-1], d[j]))

        # selection, make and glitches, unit by unit
        for j in range(3):
            want = d[(j - p) % 3]
            dp, dn = state(record, (f"dp{j}", f"dn{j}"), middle, vdd)
            if dp != want or dn != (not want):
                errors += 1
            on = f"dp{j}" if want else f"dn{j}"
            t, v = record[on]
            made = crossings(t, v, vdd / 2, rising=True)
            made = made[(made > strobe) & (made < middle)]
            if len(made):
                dac.append(made[-1] - strobe)
            for name in (f"dp{j}", f"dn{j}"):
                t, v = record[name]
                for rising in (True, False):
                    moved = crossings(t, v, vdd / 2, rising)
                    glitches += int(np.sum((moved > rise + MAKE) & (moved < fall)))
            t, vp = record[f"dp{j}"]
            window = (t > rise) & (t < fall + BREAK)
            vn = at(*record[f"dn{j}"], t[window])
            if np.any((vp[window] > vdd / 2) & (vn > vdd / 2)):
                glitches += 1
        before = d

    for rotated, label in ((False, "p = 0 (ROT low)"), (True, "p = 1 or 2 (ROT high)")):
        edges = {rose for _, rose in slack[rotated]}
        if edges != {True, False}:
            missing = " and ".join(name for name, rose in (("a rising", True), ("a falling", False)) if rose not in edges)
            raise ValueError(f"no cycle with {label} holds {missing} decision")
    least = {rotated: min(s for s, _ in slack[rotated]) for rotated in (False, True)}
    return {
        "slack_ns": 1e9 * min(least.values()),
        "slack_rot_ns": 1e9 * least[True],
        "slack_norot_ns": 1e9 * least[False],
        "decision_ns": 1e9 * max(decision),
        "p2d_ns": 1e9 * min(p2d),
        "dac_ns": 1e9 * max(dac) if dac else float("nan"),
        "selection_errors": errors,
        "dac_glitches": glitches,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise SystemExit("clkgen: give the run folder, or set SIGNOFF_DIR")
    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        raise SystemExit("clkgen: SIGNOFF_VDD and SIGNOFF_VDDD must hold the supplies in volts")
    try:
        figures = measure(read_wrdata(os.path.join(folder, "clkgen.txt"), VECTORS), vdd, vddd)
    except ValueError as error:
        raise SystemExit(f"clkgen: {error}")
    for name in ("slack_ns", "slack_rot_ns", "slack_norot_ns", "decision_ns", "p2d_ns", "dac_ns"):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("selection_errors", "dac_glitches"):
        print(f"{name} = {figures[name]}")
    cpu.report()


if __name__ == "__main__":
    main(sys.argv)

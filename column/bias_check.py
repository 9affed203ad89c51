"""Bias settling and wake-up count: post scripts of benches/wakeup.sp and benches/startup.sp.

Bias currents are measured in the real mirror loads: the drain currents of the bias cell's
output sinks (MO1 into ota1's diode, MO2 into ota2's), as the benches save them.

    final_k      = time average of current k over FINAL_WINDOW, ending at the record's end
                   (startup) or at the PD rise that ends the first awake period (wakeup, whose
                   record ends at the second READY)
    error_k(t)   = |I_k(t) - final_k| / final_k * 100 %
    bias_error   = max over k of error_k(t_check)

A generator that never started sits still at its off level, which is also its "final" value;
so a final current outside the stated band BAND_UA around the design value is a failure in
itself (design review finding 1 of the second review): bias_error_pct is then printed as 100.

wakeup: t_check is each READY rise; ready_cycles counts the rising CLK edges after the PD fall
up to and including the one that raised READY (16 by the specification).
startup: t_check is 1.25 us after the supply is up (the bench says when: t_up).

Run as `python3 -m column.bias_check wakeup|startup [DIR]`.
"""

import os
import sys

import numpy as np

from column.waves import at, average, crossings, read_wrdata
from column import cpu

DESIGN_UA = 10.0
BAND_UA = (6.0, 16.0)  # every corner's final current lies inside; a dead generator does not
FINAL_WINDOW = 0.5e-6
CURRENTS = ("ib1", "ib2")


def finals(record, end=None):
    """Average of each current over FINAL_WINDOW up to end (default: the record's end)."""
    out = {}
    for name in CURRENTS:
        t, i = record[name]
        stop = t[-1] if end is None else end
        if stop - FINAL_WINDOW < t[0] or stop > t[-1]:
            raise ValueError(f"the final window ending at {stop * 1e9:.1f} ns lies outside the record")
        out[name] = average(t, i, stop - FINAL_WINDOW, stop)
    return out


def awake_end(record, vddd):
    """The first PD rise after a PD fall: the end of the first awake period."""
    falls = crossings(*record["pd"], vddd / 2, rising=False)
    rises = crossings(*record["pd"], vddd / 2, rising=True)
    if len(falls) == 0 or len(rises[rises > falls[0]]) == 0:
        raise ValueError("PD does not fall and rise again in the record")
    return float(rises[rises > falls[0]][0])


def bias_error_pct(record, times, end=None):
    """(worst error in % at the given times, finals in uA, whether every final is in band)."""
    final = finals(record, end)
    in_band = all(BAND_UA[0] <= value * 1e6 <= BAND_UA[1] for value in final.values())
    worst = 0.0
    for name in CURRENTS:
        t, i = record[name]
        for moment in times:
            worst = max(worst, abs(float(at(t, i, moment)) - final[name]) / abs(final[name]) * 100)
    return worst, {name: value * 1e6 for name, value in final.items()}, in_band


def ready_cycles(record, vddd):
    """[(cycles, t_ready)] for each PD fall that READY followed."""
    pd_falls = crossings(*record["pd"], vddd / 2, rising=False)
    ready_rises = crossings(*record["ready"], vddd / 2, rising=True)
    clk_rises = crossings(*record["clk"], vddd / 2, rising=True)
    found = []
    for fall in pd_falls:
        later = ready_rises[ready_rises > fall]
        if len(later) == 0:
            raise ValueError(f"READY never rose after the PD fall at {fall * 1e9:.1f} ns")
        t_ready = later[0]
        # the edge that raised READY lies just before the READY rise (clock-to-output delay)
        edges = clk_rises[(clk_rises > fall) & (clk_rises < t_ready)]
        found.append((len(edges), float(t_ready)))
    if not found:
        raise ValueError("PD never fell in the record")
    return found


def main(argv):
    if len(argv) < 2 or argv[1] not in ("wakeup", "startup"):
        raise SystemExit("usage: python3 -m column.bias_check wakeup|startup [DIR]")
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if argv[1] == "wakeup":
            vddd = float(os.environ["SIGNOFF_VDDD"])
            record = read_wrdata(os.path.join(folder, "wakeup.txt"), ("clk", "pd", "ready") + CURRENTS)
            cycles = ready_cycles(record, vddd)
            times = [t_ready for _, t_ready in cycles]
            end = awake_end(record, vddd)
            for count, _ in cycles:
                print(f"ready_cycles = {count}")
        else:
            record = read_wrdata(os.path.join(folder, "startup.txt"), ("avdd",) + CURRENTS)
            t, avdd = record["avdd"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            up = crossings(t, avdd, 0.99 * vdd, rising=True)
            if len(up) == 0:
                raise ValueError("the supply never came up")
            times = [float(up[0]) + 1.25e-6]
            end = None
        worst, final, in_band = bias_error_pct(record, times, end)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"bias_check: {error}")
    for name, value in final.items():
        print(f"{name}_final_ua = {value:.4f}")
    if not in_band:
        print(f"note: a final bias current lies outside {BAND_UA[0]}..{BAND_UA[1]} uA (design {DESIGN_UA} uA): the generator did not run as designed")
        worst = 100.0
    print(f"bias_error_pct = {worst:.6g}")
    cpu.report()


if __name__ == "__main__":
    main(sys.argv)

"""Datasheet plots from bench runs (PNG, small). Generated files: doc/img/*.png, each made by
`python3 -m column.plots RUNS_DIR` from the run folders of a `signoff run` or `signoff sim`
(RUNS_DIR/spec/BENCH/CORNER/...); the caption in README names the run.

    converter_states.png  x1 and x2 (differential) over the converter bench at one corner, u = 0.013 V
    settle_step.png       x1 in the measured phi2 of the settle bench at ss_cold (its slowest
                          corner), with the 0.05% band
    ramp_error.png        the model's ramp error after gain and offset correction against the
                          input, in the worst sign pattern of model_ramp's run at one corner
    ramp_rotation.png     the same with ROT low and ROT high (the first DAC's units rotated),
                          each in its own worst sign pattern of the same model_ramp run
    noise_shares.png      the noise bench's shares (switches, OTA, flicker) and their total at
                          each corner that ran (an estimate from .noise, as the bench says)

Both benches hold the extracted integ1; every other block is its schematic.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from column import settle  # noqa: E402
from column.waves import read_wrdata  # noqa: E402


def converter_states(folder, out):
    record = read_wrdata(os.path.join(folder, "states.txt"), ("x1", "x2"))
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    for name in ("x1", "x2"):
        t, v = record[name]
        ax.plot(t * 1e6, v, lw=0.6, label=name)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("differential (V)")
    ax.set_title("Integrator outputs: wake-up and two conversions at u = 0.013 V, tt (extracted integ1)", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def settle_step(folder, out, vdd, vddd):
    record = read_wrdata(os.path.join(folder, "settle.txt"), settle.VECTORS)
    seconds, step, final = settle.settle(record, vdd, vddd)
    t, x1 = record["x1"]
    tp, p2 = record["p2"]
    from column.waves import crossings
    released = crossings(*record["rsti"], vdd / 2, rising=False)[0]
    rises = crossings(tp, p2, vdd / 2, rising=True)
    t0 = rises[rises > released][0]
    window = (t > t0 - 2e-9) & (t < t0 + 40e-9)
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    ax.plot((t[window] - t0) * 1e9, (x1[window] - final) * 1e3, lw=0.8)
    band = 5e-4 * abs(step) * 1e3
    ax.axhspan(-band, band, color="g", alpha=0.2, label="0.05% of the step")
    ax.axvline(seconds * 1e9, color="r", lw=0.8, label=f"settled: {seconds * 1e9:.1f} ns")
    ax.set_ylim(-5, 5)
    ax.set_xlabel("time from the P2 rise (ns)")
    ax.set_ylabel("x1 - final (mV)")
    ax.set_title(f"First integrator, {step:.3f} V step at ss_cold (extracted integ1)", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


NOISE_SHARES = (("switch_uv", "switches (kT/C)"), ("ota_uv", "OTA white"),
                ("flicker_uv", "OTA flicker"), ("input_noise_uv", "total (rss)"))


def noise_shares(folder, out):
    """Bar chart of the noise bench's printed shares, one group a corner run under folder."""
    from pathlib import Path

    from column.crossings import read_run
    runs = sorted(p for p in Path(folder).iterdir() if p.is_dir())
    if not runs:
        raise ValueError(f"{folder}: no noise runs")
    values = []
    for run in runs:
        figures, stops = read_run(run)
        missing = [name for name, _ in NOISE_SHARES if len(figures.get(name, [])) != 1]
        if stops or missing:
            raise ValueError(f"{run}: the noise run stopped or printed no single {missing}")
        values.append([figures[name][0] for name, _ in NOISE_SHARES])
    values = np.array(values)
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    width = 0.8 / len(NOISE_SHARES)
    x = np.arange(len(runs))
    for i, (_, label) in enumerate(NOISE_SHARES):
        ax.bar(x + (i - 1.5) * width, values[:, i], width, label=label)
    ax.set_xticks(x, [run.name.replace("_temp_85", " (85 C)") for run in runs], fontsize=8)
    ax.axhline(30, color="r", lw=0.8, ls="--", label="limit 30 uV")
    ax.set_ylabel("input-referred (uV rms)")
    ax.set_title("Conversion noise shares, .noise estimate on the extracted integ1", fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def ramp_error(folder, out, corner):
    """The worst pattern's ramp record of a model_ramp run (folder): error against input."""
    from pathlib import Path

    from column import ramp
    folder = Path(folder)
    tag = (folder / "worst_pattern.txt").read_text().split()
    if len(tag) != 1:
        raise ValueError(f"{folder}/worst_pattern.txt: expected one pattern tag, got {tag!r}")
    u, o = ramp.read_record(folder / "model" / f"ramp_{tag[0]}.csv")
    e = ramp.errors(u, o)
    rms, peak = ramp.rms_and_peak(u, o)
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    ax.plot(u, e * 1e3, ".", ms=1.5)
    ax.axhline(1.2, color="r", lw=0.8, ls="--", label="peak limit 1.2 mV")
    ax.axhline(-1.2, color="r", lw=0.8, ls="--")
    ax.set_xlabel("input u (V, differential)")
    ax.set_ylabel("error (mV)")
    ax.set_title(f"Ramp error, model at {corner} (block runs on the extracted integ1), worst DAC and\n"
                 f"threshold pattern: {rms * 1e3:.3f} mV rms, {peak * 1e3:.3f} mV peak", fontsize=8)
    ax.legend(fontsize=8, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def worst_record(folder, rot):
    """(tag, inputs, outputs) of the worst pattern's ramp record of a model_ramp run (folder),
    with ROT low (worst_pattern.txt, model/ramp_TAG.csv) or high (worst_pattern_rot.txt,
    model/ramp_rot_TAG.csv); ValueError naming what is missing or garbled."""
    from pathlib import Path

    from column import ramp
    folder = Path(folder)
    name = "worst_pattern_rot.txt" if rot else "worst_pattern.txt"
    try:
        tag = (folder / name).read_text().split()
    except OSError as exc:
        raise ValueError(f"{folder / name}: cannot read the worst pattern ({exc.strerror or exc})") from None
    if len(tag) != 1 or not re.fullmatch(r"[+-]{3}_[+-]{3}", tag[0]):
        raise ValueError(f"{folder / name}: expected one pattern tag (DAC and comparator signs, "
                         f"as +-+_--+), got {tag!r}")
    record = folder / "model" / (f"ramp_rot_{tag[0]}.csv" if rot else f"ramp_{tag[0]}.csv")
    u, o = ramp.read_record(record)
    return tag[0], u, o


def ramp_rotation(folder, out, corner):
    """Ramp error against input with ROT low and with ROT high, each mode's worst DAC and
    threshold pattern (3-sigma units) from one model_ramp run (folder). Returns
    {rot: (rms, peak)} in V as plotted."""
    from column import ramp
    records = {rot: worst_record(folder, rot) for rot in (False, True)}   # both, before drawing
    shown = {}
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    for rot, colour, mode in ((False, "tab:blue", "ROT low"), (True, "tab:orange", "ROT high")):
        tag, u, o = records[rot]
        rms, peak = ramp.rms_and_peak(u, o)
        shown[rot] = (rms, peak)
        ax.plot(u, ramp.errors(u, o) * 1e3, ".", ms=1.5, color=colour,
                label=f"{mode} ({tag}): {rms * 1e3:.3f} mV rms, {peak * 1e3:.3f} mV peak")
    ax.axhline(1.2, color="r", lw=0.8, ls="--", label="peak limit 1.2 mV")
    ax.axhline(-1.2, color="r", lw=0.8, ls="--")
    ax.set_xlabel("input u (V, differential)")
    ax.set_ylabel("error (mV)")
    ax.set_title(f"Ramp error with and without element rotation, model at {corner}, 3-sigma DAC\n"
                 f"units and thresholds, each mode's worst sign pattern (DAC_comparators)", fontsize=8)
    ax.legend(fontsize=7, loc="upper right", markerscale=4)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return shown


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m column.plots RUNS_DIR [CORNER]")
    runs, corner = argv[1], argv[2] if len(argv) > 2 else "tt"
    levels = {"tt": (3.3, 1.2), "ss_cold": (3.0, 1.08), "ss_hot": (3.0, 1.08), "ff_hot": (3.6, 1.32)}
    if corner not in levels:
        raise SystemExit(f"plots: corner {corner!r} is not one of {sorted(levels)}")
    os.makedirs("doc/img", exist_ok=True)
    converter = os.path.join(runs, "spec", "converter", f"{corner}_u_0.013")
    if not os.path.isdir(converter):
        raise SystemExit(f"plots: {converter}: no converter run at u = 0.013 V")
    converter_states(converter, "doc/img/converter_states.png")
    settle_step(os.path.join(runs, "spec", "settle", "ss_cold"), "doc/img/settle_step.png", *levels["ss_cold"])
    noise_shares(os.path.join(runs, "spec", "noise"), "doc/img/noise_shares.png")
    ramp_error(os.path.join(runs, "spec", "model_ramp", corner), "doc/img/ramp_error.png", corner)
    ramp_rotation(os.path.join(runs, "spec", "model_ramp", corner), "doc/img/ramp_rotation.png", corner)


if __name__ == "__main__":
    main(sys.argv)

"""Logic bench of column_seq and column_decim in Icarus."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import List

import numpy as np

from column import cpu
from column.decimate import N_CYCLES, code_sum, rotated_units

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/column_seq.sv", "rtl/column_decim.sv", "model/column_model.sv",
           "rtl/tb/column_logic_tb.sv")
LOG = "logic.log"
DUMP = "logic_frames.txt"
DUMP_HEADER = "# column_logic_tb:"
SUMMARY_FIELDS = ("failures", "unknown_outputs", "frames", "dumped", "cut_frames", "back_to_back",
                  "checks", "cycles")
SUMMARY = re.compile(r"^column_logic_tb: " + " ".join(rf"{f}=(\d+)" for f in SUMMARY_FIELDS) + r"$")
FRAME = re.compile(r"^frame (\d+) u=(-?\d+\.\d+) rot=([01]) sum=(\d+) codes=([0-3]*) units=([0-7]*)$")


@dataclass(frozen=True)
class Frame:
    """One DONE of the bench: the frame's mode (ROT as its E0 took it), its SUM, its codes and,
    for each code, the first DAC's unit selection as a digit s0 + 2*s1 + 4*s2 (s_j = 1: unit j
    to VREFP), made by the DAC gate from D and R0..R2 before the edge that registered it."""
    index: int
    u: float
    rot: bool
    sum: int
    codes: List[int]
    units: List[int]

    def selection(self) -> np.ndarray:
        """The unit selection as an n x 3 array of 0/1, column j for unit j."""
        return (np.asarray(self.units, dtype=np.int64)[:, None] >> np.arange(3)) & 1


def parse_log(text: str) -> dict:
    """The bench's summary line as {field: int}; ValueError if it is absent, repeated or empty."""
    found = [m for m in (SUMMARY.match(line.strip()) for line in text.splitlines()) if m]
    if not found:
        raise ValueError("logic.log: no summary line 'column_logic_tb: failures=N unknown_outputs=N ...' "
                         "(the bench did not finish, or its output is garbled)")
    if len(found) > 1:
        raise ValueError(f"logic.log: {len(found)} summary lines, expected one")
    summary = {f: int(v) for f, v in zip(SUMMARY_FIELDS, found[0].groups())}
    if summary["checks"] == 0 or summary["cycles"] == 0 or summary["frames"] == 0:
        raise ValueError(f"logic.log: the bench checked nothing ({summary['checks']} checks, "
                         f"{summary['cycles']} cycles, {summary['frames']} frames)")
    return summary


def parse_frames(text: str) -> List[Frame]:
    """The frame dump; ValueError on a missing header, an unparsed line or indices out of order."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith(DUMP_HEADER):
        raise ValueError(f"{DUMP}: expected a first line starting '{DUMP_HEADER}'")
    frames = []
    for number, line in enumerate(lines[1:], start=2):
        m = FRAME.match(line.strip())
        if not m:
            raise ValueError(f"{DUMP}, line {number}: cannot read {line[:80]!r}")
        index = int(m.group(1))
        if index != len(frames):
            raise ValueError(f"{DUMP}, line {number}: frame {index}, expected frame {len(frames)}")
        frames.append(Frame(index, float(m.group(2)), m.group(3) == "1", int(m.group(4)),
                            [int(c) for c in m.group(5)], [int(c) for c in m.group(6)]))
    return frames


def pointer_steps(codes: List[int]) -> set:
    """The (p, k) pairs of a rotating frame: the pointer before each code and the code."""
    steps, p = set(), 0
    for k in codes:
        steps.add((p, k))
        p = (p + k) % 3
    return steps


def frame_failures(frames: List[Frame], expected_frames: int) -> List[str]:
    """One message per failure: SUM not code_sum(codes) bit for bit, not 64 codes or not one unit
    selection a code, a unit selection that is not column/decimate.py's rotated_units(codes, rot),
    frames that the bench's reference completed missing from the dump or extra in it, a code that
    never occurs (the bench did not exercise CODE), no frame of one of the modes, and a pointer
    step (p, k) that no rotating frame takes (the bench did not exercise the rotation).

    With ideal units the rotation moves no level, so a frame of either mode has the SUM of its
    codes: the SUM check is the same for both, and the selection check is the rotation's."""
    messages = []
    for f in frames:
        if len(f.codes) != N_CYCLES:
            messages.append(f"frame {f.index}: {len(f.codes)} codes, expected {N_CYCLES}")
            continue
        if len(f.units) != len(f.codes):
            messages.append(f"frame {f.index}: {len(f.units)} unit selections for {len(f.codes)} codes")
            continue
        want = int(code_sum(f.codes))
        if f.sum != want:
            messages.append(f"frame {f.index} (u = {f.u} V): SUM {f.sum}, column/decimate.py gives {want}")
        expected = rotated_units(f.codes, f.rot)
        wrong = np.flatnonzero((f.selection() != expected).any(axis=1))
        if wrong.size:
            n = int(wrong[0])
            messages.append(f"frame {f.index} (rot = {int(f.rot)}): unit selection differs from "
                            f"rotated_units in {wrong.size} cycles, first cycle {n}: units "
                            f"{f.selection()[n].tolist()}, expected {expected[n].tolist()} (code {f.codes[n]})")
    if len(frames) < expected_frames:
        messages += [f"frame {i}: completed by the reference, absent from the dump"
                     for i in range(len(frames), expected_frames)]
    elif len(frames) > expected_frames:
        messages += [f"frame {i}: in the dump, beyond the {expected_frames} the reference completed"
                     for i in range(expected_frames, len(frames))]
    seen = {c for f in frames for c in f.codes}
    missing = sorted({0, 1, 2, 3} - seen)
    if missing:
        messages.append(f"coverage: code(s) {missing} never occur in the dumped frames")
    modes = {f.rot for f in frames}
    for rot in (False, True):
        if rot not in modes:
            messages.append(f"coverage: no dumped frame with ROT {'high' if rot else 'low'}")
    steps = set().union(*[pointer_steps(f.codes) for f in frames if f.rot])
    untaken = sorted({(p, k) for p in range(3) for k in range(4)} - steps)
    if True in modes and untaken:
        messages.append(f"coverage: pointer step(s) (p, k) {untaken} never taken in a frame with ROT high")
    return messages


def figures(log_text: str, dump_text: str) -> dict:
    """The printed figures from the bench's log and dump, with the messages of the frame checks.
    failures (row logic_bench) adds the frame checks' failures to the bench's own, and
    unknown_outputs (row logic_reset) counts outputs found X or Z at a check after reset."""
    summary = parse_log(log_text)
    frames = parse_frames(dump_text)
    messages = frame_failures(frames, summary["frames"])
    return {
        "failures": summary["failures"] + len(messages),
        "unknown_outputs": summary["unknown_outputs"],
        "frames": summary["frames"],
        "rot_frames": sum(f.rot for f in frames),
        "codes_checked": sum(len(f.codes) for f in frames),
        "cut_frames": summary["cut_frames"],
        "back_to_back": summary["back_to_back"],
        "checks": summary["checks"],
        "cycles": summary["cycles"],
        "messages": messages,
        "log": log_text,
    }


def run(out: Path, root: Path = ROOT) -> dict:
    """Compile and run the bench in out; the figures. RuntimeError if a tool is missing or fails.
    The model runs with no parameter file, so its ideal defaults hold."""
    out.mkdir(parents=True, exist_ok=True)
    for stale in (LOG, DUMP, "logic_tb.vvp"):
        (out / stale).unlink(missing_ok=True)
    sources = [str(root / s) for s in SOURCES]
    for s in sources:
        if not os.path.isfile(s):
            raise RuntimeError(f"missing source {s}")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(out / "logic_tb.vvp"), *sources],
                                  capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("iverilog is not installed")
    if compiled.stderr:
        sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog exited {compiled.returncode}")
    try:
        ran = subprocess.run(["vvp", "-n", "logic_tb.vvp"], cwd=out, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("vvp is not installed")
    (out / LOG).write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited {ran.returncode} (see {out / LOG})")
    if not (out / DUMP).is_file():
        raise RuntimeError(f"the bench wrote no {DUMP}")
    return figures(ran.stdout, (out / DUMP).read_text())


def main(argv):
    """`python3 -m column.logic [OUT] [--strict]` from any folder, OUT defaulting to $SIGNOFF_DIR.
    --strict (make rtl-sim) also exits non-zero when failures or unknown_outputs is not 0."""
    args = [a for a in argv[1:] if a != "--strict"]
    strict = "--strict" in argv[1:]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise SystemExit("logic: give an output folder or set SIGNOFF_DIR")
    try:
        result = run(Path(folder).resolve())
    except (RuntimeError, ValueError, OSError) as error:
        raise SystemExit(f"logic: {error}")
    for line in [l for l in result["log"].splitlines() if l.startswith("FAIL")][:10]:
        print(line)                                   # the bench's first failures
    for message in result["messages"][:10]:
        print(f"FAIL {message}")
    for name in ("failures", "unknown_outputs", "frames", "rot_frames", "codes_checked", "cut_frames",
                 "back_to_back", "checks", "cycles"):
        print(f"{name} = {result[name]}")
    cpu.report()
    if strict and (result["failures"] or result["unknown_outputs"]):
        raise SystemExit(f"logic: {result['failures']} failures, {result['unknown_outputs']} unknown outputs")


if __name__ == "__main__":
    main(sys.argv)

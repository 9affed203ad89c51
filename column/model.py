"""The real-number model of the loop (model/column_model.sv) with its parameters from block runs.

One implementation serves the model_ramp bench (`python3 -m column.model`, a command bench) and
the converter bench's agreement figure (column/converter.py calls `agreement`).

Block runs. The benches ota1_loop, ota2_loop, settle and noise (benches/*.sp, the very decks,
no copies) run at the run's corner on the cells that signoff supplies: each deck is rewritten
the way signoff writes a run, with $SIGNOFF_HEADER (models, corner, options, supplies) and
$SIGNOFF_NETLIST (the cells, integ1 extracted) in place of the deck's own cell includes, and
with inner nets of an extracted cell renamed as its extraction names them (xi1.xota.vbn ->
xi1.xota_vbn). The four run at once, each one ngspice in its own folder. ngspice exits non-zero,
prints an error, or leaves a figure out: the step fails.

Shared block runs. Within one sign-off run (the folder <run>/spec/<bench>/<point> that signoff
gives a run), the converter's corner runs and model_ramp need the same four block runs at the
same corner. The decks are written once more for sharing: the header without its comment lines,
and a netlist that holds only the subcircuits the four decks reach (with the netlist's
top-level lines); each deck composed on those is checked to be the deck composed on the run's
own netlist, line for line but for the netlist's include. The key is the SHA-256 of the four
decks with every file they include written out in place (the kit's model files by path: the
kit is one for the run). The first run that needs a key makes the block runs in
<run>/model_blocks/<corner>_<key>/ under a file lock; a run with the same key waits for it and
reads its records, so that the runs print the same block figures from the same records. A key
differs when any simulated line differs (a corner, a patched cell, an edited deck), and
signoff empties <run> at every run. Outside such a folder (tests, a run by hand) the block runs
are made in the run's own folder, unshared. blocks.txt in the run's folder names the folder
and whether this run made it.

Parameters (the file that column_model reads with +params=FILE; its source beside each line):
  c1, c2, k1, k2, b   ratios of the drawn units in column/gains.toml ([units])
  span                0.9 V, VREFP - VREFN of the benches
  a1, a2              10^(a0_db/20) of ota1_loop, ota2_loop: the OTA's DC gain in its network
  tau1, tau2          tau_ns of ota1_loop, ota2_loop: 1/(2*pi*UGF) of the loop gain
  sr1                 the settle bench: the steepest slope of x1 towards its step (V/ns)
  tw                  the settle bench's window (P2 rise to the CLK rise that ends phi2) less a
                      dead time: what the bench's settle_ns exceeds the model's own settling
                      of the same step by (tau1, sr1), so that the model settles the bench's
                      step in the bench's time. The phase's start, the switches' kick and the
                      overshoot, which one pole behind a slew limit does not draw, sit in it.
  sr2                 0 (none): no bench measures integ2's large-signal settling
  xmax1, xmax2        1.0 V differential, the OTA swing of the plan (architecture.md section 4),
                      an estimate: no bench measures it
  e0..e2, o0..o2      0 for the agreement; model_ramp sets the 3-sigma worst pattern
  nw_rms              per-cycle white noise referred to u: sqrt(switch_uv^2 + ota_uv^2) of the
                      noise bench (at this corner's temperature) over the decimation factor
                      sqrt(sum w^2)/sum w; an estimate, as the noise bench's figure is
  nf_rms              flicker_uv of the noise bench as one offset a frame (flicker is slow
                      against a 5.2 us frame); an estimate
  seed                1 (fixed)

The model's settling time of a step d to tol = 0.05%*|d| (column_model.sv):
  tau*ln(|d|/tol)                              |d| <= sr*tau (linear)
  (|d| - sr*tau)/sr + tau*ln(sr*tau/tol)       else (slew, then linear)
and dead = settle_ns - that time for the bench's step (0 if negative), tw = window - dead.
Where x1 had not settled when the bench's phi2 ended (settle_ns within 0.5 ns of the window),
tw is instead the time in which the model moves the bench's 0.4 V step as far as the bench's
x1 moved (step_v). A first integrator that moves less than half the step does not integrate
as the model draws it: the block step fails.

model_ramp: a 1000-point DC ramp over 90% of FS (+-0.72 V) through column_seq, column_model
and column_decim in Icarus (model/column_ramp_tb.sv), gain and offset removed by column/ramp.py.
The first DAC's units at +-3 sigma, sigma from the kit's cap_cmim mismatch card
(agauss(1, A, 1) scaled by 1/sqrt(area in um^2)) for the unit as drawn in the netlist: a unit's
two halves act averaged, so sigma_unit = A/sqrt(area_P + area_N). The comparator thresholds at
+-3 times the comparator_offset row's bound (signoff/column.toml). Every sign pattern (8 for the
DAC times 8 for the comparators) is run twice, with ROT low and with ROT high (the first DAC's
units rotated, architecture.md section 9), on the same parameter file of the same block runs.
In each mode the pattern with the largest rms error gives the figures: rms_error_mv and
peak_error_mv with ROT low, rms_error_rot_mv and peak_error_rot_mv with ROT high. Noise is on
(fixed seed, so both modes draw the same noise); the 128 runs go MODEL_JOBS at a time. Records: model/ramp_<tag>.csv (ROT low) and
model/ramp_rot_<tag>.csv (ROT high); the worst tags in worst_pattern.txt and
worst_pattern_rot.txt (column/plots.py reads them).

Agreement (design review R13): the model at the converter run's u, with the corner's block
parameters and no mismatch, offsets or noise (the transistor run has none), against u_hat; with
ROT as the converter run had it (rot, from SIGNOFF_ROT in the converter's post).
"""

import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np

from column import cpu, noise, noise_bench, ramp, settle
from column.waves import crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FS_V = 1.6
RAMP_POINTS = 1000
RAMP_HALF_V = 0.9 * FS_V / 2                # 90% of FS: +-0.72 V
N_SIGMA = 3.0
SPAN = 0.9
SWING_V = 1.0                               # OTA swing, V differential (architecture.md, est.)
# model_ramp's 128 runs of the model (64 patterns, two modes) go three at a time: a corner's
# Icarus time falls about threefold where cores are free (the faults phase runs two corners at
# once on eight cores); each run is one single-threaded vvp with its own record
MODEL_JOBS = 3
SOURCES = ["rtl/column_seq.sv", "rtl/column_decim.sv", "model/column_model.sv",
           "model/column_ramp_tb.sv"]

# Every parameter of column_model, in its order, with the ideal value (no +params file)
IDEAL = {"c1": 1.0, "c2": 3.0 / 7.0, "k1": 2.0, "k2": 2.0, "b": 1.0, "span": SPAN,
         "a1": 1e300, "a2": 1e300, "tau1": 0.0, "tau2": 0.0, "sr1": 0.0, "sr2": 0.0,
         "tw": 36.0, "xmax1": 1e300, "xmax2": 1e300, "e0": 0.0, "e1": 0.0, "e2": 0.0,
         "o0": 0.0, "o1": 0.0, "o2": 0.0, "nw_rms": 0.0, "nf_rms": 0.0, "seed": 1.0}

# Figures each block bench must print (the ota loops in their log, settle and noise through
# their post functions)
LOOP_FIGURES = ("a0_db", "tau_ns", "ugf_mhz", "dm_pm_deg")
# The step that benches/settle.sp applies: c1*(u - v) = -0.5 V - (-0.9 V). A first integrator
# whose x1 moves less than MIN_STEP_FRACTION of it (or the other way) within the phase does not
# integrate as the model draws it, and its settling figures mean nothing. Within
# SETTLED_MARGIN_NS of the window's end, x1 had not settled when the phase ended.
SETTLE_STEP_V = 0.4
MIN_STEP_FRACTION = 0.5
SETTLED_MARGIN_NS = 0.5


class ModelError(RuntimeError):
    """A block run, the model or its inputs failed; the message says which and why."""


# ---- decks as signoff writes them ------------------------------------------------------------

def _logical_lines(text):
    """Lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text):
    """{name (lower case): (set of net and node tokens, set of instance names)} of a netlist."""
    cells, name = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise ModelError(f"a .subckt line without a name: '{line}'")
            name = words[1].lower()
            cells[name] = ({w.lower() for w in words[2:]}, set())
        elif key == ".ends":
            name = None
        elif name is not None and not key.startswith("."):
            nets, instances = cells[name]
            instances.add(key)
            nets.update(w.lower() for w in words[1:] if "=" not in w)
    return cells


def compose_deck(deck_path, header_path, netlist_path, title):
    """The deck's text for one block run: header and netlist included, the deck's own copies
    of the netlist's cells dropped, other includes made absolute, inner nets of flattened
    (extracted) cells renamed, and the header's .param lines repeated at the end (so that
    they win over the deck's own, as in signoff's runs)."""
    deck_path = Path(deck_path)
    try:
        text = deck_path.read_text()
        header = Path(header_path).read_text()
        cells = subckts(Path(netlist_path).read_text())
    except OSError as error:
        raise ModelError(f"cannot read {error.filename}: {error.strerror}") from None
    if not cells:
        raise ModelError(f"{netlist_path} defines no .subckt")
    lines = _logical_lines(text)[1:]             # the deck's title line is replaced
    body, instance_cell = [], {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib"):
            target = (deck_path.parent / words[1].strip("'\"")).resolve()
            try:
                defined = set(subckts(target.read_text()))
            except OSError:
                raise ModelError(f"{deck_path.name}: include {words[1]} not found") from None
            if defined and defined <= set(cells):
                continue                          # signoff's netlist holds these cells
            body.append(" ".join([words[0], str(target)] + words[2:]))
            continue
        if words and words[0].lower().startswith("x") and len(words) > 2:
            last = [w for w in words[1:] if "=" not in w][-1].lower()
            instance_cell[words[0].lower()] = last
        body.append(line)

    def rename(match):
        instance, path = match.group(1), match.group(2)
        cell = instance_cell.get(instance.lower())
        if cell in cells and "." in path:
            flat = path.replace(".", "_")
            if flat.lower() in cells[cell][0]:
                return f"{instance}.{flat}"
        return match.group(0)

    pattern = re.compile(r"\b([xX]\w*)\.(\w+(?:\.\w+)+)")
    body = [line if line.lstrip().startswith("*") else pattern.sub(rename, line) for line in body]
    params = [line for line in header.splitlines() if line.lower().startswith(".param")]
    out = [f"* {title}", f".include {Path(header_path).resolve()}",
           f".include {Path(netlist_path).resolve()}"]
    end = [k for k, line in enumerate(body) if line.strip().lower() == ".end"]
    if end:
        body = body[:end[-1]] + params + body[end[-1]:]
    else:
        body = body + params + [".end"]
    return "\n".join(out + body) + "\n"


def _cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_text, folder):
    """Run one deck in folder (run.sp, run.log); the log's text. ModelError when ngspice exits
    non-zero or prints an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        try:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise ModelError(f"cannot run ngspice: {error.strerror}") from None
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if code != 0 or bad:
        why = bad[0].strip() if bad else text.strip().splitlines()[-1:] or ["(empty log)"]
        raise ModelError(f"ngspice in {folder} exited {code}: {why if bad else why[0]}")
    return text


def figures(text, names, who):
    """{name: value} of `name = number` lines in text; ModelError for one missing or not finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"{who}: {match.group(1)} = {match.group(2)} is not a number") from None
    for name in names:
        if name not in found:
            raise ModelError(f"{who}: printed no {name}")
        if not math.isfinite(found[name]):
            raise ModelError(f"{who}: {name} = {found[name]} is not finite")
    return found


def settle_window(record, vdd, vddd):
    """(t0, t1) in s: the P2 rise of the measured phi2 and the CLK rise that ends it, found as
    column.settle finds them."""
    released = crossings(*record["rsti"], vdd / 2, rising=False)
    rises = crossings(*record["p2"], vdd / 2, rising=True)
    if len(released) == 0 or not (rises > released[0]).any():
        raise ModelError("settle: no phi2 after the reset release")
    t0 = rises[rises > released[0]][0]
    ends = crossings(*record["clk"], vddd / 2, rising=True)
    if not (ends > t0).any():
        raise ModelError("settle: the record ends inside the measured phi2")
    return float(t0), float(ends[ends > t0][0])


def max_slope(record, t0, t1, step):
    """The steepest slope of x1 towards the step's sign between t0 and t1, V/s."""
    t, x = record["x1"]
    inside = (t > t0) & (t < t1)
    if inside.sum() < 3:
        raise ModelError("settle: fewer than 3 samples of x1 inside the measured phi2")
    slope = np.diff(x[inside]) / np.diff(t[inside]) * math.copysign(1.0, step)
    return float(slope.max())


BLOCK_BENCHES = ("ota1_loop", "ota2_loop", "settle", "noise")


def share_root(signoff_dir):
    """Where one sign-off run shares its block runs: <run>/model_blocks for a run's folder
    <run>/spec/<bench>/<point>; None (no sharing) for any other folder."""
    path = Path(signoff_dir).resolve()
    if len(path.parents) >= 3 and path.parents[1].name == "spec":
        return path.parents[2] / "model_blocks"
    return None


def _netlist_parts(text):
    """(top-level lines, {cell: its lines, .subckt to .ends}, {cell: cells its instances call})
    of a netlist, continuation lines kept with their line; ModelError for an unclosed .subckt."""
    top, cells, calls, name = [], {}, {}, None
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if name is None:
            if key == ".subckt" and len(words) > 1:
                name = words[1].lower()
                cells[name], calls[name] = [line], set()
            elif key and not key.startswith("*") and key != ".end":
                top.append(line)
            continue
        cells[name].append(line)
        if key == ".ends":
            name = None
    if name is not None:
        raise ModelError(f"the netlist's .subckt {name} has no .ends")
    for cell, lines in cells.items():
        calls[cell] = _called(lines)
    return top, cells, calls


def _called(lines):
    """Cells that the instance lines (x...) among lines call: each one's last word without '='."""
    out = set()
    for line in _logical_lines("\n".join(lines)):
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 2:
            plain = [w for w in words[1:] if "=" not in w]
            if plain:
                out.add(plain[-1].lower())
    return out


def _included(deck_text, skip):
    """{path: text} of every file that a composed deck includes (.include, .inc), but the paths
    in skip, followed into the files' own includes; the kit's .lib files are not read."""
    found, todo = {}, [(None, line) for line in deck_text.splitlines()]
    while todo:
        base, line = todo.pop(0)
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc"):
            continue
        path = Path(words[1].strip("'\""))
        if base is not None and not path.is_absolute():
            path = base / path
        path = path.resolve()
        if path in skip or path in found:
            continue
        try:
            found[path] = path.read_text()
        except OSError as error:
            raise ModelError(f"cannot read the included {path}: {error.strerror}") from None
        todo += [(path.parent, inner) for inner in found[path].splitlines()]
    return found


def shared_inputs(header, netlist):
    """(header text, netlist text) for shared block runs: the header without comment lines;
    the netlist's top-level lines and the subcircuits that the four block decks reach."""
    try:
        header_text = Path(header).read_text()
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {error.filename}: {error.strerror}") from None
    header_text = "\n".join(line for line in header_text.splitlines()
                            if line.strip() and not line.lstrip().startswith("*")) + "\n"
    top, cells, calls = _netlist_parts(netlist_text)
    full = {bench: compose_deck(BENCHES / f"{bench}.sp", header, netlist, bench)
            for bench in BLOCK_BENCHES}
    skip = {Path(header).resolve(), Path(netlist).resolve()}
    todo = set()
    for text in full.values():
        todo |= _called(text.splitlines())
        for inner in _included(text, skip).values():
            todo |= _called(inner.splitlines())
    reached = set()
    while todo:
        cell = todo.pop()
        if cell in cells and cell not in reached:
            reached.add(cell)
            todo |= calls[cell]
    lines = list(top)
    for cell in sorted(reached):                 # one order whatever the netlist's
        lines += cells[cell]
    return header_text, "\n".join(lines) + "\n"


def _key(decks, header_path, netlist_path):
    """SHA-256 of the decks (in BLOCK_BENCHES order), every included file written out."""
    digest = hashlib.sha256()
    for bench in BLOCK_BENCHES:
        digest.update(f"deck {bench}\n".encode())
        text = decks[bench].replace(str(header_path), "HEADER").replace(str(netlist_path), "NETLIST")
        digest.update(text.encode())
        files = {("HEADER" if path == header_path else "NETLIST" if path == netlist_path else str(path)): text
                 for path, text in _included(decks[bench], set()).items()}
        for name in sorted(files):
            digest.update(f"file {name}\n".encode())
            digest.update(files[name].encode())
    return digest.hexdigest()


def _compose_blocks(folder, header, netlist, corner):
    """{bench: deck text} of the four block runs on header and netlist."""
    return {bench: compose_deck(BENCHES / f"{bench}.sp", header, netlist,
                                f"{bench} for the model at {corner['name']} (column/model.py)")
            for bench in BLOCK_BENCHES}


def _run_blocks(folder, decks):
    """Run the four block decks at once, each one ngspice (one thread) in its own folder: the
    three short ones finish while settle runs. The first failure in BLOCK_BENCHES order is
    raised once all have ended."""
    with ThreadPoolExecutor(max_workers=len(BLOCK_BENCHES)) as pool:
        futures = [pool.submit(run_ngspice, decks[bench], Path(folder) / bench)
                   for bench in BLOCK_BENCHES]
    for future in futures:
        future.result()


def block_runs(folder, header, netlist, corner, share=None):
    """The four block benches' figures (block_figures), with the CPU seconds this process spent
    on them as "cpu_s" and the folder of their records as "folder".

    share None: run them in folder/blocks/<bench>/. share a folder (share_root): shared within
    the sign-off run, as the module's notes say. corner: {"name", "temp", "cap", "vdd", "vddd"}
    of the run."""
    folder = Path(folder)
    start = _cpu_children()
    if share is None:
        where = folder / "blocks"
        _run_blocks(where, _compose_blocks(where, header, netlist, corner))
        made = True
    else:
        header_text, netlist_text = shared_inputs(header, netlist)
        share = Path(share)
        share.mkdir(parents=True, exist_ok=True)
        # the key from the decks as they will run: header and netlist in a scratch folder of
        # this run, then the same decks with the entry's paths
        scratch = folder / "blocks_inputs"
        scratch.mkdir(parents=True, exist_ok=True)
        (scratch / "header.spice").write_text(header_text)
        (scratch / "cells.spice").write_text(netlist_text)
        decks = _compose_blocks(scratch, scratch / "header.spice", scratch / "cells.spice", corner)
        full = _compose_blocks(scratch, header, netlist, corner)
        for bench in BLOCK_BENCHES:
            if decks[bench].splitlines()[3:] != full[bench].splitlines()[3:]:
                raise ModelError(f"{bench}: the deck composed on the reached subcircuits differs "
                                 "from the deck on the run's netlist")
        key = _key(decks, (scratch / "header.spice").resolve(), (scratch / "cells.spice").resolve())
        where = share / f"{corner['name']}_{key[:16]}"
        with open(share / f"{where.name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            made = not (where / "done").exists()
            if made:
                if where.exists():
                    shutil.rmtree(where)             # an earlier attempt that failed
                where.mkdir()
                (where / "header.spice").write_text(header_text)
                (where / "cells.spice").write_text(netlist_text)
                own = _compose_blocks(where, where / "header.spice", where / "cells.spice", corner)
                if _key(own, (where / "header.spice").resolve(), (where / "cells.spice").resolve()) != key:
                    raise ModelError("the shared block decks do not give their key again")
                _run_blocks(where, own)
                (where / "done").write_text(f"key {key}\nmade by {folder}\n")
    result = block_figures(where, corner)
    result["cpu_s"] = _cpu_children() - start
    result["folder"] = str(where)
    folder.mkdir(parents=True, exist_ok=True)
    how = "made by this run" if made else "made by an earlier run of this sign-off run (" + \
        (where / "done").read_text().splitlines()[-1] + ")"
    (folder / "blocks.txt").write_text(f"block runs in {where}, {how}\n")
    return result


def block_figures(folder, corner):
    """{bench.figure: value} from the block runs' logs and records in folder/<bench>/."""
    folder = Path(folder)
    result = {}
    for bench in ("ota1_loop", "ota2_loop"):
        try:
            log = (folder / bench / "run.log").read_text(errors="replace")
        except OSError as error:
            raise ModelError(f"{bench}: cannot read its log ({error.strerror})") from None
        for name, value in figures(log, LOOP_FIGURES, bench).items():
            result[f"{bench}.{name}"] = value
    try:
        record = read_wrdata(folder / "settle" / "settle.txt", settle.VECTORS)
        seconds, step, _ = settle.settle(record, corner["vdd"], corner["vddd"])
        t0, t1 = settle_window(record, corner["vdd"], corner["vddd"])
        slope = max_slope(record, t0, t1, step)
    except (ValueError, OSError) as error:
        raise ModelError(f"settle: {error}") from None
    if step < MIN_STEP_FRACTION * SETTLE_STEP_V:
        raise ModelError(f"settle: x1 stepped {step:.4g} V where the bench applies "
                         f"{SETTLE_STEP_V} V: the first integrator does not integrate its step")
    result.update({"settle.settle_ns": seconds * 1e9, "settle.step_v": step,
                   "settle.window_ns": (t1 - t0) * 1e9, "settle.slope_v_per_ns": slope * 1e-9})
    try:
        with open(ROOT / "column" / "gains.toml", "rb") as stream:
            units = int(tomllib.load(stream)["units"]["cs1"])
        shares = noise_bench.shares(str(folder / "noise"), corner["temp"], corner["cap"], units)
    except (ValueError, OSError, KeyError) as error:
        raise ModelError(f"noise: {error}") from None
    for name in ("switch_uv", "ota_uv", "flicker_uv", "total_uv"):
        result[f"noise.{name}"] = shares[name]
    return result


# ---- parameters -------------------------------------------------------------------------------

def settle_time(step_v, tau_ns, sr, band=settle.BAND):
    """ns that the model's settling (tau behind the slew limit sr, V/ns; 0: none) takes to
    bring a step to within band*|step| (column_model.sv): tau*ln(|d|/tol) when linear, else
    (|d| - sr*tau)/sr + tau*ln(sr*tau/tol)."""
    if not (tau_ns > 0 and step_v != 0 and sr >= 0):
        raise ModelError(f"settling: tau_ns {tau_ns} must be positive, step_v {step_v} non-zero "
                         f"and sr {sr} not negative")
    d, tol = abs(step_v), band * abs(step_v)
    if sr == 0 or d <= sr * tau_ns:
        return tau_ns * math.log(d / tol)
    return (d - sr * tau_ns) / sr + tau_ns * math.log(sr * tau_ns / tol)


def dead_time(settle_ns, step_v, tau_ns, sr):
    """ns the settle bench took beyond the model's settling of its step (the phase's start,
    the switches' kick and the overshoot, which the model does not draw); 0 if none."""
    return max(0.0, settle_ns - settle_time(step_v, tau_ns, sr))


def moved(step_v, tau_ns, sr, t_ns):
    """How far the model's settling (column_model.sv) has moved x1 towards a step after t_ns."""
    d = abs(step_v)
    if sr == 0 or d <= sr * tau_ns:
        gone = d * (1 - math.exp(-t_ns / tau_ns))
    else:
        ts = (d - sr * tau_ns) / sr
        gone = sr * t_ns if t_ns <= ts else d - sr * tau_ns * math.exp(-(t_ns - ts) / tau_ns)
    return math.copysign(gone, step_v)


def window_for_model(blocks, tau_ns, sr):
    """(tw, how): the model's settling window from the settle bench.

    Settled inside the phase: tw = window - dead time (dead_time), so that the model settles
    the bench's step in the bench's settle_ns. Not settled when the phase ended (settle_ns
    within SETTLED_MARGIN_NS of the window): tw such that the model's step of SETTLE_STEP_V
    moves x1 as far as the bench's step_v did (bisection, a fixed count), at most the window."""
    window, settle_ns, step = (blocks["settle.window_ns"], blocks["settle.settle_ns"],
                               blocks["settle.step_v"])
    if settle_ns < window - SETTLED_MARGIN_NS:
        dead = dead_time(settle_ns, step, tau_ns, sr)
        if dead >= window:
            raise ModelError(f"settle: dead time {dead:.3g} ns fills the window {window:.3g} ns")
        return window - dead, (f"window {window:.4g} ns (P2 rise to the CLK rise that ends phi2) "
                               f"less a dead time {dead:.3g} ns, so that tau1 and sr1 settle its "
                               f"step {step:.4g} V in its settle_ns {settle_ns:.4g}")
    if moved(SETTLE_STEP_V, tau_ns, sr, window) <= step:
        return window, f"window {window:.4g} ns; x1 had not settled when phi2 ended"
    lo, hi = 0.0, window
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if moved(SETTLE_STEP_V, tau_ns, sr, mid) < step:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi), (f"x1 had not settled when phi2 ended ({window:.4g} ns): the time "
                             f"in which tau1 and sr1 move a {SETTLE_STEP_V} V step as far as the "
                             f"bench's x1 moved, {step:.4g} V")


def gains_toml(path=ROOT / "column" / "gains.toml"):
    """c1, c2, k1, k2, b as the ratios of the drawn units in column/gains.toml ([units]), exact
    where [gains] is rounded (c2 = 3/7)."""
    with open(path, "rb") as stream:
        units = tomllib.load(stream)["units"]
    try:
        return {"c1": units["cs1"] / units["ci1"], "c2": units["cs2"] / units["ci2"],
                "k1": units["ck1"] / units["cb"], "k2": units["ck2"] / units["cb"], "b": 1.0}
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ModelError(f"{path}: [units] cannot give the gains ({error})") from None


def parameters(blocks, gains=None):
    """(params, sources): the model's parameters at a corner from the block figures."""
    gains = gains or gains_toml()
    tau1, tau2 = blocks["ota1_loop.tau_ns"], blocks["ota2_loop.tau_ns"]
    sr1 = blocks["settle.slope_v_per_ns"]
    if not sr1 > 0:
        raise ModelError(f"settle: x1 never moves towards the step (steepest slope {sr1} V/ns)")
    tw, how = window_for_model(blocks, tau1, sr1)
    k = noise.decimation_factor()
    white = math.hypot(blocks["noise.switch_uv"], blocks["noise.ota_uv"]) * 1e-6 / k
    params = dict(IDEAL)
    params.update(gains)
    params.update({
        "a1": 10 ** (blocks["ota1_loop.a0_db"] / 20), "a2": 10 ** (blocks["ota2_loop.a0_db"] / 20),
        "tau1": tau1, "tau2": tau2,
        "sr1": sr1, "sr2": 0.0, "tw": tw,
        "xmax1": SWING_V, "xmax2": SWING_V,
        "nw_rms": white, "nf_rms": blocks["noise.flicker_uv"] * 1e-6, "seed": 1.0,
    })
    sources = {
        "c1": "Cs1/Ci1, units of column/gains.toml", "c2": "Cs2/Ci2, units of column/gains.toml",
        "k1": "Ck1/Cb, units of column/gains.toml", "k2": "Ck2/Cb, units of column/gains.toml",
        "b": "Cb/Cb", "span": "V, VREFP - VREFN",
        "a1": f"V/V, ota1_loop a0_db = {blocks['ota1_loop.a0_db']:.4g}",
        "a2": f"V/V, ota2_loop a0_db = {blocks['ota2_loop.a0_db']:.4g}",
        "tau1": "ns, ota1_loop tau_ns", "tau2": "ns, ota2_loop tau_ns",
        "sr1": "V/ns, settle bench: steepest slope of x1 towards its step",
        "sr2": "V/ns, none (no bench measures it)",
        "tw": f"ns, settle bench: {how}",
        "xmax1": "V, OTA swing of the plan (architecture.md), an estimate",
        "xmax2": "V, OTA swing of the plan (architecture.md), an estimate",
        "e0": "DAC unit 0 error, relative", "e1": "DAC unit 1 error, relative",
        "e2": "DAC unit 2 error, relative",
        "o0": "V referred to y, comparator th = -0.6", "o1": "V referred to y, comparator th = 0",
        "o2": "V referred to y, comparator th = +0.6",
        "nw_rms": f"V, noise bench switch_uv {blocks['noise.switch_uv']:.3g} and ota_uv "
                  f"{blocks['noise.ota_uv']:.3g} over the decimation factor {k:.4f}, an estimate",
        "nf_rms": "V, noise bench flicker_uv as an offset a frame, an estimate",
        "seed": "fixed",
    }
    return params, sources


def write_params(path, params, sources=None, note=""):
    """The parameter file: every name of IDEAL once, `name = number  # source`."""
    missing = [name for name in IDEAL if name not in params]
    if missing:
        raise ModelError(f"parameters: no value for {missing}")
    lines = ["# Generated by column/model.py (python3 -m column.model); read by "
             "model/column_model.sv with +params=FILE."]
    if note:
        lines.append(f"# {note}")
    for name in IDEAL:
        value = float(params[name])
        if not math.isfinite(value):
            raise ModelError(f"parameters: {name} = {value} is not finite")
        comment = f"  # {sources[name]}" if sources and name in sources else ""
        lines.append(f"{name} = {value!r}{comment}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} of a parameter file, with the checks that column_model makes: every name
    once, `name = number` lines, nothing unknown. ModelError naming the line otherwise."""
    found = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", body)
        if not match:
            raise ModelError(f"{path}, line {number}: not 'name = number': {line}")
        name, value = match.groups()
        if name not in IDEAL:
            raise ModelError(f"{path}, line {number}: unknown parameter '{name}'")
        if name in found:
            raise ModelError(f"{path}, line {number}: '{name}' given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}, line {number}: not 'name = number': {line}") from None
    missing = [name for name in IDEAL if name not in found]
    if missing:
        raise ModelError(f"{path} holds no line for {missing}")
    return found


# ---- the model in Icarus ----------------------------------------------------------------------

def compile_model(folder):
    """Compile the ramp bench (column_seq, column_model, column_decim) into folder; its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "column_ramp_tb.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(out)] + [str(ROOT / s) for s in SOURCES]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run iverilog: {error.strerror}") from None
    if done.returncode != 0 or not out.exists():
        raise ModelError(f"iverilog exited {done.returncode}: {done.stderr.strip()[:400]}")
    return out


def rot_flag(rot):
    """ROT as 0 or 1 for +rot=: False/True or 0/1; ModelError for anything else."""
    if isinstance(rot, (bool, np.bool_)) or (isinstance(rot, (int, np.integer)) and rot in (0, 1)):
        return int(rot)
    raise ModelError(f"ROT must be False/True or 0/1, got {rot!r}")


def run_model(vvp, params_path, out_csv, lo, hi=None, points=1, rot=False):
    """Run the model over `points` inputs from lo to hi; (inputs, outputs, swings).

    params_path None runs the ideal loop. rot: ROT held high through the run (the first DAC's
    units rotated). swings = (max |x1|, max |x2|) over all frames."""
    cmd = ["vvp", "-n", str(vvp), f"+out={out_csv}", f"+points={points}", f"+lo={lo!r}",
           f"+rot={rot_flag(rot)}"]
    if points > 1:
        cmd.append(f"+hi={hi!r}")
    if params_path is not None:
        cmd.append(f"+params={params_path}")
    try:
        done = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error.strerror}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"FATAL|error", text, re.I):
        raise ModelError(f"the model run exited {done.returncode}: {text.strip()[-400:]}")
    found = figures(text, ("frames", "max_abs_x1_v", "max_abs_x2_v"), "model run")
    if int(found["frames"]) != points:
        raise ModelError(f"the model run gave {found['frames']} frames, not {points}")
    try:
        inputs, outputs = ramp.read_record(out_csv) if points >= ramp.MIN_POINTS else _short(out_csv)
    except ValueError as error:
        raise ModelError(str(error)) from None
    if len(inputs) != points:
        raise ModelError(f"{out_csv} holds {len(inputs)} inputs, not {points}")
    return inputs, outputs, (found["max_abs_x1_v"], found["max_abs_x2_v"])


def _short(path):
    """(inputs, outputs) of a record too short for column.ramp's fit (one or two inputs)."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != ramp.HEADER:
        raise ValueError(f"{path}: no header '{ramp.HEADER}'")
    pairs = []
    for number, line in enumerate(lines[1:], 2):
        try:
            u, o = (float(x) for x in line.split(","))
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a pair of numbers: '{line}'") from None
        pairs.append((u, o))
    return np.array([p[0] for p in pairs]), np.array([p[1] for p in pairs])


# ---- mismatch: the DAC unit's sigma from the kit's card and the drawn unit ------------------

def card_sigma(header_path):
    """A of the cap_cmim mismatch card: agauss(1, A, 1) scaled by 1/sqrt(l*w*1e12), found in
    capacitors_mod_mismatch.lib beside the header's cornerCAP.lib."""
    try:
        header = Path(header_path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the header {header_path}: {error.strerror}") from None
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)", header, re.M | re.I)
    if not match:
        raise ModelError(f"{header_path}: no .lib line of cornerCAP.lib (the kit's capacitors)")
    card = Path(match.group(1)).with_name("capacitors_mod_mismatch.lib")
    try:
        text = card.read_text()
    except OSError:
        raise ModelError(f"the kit's mismatch card {card} cannot be read") from None
    block = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.S | re.I)
    if not block:
        raise ModelError(f"{card}: no .subckt cap_cmim")
    gauss = re.search(r"agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", block.group(1))
    scale = re.search(r"/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*1e12\s*\)", block.group(1), re.I)
    if not gauss or not scale:
        raise ModelError(f"{card}: cap_cmim's mismatch is not agauss(1, A, ...)/sqrt(l*w*1e12)")
    return float(gauss.group(1)), card


def _metres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip().lower())
    if not match:
        raise ModelError(f"cannot read the length '{text}'")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def unit_areas_um2(netlist_text):
    """[area of DAC unit k's P half + N half, k = 0..2] in um^2: the cap_cmim devices on the
    bottom-plate nets bp<k>, bn<k> (xnet_bp0 when extracted, BP0 in sc_int1's schematic)."""
    areas = [0.0, 0.0, 0.0]
    for line in _logical_lines(netlist_text):
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        for node in words[1:3]:
            match = re.search(r"(?:^|[._])b[pn]([012])$", node.lower())
            if match:
                w = l = m = None
                for word in words[4:]:
                    key, _, value = word.partition("=")
                    if key.lower() == "w":
                        w = _metres(value)
                    elif key.lower() == "l":
                        l = _metres(value)
                    elif key.lower() == "m":
                        m = float(value)
                if w is None or l is None:
                    raise ModelError(f"a DAC unit capacitor without w or l: '{line}'")
                areas[int(match.group(1))] += w * l * 1e12 * (m or 1.0)
                break
    if min(areas) <= 0:
        raise ModelError(f"no cap_cmim found on every DAC unit's bottom plates (areas {areas} um2)")
    return areas


def comparator_bound_v(config=ROOT / "signoff" / "column.toml"):
    """The comparator_offset row's bound (sigma referred to y), in V."""
    with open(config, "rb") as stream:
        rows = tomllib.load(stream).get("spec", [])
    for row in rows:
        if row.get("name") == "comparator_offset":
            if row.get("unit") != "mV" or "max" not in row:
                raise ModelError("comparator_offset row: expected a max in mV")
            return float(row["max"]) * 1e-3
    raise ModelError(f"{config}: no comparator_offset row")


def patterns():
    """The 8 sign patterns of three terms, (+,+,+) first."""
    return [tuple(1 - 2 * bit for bit in bits) for bits in product((0, 1), repeat=3)]


def worst(results, key="rms"):
    """The result with the largest value of key (the first of equal ones)."""
    if not results:
        raise ModelError("no result to pick the worst from")
    best = results[0]
    for result in results[1:]:
        if result[key] > best[key]:
            best = result
    return best


# ---- the two entries ------------------------------------------------------------------------

def _env():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist",
                                                                    "corner", "temp", "cap", "vdd", "vddd")}
        corner = {"name": env["corner"], "temp": float(env["temp"]), "cap": env["cap"],
                  "vdd": float(env["vdd"]), "vddd": float(env["vddd"])}
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set (signoff sets it)") from None
    except ValueError as error:
        raise ModelError(f"a supply or temperature is not a number: {error}") from None
    return Path(env["dir"]), env["header"], env["netlist"], corner


def corner_parameters(folder, header, netlist, corner, share=None):
    """Block runs at the corner (shared when share is a folder: block_runs), then the
    parameter file folder/params.txt; (params, sources, blocks)."""
    blocks = block_runs(folder, header, netlist, corner, share)
    params, sources = parameters(blocks)
    write_params(folder / "params.txt", params, sources, f"block runs at {corner['name']}")
    return params, sources, blocks


def model_ramp(folder, header, netlist, corner, out=print, share=None):
    """The model_ramp bench; prints its figures through out. Returns (pick, pick_rot): the worst
    pattern's result with ROT low and with ROT high."""
    params, sources, blocks = corner_parameters(folder, header, netlist, corner, share)
    for name in ("ota1_loop.a0_db", "ota1_loop.tau_ns", "ota2_loop.a0_db", "ota2_loop.tau_ns",
                 "settle.settle_ns", "settle.window_ns", "noise.total_uv"):
        out(f"{name.replace('.', '_')} = {blocks[name]:.6g}")
    out(f"sr1_v_per_ns = {params['sr1']:.6g}")
    card_a, card = card_sigma(header)
    areas = unit_areas_um2(Path(netlist).read_text())
    sigmas = [card_a / math.sqrt(area) for area in areas]
    offset = N_SIGMA * comparator_bound_v()
    out(f"dac_unit_area_um2 = {areas[0]:.6g}")
    out(f"dac_unit_sigma_pct = {sigmas[0] * 100:.6g}")
    out(f"comparator_offset_v = {offset:.6g}")
    start = _cpu_children()
    vvp = compile_model(folder / "model")
    runs = []
    for dac in patterns():
        for comp in patterns():
            trial = dict(params)
            for i in range(3):
                trial[f"e{i}"] = dac[i] * N_SIGMA * sigmas[i]
                trial[f"o{i}"] = comp[i] * offset
            tag = "".join("+" if s > 0 else "-" for s in dac) + "_" + "".join("+" if s > 0 else "-" for s in comp)
            path = folder / "model" / f"params_{tag}.txt"
            write_params(path, trial, sources, f"DAC units and comparators at pattern {tag}")
            # one parameter file, both modes: the same units, thresholds and noise draws
            for rot in (False, True):
                record = folder / "model" / (f"ramp_rot_{tag}.csv" if rot else f"ramp_{tag}.csv")
                runs.append((rot, dac, comp, tag, trial, path, record))
    # MODEL_JOBS runs of vvp at once, each its own record; results kept in the runs' order
    with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        done = list(pool.map(lambda run: run_model(vvp, run[5], run[6], -RAMP_HALF_V, RAMP_HALF_V,
                                                   RAMP_POINTS, run[0]), runs))
    results = {False: [], True: []}          # ROT low, ROT high
    for (rot, dac, comp, tag, trial, _, _), (u, o, swing) in zip(runs, done):
        rms, peak = ramp.rms_and_peak(u, o)
        results[rot].append({"rms": rms, "peak": peak, "swing": swing, "dac": dac,
                             "comp": comp, "tag": tag, "params": trial})
    pick, pick_rot = worst(results[False]), worst(results[True])
    every = results[False] + results[True]
    for i in range(3):
        out(f"dac_error_ppm_{i} = {pick['params'][f'e{i}'] * 1e6:.6g}")
        out(f"comparator_offset_mv_{i} = {pick['params'][f'o{i}'] * 1e3:.6g}")
    for i in range(3):
        out(f"dac_error_ppm_rot_{i} = {pick_rot['params'][f'e{i}'] * 1e6:.6g}")
        out(f"comparator_offset_mv_rot_{i} = {pick_rot['params'][f'o{i}'] * 1e3:.6g}")
    out(f"max_abs_x1_v = {max(r['swing'][0] for r in every):.6g}")
    out(f"max_abs_x2_v = {max(r['swing'][1] for r in every):.6g}")
    out(f"peak_error_any_pattern_mv = {max(r['peak'] for r in results[False]) * 1e3:.6g}")
    out(f"peak_error_any_pattern_rot_mv = {max(r['peak'] for r in results[True]) * 1e3:.6g}")
    out(f"model_cpu_s = {_cpu_children() - start:.4g}")
    out(f"blocks_cpu_s = {blocks['cpu_s']:.4g}")
    out(f"rms_error_mv = {pick['rms'] * 1e3:.6g}")
    out(f"peak_error_mv = {pick['peak'] * 1e3:.6g}")
    out(f"rms_error_rot_mv = {pick_rot['rms'] * 1e3:.6g}")
    out(f"peak_error_rot_mv = {pick_rot['peak'] * 1e3:.6g}")
    (folder / "worst_pattern.txt").write_text(f"{pick['tag']}\n")
    (folder / "worst_pattern_rot.txt").write_text(f"{pick_rot['tag']}\n")
    return pick, pick_rot


def agreement(folder, u, u_hat, header, netlist, corner, rot=False, share=None):
    """(|model u_hat - transistor u_hat| / FS * 100 in %FS, model u_hat, block figures).

    rot: the converter run's ROT (its post reads SIGNOFF_ROT); the model runs with +rot=1 when
    it is high, so that its units rotate as the transistors' did."""
    rot = rot_flag(rot)                      # a bad mode fails before any block run
    folder = Path(folder)
    params, sources, blocks = corner_parameters(folder, header, netlist, corner, share)
    vvp = compile_model(folder / "model")
    _, outputs, _ = run_model(vvp, folder / "params.txt", folder / "model" / "at_u.csv", u,
                              rot=rot)
    model_u_hat = float(outputs[0])
    return abs(model_u_hat - u_hat) / FS_V * 100, model_u_hat, blocks


def main(argv):
    if len(argv) > 1:
        raise SystemExit("model: usage: python3 -m column.model (a command bench; signoff sets "
                         "SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _TEMP, _CAP, _VDD, _VDDD)")
    try:
        folder, header, netlist, corner = _env()
        model_ramp(folder, header, netlist, corner, share=share_root(folder))
    except (ModelError, ValueError, OSError) as error:
        raise SystemExit(f"model: {error}")
    cpu.report()


if __name__ == "__main__":
    main(sys.argv)

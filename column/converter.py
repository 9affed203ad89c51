"""Converter bench post script: frames, errors and power

Records that the deck writes in its run folder (wrdata, time-value pairs): codes.txt (VECTORS),
decisions.txt (DECISIONS), units.txt (UNITS, the first DAC's unit gates) and states.txt
(STATES). The run's ROT comes from SIGNOFF_ROT (0 where no row sets it, as the deck's
`.param rot = 0`); code_mismatches counts the valid cycles whose CODE is not the popcount of the
driver nodes or whose units, as the DAC gates select them, are not column.decimate's
rotated_units of the frame's codes in that mode.
"""

import os
import re
import sys
import tomllib

import numpy as np

from column.decimate import decimate, rotated_units
from column.waves import at as sample, average, crossings, read_wrdata
from column import cpu

FS_V = 1.6
CYCLES = 64
FRAMES = 2  # the deck's default .param frames, where no row sets SIGNOFF_FRAMES

# Record columns, each a wrdata (time, value) pair
VECTORS = ("clk", "code0", "code1", "valid", "ready", "inps", "inns", "iavdd", "idvdd")
DECISIONS = ("d0", "d1", "d2", "s0", "s1", "s2")  # driver nodes, comparator inputs (differential)
STATES = ("x1", "x2")  # integrator outputs (differential)
# The first DAC's unit gates (clkgen's DP_j and DN_j, at AVDD): in phi2, DP_j high takes unit j
# to VREFP, DN_j high to VREFN. They are the selection that the DAC really makes from the
# driver nodes d and the pointer R0..R2, one complex gate a unit and rail (design review R19).
UNITS = ("dp0", "dp1", "dp2", "dn0", "dn1", "dn2")


def expected_frames(environ=os.environ):
    """Frames that the deck runs: SIGNOFF_FRAMES where a row sets it, else FRAMES."""
    text = environ.get("SIGNOFF_FRAMES")
    if text is None:
        return FRAMES
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not (np.isfinite(value) and value >= 1 and value == int(value)):
        raise ValueError(f"SIGNOFF_FRAMES = {text!r} is not a whole number of frames of at least 1")
    return int(value)


def expected_rot(environ=os.environ):
    """ROT of the run, False or True: SIGNOFF_ROT where a row sets it (0 or 1), else False,
    the deck's default `.param rot = 0`. Anything else is refused: a mode the post script
    cannot name would judge the DAC against the wrong selection."""
    text = environ.get("SIGNOFF_ROT")
    if text is None:
        return False
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if value not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_ROT = {text!r} is not 0 or 1 (ROT low or high)")
    return value == 1.0


def frames(record, vddd, partial=False):
    """A list of frames: each (codes, times of the codes). With partial, a last frame whose
    VALID is still high at the record's last falling CLK edge (a run cut short) is dropped."""
    t, clk = record["clk"]
    edges = crossings(t, clk, vddd / 2, rising=False)
    if len(edges) < CYCLES:
        raise ValueError(f"only {len(edges)} falling CLK edges in the record")

    # Read at CLK falls, since the sequencer changes CODE and VALID at the rise
    valid = sample(*record["valid"], edges) > vddd / 2
    bits = [(sample(*record[name], edges) > vddd / 2).astype(int) for name in ("code0", "code1")]
    codes = bits[0] + 2 * bits[1]

    # Split into runs of valid codes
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


def period_of(found):
    return float(np.median(np.diff(found[0][1])))


def span_of(found):
    """(begin, end) of the frames, from the first frame's start edge three cycles ahead of its
    first read to the rise after the last frame's last read."""
    period = period_of(found)
    return found[0][1][0] - 3.5 * period, found[-1][1][-1] + 0.5 * period


def strobe(reads, period):
    """The comparator strobes that decided the codes read at `reads`, less 0.5 ns.
    A code read at a CLK fall was registered at the rise before, from the decision latched at
    the fall one period before the read. Sampling 0.5 ns early gives the settled input that
    the comparator decides on."""
    return reads - period - 0.5e-9


def analyse(record, vdd, vddd, span=0.9, partial=False):
    """Decimated values, inputs, errors (%FS) and power (mW) of every frame in the record."""
    found = frames(record, vddd, partial)
    if not found:
        raise ValueError("no whole frame in the record (VALID never rose, or the run ended inside the first frame)")
    results = []
    for codes, times in found:
        # Input at the frame's centre
        centre = float(np.mean(times))
        u = float(sample(*record["inps"], centre) - sample(*record["inns"], centre))
        u_hat = decimate([int(code) for code in codes], span)
        results.append({"u": u, "u_hat": u_hat, "error_pct_fs": (u_hat - u) / FS_V * 100, "first_code": int(codes[0])})

    # Average power over all frames, from source currents that are negative when delivering
    begin, end = span_of(found)
    power = -sum(volts * average(*record[name], begin, end) for name, volts in (("iavdd", vdd), ("idvdd", vddd)))
    return results, power * 1e3


def count_flags(record, decided, vdd, found):
    """For each frame, a flag a valid cycle: True where its CODE differs from the popcount of
    the driver nodes at the CLK rise that registered it."""
    period = period_of(found)
    flags = []
    for codes, times in found:
        registered = times - period / 2
        count = sum((sample(*decided[name], registered) > vdd / 2).astype(int) for name in ("d0", "d1", "d2"))
        flags.append(count != codes)
    return flags


def decisions(record, decided, vdd, vddd, found):
    """(code mismatches over the frames, [(s0, s1, s2) at the first strobe of each frame]).
    A mismatch is a valid cycle whose CODE differs from the popcount of the driver nodes at the
    CLK rise that registered it: the DAC and the logic read the same nodes."""
    period = period_of(found)
    mismatches = int(sum(np.sum(flags) for flags in count_flags(record, decided, vdd, found)))
    first = [tuple(float(sample(*decided[name], strobe(times[0], period))) for name in ("s0", "s1", "s2"))
             for _, times in found]
    return mismatches, first


def selected_units(units, vdd, found):
    """For each frame, the first DAC's selection read from its gates, n x 3: 1 where DP_j is
    high and DN_j low (unit j to VREFP), 0 where DN_j is high and DP_j low, -1 where both or
    neither is (a unit on both rails or on none). Read in the middle of the phi2 that each code
    steers: the code read at a CLK fall was decided at the fall one period before and
    registered at the rise between, so its phi2 is the low half-cycle ending at that rise."""
    period = period_of(found)
    out = []
    for k, (_, times) in enumerate(found, 1):
        moments = times - 0.75 * period
        high = {}
        for name in UNITS:
            t, v = units[name]
            if moments[0] < t[0] or moments[-1] > t[-1]:
                raise ValueError(f"units.txt holds no {name} at the phi2 of every code of frame {k}")
            high[name] = sample(t, v, moments) > vdd / 2
        picked = np.full((len(times), 3), -1, dtype=int)
        for j in range(3):
            dp, dn = high[f"dp{j}"], high[f"dn{j}"]
            picked[dp & ~dn, j] = 1
            picked[dn & ~dp, j] = 0
        out.append(picked)
    return out


def unit_flags(units, vdd, found, rot):
    """For each frame, a flag a valid cycle: True where the units that the DAC gates select
    differ from the selection of the frame's codes (column.decimate.rotated_units: the
    thermometer with ROT low, the rotated units with ROT high, the pointer at 0 at the frame's
    start)."""
    return [np.any(picked != rotated_units(np.asarray(codes, dtype=int), rot), axis=1)
            for picked, (codes, _) in zip(selected_units(units, vdd, found), found)]


def frame_states(states, found):
    """[(x1, x2 at the first strobe, x1, x2 at the last strobe)] for each frame.
    Both integrators have just been reset at the first strobe. The last strobe shows the
    residue that the next frame's reset must clear."""
    period = period_of(found)
    out = []
    for k, (_, times) in enumerate(found, 1):
        moments = strobe(times[[0, -1]], period)
        values = []
        for name in STATES:
            t, v = states[name]
            if moments[0] < t[0] or moments[-1] > t[-1]:
                raise ValueError(f"states.txt holds no {name} at the strobes of frame {k}")
            values.append(sample(t, v, moments))
        (first_x1, end_x1), (first_x2, end_x2) = values
        out.append(tuple(float(value) for value in (first_x1, first_x2, end_x1, end_x2)))
    return out


def swings(states, found):
    """Largest |x1| and |x2| from the first frame's start to the last frame's end."""
    begin, end = span_of(found)
    out = []
    for name in STATES:
        t, v = states[name]
        inside = (t >= begin) & (t <= end)
        if not inside.any():
            raise ValueError(f"states.txt holds no {name} inside the frames")
        out.append(float(np.max(np.abs(v[inside]))))
    return out


def summer_division(path=None):
    """(Cb + Ck1 + Ck2)/Cb of the middle comparator, from column/gains.toml."""
    path = path or os.path.join(os.path.dirname(__file__), "gains.toml")
    with open(path, "rb") as stream:
        units = tomllib.load(stream)["units"]
    return (units["cb"] + units["ck1"] + units["ck2"] + abs(units["cr"][1])) / units["cb"]


CELLS_INCLUDE = re.compile(r"^\.include\s+cells\.spice\s*$", re.I)
# the converter bench's own parameters, which a row's `at` sets and the block decks don't take
RUN_PARAMETER = re.compile(r"^\.param\s+(u|frames|rot)\s*=", re.I)


def run_header(run_sp, out):
    """Write the header that signoff put ahead of a deck bench's cells into `out`, and return
    its path. signoff names $SIGNOFF_HEADER for a deck bench's post but writes the header only
    into run.sp: its lines before `.include cells.spice` (models and corner, options,
    temperature, supplies), less the run's own `.param u`, `frames` and `rot`, which the block
    decks don't take."""
    lines = open(run_sp).read().splitlines()
    ends = [i for i, line in enumerate(lines) if CELLS_INCLUDE.match(line)]
    if not ends:
        raise ValueError(f"{run_sp}: no '.include cells.spice' line ends signoff's header")
    header = [line for line in lines[:ends[0]] if not RUN_PARAMETER.match(line)]
    if not any(line.lower().startswith(".lib") for line in header):
        raise ValueError(f"{run_sp}: the lines ahead of '.include cells.spice' hold no .lib line of the kit")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as stream:
        stream.write("\n".join(header) + "\n")
    return out


def model_agreement(results, folder, environ=os.environ, runner=None):
    """Print model_u_hat and model_diff_pct_fs for a corner run, or model_diff_pct_fs = nan and
    the reason; never raises (R13). The model runs its blocks at the run's corner on the run's
    own cells, in FOLDER/model, and converts the run's u (SIGNOFF_U, else the measured input).
    model_diff_pct_fs is the largest |model_u_hat - u_hat| over the frames, in %FS. The model
    runs with the run's ROT (SIGNOFF_ROT, expected_rot), so that its units rotate as the
    transistors' did, and shares its block runs within the sign-off run (column.model,
    share_root). runner(folder, u, u_hat, header, netlist, corner, rot=rot, share=share) stands
    in for column.model.agreement in tests."""
    seed = environ.get("SIGNOFF_SEED", "")
    if seed:
        print(f"model: not run in a mismatch sample (seed {seed}); model_agreement is a corner row")
        return None
    try:
        from column import model
        runner = runner or model.agreement
        u = float(environ["SIGNOFF_U"]) if environ.get("SIGNOFF_U") else results[0]["u"]
        corner = {"name": environ["SIGNOFF_CORNER"], "temp": float(environ["SIGNOFF_TEMP"]),
                  "cap": environ["SIGNOFF_CAP"], "vdd": float(environ["SIGNOFF_VDD"]),
                  "vddd": float(environ["SIGNOFF_VDDD"])}
        u_hat = results[0]["u_hat"]
        rot = expected_rot(environ)
        header = environ["SIGNOFF_HEADER"]
        if not os.path.exists(header) and os.path.exists(os.path.join(folder, "run.sp")):
            header = run_header(os.path.join(folder, "run.sp"), os.path.join(folder, "model", "header.spice"))
        share = model.share_root(folder)
        _, model_u_hat, blocks = runner(os.path.join(folder, "model"), u, u_hat, header,
                                        environ["SIGNOFF_NETLIST"], corner, rot=rot, share=share)
        if blocks.get("folder"):
            print(f"model: block runs in {blocks['folder']} ({blocks['cpu_s']:.1f} s of CPU here)")
        diff = max(abs(model_u_hat - result["u_hat"]) for result in results) / FS_V * 100
        if not np.isfinite(diff):
            raise ValueError(f"the model's output {model_u_hat!r} is not a number")
    except Exception as error:    # any failure of the model leaves the transistor figures (R13)
        reason = " | ".join(str(error).splitlines()) or type(error).__name__
        if isinstance(error, KeyError):
            reason = f"{error.args[0]} is not set"
        print(f"model: failed: {reason}")
        print("model_diff_pct_fs = nan")
        return None
    print(f"model_u_hat = {model_u_hat:.6f}")
    print(f"model_diff_pct_fs = {diff:.4f}")
    return diff


def main(argv):
    """Print `name = number` lines for signoff, then exit non-zero unless the record holds the
    deck's whole frames. The run's ROT comes from SIGNOFF_ROT (expected_rot). --partial serves runs that ngspice stopped early (the Makefile's
    design review runs): it drops a last frame cut short, counts it as frames_cut and prints
    the frames before it."""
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
        wanted = expected_frames()
        rot = expected_rot()
    except ValueError as error:
        raise SystemExit(f"converter: {error}")

    # Read and measure every record before printing
    try:
        record = read_wrdata(os.path.join(folder, "codes.txt"), VECTORS)
        results, power_mw = analyse(record, vdd, vddd, partial=partial)
        cut = int(partial and cut_short(record, vddd))
        found = frames(record, vddd, partial)
        decided = read_wrdata(os.path.join(folder, "decisions.txt"), DECISIONS)
        _, first = decisions(record, decided, vdd, vddd, found)
        counted = count_flags(record, decided, vdd, found)
        units = read_wrdata(os.path.join(folder, "units.txt"), UNITS)
        steered = unit_flags(units, vdd, found, rot)
        division = summer_division()
        states = read_wrdata(os.path.join(folder, "states.txt"), STATES)
        swing1, swing2 = swings(states, found)
        held = frame_states(states, found)
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"converter: {error}")

    # Print each frame
    for k, result in enumerate(results, 1):
        print(f"u_in_{k} = {result['u']:.6f}")
        print(f"u_hat_{k} = {result['u_hat']:.6f}")
        print(f"error_pct_fs_{k} = {result['error_pct_fs']:.4f}")
        print(f"first_code_{k} = {result['first_code']}")
        # Refer the middle comparator input to y, b*u after the reset
        print(f"first_y_v_{k} = {first[k - 1][1] * division:.4f}")
        for j, value in enumerate(first[k - 1]):
            print(f"first_s{j}_mv_{k} = {value * 1e3:.2f}")
        for name, value in zip(("first_x1", "first_x2", "end_x1", "end_x2"), held[k - 1]):
            print(f"{name}_v_{k} = {value:.4f}")

    # Print the figures over all frames
    u_hats = [result["u_hat"] for result in results]
    print(f"frames = {len(results)}")
    if partial:
        print(f"frames_cut = {cut}")
    # code_mismatches: valid cycles whose CODE is not the popcount of the driver nodes, or
    # whose units, as the DAC gates select them, are not the selection of the codes in the
    # run's mode; each cycle counts once
    print(f"rot = {int(rot)}")
    print(f"count_mismatches = {sum(int(np.sum(f)) for f in counted)}")
    print(f"unit_mismatches = {sum(int(np.sum(f)) for f in steered)}")
    print(f"code_mismatches = {sum(int(np.sum(a | b)) for a, b in zip(counted, steered))}")
    print(f"max_abs_x1_v = {swing1:.4f}")
    print(f"max_abs_x2_v = {swing2:.4f}")
    print(f"max_error_pct_fs = {max(abs(result['error_pct_fs']) for result in results):.4f}")
    print(f"frame_spread_pct_fs = {(max(u_hats) - min(u_hats)) / FS_V * 100:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    if len(results) != wanted:
        raise SystemExit(f"converter: the record holds {len(results)} whole frames, the bench runs {wanted}")
    sys.stdout.flush()
    model_agreement(results, folder)    # block runs only for a run whose figures stand
    cpu.report()


if __name__ == "__main__":
    main(sys.argv)

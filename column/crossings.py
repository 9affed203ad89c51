"""Crossing runs, recorded."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# "name = number", as echo, print and meas write it; meas may add "from= ... to= ..."
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|nan|[-+]?inf)(?:\s+[a-z]+=.*)?\s*$", re.I)
# ngspice's own words for a run that stopped or a measure that found nothing
STOPPED = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|\bfailed\b", re.I)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
HEADINGS = {"process": "process", "vdd": "AVDD (V)", "vddd": "DVDD (V)", "temp": "temperature (C)"}


def load_config(path, root=Path(".")):
    """(corners, rows) of a configuration and of every file it includes (paths from the root)."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(root / name, root)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def limit_text(row):
    """The row's limit in words, as the row states it."""
    unit = row.get("unit", "")
    bounds = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    text = " and ".join(bounds) + f" {unit}" * bool(unit and bounds) or "no limit"
    conditions = ", ".join(f"{name} = {value}" for name, value in row.get("at", {}).items())
    return text + f" (at {conditions})" * bool(conditions)


def read_values(path):
    """values.csv: {row: [(value, where, netlist)]}. A garbled file raises ValueError."""
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != VALUES_HEADER:
        raise ValueError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path}, line {number}: {len(line)} fields in place of {len(VALUES_HEADER)}")
        row, where, value, _, netlist = line
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}, line {number}: the value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}, line {number}: the value {value!r} is not finite")
        found.setdefault(row, []).append((value, where, netlist))
    return found


def read_statuses(path, names_by_about):
    """table.md: {row: status as signoff wrote it}. A garbled file raises ValueError."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    cells = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise ValueError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    statuses = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise ValueError(f"{path}: a line of {len(line)} cells in place of {len(TABLE_HEADER)}")
        if line[0] not in names_by_about:
            raise ValueError(f"{path}: no row of the configuration reads {line[0]!r}")
        statuses[names_by_about[line[0]]] = line[-1]
    return statuses


def read_run(folder):
    """Figures {name: [values]} and the lines that show a stop, from a run's logs."""
    figures, stops = {}, []
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if match := FIGURE.match(line):
                figures.setdefault(match[1], []).append(float(match[2]))
            elif STOPPED.search(line):
                stops.append(line.strip())
    return figures, stops


def netlists(folder):
    """'CELL extracted by ...' and 'schematic: CELL, ...' for a run, from the headers that signoff
    writes above each cell in its cells.spice; '' where the run has no cells.spice."""
    path = folder / "cells.spice"
    if not path.exists():
        return ""
    extracted, schematic = {}, []
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    for line, following in zip(lines, lines[1:] + [""]):
        if match := re.fullmatch(r"\* (\S+), (extracted\b.*)", line):
            extracted[match[1].lower()] = f"{match[1]} {match[2]}"
        elif (match := re.fullmatch(r"\* (\S+)", line)) and re.match(rf"\.subckt {re.escape(match[1])}\s", following + " ", re.I):
            if match[1].lower() not in extracted:
                schematic.append(match[1])
    kit = [name for name in schematic if name.lower().startswith("sg13g2_")]
    own = [name for name in schematic if name not in kit]
    parts = list(extracted.values()) + [f"schematic: {', '.join(own)}"] * bool(own)
    parts += [f"{len(kit)} kit cells from the kit's netlist"] * bool(kit)
    return "; ".join(parts)


def record(runs, corners, benches, rows):
    """Everything that the runs under `runs` (one folder a corner) hold for these benches."""
    names_by_about = {row.get("about", row["name"]): row["name"] for row in rows}
    found = {}
    for corner in corners:
        folder = runs / corner
        entry = {"folder": folder, "statuses": {}, "values": {}, "benches": {}}
        found[corner] = entry
        if not (folder / "spec").is_dir():
            print(f"crossings: {corner}: no runs in {folder}")
            continue
        print(f"crossings: {corner}: reading {folder}")
        if (folder / "spec" / "values.csv").exists():
            entry["values"] = read_values(folder / "spec" / "values.csv")
        if (folder / "spec" / "table.md").exists():
            entry["statuses"] = read_statuses(folder / "spec" / "table.md", names_by_about)
        for bench in benches:
            bench_runs = []
            for run in sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir()):
                figures, stops = read_run(run)
                bench_runs.append({"folder": run, "figures": figures, "stops": stops, "netlists": netlists(run)})
                for name, numbers in figures.items():
                    print(f"  {corner} {bench} {name} = {', '.join(f'{number:.5g}' for number in numbers)}")
                for line in stops:
                    print(f"  {corner} {bench} stopped: {line}")
            entry["benches"][bench] = {"runs": bench_runs}
    return found


def failures(found, benches, rows):
    """Lines naming each run that gave nothing or stopped, and each binding row not met."""
    lines = []
    for corner, entry in found.items():
        for bench in benches:
            held = entry["benches"].get(bench, {"runs": []})["runs"]
            if not held:
                lines.append(f"{corner}, {bench}: not run (no run folder under {entry['folder']}/spec/{bench})")
            for run in held:
                if not run["figures"]:
                    lines.append(f"{corner}, {bench}: no figure printed ({run['folder']})")
                if unknown := [name for name, numbers in run["figures"].items() if not all(map(math.isfinite, numbers))]:
                    lines.append(f"{corner}, {bench}: no value for {', '.join(unknown)} ({run['folder']})")
                if run["stops"]:
                    lines.append(f"{corner}, {bench}: {run['stops'][0]} ({run['folder']})")
        for row in rows:
            status = entry["statuses"].get(row["name"])
            if row["figure"].split(".")[0] in benches and status is not None and not row.get("stretch"):
                if not status.startswith(("met", "measured")):
                    lines.append(f"{corner}, row {row['name']}: {status}")
    return lines


def markdown(found, corner_table, benches, rows, runs, findings):
    """The page doc/crossings.md."""
    corners = list(found)
    lines = [
        "# Crossings",
        "",
        "The crossings are the corners that the specification's ranges allow beyond the four "
        "sign-off corners: slow and cold, fast and hot at low supply, and the passives against the "
        "transistors. Each block's shortest bench runs once at each of them, outside CI, on one "
        "nominal sample (mismatch rows are left out). You run them with `make crossings`, which "
        "writes this page from the runs under " + f"`{runs}`" + ". A row's status is the one that "
        "`signoff sim` gave at that corner, and each bench names its run folders and which of its "
        "cells were extracted and which schematic (signoff's status reads 'on the schematic' where "
        "any cell of the bench is).",
        "",
        "## Corners",
        "",
        "| corner | " + " | ".join(HEADINGS.values()) + " | res, cap, hbt |",
        "|---" * (len(HEADINGS) + 2) + "|",
    ]
    for name in corners:
        corner = corner_table.get(name, {})
        cells = [str(corner.get("params", {}).get(key, corner.get(key, ""))) for key in HEADINGS]
        passives = ", ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {passives} |")
    lines += ["", "## Rows", "", "| row | limit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for row in rows:
        if row["figure"].split(".")[0] not in benches:
            continue
        cells = []
        for corner in corners:
            entry = found[corner]
            status = entry["statuses"].get(row["name"], "mismatch row, left out" if row.get("samples") else "not run")
            numbers = [value for value, _, _ in entry["values"].get(row["name"], [])]
            shown = ", ".join(f"{number:.5g}" for number in numbers)
            cells.append(f"{shown} {row.get('unit', '')}, {status}".strip(", ") if shown else status)
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines += ["", "## Figures", "", "Every figure that each bench printed, one nominal run a corner."]
    for bench in benches:
        names = list(dict.fromkeys(name for entry in found.values()
                                   for run in entry["benches"].get(bench, {"runs": []})["runs"] for name in run["figures"]))
        lines += ["", f"### {bench}", ""]
        for corner in corners:
            held = found[corner]["benches"].get(bench, {"runs": []})["runs"]
            if not held:
                lines.append(f"- {corner}: not run")
            for run in held:
                lines.append(f"- {corner}: `{run['folder']}`, {run['netlists'] or 'cells not known (no cells.spice)'}")
        if not names:
            lines += ["", "No figure was printed."]
            continue
        lines += ["", "| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for name in names:
            cells = []
            for corner in corners:
                numbers = [number for run in found[corner]["benches"].get(bench, {"runs": []})["runs"]
                           for number in run["figures"].get(name, [])]
                cells.append(", ".join(f"{number:.5g}" for number in numbers) or "none")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    missed = failures(found, benches, rows)
    lines += ["", "## Runs that stopped and rows not met", ""]
    lines += [f"- {line}" for line in missed] or ["None."]
    if findings:
        lines += ["", "## Findings", "", findings.strip()]
    return "\n".join(lines) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m column.crossings")
    parser.add_argument("runs", help="folder holding one signoff sim output folder a corner")
    parser.add_argument("--config", default="crossings/column.toml")
    parser.add_argument("--corners", nargs="+", required=True, help="corner names")
    parser.add_argument("--benches", nargs="+", required=True, help="bench names")
    parser.add_argument("--findings", help="a page of findings, copied under its own heading")
    parser.add_argument("-o", "--output", default="doc/crossings.md")
    args = parser.parse_args(argv)
    corners, benches = args.corners, args.benches
    try:
        corner_list, rows = load_config(args.config)
        corner_table = {corner["name"]: corner for corner in corner_list}
        if unknown := [name for name in corners if name not in corner_table]:
            raise ValueError(f"{args.config} has no corner {', '.join(unknown)}")
        found = record(Path(args.runs), corners, benches, rows)
        findings = Path(args.findings).read_text() if args.findings and Path(args.findings).exists() else ""
        page, missed = markdown(found, corner_table, benches, rows, args.runs, findings)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"crossings: {error}")
    Path(args.output).write_text(page)
    print(f"crossings: wrote {args.output}")
    for line in missed:
        print(f"crossings: {line}")
    if missed:
        entries = f"{len(missed)} entr{'y' if len(missed) == 1 else 'ies'}"
        raise SystemExit(f"crossings: failed, {entries} under 'Runs that stopped and rows not met'")
    print("crossings: every run gave its figures and every row was met")


if __name__ == "__main__":
    main(sys.argv[1:])

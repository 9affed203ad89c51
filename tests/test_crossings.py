"""column.crossings: a record of two corners with a known answer, and garbled records."""

import pytest

from column import crossings

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 30
unit = "ns"
about = "first integrator settles"

[[spec]]
name = "ota1_dm_pm"
figure = "ota1_loop.dm_pm_deg"
min = 60
unit = "deg"
about = "first OTA, differential loop"

[[spec]]
name = "ota1_dm_pm_hot"
figure = "ota1_loop.dm_pm_deg"
min = 60
unit = "deg"
at = {temp = 85}
about = "first OTA at 85 C"

[[spec]]
name = "settling_mismatch"
figure = "settle.settle_ns"
max = 30
unit = "ns"
samples = 10
about = "settling with mismatch"

[[spec]]
name = "noise_stretch"
figure = "noise.input_noise_uv"
max = 20
unit = "uV"
stretch = true
"""

CROSSINGS = """
include = "signoff/column.toml"
[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.6
temp = -40
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_rc"
process = "ff"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first integrator settles | at most 30 | {settle} | ns | {corner} | {settle} | {settle} | {settle_status} |
| first OTA, differential loop | at least 60 | {pm} | deg | {corner} | {pm} | {pm} | met on the schematic |
"""

LOOP_LOG = """Note: Starting dynamic gmin stepping
ugfd                =  9.608981e+07
differential ugf 9.60898E+07 Hz, pm {pm} deg
dm_pm_deg = {pm}
idd_ua = 544.8
Stack = 0 bytes.
Total iterations = 45916
"""


def project(tmp_path, settle=(18.3, 31.5), stopped=False):
    """A project root with the two configurations and the runs of two corners."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "crossings").mkdir()
    (tmp_path / "signoff" / "column.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "column.toml").write_text('include = "signoff/column.limits.toml"\n')
    (tmp_path / "crossings" / "column.toml").write_text(CROSSINGS)
    for corner, seconds, pm in (("sf_cold", settle[0], 88.5), ("ff_hot_rc", settle[1], 91.25)):
        spec = tmp_path / "runs" / corner / "spec"
        (spec / "settle" / corner).mkdir(parents=True)
        (spec / "ota1_loop" / corner).mkdir(parents=True)
        status = "met on the schematic" if seconds <= 30 else "missed on the schematic"
        (spec / "table.md").write_text(TABLE.format(settle=seconds, pm=pm, corner=corner, settle_status=status))
        (spec / "values.csv").write_text(
            "row,where,value,unit,netlist\n"
            f"settling,{corner},{seconds},ns,schematic\nota1_dm_pm,{corner},{pm},deg,schematic\n")
        (spec / "settle" / corner / "run.log").write_text("Circuit: settle\n")
        (spec / "settle" / corner / "cells.spice").write_text(
            "* The cells of bench settle\n* integ1, extracted by Magic\n* integ1\n.subckt integ1 A B\n* loads\nC1 A B 1f\n.ends\n"
            "* clkgen\n.subckt clkgen A\n.ends\n* bias\n.subckt bias A\n.ends\n")
        (spec / "ota1_loop" / corner / "cells.spice").write_text(
            "* The cells of bench ota1_loop\n* ota1\n.subckt ota1 A\n* inner comment\n.ends\n")
        (spec / "settle" / corner / "post.log").write_text(f"settle_ns = {seconds}\nstep_v = 0.39939\n")
        log = LOOP_LOG.format(pm=pm)
        if stopped and corner == "ff_hot_rc":
            log += "Error: measure  ugfc  when : out of interval\n"
        (spec / "ota1_loop" / corner / "run.log").write_text(log)
    return tmp_path


def run(root, monkeypatch, benches=("settle", "ota1_loop")):
    monkeypatch.chdir(root)
    crossings.main(["runs", "--corners", "sf_cold", "ff_hot_rc", "--benches", *benches, "-o", "page.md"])
    return (root / "page.md").read_text()


def test_known_record(tmp_path, monkeypatch, capsys):
    page = run(project(tmp_path, settle=(18.3, 21.7)), monkeypatch)
    assert "| sf_cold | sf | 3.6 | 1.08 | -40 | typ, typ, typ |" in page
    assert "| ff_hot_rc | ff | 3.0 | 1.08 | 85 | wcs, wcs, wcs |" in page
    assert "| settling | at most 30 ns | 18.3 ns, met on the schematic | 21.7 ns, met on the schematic |" in page
    assert "| ota1_dm_pm | at least 60 deg | 88.5 deg, met on the schematic | 91.25 deg, met on the schematic |" in page
    assert "| dm_pm_deg | 88.5 | 91.25 |" in page
    assert "| ugfd | 9.609e+07 | 9.609e+07 |" in page
    assert "| settle_ns | 18.3 | 21.7 |" in page
    assert "- sf_cold: `runs/sf_cold/spec/ota1_loop/sf_cold`, schematic: ota1\n" in page
    assert "- ff_hot_rc: `runs/ff_hot_rc/spec/settle/ff_hot_rc`, integ1 extracted by Magic; schematic: clkgen, bias\n" in page
    # rusage's lines are no figures, and a stretch row's bench that did not run is no row here
    assert "Stack" not in page and "Total" not in page and "noise_stretch" not in page
    assert "| ota1_dm_pm_hot | at least 60 deg (at temp = 85) | not run | not run |" in page
    assert "| settling_mismatch | at most 30 ns | mismatch row, left out | mismatch row, left out |" in page
    assert "## Runs that stopped and rows not met\n\nNone." in page
    out = capsys.readouterr().out
    assert "sf_cold ota1_loop dm_pm_deg = 88.5" in out and "ff_hot_rc settle settle_ns = 21.7" in out


def test_missed_row_fails_and_is_recorded(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="failed, 1 entry "):
        run(project(tmp_path, settle=(18.3, 31.5)), monkeypatch)
    page = (tmp_path / "page.md").read_text()
    assert "- ff_hot_rc, row settling: missed on the schematic" in page
    assert "sf_cold, row settling" not in page


def test_stopped_run_and_missing_bench_fail(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="failed, 3 entries "):
        run(project(tmp_path, settle=(18.3, 21.7), stopped=True), monkeypatch, ("settle", "ota1_loop", "wakeup"))
    page = (tmp_path / "page.md").read_text()
    assert "- ff_hot_rc, ota1_loop: Error: measure  ugfc  when : out of interval" in page
    assert "- sf_cold, wakeup: not run" in page and "- ff_hot_rc, wakeup: not run" in page


def test_missing_corner_fails(tmp_path, monkeypatch):
    root = project(tmp_path, settle=(18.3, 21.7))
    (root / "runs" / "sf_cold" / "spec" / "values.csv").unlink()
    (root / "runs" / "sf_cold" / "spec" / "table.md").unlink()
    for path in sorted((root / "runs" / "sf_cold").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(SystemExit, match="failed, "):
        run(root, monkeypatch)
    page = (root / "page.md").read_text()
    assert "- sf_cold, settle: not run" in page
    assert "| settling | at most 30 ns | not run | 21.7 ns, met on the schematic |" in page


def test_garbled_values_fail(tmp_path, monkeypatch):
    root = project(tmp_path, settle=(18.3, 21.7))
    values = root / "runs" / "ff_hot_rc" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("21.7", "21.7x"))
    with pytest.raises(SystemExit, match="is not a number"):
        run(root, monkeypatch)
    values.write_text("row;where;value\nsettling;ff_hot_rc;21.7\n")
    with pytest.raises(SystemExit, match="header"):
        run(root, monkeypatch)
    assert not (root / "page.md").exists()


def test_garbled_table_fails(tmp_path, monkeypatch):
    root = project(tmp_path, settle=(18.3, 21.7))
    table = root / "runs" / "sf_cold" / "spec" / "table.md"
    table.write_text(table.read_text().replace("first integrator settles", "a row nobody wrote"))
    with pytest.raises(SystemExit, match="no row of the configuration"):
        run(root, monkeypatch)
    table.write_text("| Row | Status |\n|---|---|\n")
    with pytest.raises(SystemExit, match="header"):
        run(root, monkeypatch)


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(project(tmp_path))
    with pytest.raises(SystemExit, match="no corner nokit_cold"):
        crossings.main(["runs", "--corners", "nokit_cold", "--benches", "settle", "-o", "page.md"])


def test_nan_figure_fails(tmp_path, monkeypatch):
    root = project(tmp_path, settle=(18.3, 21.7))
    log = root / "runs" / "sf_cold" / "spec" / "ota1_loop" / "sf_cold" / "run.log"
    log.write_text(log.read_text().replace("dm_pm_deg = 88.5", "dm_pm_deg = nan"))
    with pytest.raises(SystemExit, match="failed, 1 entry "):
        run(root, monkeypatch)
    page = (root / "page.md").read_text()
    assert "| dm_pm_deg | nan | 91.25 |" in page
    assert "- sf_cold, ota1_loop: no value for dm_pm_deg" in page


def test_run_without_cells_file(tmp_path, monkeypatch):
    root = project(tmp_path, settle=(18.3, 21.7))
    (root / "runs" / "sf_cold" / "spec" / "ota1_loop" / "sf_cold" / "cells.spice").unlink()
    run(root, monkeypatch)
    assert "- sf_cold: `runs/sf_cold/spec/ota1_loop/sf_cold`, cells not known (no cells.spice)" in (root / "page.md").read_text()

"""The capacitor units in the leaf schematics agree with column/gains.toml (the generated gains).

Reads the xschem netlists that `make netlist` writes to build/netlist; a missing netlist fails.
"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def caps(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run `make netlist` first")
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "cap_cmim" in words:
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            found.append((words[0], words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return found


@pytest.fixture(scope="module")
def units():
    with open(ROOT / "column" / "gains.toml", "rb") as stream:
        return tomllib.load(stream)["units"]


def test_sc_int1(units):
    c = caps("sc_int1")
    for side in "PN":
        cs = [x for x in c if x[0].startswith(f"XCS{side}")]
        ci = [x for x in c if x[0].startswith(f"XCI{side}")]
        assert len(cs) == units["cs1"] and len(ci) == units["ci1"]
        assert all((w, l) == (23.5, 23.5) for *_, w, l in cs + ci)


def test_sc_int2(units):
    c = caps("sc_int2")
    for side in "PN":
        cs = [x for x in c if x[0].startswith(f"XCS{side}")]
        ci = [x for x in c if x[0].startswith(f"XCI{side}")]
        assert len(cs) == units["cs2"] and len(ci) == units["ci2"]
        assert all((w, l) == (9, 9) for *_, w, l in cs + ci)


def test_summer(units):
    c = caps("summer")
    unit = 3.0  # um: one unit is 3 x 3 um; a branch of n units is 3 x 3n um
    for prefix, key in (("XCB", "cb"), ("XCK", "ck1"), ("XCL", "ck2")):
        branch = [x for x in c if x[0].startswith(prefix)]
        assert len(branch) == 6  # three comparators, two sides
        assert all(w == unit and l == unit * units[key] for *_, w, l in branch)
    refs = [x for x in c if x[0].startswith("XCR")]
    assert len(refs) == 4 and all(l == unit * max(units["cr"]) for *_, w, l in refs)

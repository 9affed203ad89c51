"""flow/merge_fingers.py: fingers of an extracted netlist merged into multi-finger devices."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "flow" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt cell A B G VDD VSS
X1 A G B VDD sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.5u pre_layout=0
X2 B G A VDD sg13_hv_pmos ad=3p pd=12u as=4p ps=14u w=10u l=0.5u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 A G B VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=6u l=1u pre_layout=0
C1 A VSS 1.5e-15
X5 A B cap_cmim l=3u w=3u
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_two_fingers_with_swapped_sides_merge_by_net():
    merged, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (4, 3)
    found = devices(merged)
    words = found["X1"]
    params = dict(word.split("=") for word in words[6:])
    assert words[1:6] == ["A", "G", "B", "VDD", "sg13_hv_pmos"]
    assert params["w"] == "20u" and params["ng"] == "2" and params["l"] == "0.5u"
    # net A: X1's drain (2p) and X2's source (4p); net B: X1's source (1p) and X2's drain (3p)
    assert float(params["ad"]) == pytest.approx(6e-12) and float(params["as"]) == pytest.approx(4e-12)
    assert float(params["pd"]) == pytest.approx(24e-6) and float(params["ps"]) == pytest.approx(17e-6)
    assert "X2" not in found
    # another model or another length stays a device of its own
    assert dict(word.split("=") for word in found["X3"][6:])["ng"] == "1"
    assert dict(word.split("=") for word in found["X4"][6:])["w"] == "6u"
    assert "C1 A VSS 1.5e-15" in merged and "X5 A B cap_cmim l=3u w=3u" in merged


def test_unequal_fingers_in_both_orders_give_the_same_device():
    lines = NETLIST.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
    a = dict(word.split("=") for word in devices(merge_fingers.merge(NETLIST)[0])["X1"][6:])
    b_device = devices(merge_fingers.merge(swapped)[0])["X2"]
    b = dict(word.split("=") for word in b_device[6:])
    # X2 leads now, with B as its drain: the areas follow the nets, not the names
    assert b_device[1] == "B" and float(b["ad"]) == pytest.approx(4e-12) and float(b["as"]) == pytest.approx(6e-12)
    assert a["w"] == b["w"] == "20u"


def test_shorted_dummy_keeps_its_net_total():
    text = ".subckt d T VDD\nX1 T T T VDD sg13_hv_pmos ad=3p pd=2u as=1p ps=2u w=1u l=0.5u\n.ends d\n"
    params = dict(word.split("=") for word in devices(merge_fingers.merge(text)[0])["X1"][6:])
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(4e-12)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        merge_fingers.merge(NETLIST.replace("w=10u l=0.5u pre_layout=0\nX2", "w=1x0u l=0.5u pre_layout=0\nX2"))
    with pytest.raises(ValueError, match="already a multi-finger"):
        merge_fingers.merge(NETLIST.replace("w=2u l=0.5u", "w=2u l=0.5u ng=2"))
    with pytest.raises(ValueError, match="has no w"):
        merge_fingers.merge(NETLIST.replace("w=6u l=1u", "l=1u"))
    with pytest.raises(SystemExit, match="no such netlist"):
        merge_fingers.main([str(tmp_path / "absent.spice"), "-o", str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text(".subckt e A\nR1 A 0 1k\n.ends e\n")
    with pytest.raises(SystemExit, match="no kit MOS"):
        merge_fingers.main([str(tmp_path / "empty.spice"), "-o", str(tmp_path / "out.spice")])

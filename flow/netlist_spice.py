#!/usr/bin/env python3
"""Write a yosys gate netlist (write_json) as one SPICE .subckt of kit standard cells.

yosys's write_spice orders a cell's nets as the Liberty does and has no supply pins; the
kit's transistor netlists (sg13g2_stdcell.spice) order them otherwise and end in VDD VSS.
This script takes each cell's pin order from the kit's .subckt line, ties VDD and VSS to the
given supply nets and writes only X lines: the benches include the kit's cells themselves.
It fails, and writes nothing, on any cell that is not in the kit, any pin that the kit cell
lacks or that is left open, any constant or undriven bit, and any net with two port names.

With --probe, the cells' supply pins go to an inner net fed from the supply port through a
0 V source of that name, an ammeter from which a bench reads the block's own supply current.

usage: netlist_spice.py DESIGN.json KIT.spice -o OUT.spice [--top NAME] [--vdd DVDD] [--vss VSS]
                        [--probe VNAME]
"""
import argparse
import json
import os
import re
import sys


def fail(msg):
    sys.exit(f"netlist_spice.py: {msg}")


def kit_subckts(path):
    """Map each kit cell to its pin order, from the .subckt lines (with + continuations)."""
    cells, lines = {}, open(path).read().splitlines()
    for i, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()[1:]
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            words += lines[j][1:].split()
            j += 1
        cells[words[0]] = [w for w in words[1:] if "=" not in w]
    if not cells:
        fail(f"no .subckt in {path}")
    return cells


def spice_name(name):
    """A yosys net name as a SPICE node: cnt[3] -> cnt_3, $auto$... -> auto_..."""
    s = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_")
    return s or "n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("json")
    ap.add_argument("kit")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--top", default=None)
    ap.add_argument("--vdd", default="DVDD")
    ap.add_argument("--vss", default="VSS")
    ap.add_argument("--probe", default=None)
    a = ap.parse_args()

    kit = kit_subckts(a.kit)
    modules = json.load(open(a.json))["modules"]
    tops = [m for m, v in modules.items() if v.get("attributes", {}).get("top")]
    top = a.top or (tops[0] if len(tops) == 1 else None)
    if top not in modules:
        fail(f"top module {top!r} not in {a.json}")
    mod = modules[top]

    # node names: ports first (one name a bit), then public names, then n<bit>
    names, ports = {}, []
    for pname, p in mod["ports"].items():
        bits = p["bits"]
        for i, b in enumerate(bits):
            n = pname if len(bits) == 1 else f"{pname}_{i}"
            if isinstance(b, str):
                fail(f"port {n} is tied to constant {b!r}: buffer it (insbuf, hilomap)")
            if b in names:
                fail(f"ports {names[b]} and {n} are one net: buffer it (insbuf)")
            names[b] = n
            ports.append(n)
    if a.vdd in ports or a.vss in ports:
        fail(f"a port is named like a supply ({a.vdd}, {a.vss})")
    taken = set(ports) | {a.vdd, a.vss}
    for nname, net in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        for i, b in enumerate(net["bits"]):
            if isinstance(b, str) or b in names or net.get("hide_name", 0):
                continue
            n = spice_name(nname if len(net["bits"]) == 1 else f"{nname}_{i}")
            while n in taken:
                n += "_"
            names[b] = n
            taken.add(n)

    def node(b, where):
        if isinstance(b, str):
            fail(f"{where} is tied to constant {b!r}: map constants to tie cells (hilomap)")
        if b not in names:
            n = f"n{b}"
            while n in taken:
                n += "_"
            names[b] = n
            taken.add(n)
        return names[b]

    if not all(c.get("port_directions") for c in mod["cells"].values()):
        fail("a cell has no port directions: read the Liberty (read_liberty -lib) before write_json")
    supply = f"{a.vdd}_cells" if a.probe else a.vdd
    if a.probe and (supply in taken or not re.fullmatch(r"[Vv]\w+", a.probe)):
        fail(f"probe {a.probe!r}: must be a source name V..., and {supply} a free net")
    out, driven = [], set()
    for k, (iname, c) in enumerate(sorted(mod["cells"].items())):
        ctype = c["type"]
        if ctype not in kit:
            fail(f"cell {iname} of type {ctype} is not a kit cell")
        conns, dirs = c["connections"], c.get("port_directions", {})
        extra = set(conns) - set(kit[ctype])
        if extra:
            fail(f"cell {iname} ({ctype}): pins {sorted(extra)} are not in the kit's .subckt")
        nets = []
        for pin in kit[ctype]:
            if pin == "VDD":
                nets.append(supply)
            elif pin == "VSS":
                nets.append(a.vss)
            elif pin not in conns or len(conns[pin]) != 1:
                fail(f"cell {iname} ({ctype}): pin {pin} is open or not one bit")
            else:
                nets.append(node(conns[pin][0], f"cell {iname} pin {pin}"))
                if dirs.get(pin) == "output":
                    driven.add(conns[pin][0])
        out.append(f"X{k}_{ctype.removeprefix('sg13g2_')} {' '.join(nets)} {ctype}")

    # every bit read by a cell or an output port has a driver (a cell or an input port)
    inputs = {b for p in mod["ports"].values() if p["direction"] == "input" for b in p["bits"]}
    read = {c["connections"][p][0] for c in mod["cells"].values()
            for p, d in c.get("port_directions", {}).items() if d == "input"}
    read |= {b for p in mod["ports"].values() if p["direction"] == "output" for b in p["bits"]}
    undriven = sorted(names.get(b, str(b)) for b in read - driven - inputs)
    if undriven:
        fail(f"undriven nets: {' '.join(undriven)}")

    text = [f"* {top}: {len(out)} kit cells (sg13g2_stdcell), written by flow/netlist_spice.py",
            f"* from {os.path.basename(a.json)}; cell pin order from {os.path.basename(a.kit)}.",
            "* The kit's cell netlists are not included here: the bench includes them.",
            f".subckt {top} {' '.join(ports)} {a.vdd} {a.vss}"]
    if a.probe:
        text += ["* supply current probe", f"{a.probe} {a.vdd} {supply} 0"]
    text += out + [".ends", ""]
    tmp = a.output + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(text))
    os.replace(tmp, a.output)
    print(f"netlist_spice.py: {a.output}: .subckt {top}, {len(out)} kit cells")


if __name__ == "__main__":
    main()

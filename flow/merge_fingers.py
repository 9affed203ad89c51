#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a MOS as a device of its own, so the extracted integ1 holds 343
kit MOS where the schematic has 96, and the kit's PSP model costs one evaluation a device. This
script merges the MOS that share model, length, gate, bulk and the pair of channel nets into one
device with the fingers' total width and ng = their count, as the schematic draws it. Each
channel net keeps the junction area and perimeter of every finger on it, whichever side Magic
named drain. Capacitors, the other devices and every net name pass unchanged.

usage: merge_fingers.py EXTRACTED.spice -o MERGED.spice
"""

import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text, where):
    """A SPICE number with an optional scale suffix (2.04p, 10u)."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    """Lines with '+' continuations joined, as (first line number, text)."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number, line))
    return out


def parse_mos(words, where):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a kit MOS line."""
    if len(words) < 6:
        raise ValueError(f"{where}: a MOS line needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"{where}: {word!r} is not a parameter")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"{where}: {name} has no {key}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise ValueError(f"{where}: {name} is already a multi-finger or multiplied device")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """(merged netlist text, MOS before, MOS after)."""
    groups, order, lines, before = {}, [], [], 0
    for number, line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            before += 1
            name, drain, gate, source, bulk, model, params = parse_mos(words, f"line {number}")
            channel = tuple(sorted((drain, source)))
            key = (model, params["l"], gate, bulk, channel, params.get("pre_layout"))
            if key not in groups:
                groups[key] = []
                order.append(key)
                lines.append(("mos", key))
            groups[key].append((name, drain, source, params, number))
        else:
            lines.append(("text", line))
    out = []
    for kind, item in lines:
        if kind == "text":
            out.append(item)
            continue
        model, length, gate, bulk, (net_a, net_b), pre_layout = item
        fingers = groups[item]
        width = sum(value(p["w"], f"line {n}") for _, _, _, p, n in fingers)
        area = {net_a: 0.0, net_b: 0.0}
        perimeter = {net_a: 0.0, net_b: 0.0}
        for _, drain, source, params, number in fingers:
            for net, a_key, p_key in ((drain, "ad", "pd"), (source, "as", "ps")):
                area[net] += value(params.get(a_key, "0"), f"line {number}")
                perimeter[net] += value(params.get(p_key, "0"), f"line {number}")
        name, drain, source = fingers[0][0], fingers[0][1], fingers[0][2]
        if drain == source:
            # a shorted dummy: both sides sit on one net, so each side carries half of it
            area[drain] /= 2
            perimeter[drain] /= 2
        words = [name, drain, gate, source, bulk, model,
                 f"w={width * 1e6:.6g}u", f"l={length}", f"ng={len(fingers)}",
                 f"ad={area[drain]:.6g}", f"pd={perimeter[drain]:.6g}",
                 f"as={area[source]:.6g}", f"ps={perimeter[source]:.6g}"]
        if pre_layout is not None:
            words.append(f"pre_layout={pre_layout}")
        out.append(" ".join(words))
    return "\n".join(out) + "\n", before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    if not os.path.exists(args.netlist):
        sys.exit(f"merge_fingers.py: {args.netlist}: no such netlist")
    with open(args.netlist) as stream:
        text = stream.read()
    if ".subckt" not in text.lower():
        sys.exit(f"merge_fingers.py: {args.netlist}: no .subckt")
    try:
        merged, before, after = merge(text)
    except ValueError as error:
        sys.exit(f"merge_fingers.py: {args.netlist}: {error}")
    if before == 0:
        sys.exit(f"merge_fingers.py: {args.netlist}: no kit MOS found")
    header = f"* merged by flow/merge_fingers.py from {os.path.basename(args.netlist)}: {before} MOS fingers into {after} devices\n"
    tmp = args.output + ".tmp"
    with open(tmp, "w") as stream:
        stream.write(header + merged)
    os.replace(tmp, args.output)
    print(f"merge_fingers.py: {args.output}: {before} MOS fingers into {after} devices")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Wire loads for leaf netlists

import re
import sys

SUPPLIES = {"vdd", "vss", "0"}
NODE_COUNT = {"n": 4, "m": 4, "r": 2, "c": 2}


def local_nets(lines):
    nets = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].lower()
        if kind not in NODE_COUNT:
            raise ValueError(f"wireload: element '{words[0]}' is not a device a leaf may hold")
        for net in words[1:1 + NODE_COUNT[kind]]:
            if net.lower() not in SUPPLIES and net not in nets:
                nets.append(net)
    return nets


def add_wire_loads(text):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("wireload: expected exactly one .subckt ... .ends")
    body = lines[starts[0] + 1:ends[0]]
    loads = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {{cwire}}" for net in local_nets(body)]
    if not loads:
        raise ValueError("wireload: the subcircuit has no local net")
    return "\n".join(lines[:ends[0]] + ["* wire load on every local net"] + loads + lines[ends[0]:]) + "\n"


def main(path):
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(add_wire_loads(text))
    print(f"wireload: {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wireload.py NETLIST")
    main(sys.argv[1])

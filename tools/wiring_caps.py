#!/usr/bin/env python3
import re
import sys
from collections import defaultdict

USAGE = """usage: python3 tools/wiring_caps.py FOLDER
Reads the extracted netlists of the regulator's parts in FOLDER (signoff
extract writes build/extracted/CELL.spice) and prints the wiring capacitance
that they add to the loop sketch's elements, as name and value pairs for
`loop_sketch.tcl loop -add`: node a (ca), the pass gate (cg, and cmp for its
share to VOUT), Rz's node (cbp, which holds the MiM's bottom plate), and
between the pass gate and Rz's node (cc). Capacitance to any other net is
taken to ground. Exit 0 with the list, 2 when it cannot run."""

# each part's port or net on a node of the sketch
NODES = {
    "ldo_ota": {"A": "a", "OUT": "g"},
    "ldo_comp": {"A": "a", "G": "g", "c": "c"},
    "ldo_pass": {"G": "g", "VOUT": "out"},
    "ldo_zero": {"G": "g"},
    "ldo_ss": {"G": "g"},
}

# a capacitance between two nodes of the sketch goes to the element that
# joins them; the rest of a node's capacitance goes to its element to ground
BETWEEN = {("g", "out"): "cmp", ("c", "g"): "cc", ("a", "c"): "ca", ("a", "g"): "ca"}
GROUND = {"a": "ca", "g": "cg", "c": "cbp"}

NUMBER = re.compile(r"[0-9.]+(e[-+]?[0-9]+)?")


def cannot(why):
    print(f"wiring_caps: cannot run: {why}")
    sys.exit(2)


def capacitances(path, nodes):
    """{element: farad} that one part adds"""
    try:
        with open(path) as stream:
            lines = stream.read().replace("\n+", " ").splitlines()
    except OSError as error:
        cannot(f"{path}: {error.strerror}")
    added = defaultdict(float)
    seen = {net: False for net in nodes}
    count = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4 or not NUMBER.fullmatch(words[3]):
            cannot(f"{path}: unparsed capacitor line '{line}'")
        count += 1
        ends = [word.split("__")[0] for word in words[1:3]]
        if ends[0] == ends[1]:
            continue
        value = float(words[3])
        mapped = [nodes.get(end) for end in ends]
        for end in ends:
            if end in seen:
                seen[end] = True
        if mapped[0] and mapped[1]:
            pair = tuple(sorted(mapped))
            if pair in BETWEEN:
                added[BETWEEN[pair]] += value
                continue
        for node in mapped:
            if node in GROUND:
                added[GROUND[node]] += value
    if not count:
        cannot(f"{path}: no capacitor")
    missing = [net for net, found in seen.items() if not found]
    if missing:
        cannot(f"{path}: no capacitance on {', '.join(missing)}")
    return added


def main(argv):
    if len(argv) != 1:
        print(USAGE)
        return 2
    total = defaultdict(float)
    for cell, nodes in NODES.items():
        for element, value in capacitances(f"{argv[0]}/{cell}.spice", nodes).items():
            total[element] += value
    print(" ".join(f"{element} {total[element]:.4g}" for element in ("ca", "cg", "cmp", "cc", "cbp")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

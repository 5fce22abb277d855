#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

USAGE = """usage: python3 tools/pass_wiring.py NETLIST [CURRENT]
Reads the extracted netlist of ldo_pass (signoff extract), replaces each
finger of the pass device by a current source of CURRENT / fingers from its
source to its drain, holds VIN at 3 V and VOUT at 0 V, and prints the wiring
resistance from the VIN pin to the sources and from the drains to the VOUT
pin, as the mean over the fingers, and the drop that it gives at CURRENT
(default 0.02 A). Exit 0 with the figures, 2 when it cannot run."""

# the pass device's fingers: w = 20 um, one terminal on VIN and one on VOUT
FINGER_W = "w=20"


def cannot(why):
    print(f"pass_wiring: cannot run: {why}")
    sys.exit(2)


def fingers(lines):
    """(source node, drain node) of each finger, and the netlist's other lines;
    a dummy, both its ends on one net, is left out"""
    pairs = []
    rest = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx":
            if len(words) < 6:
                cannot(f"unparsed device line '{line}'")
            drain, source = words[1], words[3]
            if FINGER_W in words and drain.split("__")[0] == source.split("__")[0]:
                pass
            elif FINGER_W in words:
                if source.startswith("VIN") and drain.startswith("VOUT"):
                    pairs.append((source, drain))
                elif drain.startswith("VIN") and source.startswith("VOUT"):
                    pairs.append((drain, source))
                else:
                    cannot(f"a finger between {drain} and {source}, not VIN and VOUT")
            continue
        if words[0][0] in "Rr":
            if len(words) != 4:
                cannot(f"unparsed resistor line '{line}'")
            if not re.fullmatch(r"[0-9.]+(e[-+]?[0-9]+)?(m|u|k|meg)?", words[3], re.IGNORECASE):
                cannot(f"unparsed resistor line '{line}'")
        if words[0].lower() in (".subckt", ".ends") or words[0][0] in "*Cc":
            continue
        rest.append(line)
    if not pairs:
        cannot("no finger of the pass device (w = 20 um between VIN and VOUT)")
    if not any(line[0] in "Rr" for line in rest):
        cannot("no wiring resistor: the netlist is not an R+C extraction")
    return pairs, rest


def deck(pairs, rest, current):
    share = current / len(pairs)
    out = ["* wiring resistance of the pass part"] + rest
    for i, (source, drain) in enumerate(pairs):
        out.append(f"I{i} {source} {drain} {share!r}")
    out += ["VIN VIN 0 3", "VOUT VOUT 0 0", "VG G 0 0", "VON ON 0 0", ".control", "op",
            "let inside = 0", "let outside = 0"]
    for source, drain in pairs:
        out.append(f"let inside = inside + 3 - v({source})")
        out.append(f"let outside = outside + v({drain})")
    out += [f"let inside = inside / {len(pairs)}", f"let outside = outside / {len(pairs)}",
            'echo "vin_side_v = $&inside"', 'echo "vout_side_v = $&outside"', ".endc", ".end"]
    return "\n".join(out) + "\n"


def main(argv):
    if not 1 <= len(argv) <= 2:
        print(USAGE)
        return 2
    try:
        current = float(argv[1]) if len(argv) == 2 else 0.02
    except ValueError:
        cannot(f"current '{argv[1]}' is not a number")
    if not current > 0:
        cannot(f"current {current} A is not positive")
    try:
        with open(argv[0]) as stream:
            text = stream.read().replace("\n+", " ")
    except OSError as error:
        cannot(f"{argv[0]}: {error.strerror}")
    pairs, rest = fingers(text.splitlines())
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "wiring.sp")
        with open(path, "w") as stream:
            stream.write(deck(pairs, rest, current))
        try:
            run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            cannot(f"ngspice: {error}")
    figures = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("vin_side_v", "vout_side_v"):
            figures[words[0]] = float(words[2])
    if run.returncode or len(figures) != 2:
        cannot(f"ngspice printed no drop (exit {run.returncode}): {run.stdout[-300:]}{run.stderr[-300:]}")
    vin_side = figures["vin_side_v"] / current
    vout_side = figures["vout_side_v"] / current
    print(f"pass_wiring: {len(pairs)} fingers, {current * 1e3:g} mA shared equally")
    print(f"pass_wiring: VIN pin to sources {vin_side:.4f} ohm, drains to VOUT pin {vout_side:.4f} ohm")
    print(f"pass_wiring: drop {(vin_side + vout_side) * current * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

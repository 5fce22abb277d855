#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
import time

USAGE = """usage: python3 tools/parts_runs.py RUNS EXTRACTED OUT ?--point BENCH/RUN ...?
For each bench under RUNS (a signoff run's spec folder, such as
build/signoff/ldo/spec), takes its first run at tt 27 C (or only the runs
named by --point) and runs its deck
twice in OUT/BENCH: once on the schematic's cells and once with each part of
the regulator that EXTRACTED holds (signoff extract writes
build/extracted/ldo_*.spice, and the top cell's build/extracted/ldo.spice) in
place of its subcircuit. Prints the CPU
seconds of both runs (and their wall-clock seconds, a second measure of the
same runs) and the figures that each printed, and, without --point, an
estimate of every run of RUNS: each bench's count of runs times the cost of
its run at tt 27 C. Exit 0 when every run ended, 2 when one could not run."""

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# the project's ngspice settings (the kit's hsa behaviour, one thread), as
# each run folder of the studies gets them
SPICEINIT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                         "sizing", "studies", "spiceinit")


def cannot(why):
    print(f"parts_runs: cannot run: {why}")
    sys.exit(2)


def blocks(text):
    """{name: text of .subckt ... .ends} of a netlist"""
    out = {}
    name = None
    lines = []
    for line in text.splitlines():
        start = SUBCKT.match(line)
        if start:
            name, lines = start.group(1), []
        if name is not None:
            lines.append(line)
            if ENDS.match(line):
                out[name] = "\n".join(lines)
                name = None
    return out


def ports(text):
    """the port list of a .subckt block, its continuation lines joined"""
    head = []
    for line in text.splitlines():
        if head and not line.startswith("+"):
            break
        head.append(line.lstrip("+"))
    return " ".join(head).split()[2:]


def replaced(cells, parts):
    """the cells' text with each part's subcircuit swapped for its extraction,
    which must have the same ports in the same order"""
    have = blocks(cells)
    for name, text in parts.items():
        if name not in have:
            cannot(f"the cells hold no subcircuit {name}")
        if ports(text) != ports(have[name]):
            cannot(f"{name}: the extracted ports {' '.join(ports(text))} are not the schematic's "
                   f"{' '.join(ports(have[name]))}")
        cells = cells.replace(have[name], text)
    return cells


def run(folder):
    """CPU and wall-clock seconds of ngspice on run.sp in folder, and its figures"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as error:
        cannot(f"{folder}: ngspice: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    with open(os.path.join(folder, "run.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode or re.search(r"^Error|simulation interrupted", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE):
        cannot(f"{folder}: ngspice failed, see its run.log")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return (seconds, wall), dict(FIGURE.findall(done.stdout))


def main(argv):
    chosen = []
    while len(argv) > 3 and argv[-2] == "--point":
        chosen.insert(0, argv[-1])
        argv = argv[:-2]
    if len(argv) != 3:
        print(USAGE)
        return 2
    runs, extracted, out = argv
    if not os.path.isdir(runs):
        cannot(f"{runs}: no such folder")
    parts = {}
    for name in sorted(os.listdir(extracted)) if os.path.isdir(extracted) else []:
        if (name == "ldo.spice" or name.startswith("ldo_")) and name.endswith(".spice"):
            with open(os.path.join(extracted, name)) as stream:
                parts.update(blocks(stream.read()))
    if not parts:
        cannot(f"{extracted}: no extracted part of ldo")
    benches = sorted(name for name in os.listdir(runs) if os.path.isdir(os.path.join(runs, name)))
    if not benches:
        cannot(f"{runs}: no bench")
    picks = []
    if chosen:
        for pick in chosen:
            bench, _, point = pick.partition("/")
            if not os.path.isdir(os.path.join(runs, bench, point)) or not point:
                cannot(f"--point {pick}: no such run under {runs}")
            picks.append((bench, point))
    else:
        for bench in benches:
            points = sorted(name for name in os.listdir(os.path.join(runs, bench)) if name.startswith("tt_27"))
            if not points:
                cannot(f"{runs}/{bench}: no run at tt 27 C")
            picks.append((bench, points[0]))
    print(f"parts_runs: parts in place of their subcircuits: {' '.join(sorted(parts))}")
    print("| bench | run | schematic (CPU s) | parts extracted (CPU s) | ratio | wall-clock (s) |")
    print("|---|---|---|---|---|---|")
    total = {"runs": 0, "schematic": 0.0, "parts": 0.0}
    for bench, point in picks:
        source = os.path.join(runs, bench, point)
        figures = {}
        seconds = {}
        folders = {}
        for kind in ("schematic", "parts"):
            folder = folders[kind] = os.path.join(out, bench, kind)
            shutil.rmtree(folder, ignore_errors=True)
            os.makedirs(folder)
            for name in os.listdir(source):
                if name.endswith((".sp", ".spice", ".txt", ".csv")) or name.startswith("."):
                    shutil.copy(os.path.join(source, name), folder)
            try:
                shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
            except OSError as error:
                cannot(f"{SPICEINIT}: {error.strerror}")
            if kind == "parts":
                try:
                    with open(os.path.join(folder, "cells.spice")) as stream:
                        cells = stream.read()
                except OSError as error:
                    cannot(f"{source}: cells.spice: {error.strerror}")
                with open(os.path.join(folder, "cells.spice"), "w") as stream:
                    stream.write(replaced(cells, parts))
        for kind in ("schematic", "parts"):
            seconds[kind], figures[kind] = run(folders[kind])
        (cpu, wall), (cpu_parts, wall_parts) = seconds["schematic"], seconds["parts"]
        print(f"| {bench} | {point} | {cpu:.2f} | {cpu_parts:.2f} | "
              f"{cpu_parts / max(cpu, 1e-3):.1f} | {wall:.2f}, {wall_parts:.2f} |")
        for name in sorted(figures["schematic"]):
            print(f"parts_runs: {bench} {name}: schematic {figures['schematic'][name]}, "
                  f"parts {figures['parts'].get(name, 'not printed')}")
        count = sum(os.path.isdir(os.path.join(runs, bench, name)) for name in os.listdir(os.path.join(runs, bench)))
        total["runs"] += count
        total["schematic"] += count * cpu
        total["parts"] += count * cpu_parts
    if not chosen:
        print(f"parts_runs: every run of {runs} at its bench's tt 27 C cost: {total['runs']} runs, "
              f"schematic {total['schematic']:.0f} CPU s, parts extracted {total['parts']:.0f} CPU s, "
              f"{total['parts'] / max(total['runs'], 1):.2f} s a run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

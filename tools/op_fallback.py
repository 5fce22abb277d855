#!/usr/bin/env python3
import os
import sys

USAGE = """usage: python3 tools/op_fallback.py FOLDER [FOLDER ...]
Reads every run.log under each FOLDER's spec/ (a signoff or signoff sim
output, such as build/signoff/ldo) and prints each run whose operating point
came from ngspice's transient fallback, the short transient it runs when
Newton, gmin stepping and source stepping have all failed. The planted faults
under FOLDER/faults/ are not read. Exit 0 when no run fell back, 1 when one
did, 2 when a folder holds no run log or a log did not finish."""

FALLBACK = "Transient op started"
LAST_LINE = "Note: Simulation executed from .control section"


def judge(log):
    """(why the log cannot be judged or None, whether the run fell back)"""
    with open(log, "rb") as file:
        data = file.read()
    if not data.strip():
        return "the log is empty", False
    if b"\0" in data:
        return "the log is not text", False
    text = data.decode("utf-8", "replace")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    fell_back = FALLBACK in text

    # every bench deck ends in a .control section, after which ngspice -b
    # writes this note last; a run that was stopped or crashed has none
    if lines[-1] != LAST_LINE:
        return f"the log does not end with '{LAST_LINE}', so ngspice did not finish", fell_back
    if not any(line.startswith("Doing analysis at TEMP") for line in lines):
        return "the log shows no analysis", fell_back
    return None, fell_back


def runs_under(folder):
    """(run.log paths, run folders with a deck and no log) under folder"""
    logs, unlogged = [], []
    for here, folders, files in os.walk(folder):
        folders.sort()
        if "run.log" in files:
            logs.append(os.path.join(here, "run.log"))
        elif "run.sp" in files:
            unlogged.append(here)
    return logs, unlogged


def main(argv):
    if not argv or any(arg.startswith("-") for arg in argv):
        print(f"op_fallback: {USAGE}")
        return 2

    problems, fallbacks, read, skipped = [], [], 0, 0
    for top in argv:
        spec = os.path.join(top, "spec")
        if not os.path.isdir(top):
            problems.append(f"{top}: no such folder")
            continue
        if not os.path.isdir(spec):
            problems.append(f"{top}: no spec/ folder, so no bench was run there")
            continue
        skipped += len(runs_under(os.path.join(top, "faults"))[0])
        logs, unlogged = runs_under(spec)
        problems += [f"{folder}: a deck with no log, the run never started or was stopped" for folder in unlogged]
        if not logs:
            problems.append(f"{top}: no run.log under spec/")
            continue

        for log in logs:
            read += 1
            run = os.path.relpath(os.path.dirname(log), top)
            why, fell_back = judge(log)
            if why:
                problems.append(f"{os.path.join(top, run)}: {why}")
            if fell_back:
                fallbacks.append(f"{top}: {run}: transient operating point")

    for line in fallbacks:
        print(line)
    for line in problems:
        print(f"op_fallback: {line}")
    print(f"op_fallback: logs read {read}, fell back {len(fallbacks)}, cannot be judged {len(problems)}, "
          f"under faults/ and not read {skipped}")
    if problems:
        return 2
    return 1 if fallbacks else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

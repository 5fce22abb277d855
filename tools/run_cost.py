#!/usr/bin/env python3
import os
import sys

USAGE = """usage: python3 tools/run_cost.py FOLDER [FOLDER ...]
Counts the ngspice runs under each FOLDER (a signoff or signoff sim output,
such as build/signoff/ldo) and prints, for each check and bench, the runs and
the seconds a run took. A run is a folder with run.sp and run.log; signoff
writes the deck as the run starts and the log until it ends, so the time
between the two is the run's wall time, which is its CPU time when no more
runs than cores share the machine. Exit 0 with the table, 2 when a folder
holds no run or a run has no finished log."""


def cannot(why):
    print(f"run_cost: {why}")
    sys.exit(2)


def runs(top):
    """{(check, bench): [seconds, ...]} of every run folder under top."""
    found = {}
    for folder, _, files in os.walk(top):
        if "run.sp" not in files:
            continue
        if "run.log" not in files:
            cannot(f"{folder}: a deck with no log, the run never started or was stopped")
        start = os.stat(os.path.join(folder, "run.sp")).st_mtime
        end = os.stat(os.path.join(folder, "run.log")).st_mtime
        if end < start:
            cannot(f"{folder}: the log is older than its deck")
        parts = os.path.relpath(folder, top).split(os.sep)
        if len(parts) < 3:
            cannot(f"{folder}: not CHECK/BENCH/POINT under {top}")
        key = ("/".join(parts[:-2]), parts[-2])
        found.setdefault(key, []).append(end - start)
    return found


def main(argv):
    if not argv or any(arg.startswith("-") for arg in argv):
        cannot(USAGE)
    rows = []
    for top in argv:
        if not os.path.isdir(top):
            cannot(f"{top}: no such folder")
        found = runs(top)
        if not found:
            cannot(f"{top}: no run folder (run.sp and run.log) under it")
        for (check, bench), seconds in sorted(found.items()):
            rows.append((top, check, bench, len(seconds), sum(seconds), max(seconds)))

    width = max(len("folder"), *(len(row[0]) for row in rows))
    print(f"{'folder':<{width}} {'check':<28} {'bench':<10} {'runs':>6} {'seconds':>9} {'s/run':>7} {'max s':>7}")
    for top, check, bench, count, total, most in rows:
        print(f"{top:<{width}} {check:<28} {bench:<10} {count:>6} {total:>9.1f} {total / count:>7.2f} {most:>7.2f}")
    count = sum(row[3] for row in rows)
    total = sum(row[4] for row in rows)
    print(f"{'all':<{width}} {'':<28} {'':<10} {count:>6} {total:>9.1f} {total / count:>7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

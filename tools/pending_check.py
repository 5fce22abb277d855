#!/usr/bin/env python3
import os
import sys
import tomllib


def load(path, seen=None):
    """A configuration with its includes merged (lists concatenated)."""
    seen = seen or set()
    if path in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path)
    with open(path, "rb") as f:
        cfg = tomllib.load(f)
    inc = cfg.pop("include", [])
    if isinstance(inc, str):
        inc = [inc]
    for sub in inc:
        other = load(sub, seen)
        for k, v in other.items():
            if isinstance(v, list) and isinstance(cfg.get(k), list):
                cfg[k] = cfg[k] + v
            elif k not in cfg:
                cfg[k] = v
    return cfg


def read_pending(path):
    rows = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            parts = s.split(None, 1)
            if len(parts) < 2 or len(parts[1].split()) < 3:
                raise ValueError(f"{path}:{n}: a row is KEY and a reason of three words or more: {s}")
            rows[parts[0]] = parts[1]
    return rows


# checks of an analog configuration, as signoff names them
ANALOG_CHECKS = {"lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "goals", "faults"}

# pending rows of the project's own, outside any configuration
OWN = {"cace", "views", "mc200", "next", "deck"}


def check(pending, configs):
    findings = []
    names = set()
    for path in configs:
        cfg = load(path)
        name = cfg.get("name", os.path.splitext(os.path.basename(path))[0])
        names.add(name)
        benches = {b["name"] for b in cfg.get("bench", [])}
        cells = {}
        lib = cfg.get("library", {})
        for c in lib.get("cells", []):
            cells[c] = lib.get("layout", "").replace("{cell}", c)
        for c in cfg.get("cell", []):
            cells[c["name"]] = c.get("layout", lib.get("layout", "")).replace("{cell}", c["name"])
        rows = {s["name"]: s for s in cfg.get("spec", [])}
        faults = {f.get("name", "") for f in cfg.get("fault", [])}
        for row, s in rows.items():
            if "figure" not in s or "." not in s["figure"]:
                raise ValueError(f"{path}: spec row {row} has no BENCH.NAME figure")
            if not s.get("stretch", False):
                continue
            bench, fig = s["figure"].split(".", 1)
            if bench in cells:
                built = bool(cells[bench]) and os.path.exists(cells[bench])
            else:
                built = bench in benches
            if not built and f"{name}:spec:{row}" not in pending:
                findings.append(f"{name}:spec:{row}: stretch row with no bench or layout and no pending row")
        for key in pending:
            parts = key.split(":")
            if parts[0] != name:
                continue
            if len(parts) < 2 or parts[1] not in ANALOG_CHECKS:
                findings.append(f"{key}: pending row names no check of {path} (checks: {', '.join(sorted(ANALOG_CHECKS))})")
                continue
            if len(parts) < 3:
                continue
            # ROW/schematic is the item that holds the schematic to ROW
            if parts[1] == "spec" and parts[2].split("/")[0] not in rows:
                findings.append(f"{key}: pending row names no spec row of {path}")
            if parts[1] == "faults" and parts[2] not in faults:
                findings.append(f"{key}: pending row names no fault of {path}")
    for key in pending:
        first = key.split(":")[0]
        if first not in names and first not in OWN:
            findings.append(f"{key}: pending row names no configuration ({', '.join(sorted(names))}) "
                            f"and none of the project's own parts ({', '.join(sorted(OWN))})")
    return findings


def main(argv):
    if len(argv) < 3:
        print("pending_check: usage: python3 tools/pending_check.py PENDING CONFIG.toml [CONFIG.toml ...]\n"
              "Exit 0 when every stretch row has a bench, a layout or a pending row and every pending row\n"
              "names a configuration and a check of it, 1 with one line per finding, 2 when an input\n"
              "cannot be read.", file=sys.stderr)
        return 2
    try:
        pending = read_pending(argv[1])
        findings = check(pending, argv[2:])
    except (OSError, ValueError, KeyError, TypeError, tomllib.TOMLDecodeError) as e:
        print(f"pending_check: cannot read: {e}", file=sys.stderr)
        return 2
    for f in findings:
        print(f"pending_check: {f}")
    if findings:
        return 1
    print(f"pending_check: {len(argv) - 2} configurations, every stretch row accounted for")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

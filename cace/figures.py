import math
import os
import re

# longest first: line_reg_mv_per_v ends in _v as well
UNITS = {
    "mv_per_ma": 1,
    "mv_per_v": 1e-3,
    "mv": 1e-3,
    "ua": 1e-6,
    "us": 1e-6,
    "v": 1,
    "db": 1,
    "deg": 1,
    "hz": 1,
}


def si(name, value):
    for unit, scale in UNITS.items():
        if name.endswith("_" + unit):
            return name[: -len(unit) - 1], value * scale
    return name, value


# the bench's printed lines "name = value", in SI units and named without the
# unit, since cace scales each limit by the unit of its row
def postprocess(results, conditions):
    log = os.path.join(conditions["simpath"], "ngspice_stdout.out")
    if not os.path.isfile(log):
        raise FileNotFoundError(f"no ngspice output {log}")
    figures = {}
    with open(log) as text:
        for line in text:
            match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)\s*", line)
            if not match:
                continue
            value = float(match[2])
            if not math.isfinite(value):
                raise ValueError(f"{match[1]} = {match[2]} in {log}")
            name, value = si(match[1], value)
            figures[name] = [value]
    return figures

import os
import re
import sys
import tomllib
from pathlib import Path

# copy each bench with one more code block: the models, the netlist of ldo, the
# temperature and the empty result file that cace insists on. The benches leave
# the first three to signoff's deck header and print their figures, which
# figures.py reads from ngspice's output.
BLOCK = r"""
C {code.sym} -400 -600 0 0 {name=cace only_toplevel=false value=".lib @LIBRARY@ CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option seed=CACE\{sample\}
.control
echo > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
"""


def section(text, name):
    found = re.search(rf"^\.lib {name}[ \t]*\n(.*?)^\.endl", text, re.S | re.M)
    if not found:
        sys.exit(f"benches: the kit's library has no section {name}")
    return found[1]


def library(kit, corners):
    text = (kit / "sky130.lib.spice").read_text()
    out = []
    for process, passive in corners.items():
        for name in (process, process + "_mm"):
            body = section(text, name)
            if re.search(r"^\.lib ", body, re.M):
                sys.exit(f"benches: section {name} of the kit's library calls another section")
            body = re.sub(r"^\.include (\S+)", lambda match: f".include {kit / match[1]}", body, flags=re.M)

            # the kit's process sections keep nominal passives
            if passive != "typ":
                body = body.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
                body = body.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
            out.append(f".lib {name}\n{body}.endl {name}\n")
    return "\n".join(out)


def passives(config):
    corners = {}
    for corner in tomllib.loads(config.read_text())["corner"]:
        res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
        if res != cap:
            sys.exit(f"benches: corner {corner['name']} moves res and cap apart")
        if corners.setdefault(corner["process"], res) != res:
            sys.exit(f"benches: process {corner['process']} has two passive corners")
    return corners


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python cace/benches.py OUTDIR")
    out = Path(sys.argv[1]).resolve()
    root = Path(__file__).resolve().parent.parent
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")

    corners = passives(root / "signoff/ldo.limits.toml")
    (out / "templates").mkdir(parents=True, exist_ok=True)
    lib = out / "corners.lib.spice"
    lib.write_text(library(kit, corners))

    benches = sorted((root / "xschem/tb").glob("tb_*.sch"))
    if not benches:
        sys.exit("benches: no bench in xschem/tb")
    for bench in benches:
        text = bench.read_text()
        if "name=cace " in text:
            sys.exit(f"benches: {bench.name} already holds an element named cace")
        (out / "templates" / bench.name).write_text(text.rstrip("\n") + "\n" + BLOCK.lstrip("\n").replace("@LIBRARY@", str(lib)))
    print(f"benches: {len(benches)} benches and {len(corners)} corners written to {out}")


main()

import os
import sys

import klayout.db as db

# KLayout's -rd sets module globals; taken out at once because "input" and
# "list" would otherwise hide the builtins of those names
RD = {key: globals().pop(key) for key in ("input", "top", "list") if key in globals()}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44),
    "res": (66, 13),
}

# conductors from li1 up, each touching the next
STACK = ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

# capm.10 (SkyWater SKY130 PDK, Periphery Rules, section capm.-, MiM
# capacitor): capm must not straddle these. A capm wholly over a plane of one
# passes, but a shape lying wholly under a capm still has its edge under it
# and fails. The rule's exemption for capm over capm_2t.dg is not taken,
# because lemgen draws no such layer.
UNDER_CAPM = ["nwell", "diff", "tap", "poly", "li1", "met1"]

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    pass


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} {number}/{datatype}"


def arguments(argv):
    if "input" in RD:
        return RD["input"], RD.get("top") or None, RD.get("list", "0") not in ("", "0")
    listing = "--list" in argv
    words = [word for word in argv if word != "--list"]
    unknown = [word for word in words if word.startswith("-")]
    if unknown:
        raise CannotRun(f"unknown option {unknown[0]}")
    if not words or len(words) > 2:
        raise CannotRun("usage: $PYTHON_EXE checker/check_layout.py FILE.gds [TOP] [--list]\n"
                        "   or: klayout -b -r checker/check_layout.py -rd input=FILE.gds [-rd top=TOP] [-rd list=1]")
    return words[0], (words[1] if len(words) == 2 else None), listing


def read(path, name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CannotRun(f"{path}: {error.strerror}")
    # checked here because KLayout would otherwise try other formats on it
    if head != GDS_HEADER:
        raise CannotRun(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    if name is not None:
        top = layout.cell(name)
        if top is None:
            raise CannotRun(f"{path}: no cell {name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotRun(f"{path}: no top cell")
        if len(tops) > 1:
            names = " ".join(cell.name for cell in tops)
            raise CannotRun(f"{path}: {len(tops)} top cells ({names}); name one")
        top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


class FlatCell:
    """Merged regions of the flattened top cell and the nets of its conductors."""

    def __init__(self, layout, top):
        self.top = top
        self.dbu = layout.dbu
        self.flat = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.flat[name] = region.merged()
        self.sd = (self.flat["diff"] - self.flat["poly"]).merged()
        self.ends = (self.flat["poly"] - self.flat["res"]).merged()

        # connectivity
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        deep = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
                for name in ["diff", "tap", "poly", "res", "licon"] + STACK}
        sd = deep["diff"] - deep["poly"]
        l2n.register(sd, "sd")
        # poly cut at each resistor body, else both ends of a bar are one net
        poly = deep["poly"] - deep["res"]
        l2n.register(poly, "poly_cut")
        for region in [sd, deep["tap"], poly, deep["licon"]] + [deep[name] for name in STACK]:
            l2n.connect(region)
        for lower in (sd, deep["tap"], poly, deep["li1"]):
            l2n.connect(lower, deep["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(deep[lower], deep[upper])
        for metal, (number, datatype) in LABELS.items():
            texts = l2n.make_text_layer(layout.layer(number, datatype), metal + "_label")
            l2n.connect(deep[metal], texts)
        l2n.extract_netlist()
        self.l2n = l2n
        self.probe = {"sd": sd, "poly": poly}

    def net(self, layer, polygon):
        """(id, name) of the net under a polygon of the layer."""
        trapezoid = polygon.decompose_trapezoids()[0]
        points = list(trapezoid.each_point())
        x = sum(p.x for p in points) / len(points) * self.dbu
        y = sum(p.y for p in points) / len(points) * self.dbu
        net = self.l2n.probe_net(self.probe[layer], db.DPoint(x, y))
        if net is None:
            return (layer, x, y), "unconnected"
        return net.cluster_id, net.expanded_name()

    def at(self, polygon):
        box = polygon.bbox()
        x = (box.left + box.right) / 2 * self.dbu
        y = (box.bottom + box.top) / 2 * self.dbu
        return f"({x:.3f}, {y:.3f}) um"


def centre(polygon, axis):
    box = polygon.bbox()
    return (box.left + box.right) / 2 if axis == 0 else (box.bottom + box.top) / 2


def spread(polygons, axis):
    values = [centre(p, axis) for p in polygons]
    return max(values) - min(values) if values else 0


def kinds(cell, rows):
    """Each gate with its polarity, and the tap rings of each polarity."""
    flat = cell.flat
    gates = (flat["poly"] & flat["diff"]).merged()
    if gates.is_empty() and flat["capm"].is_empty() and not rows:
        missing = [layer_name(name) for name in ("diff", "poly") if flat[name].is_empty()]
        why = f" (no {' or '.join(missing)})" if missing else ""
        raise CannotRun(f"{cell.top.name}: no MOS gate (poly over diff){why}, no MiM ({layer_name('capm')}) "
                        f"and no resistor bar (poly under {layer_name('res')})")

    polarity = []
    for gate in gates.each():
        region = db.Region(gate)
        n_area = (region & flat["nsdm"]).area()
        p_area = (region & flat["psdm"]).area()
        if n_area == p_area:
            under = "both nsdm and psdm alike" if n_area else "neither nsdm nor psdm"
            raise CannotRun(f"{cell.top.name}: gate at {cell.at(gate)} lies under {under} "
                            f"({layer_name('nsdm')}, {layer_name('psdm')}), so its kind is unknown")
        thick = not (region & flat["hvi"]).is_empty()
        polarity.append((gate, "n" if n_area > p_area else "p", thick))

    # keyed by the polarity of the devices each ring serves
    taps = {
        "n": ((flat["tap"] & flat["psdm"]) - flat["nwell"]).merged(),
        "p": (flat["tap"] & flat["nsdm"] & flat["nwell"]).merged(),
    }
    return polarity, taps


RING = {"n": "p+ tap ring outside nwell", "p": "n+ tap ring inside nwell"}


def enclosing(region, rings):
    """The ring whose hole holds the region, the innermost where rings nest."""
    found = []
    for ring in rings.each():
        hole = db.Region(ring).holes()
        if not region.inside(hole).is_empty():
            found.append((hole.interacting(region).area(), ring))
    return min(found, key=lambda entry: entry[0])[1]


def lowest(region):
    return min(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def well_fault(cell, gate, ring):
    """Why a p gate's nwell is not the one its n+ ring sits in, or None."""
    wells = cell.flat["nwell"].interacting(db.Region(gate))
    ring_at = f"the {RING['p']} at {cell.at(ring)} round it"
    if wells.is_empty():
        return f"no nwell under it, though {ring_at} sits in nwell"
    if not wells.interacting(db.Region(ring)).is_empty():
        return None
    return f"its nwell is apart from the nwell of {ring_at}"


def oxide_fault(cell, side, thick, ring):
    """Why the oxide of a gate's ring is not the gate's own, or None."""
    # Magic writes hvi over all of an nwell that holds thick-oxide diffusion
    # and closes gaps in it up to 690 nm, so a p device and its ring always
    # show one oxide, and a piece of thin tap shorter than about 1 um in a
    # thick ring shows as thick
    region = db.Region(ring)
    hvi = cell.flat["hvi"]
    wrong = (region - hvi) if thick else (region & hvi)
    if wrong.is_empty():
        return None
    oxide = "thin-oxide" if thick else "thick-oxide"
    cover = f"{'no ' if thick else ''}{layer_name('hvi')} on its tap"
    ring_at = f"the {RING[side]} at {cell.at(ring)} round it"
    if wrong.area() == region.area():
        return f"{ring_at} is {oxide} ({cover})"
    return f"{ring_at} is {oxide} at {cell.at(lowest(wrong))} ({cover} there)"


def ring_findings(cell, polarity, taps):
    rings = {side: region.with_holes(1, None) for side, region in taps.items()}
    holes = {side: region.holes() for side, region in rings.items()}
    findings = []
    for gate, side, thick in polarity:
        region = db.Region(gate)
        oxide = "thick-oxide" if thick else "thin-oxide"
        name = f"{cell.top.name}: {oxide} {side} gate at {cell.at(gate)}"
        if not region.inside(holes[side]).is_empty():
            ring = enclosing(region, rings[side])
            if side == "p":
                why = well_fault(cell, gate, ring)
                if why:
                    findings.append(f"ring well: {name}: {why}")
            why = oxide_fault(cell, side, thick, ring)
            if why:
                findings.append(f"ring oxide: {name}: {why}")
            continue

        other = "p" if side == "n" else "n"
        open_taps = taps[side] - rings[side]
        around = db.Region([polygon.bbox() for polygon in open_taps.each()])
        if not region.inside(holes[other]).is_empty():
            why = f"the wrong kind of ring ({RING[other]}) encloses it"
        elif not region.inside(around).is_empty():
            why = f"the {RING[side]} round it is not closed"
        else:
            why = f"no {RING[side]} encloses it"
        findings.append(f"ring open: {name}: {why}")
    return findings, sum(region.count() for region in rings.values())


def strip_gates(cell, strip, polarity):
    """Gates of a strip in order: (gate, role, nets before it, nets after it, its own net)."""
    region = db.Region(strip)
    gates = [gate for gate, _, _ in polarity if not db.Region(gate).interacting(region).is_empty()]
    pieces = cell.sd.interacting(region)
    if len(gates) > 1:
        axis = 0 if spread(gates, 0) >= spread(gates, 1) else 1
    else:
        axis = 0 if spread(list(pieces.each()), 0) >= spread(list(pieces.each()), 1) else 1
    gates.sort(key=lambda gate: centre(gate, axis))

    ordered = []
    for gate in gates:
        gate_net = cell.net("poly", gate)
        middle = centre(gate, axis)
        before, after = [], []
        for piece in pieces.interacting(db.Region(gate)).each():
            net = cell.net("sd", piece)
            (before if centre(piece, axis) < middle else after).append(net)
        tied = all(net[0] == gate_net[0] for net in before + after)
        role = "dummy" if before and after and tied else "signal"
        ordered.append((gate, role, before, after, gate_net))
    return ordered


def dummy_findings(cell, strips):
    findings = []
    for strip, ordered in strips:
        # one signal gate needs no dummies, but a dummy at one end only
        # means the other was lost
        ends = {ordered[0][1], ordered[-1][1]}
        if sum(role == "signal" for _, role, _, _, _ in ordered) < 2 and "dummy" not in ends:
            continue
        for end, entry in (("first", ordered[0]), ("last", ordered[-1])):
            gate, role, before, after, gate_net = entry
            if role == "dummy":
                continue
            beyond = before if end == "first" else after
            if beyond:
                nets = " ".join(sorted({name for _, name in beyond}))
                why = f"poly on net {gate_net[1]}, diffusion beyond it on net {nets}"
            else:
                why = f"poly on net {gate_net[1]}, no diffusion beyond it"
            findings.append(f"dummy missing: {cell.top.name}: strip at {cell.at(strip)}: "
                            f"{end} gate at {cell.at(gate)} is a signal gate ({why})")
    return findings


def resistor_rows(cell):
    """Rows of resistor bars in order: (outline, [(body, role, end nets)])."""
    bars = []
    for body in (cell.flat["res"] & cell.flat["poly"]).merged().each():
        box = body.bbox()
        ends = list(cell.ends.interacting(db.Region(body)).each())
        reach = db.Region([end.bbox() for end in ends]).bbox()
        # a bar's ends lie above and below its body, or left and right of it
        axis = 1 if ends and (reach.bottom < box.bottom or reach.top > box.top) else 0
        ends.sort(key=lambda end: centre(end, axis))
        nets = [cell.net("poly", end) for end in ends]
        role = "dummy" if len({net for net, _ in nets}) == 1 else "signal"
        span = (box.bottom, box.top) if axis == 1 else (box.left, box.right)
        bars.append(((axis,) + span, body, role, [name for _, name in nets]))

    rows = {}
    for key, body, role, names in bars:
        rows.setdefault(key, []).append((body, role, names))
    ordered = []
    for (axis, _, _), row in rows.items():
        row.sort(key=lambda bar: centre(bar[0], 1 - axis))
        region = db.Region([body for body, _, _ in row])
        ordered.append((db.Polygon(region.bbox()), row))
    ordered.sort(key=lambda entry: (entry[0].bbox().bottom, entry[0].bbox().left))
    return ordered


def resistor_findings(cell, rows):
    findings = []
    for outline, row in rows:
        # as for gates, a lone signal bar needs no dummies, but a dummy at
        # one end only means the other was lost
        ends = {row[0][1], row[-1][1]}
        if sum(role == "signal" for _, role, _ in row) < 2 and "dummy" not in ends:
            continue
        for end, (body, role, names) in (("first", row[0]), ("last", row[-1])):
            if role == "dummy":
                continue
            if names:
                why = f"its ends on nets {' and '.join(names)}"
            else:
                why = "no poly beyond its body"
            findings.append(f"dummy missing: {cell.top.name}: resistor row at {cell.at(outline)}: "
                            f"{end} bar at {cell.at(body)} is a signal bar ({why})")
    return findings


def mim_findings(cell, plates):
    findings = []
    for plate in plates:
        region = db.Region(plate)
        for name in UNDER_CAPM:
            under = region & cell.flat[name]
            inside = under.edges() - region.edges()
            if inside.is_empty():
                continue
            where = cell.at(lowest(under.interacting(inside)))
            findings.append(f"mim straddle: {cell.top.name}: capm at {cell.at(plate)} straddles "
                            f"{layer_name(name)} at {where} (the capm must lie wholly inside "
                            f"or wholly outside {name})")
    return findings


def run(argv):
    path, name, listing = arguments(argv)
    layout, top = read(path, name)
    cell = FlatCell(layout, top)
    rows = resistor_rows(cell)
    polarity, taps = kinds(cell, rows)

    findings, ring_count = ring_findings(cell, polarity, taps)

    strips = []
    gates = db.Region([gate for gate, _, _ in polarity])
    for strip in cell.flat["diff"].interacting(gates).each():
        strips.append((strip, strip_gates(cell, strip, polarity)))
    strips.sort(key=lambda entry: (entry[0].bbox().bottom, entry[0].bbox().left))
    findings += dummy_findings(cell, strips)

    plates = sorted(cell.flat["capm"].each(), key=lambda plate: (plate.bbox().bottom, plate.bbox().left))
    findings += mim_findings(cell, plates)
    findings += resistor_findings(cell, rows)

    if listing:
        for strip, ordered in strips:
            roles = " ".join(role for _, role, _, _, _ in ordered)
            print(f"strip at {cell.at(strip)}: {len(ordered)} gates: {roles}")
        for plate in plates:
            box = plate.bbox()
            print(f"capm at {cell.at(plate)}: {box.width() * cell.dbu:.3f} x {box.height() * cell.dbu:.3f} um")
        for outline, row in rows:
            roles = " ".join(role for _, role, _ in row)
            print(f"resistor row at {cell.at(outline)}: {len(row)} bars: {roles}")
    for line in findings:
        print(line)
    plate_count = f", {len(plates)} capm plates" if plates else ""
    bar_count = sum(len(row) for _, row in rows)
    bar_count = f", {bar_count} resistor bars" if bar_count else ""
    print(f"checked {len(polarity)} gates in {ring_count} rings, {len(strips)} strips{plate_count}{bar_count}: "
          f"{len(findings)} findings")
    return 1 if findings else 0


def main(argv):
    try:
        return run(argv)
    except CannotRun as error:
        print(f"check_layout: cannot run: {error}")
        return 2
    except Exception as error:
        print(f"check_layout: cannot run: {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

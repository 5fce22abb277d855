"""usage: centroid.py FILE.gds [--top CELL] [--tol NM] NET_A NET_B"""
import argparse
import os
import sys
from fractions import Fraction

import klayout.db as db

# conductors from poly up, each touching the next
STACK = [("poly", 66, 20), ("licon", 66, 44), ("li1", 67, 20), ("mcon", 67, 44),
         ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20), ("via2", 69, 44),
         ("met3", 70, 20)]
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}


class CannotRun(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CannotRun(message)


def tolerance(text):
    value = Fraction(text)
    if value < 0:
        raise ValueError(text)
    return value


def arguments(argv):
    parser = Parser(prog="centroid.py", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--tol", type=tolerance, default=Fraction(5))
    parser.add_argument("net_a")
    parser.add_argument("net_b")
    args = parser.parse_args(argv)
    if args.net_a == args.net_b:
        raise CannotRun(f"the two nets are both {args.net_a}")
    return args


def read(path, name):
    if not os.path.exists(path):
        raise CannotRun(f"{path}: no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    # a GDS stream opens with its HEADER record; checked here because
    # KLayout would otherwise try other formats on the file
    if head != b"\x00\x06\x00\x02":
        raise CannotRun(f"{path}: not a GDS file")
    layout = db.Layout()
    layout.read(path)
    if name is not None:
        top = layout.cell(name)
        if top is None:
            raise CannotRun(f"{path}: no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(c.name for c in tops) or "none"
            raise CannotRun(f"{path}: {len(tops)} top cells ({names}), give --top")
        top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


# twice the signed area and the first moments (times 6) of the polygons,
# summed exactly; hull and holes run in opposite senses, so holes subtract
def moments(region):
    count, area2, mx, my = 0, 0, 0, 0
    for polygon in region.each():
        count += 1
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for points in contours:
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                area2 += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
    return count, area2, mx, my


def run(argv):
    args = arguments(argv)
    layout, top = read(args.gds, args.top)

    # connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(ln, dt), name) for name, ln, dt in STACK}
    for name, _, _ in STACK:
        l2n.connect(layers[name])
    for (lower, _, _), (upper, _, _) in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    texts = {}
    for metal, (ln, dt) in LABELS.items():
        texts[metal] = l2n.make_text_layer(layout.layer(ln, dt), metal + "_label")
        l2n.connect(layers[metal], texts[metal])
    l2n.extract_netlist()

    # gates
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    gates = (poly & diff).merged()
    if gates.is_empty():
        raise CannotRun(f"{top.name}: no gate (poly over diffusion)")

    # label texts of every net
    found = set()
    for ln, dt in LABELS.values():
        for shape in top.begin_shapes_rec(layout.layer(ln, dt)).each():
            if shape.shape().is_text():
                found.add(shape.shape().text_string)
    for net_name in (args.net_a, args.net_b):
        if net_name not in found:
            raise CannotRun(f"{top.name}: no label {net_name}")
    poly_of = {args.net_a: db.Region(), args.net_b: db.Region()}
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            names = set()
            for metal in LABELS:
                index = l2n.layer_index(texts[metal])
                names.update(t.string for t in l2n.texts_of_net(net, index, True).each())
            if args.net_a in names and args.net_b in names:
                raise CannotRun(f"{args.net_a} and {args.net_b} are one net")
            for net_name in poly_of:
                if net_name in names:
                    poly_of[net_name] += l2n.shapes_of_net(net, layers["poly"], True)

    # centroids, in database units
    nm = Fraction(repr(layout.dbu)) * 1000
    centroid = {}
    for net_name, net_poly in poly_of.items():
        count, area2, mx, my = moments(gates & net_poly)
        if count == 0:
            raise CannotRun(f"{top.name}: net {net_name} has no gate")
        centroid[net_name] = (Fraction(mx, 3 * area2), Fraction(my, 3 * area2))
        area = abs(Fraction(area2, 2)) * (nm / 1000) ** 2
        x, y = (float(c * nm) for c in centroid[net_name])
        print(f"{net_name}: {count} gates, {float(area):.3f} um2, centroid ({x:.1f}, {y:.1f}) nm")

    (ax, ay), (bx, by) = centroid[args.net_a], centroid[args.net_b]
    square = ((ax - bx) ** 2 + (ay - by) ** 2) * nm ** 2
    distance = float(square) ** 0.5
    good = square <= args.tol ** 2
    print(f"centroid distance {distance:.2f} nm (limit {float(args.tol):g} nm): {'pass' if good else 'FAIL'}")
    return 0 if good else 1


def main(argv):
    try:
        return run(argv)
    except Exception as error:
        print(f"centroid: cannot run: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

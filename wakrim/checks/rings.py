"""A gate that touches dnwell belongs to the isolated domain and must lie wholly inside the hole of a declared
N-ring; every other gate belongs to the substrate and must lie wholly inside the hole of a declared P+ ring."""
import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from wakrim import tech

LEAST_WIDTH = round(tech.RULES["licon.1"] + 2 * tech.RULES["licon.7"], 4)
KINDS = {"p": "P+ ring", "n": "N-ring"}
MATERIAL = {"p": "tap and psdm", "n": "tap and nsdm over nwell around dnwell"}
DOMAINS = {"p": "substrate", "n": "over dnwell"}


class CheckError(Exception):
    pass


@dataclass
class Ring:
    net: str
    kind: str
    polygon: kdb.Polygon
    hole: kdb.Region


def declaration(text):
    """NET:KIND, or NET:KIND:COUNT for a block that holds several rings of one net and kind."""
    net, _, rest = text.partition(":")
    kind, colon, count = rest.partition(":")
    if (not net or kind not in KINDS or not net.replace("_", "").isalnum()
            or (colon and not (count.isdigit() and int(count) >= 1))):
        raise argparse.ArgumentTypeError(f"a ring is NET:KIND or NET:KIND:COUNT with KIND one of "
                                         f"{', '.join(KINDS)} and COUNT at least 1, got {text!r}")
    return (net, kind, int(count)) if count else (net, kind)


def load(path, cell=None):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        reason = (str(error).splitlines() or ["no reason given"])[0]
        raise CheckError(f"{path}: not a readable layout ({reason})") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} holds no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path} holds {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def index(self, name):
        return self.layout.find_layer(*tech.LAYERS[name])

    def region(self, name):
        index = self.index(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self):
        found = []
        for name in ("met1_label", "met1_pin"):
            index = self.index(name)
            if index is None:
                continue
            for text in kdb.Texts(self.cell.begin_shapes_rec(index)).each():
                found.append(text)
        return found

    def um(self, value):
        return value * self.dbu


def hole_of(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - kdb.Region(polygon)


def loops(shapes, kind):
    tap, nwell = shapes.region("tap"), shapes.region("nwell")
    if kind == "p":
        material = (tap & shapes.region("psdm")) - nwell
    else:
        material = tap & shapes.region("nsdm") & nwell
    found = [polygon for polygon in material.merged().each() if polygon.holes() > 0]
    if kind == "n":
        dnwell = shapes.region("dnwell")
        found = [polygon for polygon in found if not (hole_of(polygon) & dnwell).is_empty()]
    return found


def ring_metal(shapes, polygon):
    contacts = shapes.region("licon") & kdb.Region(polygon)
    li = shapes.region("li1").interacting(contacts)
    cuts = shapes.region("mcon").interacting(li)
    return contacts, shapes.region("met1").interacting(cuts)


def labelled(shapes, metal, net):
    for text in shapes.labels():
        if text.string != net:
            continue
        spot = kdb.Region(kdb.Box(text.position(), text.position()).enlarged(1, 1))
        if not metal.interacting(spot).is_empty():
            return True
    return False


def bare_sides(polygon, contacts):
    """Edges of the ring's hole that have no licon in the strip of ring beside them."""
    ring = kdb.Region(polygon)
    depth = polygon.bbox().width() + polygon.bbox().height()
    bare, sides = 0, 0
    for contour in range(1, polygon.holes() + 1):
        for edge in polygon.each_edge(contour):
            sides += 1
            strip = kdb.Edges(edge).extended(0, 0, 0, depth, False) & ring
            if contacts.interacting(strip).is_empty():
                bare += 1
    return bare, sides


def find_ring(shapes, net, kind, count=1):
    """The `count` closed loops labelled `net`, or the reason they are not there."""
    candidates = loops(shapes, kind)
    if not candidates:
        return None, f"no closed loop of {MATERIAL[kind]}"
    matches = []
    for polygon in candidates:
        contacts, metal = ring_metal(shapes, polygon)
        if labelled(shapes, metal, net):
            matches.append((polygon, contacts))
    if not matches:
        return None, f"{len(candidates)} closed loop(s) of {MATERIAL[kind]}, none with a met1 label {net} on its metal"
    if len(matches) != count:
        declared = "one" if count == 1 else str(count)
        return None, f"{len(matches)} closed loop(s) of {MATERIAL[kind]} labelled {net}, declared as {declared}"
    least = round(LEAST_WIDTH / shapes.dbu)
    rings, licons = [], 0
    for polygon, contacts in matches:
        narrow = kdb.Region(polygon).width_check(least)
        if not narrow.is_empty():
            return None, f"narrower than {LEAST_WIDTH} um in {narrow.count()} place(s)"
        bare, sides = bare_sides(polygon, contacts)
        if bare:
            return None, f"{bare} of {sides} sides without licon"
        rings.append(Ring(net, kind, polygon, hole_of(polygon)))
        licons += contacts.count()
    if count == 1:
        return rings, f"one closed loop of {MATERIAL[kind]}, {licons} licons, labelled {net}"
    return rings, f"{count} closed loops of {MATERIAL[kind]}, {licons} licons, each labelled {net}"


def check(path, declared, cell=None):
    """Runs the check; returns (passed, lines), one line an item and the verdict last."""
    lines, failed = [], 0
    try:
        if not declared:
            raise CheckError("no ring declared")
        seen = set()
        for item in declared:
            if tuple(item[:2]) in seen:
                raise CheckError(f"ring {item[0]}:{item[1]} declared twice")
            seen.add(tuple(item[:2]))
        layout, top = load(path, cell)
        shapes = Shapes(layout, top)
        gates = (shapes.region("poly") & shapes.region("diff")).merged()
        if gates.is_empty():
            raise CheckError(f"{top.name} has no gate (poly over diff)")
    except CheckError as error:
        return False, [f"rings: FAIL {error}"]

    found = []
    for item in declared:
        net, kind = item[:2]
        rings, text = find_ring(shapes, net, kind, item[2] if len(item) > 2 else 1)
        if rings is None:
            failed += 1
            lines.append(f"ring {net}:{kind}: FAIL {text}")
        else:
            found += rings
            lines.append(f"ring {net}:{kind}: pass {text}")

    dnwell = shapes.region("dnwell")
    for polygon in sorted(gates.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        gate = kdb.Region(polygon)
        kind = "p" if (gate & dnwell).is_empty() else "n"
        centre = polygon.bbox().center()
        where = f"gate at ({shapes.um(centre.x):.3f}, {shapes.um(centre.y):.3f}) um, {DOMAINS[kind]}"
        home = [ring for ring in found if ring.kind == kind and (gate - ring.hole).is_empty()]
        if home:
            lines.append(f"{where}: pass inside ring {home[0].net}:{kind}")
        else:
            failed += 1
            lines.append(f"{where}: FAIL outside every declared {KINDS[kind]}")

    items = len(declared) + gates.count()
    if failed:
        lines.append(f"rings: FAIL {failed} of {items} items")
    else:
        lines.append(f"rings: PASS {items} items")
    return not failed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakrim.checks.rings",
                                     description="guard rings and device domains of a built GDS")
    parser.add_argument("gds")
    parser.add_argument("--ring", action="append", type=declaration, required=True, metavar="NET:KIND[:COUNT]",
                        help="a declared ring, KIND p (P+ ring) or n (deep-n-well N-ring), COUNT loops of it (default 1)")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    passed, lines = check(args.gds, args.ring, args.cell)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

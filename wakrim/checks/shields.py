"""Every met1, met2 and met3 run of OUT, OUTB and VCASC must have AVSS metal of its layer beside it on both
sides, within one track pitch, over its whole length. Where the net's own metal of the layer lies beside the run,
as the other run of a junction does, no shield fits within the layer's spacing of it, and none is asked there."""
import argparse
import sys

import klayout.db as kdb

from wakrim import tech
from wakrim.checks.nets import METALS, CheckError, extract

SHIELDED = ("OUT", "OUTB", "VCASC")
SHIELD = "AVSS"
SEGMENT = 1.5
SIDES = {"x": ("above", "below"), "y": ("right", "left")}
PHRASE = {"above": "above", "below": "below", "right": "right of", "left": "left of"}
SPACE = {"met1": tech.RULES["m1.2"], "met2": tech.RULES["m2.2"], "met3": tech.RULES["m3.2"]}


def runs(metal, axis, dbu):
    """The straight runs along `axis` of a merged region that are at least SEGMENT long."""
    reach = round(SEGMENT / dbu) - 1
    dx, dy = (reach, 0) if axis == "x" else (0, reach)
    # the opening works at twice the scale, so that eroding by SEGMENT less one dbu keeps a run of exactly
    # SEGMENT and drops one a dbu shorter
    doubled = metal.transformed(kdb.ICplxTrans(2.0))
    opened = doubled.sized(-dx, -dy, 2).sized(dx, dy, 2).transformed(kdb.ICplxTrans(0.5)).merged()
    return sorted(opened.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))


def extent(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


def bands(run, axis, depth):
    """The strips beside the run's two long edges, each `depth` deep, by side."""
    body = kdb.Region(run)
    found = {}
    for side, sign in zip(SIDES[axis], (1, -1)):
        reach = kdb.Edge(0, 0, 0, sign * depth) if axis == "x" else kdb.Edge(0, 0, sign * depth, 0)
        found[side] = body.minkowski_sum(reach) - body
    return found


def intervals(pieces, axis, lo, hi):
    """The extents along `axis` of the pieces, cut to [lo, hi] and merged."""
    found = []
    for start, end in sorted(extent(piece.bbox(), axis) for piece in pieces):
        start, end = max(start, lo), min(end, hi)
        if end <= start:
            continue
        if found and start <= found[-1][1]:
            found[-1] = (found[-1][0], max(found[-1][1], end))
        else:
            found.append((start, end))
    return found


def uncovered(run, axis, band, shield, own=None):
    """The intervals of the run's length where no shield shape lies in the band. With `own`, the net's own metal
    of the layer widened by the layer's spacing, the band is asked only where some of it lies outside `own`;
    where the net's metal fills the band across its depth, as at a junction of two runs, no shield fits."""
    lo, hi = extent(run.bbox(), axis)
    needed = [(lo, hi)] if own is None else intervals((band - own).each(), axis, lo, hi)
    covered = sorted(extent(piece.bbox(), axis) for piece in (shield & band).each())
    found = []
    for begin, finish in needed:
        reach = begin
        for start, end in covered:
            if end <= reach:
                continue
            if start > reach:
                found.append((reach, min(start, finish)))
            reach = max(reach, end)
            if reach >= finish:
                break
        if reach < finish:
            found.append((reach, finish))
    return [(start, end) for start, end in found if end > start]


def edge_of(run, side):
    box = run.bbox()
    return {"above": box.top, "below": box.bottom, "right": box.right, "left": box.left}[side]


def shielded(nets, name, shield, shield_net, parts=()):
    """(count, length, gaps, left) of one net; each gap is (length, layer, side, edge, start, end) in dbu, and
    left is the area of the net's metal inside the parts' boxes, which is not checked."""
    net = nets.net(name)
    if shield_net is not None and net.cluster_id == shield_net.cluster_id:
        raise CheckError(f"{name} is shorted to {SHIELD}")
    count, total, gaps, left = 0, 0, [], 0
    owned = kdb.Region(list(parts))
    for layer in METALS:
        whole = nets.region(net, layer)
        left += (whole & owned).area()
        metal = whole - owned
        depth = round(tech.PITCH[layer] / nets.dbu)
        own = whole.sized(round(SPACE[layer] / nets.dbu))
        for axis in "xy":
            for run in runs(metal, axis, nets.dbu):
                lo, hi = extent(run.bbox(), axis)
                count += 1
                total += hi - lo
                for side, band in bands(run, axis, depth).items():
                    for start, end in uncovered(run, axis, band, shield[layer], own):
                        gaps.append((end - start, layer, side, edge_of(run, side), start, end))
    return count, total, gaps, left


def describe(nets, name, gap):
    length, layer, side, edge, start, end = gap
    across, along = ("y", "x") if side in SIDES["x"] else ("x", "y")
    return (f"gap {name} {layer} {PHRASE[side]} the run at {across} {nets.um(edge):.3f}: {nets.um(length):.3f} um "
            f"uncovered from {along} {nets.um(start):.3f} to {nets.um(end):.3f}")


def part_box(text):
    """NAME=X1,Y1,X2,Y2 in um, the box of a part whose own wiring the block's check leaves out."""
    name, _, numbers = text.partition("=")
    try:
        x1, y1, x2, y2 = (float(value) for value in numbers.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a part is NAME=X1,Y1,X2,Y2 in um, got {text!r}") from None
    if not name or not (x1 < x2 and y1 < y2):
        raise argparse.ArgumentTypeError(f"a part is NAME=X1,Y1,X2,Y2 in um with X1 < X2 and Y1 < Y2, got {text!r}")
    return name, (x1, y1, x2, y2)


def check(path, cell=None, parts=()):
    """Runs the check; returns (passed, lines), one line a net and the verdict last.

    parts names the boxes, in um, of cells placed in a block whose own device wiring is not routed length;
    metal inside them is left out, and the runs outside them are checked.
    """
    try:
        nets = extract(path, cell)
    except CheckError as error:
        return False, [f"shields: FAIL {error}"]

    lines = [f"shields of {', '.join(SHIELDED)} by {SHIELD} on {', '.join(METALS)}: straight runs of "
             f"{SEGMENT} um or more are checked, shorter pieces (via landings, pin stubs, drain columns) are not; "
             "beside a run, no shield is asked within a spacing of the net's own metal (a junction)"]
    boxes = [kdb.Box(*(round(value / nets.dbu) for value in box)) for _, box in parts]
    if parts:
        lines.append("metal inside a part's own cell is not checked: " +
                     ", ".join(f"{name} ({', '.join(f'{value:.3f}' for value in box)})" for name, box in parts))
    reasons = []
    shield_net = None
    try:
        shield_net = nets.net(SHIELD)
        shield = {layer: nets.region(shield_net, layer) for layer in METALS}
        lines.append(f"shield {SHIELD}: one net")
    except CheckError as error:
        shield = {layer: kdb.Region() for layer in METALS}
        lines.append(f"shield {SHIELD}: FAIL {error}")
        reasons.append(f"shield {SHIELD}: {error}")

    for name in SHIELDED:
        try:
            count, total, gaps, left = shielded(nets, name, shield, shield_net, boxes)
        except CheckError as error:
            lines.append(f"{name}: FAIL {error}")
            reasons.append(f"{name}: {error}")
            continue
        head = f"{name}: {count} segment(s), {nets.um(total):.3f} um"
        if left:
            head += f", {nets.um(nets.um(left)):.3f} um2 inside parts not checked"
        if not gaps:
            lines.append(f"{head}, no gap, pass")
            continue
        gaps.sort(key=lambda gap: (gap[1], gap[2], gap[3], gap[4]))
        worst = max(gaps, key=lambda gap: gap[0])
        along = "x" if worst[2] in SIDES["x"] else "y"
        lines.append(f"{head}, worst gap {nets.um(worst[0]):.3f} um on {worst[1]} {worst[2]} at {along} "
                     f"{nets.um(worst[4]):.3f}, FAIL")
        lines += [describe(nets, name, gap) for gap in gaps]
        reasons.append(f"{name} {len(gaps)} gap(s), worst {nets.um(worst[0]):.3f} um")

    if reasons:
        lines.append("shields: FAIL " + "; ".join(reasons))
    else:
        lines.append(f"shields: PASS {len(SHIELDED)} nets")
    return not reasons, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakrim.checks.shields",
                                     description=f"{SHIELD} shields beside {', '.join(SHIELDED)} in a built GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--part", action="append", type=part_box, default=[], metavar="NAME=X1,Y1,X2,Y2",
                        help="a placed part whose own wiring is left out, box in um")
    args = parser.parse_args(argv)
    passed, lines = check(args.gds, args.cell, args.part)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

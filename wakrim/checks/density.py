"""Every net of the block's current table must be wide enough on met1, met2 and met3 for its average current,
and every layer change on it must hold enough cuts."""
import argparse
import importlib
import math
import sys

import klayout.db as kdb

from wakrim import tech
from wakrim.checks.nets import METALS, CheckError, extract

CUTS = {"licon": "licon_diff", "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3"}
SPACING = {"licon": "licon.2", "mcon": "ct.2", "via": "via.2", "via2": "via2.2", "via3": "via3.2"}


def current(text):
    name, equals, value = text.partition("=")
    name = name.strip()
    if not equals or not name or any(c.isspace() for c in name):
        raise argparse.ArgumentTypeError(f"a net is NAME=MA, got {text!r}")
    try:
        milliamps = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{name}: {value!r} is not a current in mA") from None
    if not math.isfinite(milliamps) or milliamps <= 0:
        raise argparse.ArgumentTypeError(f"{name}: the current must be above 0 mA, got {value!r}")
    return name, milliamps


def table(currents):
    """The current table checked: names to mA, each a finite number above zero."""
    if not isinstance(currents, dict):
        raise CheckError(f"CURRENTS must be a dict of net names to mA, got {type(currents).__name__}")
    if not currents:
        raise CheckError("no net in the current table")
    for name, value in currents.items():
        if not isinstance(name, str) or not name.strip():
            raise CheckError(f"{name!r} is not a net name")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise CheckError(f"{name}: the current must be a number of mA above 0, got {value!r}")
    return dict(currents)


def block_table(module):
    try:
        found = importlib.import_module(module)
    except Exception as error:
        raise CheckError(f"cannot import {module} ({type(error).__name__}: {error})") from None
    if not hasattr(found, "CURRENTS"):
        raise CheckError(f"{module} has no CURRENTS table")
    return table(found.CURRENTS)


def least_width(milliamps, layer, dbu):
    """I / J in dbu, rounded up to the next whole dbu."""
    return math.ceil(round(milliamps / tech.CURRENT_LIMIT[layer] / dbu, 6))


def cuts_needed(milliamps, layer):
    return math.ceil(round(milliamps / tech.CURRENT_LIMIT[layer], 6))


def narrowest(metal):
    """The least width of a merged region in dbu, None when it is empty."""
    found = None
    for polygon in metal.each():
        box = polygon.bbox()
        reach = min(box.width(), box.height()) + 1
        widths = [pair.distance() for pair in kdb.Region(polygon).width_check(reach).each()]
        least = min(widths, default=reach - 1)
        found = least if found is None else min(found, least)
    return found


def narrow_places(metal, limit):
    """(width, centre) of each place narrower than `limit` dbu, narrowest first."""
    pairs = list(metal.width_check(limit).each())
    markers = kdb.Region()
    for pair in pairs:
        markers.insert(pair.polygon(1))
    found = []
    for marker in markers.merged().each():
        inside = [pair.distance() for pair in pairs if marker.bbox().contains(pair.bbox().center())]
        found.append((min(inside, default=0), marker.bbox().center()))
    return sorted(found, key=lambda place: (place[0], place[1].x, place[1].y))


def clusters(cuts, spacing):
    """(count, centre) of each cluster of cuts, fewest first; cuts no further apart than twice `spacing`
    along x and along y share a cluster."""
    found = []
    for reach in cuts.sized(spacing).merged().each():
        members = cuts.interacting(kdb.Region(reach))
        found.append((members.count(), members.bbox().center()))
    return sorted(found, key=lambda cluster: (cluster[0], cluster[1].x, cluster[1].y))


def at(nets, point):
    return f"({nets.um(point.x):.3f}, {nets.um(point.y):.3f})"


def net_report(nets, name, milliamps):
    """The report lines and failure reasons of one net of the table."""
    net = nets.net(name)
    parts, details, reasons = [], [], []

    for layer in METALS:
        limit = least_width(milliamps, layer, nets.dbu)
        metal = nets.region(net, layer)
        least = narrowest(metal)
        if least is None:
            parts.append(f"{layer} needs {nets.um(limit):.3f} um, no metal")
            continue
        places = narrow_places(metal, limit)
        if places:
            least = min(least, places[0][0])
        parts.append(f"{layer} needs {nets.um(limit):.3f} um, least {nets.um(least):.3f} um")
        for width, centre in places:
            details.append(f"narrow {name} {layer} at {at(nets, centre)}: {nets.um(width):.3f} um, "
                           f"needs {nets.um(limit):.3f} um")
        if places:
            reasons.append(f"{name} {layer} under {nets.um(limit):.3f} um in {len(places)} place(s), "
                           f"least {nets.um(least):.3f} um")

    changes = 0
    for layer, net_layer in CUTS.items():
        needed = cuts_needed(milliamps, layer)
        spacing = round(tech.RULES[SPACING[layer]] / nets.dbu)
        found = clusters(nets.region(net, net_layer), spacing)
        changes += len(found)
        if not found:
            parts.append(f"{layer} needs {needed} cut(s), none")
            continue
        parts.append(f"{layer} needs {needed} cut(s), fewest {found[0][0]}")
        short = [cluster for cluster in found if cluster[0] < needed]
        for count, centre in short:
            details.append(f"short {name} {layer} at {at(nets, centre)}: {count} cut(s), needs {needed}")
        if short:
            reasons.append(f"{name} {layer} {len(short)} cluster(s) under {needed} cut(s), fewest {short[0][0]}")

    verdict = "FAIL" if reasons else "pass"
    head = f"{name} {milliamps:g} mA: " + "; ".join(parts[:len(METALS)])
    head += f"; {changes} layer change(s); " + "; ".join(parts[len(METALS):]) + f"; {verdict}"
    return [head] + details, reasons


def check(path, currents, cell=None):
    """Runs the check; returns (passed, lines), one line a net and the verdict last."""
    try:
        currents = table(currents)
        nets = extract(path, cell)
    except CheckError as error:
        return False, [f"density: FAIL {error}"]

    lines = [f"density of {len(currents)} nets: widths on {', '.join(METALS)} against CURRENT_LIMIT, cuts a "
             f"layer change on {', '.join(CUTS)}; licon counts only on diffusion or tap, since gate contacts "
             "on poly carry no average current"]
    reasons = []
    for name, milliamps in currents.items():
        try:
            found, failed = net_report(nets, name, milliamps)
        except CheckError as error:
            lines.append(f"{name} {milliamps:g} mA: FAIL {error}")
            reasons.append(f"{name}: {error}")
            continue
        lines += found
        reasons += failed

    if reasons:
        lines.append("density: FAIL " + "; ".join(reasons))
    else:
        lines.append(f"density: PASS {len(currents)} nets")
    return not reasons, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakrim.checks.density",
                                     description="metal widths and cut counts against each net's average current")
    parser.add_argument("gds")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--net", action="append", type=current, metavar="NAME=MA",
                        help="a net and its average current in mA, repeated for each net")
    source.add_argument("--block", metavar="MODULE", help="a module whose dict CURRENTS maps net names to mA")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    if args.net:
        currents = {}
        for name, milliamps in args.net:
            if name in currents:
                parser.error(f"net {name} given twice")
            currents[name] = milliamps
    else:
        try:
            currents = block_table(args.block)
        except CheckError as error:
            print(f"density: FAIL {error}")
            return 1
    passed, lines = check(args.gds, currents, args.cell)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

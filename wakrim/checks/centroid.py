import argparse
import math
import statistics
import sys
from dataclasses import dataclass, field

from wakrim.arrays.centroid import PlacementError, check_bits, names, units
from wakrim.checks.gates import ExtractionError, extract

LIMIT = 0.75
FINGERS = 2
SAME = 0.01
KEYS = ("drain", "switch")
SWITCH = "SW"


class CentroidError(RuntimeError):
    pass


def net_names(net):
    """A net that carries several labels is named by all of them, comma-separated."""
    return set(net.split(","))


def on_weight(gate, name):
    return any(name in net_names(side) for side in gate.sides)


def own(net):
    """A net that carries no label, which extraction names by its number."""
    return net.startswith("$")


def _feet(gates, start, by_net):
    """Indices of the current-source gates of the unit that gate `start` belongs to.

    The walk goes from the start gate's sides through unlabelled nets only, so it stays inside one unit (its
    nodes X and P) and stops at OUT, OUTB, AVSS and the gate lines. The current source is the set of gates
    whose unlabelled sides all lie on the unit's node farthest from the start, which is P below the cascode.
    """
    depth = {net: 1 for net in start.sides if own(net)}
    frontier = list(depth)
    reached = set()
    while frontier:
        following = []
        for net in frontier:
            for index in by_net.get(net, ()):
                reached.add(index)
                for side in gates[index].sides:
                    if own(side) and side not in depth:
                        depth[side] = depth[net] + 1
                        following.append(side)
        frontier = following
    if not depth:
        return []
    deepest = max(depth.values())
    return sorted(index for index in reached
                  if all(depth[side] == deepest for side in gates[index].sides if own(side)))


def by_drain(gates, declared):
    """Each weight's gates: those with its drain net (REF, D0, D1, ...) on a diffusion side."""
    return {name: [g for g in gates if on_weight(g, name)] for name in declared}, None


def by_switch(gates, declared):
    """Each weight's gates, traced from its switch line, and the dummy gates.

    A data weight Dk is found from the gates on its switch line SWk, and the reference unit as the unit whose
    switch drains lie on the current sources' gate line, which is the connection that makes it the
    reference. Both keys are wiring, which a unit takes with it to whatever tile it is placed on, so a faulty
    placement moves the traced gates with the units. The dummies are the gates of the current sources' size
    with gate and both sides on one net.
    """
    by_net = {}
    for index, gate in enumerate(gates):
        for side in set(gate.sides):
            if own(side):
                by_net.setdefault(side, []).append(index)

    # data weights
    found, switches = {}, {}
    for name in declared[1:]:
        line = SWITCH + name[1:]
        starts = [g for g in gates if line in net_names(g.gate)]
        switches[name] = len(starts)
        feet = set()
        for start in starts:
            traced = _feet(gates, start, by_net)
            if not traced:
                raise CentroidError(f"the {line} switch at ({start.x:.3f}, {start.y:.3f}) um leads to no "
                                    f"unlabelled node of a unit")
            feet.add(tuple(traced))
        found[name] = feet
    if not any(switches.values()):
        lines = ", ".join(SWITCH + name[1:] for name in declared[1:])
        raise CentroidError(f"no gate has any of {lines} as its gate")
    lines = {gates[index].gate for feet in found.values() for unit in feet for index in unit}
    if len(lines) > 1:
        raise CentroidError(f"the current sources' gates lie on more than one net ({', '.join(sorted(lines))})")
    bias = lines.pop() if lines else None

    # reference unit
    feet = set()
    for start in gates:
        if bias in start.sides and any(own(side) for side in start.sides):
            traced = _feet(gates, start, by_net)
            if traced:
                feet.add(tuple(traced))
    found = {"REF": feet, **found}

    weights = {name: [gates[index] for unit in sorted(feet) for index in unit] for name, feet in found.items()}
    sizes = {(g.kind, g.w, g.l) for members in weights.values() for g in members}
    dummies = [g for g in gates if (g.kind, g.w, g.l) in sizes and g.gate == g.sides[0] == g.sides[1]]
    counts = {name: (switches[name], len(feet)) for name, feet in found.items() if name in switches}
    return weights, (dummies, counts)


@dataclass(frozen=True)
class Array:
    gates: list
    unit_gates: list
    weights: dict
    fingers: int
    centre: tuple
    pitch: tuple
    unit_count: int
    ignored: int
    key: str = "drain"
    switches: dict = field(default_factory=dict)

    def offset(self, x, y):
        """Offset from the array centre in unit pitches; none along an axis that holds a single line of units."""
        return tuple(0.0 if pitch is None else (value - centre) / pitch
                     for value, centre, pitch in zip((x, y), self.centre, self.pitch))


def _lines(centres, axis):
    """Unit centres grouped into lines across `axis`, centres within SAME um of each other in one line."""
    across = 1 - axis
    found = []
    for centre in sorted(centres, key=lambda c: c[across]):
        if found and centre[across] - found[-1][-1][across] <= SAME:
            found[-1].append(centre)
        else:
            found.append([centre])
    return found


def _units(unit_gates, fingers):
    """Groups the unit gates into units: gates on one diffusion island, `fingers` at a time along it."""
    islands = {}
    for gate in unit_gates:
        islands.setdefault(gate.island, []).append(gate)
    found = []
    for members in islands.values():
        if len(members) % fingers:
            x, y = members[0].x, members[0].y
            raise CentroidError(f"the diffusion near ({x:.3f}, {y:.3f}) um holds {len(members)} unit gates, "
                                f"not a multiple of {fingers} fingers a unit")
        along_x = max(g.x for g in members) - min(g.x for g in members)
        along_y = max(g.y for g in members) - min(g.y for g in members)
        members.sort(key=(lambda g: (g.x, g.y)) if along_x >= along_y else (lambda g: (g.y, g.x)))
        for start in range(0, len(members), fingers):
            chunk = members[start:start + fingers]
            found.append((sum(g.x for g in chunk) / fingers, sum(g.y for g in chunk) / fingers))
    return found


def _pitch(centres, axis):
    spacings = []
    for line in _lines(centres, axis):
        values = sorted(c[axis] for c in line)
        spacings += [b - a for a, b in zip(values, values[1:]) if b - a > SAME]
    return statistics.median(spacings) if spacings else None


def array(gates, bits, fingers=FINGERS, key="drain"):
    """The unit array of a gate list, with the gates of each declared weight, its centre and its pitches.

    With the drain key, unit gates are the gates of the weights' kind, W and L, dummies included. With the
    switch key they are the traced current sources and the dummies, so that a device of the same size
    elsewhere in a block is not taken for a unit. The array centre is the centre of their bounding box. The
    pitch along x is the median distance between neighbouring unit centres of a row (centres within 10 nm in
    y make a row), so that a unit moved off the grid does not change it; the pitch along y is taken from the
    columns in the same way. A linear array has no pitch across its line.
    """
    try:
        declared = names(check_bits(bits))
    except PlacementError as error:
        raise CentroidError(str(error)) from None
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CentroidError(f"fingers a unit must be a whole number of at least 1, got {fingers!r}")
    if key not in KEYS:
        raise CentroidError(f"key must be one of {', '.join(KEYS)}, got {key!r}")
    if not gates:
        raise CentroidError("no gates to check")

    weights, traced = by_switch(gates, declared) if key == "switch" else by_drain(gates, declared)
    sizes = {(g.kind, g.w, g.l) for members in weights.values() for g in members}
    if not sizes:
        raise CentroidError(f"no gate has any of {', '.join(declared)} on a diffusion side")
    if len(sizes) > 1:
        listed = ", ".join(f"{kind} {w:g}/{l:g}" for kind, w, l in sorted(sizes))
        raise CentroidError(f"the weights' gates differ in size ({listed})")
    size = sizes.pop()
    if traced is None:
        unit_gates = [g for g in gates if (g.kind, g.w, g.l) == size]
        switches = {}
    else:
        dummies, switches = traced
        unit_gates = [g for members in weights.values() for g in members] + dummies

    centres = _units(unit_gates, fingers)
    pitch = (_pitch(centres, 0), _pitch(centres, 1))
    if pitch == (None, None):
        raise CentroidError("the unit gates make a single unit, so the array has no pitch")
    xs = [g.x for g in unit_gates]
    ys = [g.y for g in unit_gates]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return Array(gates=gates, unit_gates=unit_gates, weights=weights, fingers=fingers, centre=centre,
                 pitch=pitch, unit_count=len(centres), ignored=len(gates) - len(unit_gates), key=key,
                 switches=switches)


@dataclass(frozen=True)
class Row:
    name: str
    gates: int
    expected: int
    offset: tuple
    distance: float


def check(gates, bits, fingers=FINGERS, limit=LIMIT, key="drain"):
    """Rows of every declared weight, then the failures; the check passes when the failure list is empty."""
    found = array(gates, bits, fingers, key)
    rows, failures = [], []
    for name, members in found.weights.items():
        expected = units(name) * fingers
        if not members:
            rows.append(Row(name, 0, expected, None, math.inf))
            failures.append(f"{name} has no gate")
            continue
        x = sum(g.x for g in members) / len(members)
        y = sum(g.y for g in members) / len(members)
        offset = found.offset(x, y)
        rows.append(Row(name, len(members), expected, offset, math.hypot(*offset)))
        if len(members) != expected:
            failures.append(f"{name} has {len(members)} gates, not {expected} ({units(name)} units of "
                            f"{fingers} fingers)")

    declared = set(found.weights)
    if found.key == "switch":
        lines = {SWITCH + name[1:] for name in declared if name != "REF"}
        strays = sorted({net for g in found.gates for net in net_names(g.gate)
                         if net[:len(SWITCH)] == SWITCH and net[len(SWITCH):].isdigit() and net not in lines})
    else:
        strays = sorted({net for g in found.gates for side in g.sides for net in net_names(side)
                         if (net == "REF" or (net[:1] == "D" and net[1:].isdigit())) and net not in declared})
    for net in strays:
        failures.append(f"{net} is drawn but {bits} bits declare only {', '.join(found.weights)}")

    # one switch a unit, so that units joined on one node are not counted as one
    for name, (switches, traced) in found.switches.items():
        if switches != traced:
            failures.append(f"{SWITCH}{name[1:]} drives {switches} switch gates in {traced} units")

    measured = [row for row in rows if row.offset is not None]
    if measured:
        worst = max(measured, key=lambda row: row.distance)
        if worst.distance > limit:
            over = [row for row in measured if row.distance > limit]
            failures.append(", ".join(f"{row.name} at {row.distance:.3f}" for row in
                                      sorted(over, key=lambda row: -row.distance)) + f" pitch, over {limit}")
    return found, rows, failures


def report(path, bits, fingers=FINGERS, cell=None, limit=LIMIT, key="drain"):
    """The report lines and the verdict of one GDS; the last line starts with 'centroid: '."""
    try:
        gates = extract(path, cell)
        found, rows, failures = check(gates, bits, fingers, limit, key)
    except (ExtractionError, CentroidError) as error:
        return [f"centroid: FAIL {error}"], False
    pitch = " x ".join("none" if value is None else f"{value:.3f}" for value in found.pitch)
    lines = [f"{path}: {found.unit_count} units of {fingers} fingers, pitch {pitch} um, "
             f"centre ({found.centre[0]:.3f}, {found.centre[1]:.3f}) um"]
    if found.ignored and key == "switch":
        lines.append(f"{found.ignored} gates are neither traced current sources nor dummies")
    elif found.ignored:
        lines.append(f"{found.ignored} gates of another size are not unit gates")
    for row in rows:
        if row.offset is None:
            lines.append(f"{row.name:<4} gates {row.gates:>3}/{row.expected:<3} no centroid")
        else:
            dx, dy = (round(value, 3) + 0.0 for value in row.offset)
            lines.append(f"{row.name:<4} gates {row.gates:>3}/{row.expected:<3} offset ({dx:+.3f}, {dy:+.3f}) pitch, "
                         f"distance {row.distance:.3f} pitch")
    measured = [row for row in rows if row.offset is not None]
    if measured:
        worst = max(measured, key=lambda row: row.distance)
        lines.append(f"worst {worst.name} at {worst.distance:.3f} pitch, limit {limit}")
    if failures:
        lines.append("centroid: FAIL " + "; ".join(failures))
        return lines, False
    lines.append("centroid: PASS")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wakrim.checks.centroid",
                                     description="centroid check of a binary-weighted unit array")
    parser.add_argument("gds")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--fingers", type=int, default=FINGERS)
    parser.add_argument("--cell", help="cell to check, by default the file's single top cell")
    parser.add_argument("--key", choices=KEYS, default="drain",
                        help="find a weight's units by its drain net (REF, D0, ...) or by its switch line (SW0, ...)")
    args = parser.parse_args(argv)
    lines, passed = report(args.gds, args.bits, args.fingers, args.cell, key=args.key)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

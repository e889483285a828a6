"""The gradient bench of dac6: the 64-code transfer of the extracted block with a threshold shift of G times d on
every unit source nfet, d being the unit's gate centroid from the array centre along the diagonal."""
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wakrim import spice
from wakrim.analysis import linearity
from wakrim.analysis.gradient import G_STRESS, shift
from wakrim.checks.centroid import FINGERS, CentroidError, _units, array
from wakrim.checks.gates import ExtractionError, extract

CELL = "dac6"
GDS = Path("build/gds/dac6.gds")
BITS = 6
NFET = "sky130_fd_pr__nfet_01v8"
CASCODE_GATE = "vcasc"
GROUND = "avss"
GENERATOR = "wakrim.analysis.gradient_bench"
POINT = re.compile(r"net_(n?\d+(?:_\d+)*)$")
PIECE = re.compile(r"__a_(n?\d+)_(n?\d+)[a-z]\d+$", re.I)
PAIR = re.compile(r"\b(net_n?\d+_\d+_n?\d+_\d+)__a_(n?\d+)_(n?\d+)[a-z]\d+\b", re.I)

# the ramp's 64 codes, one fresh operating point each, from the steps bench's own deck, since the transfer is
# static
STEPS = Path(__file__).resolve().parents[2] / "benches" / "steps.sp"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Unit:
    weight: str
    x: float
    y: float


@dataclass(frozen=True)
class Finger:
    name: str
    gate: str
    node: str
    piece: str


def places(gds, bits=BITS, fingers=FINGERS):
    """The array centre, its pitches, every unit of the built block with its weight and gate centroid, and the
    units' W and L."""
    try:
        found = array(extract(gds, CELL), bits, fingers, key="switch")
    except (ExtractionError, CentroidError) as error:
        raise BenchError(f"{gds}: {error}") from None
    units = [Unit(name, x, y) for name, members in found.weights.items() for x, y in _units(members, fingers)]
    if len(units) != 2 ** bits:
        raise BenchError(f"{gds}: {len(units)} units found, not {2 ** bits}")
    sizes = {(gate.w, gate.l) for gate in found.unit_gates}
    if len(sizes) != 1:
        raise BenchError(f"{gds}: the unit gates differ in size")
    return found.centre, found.pitch, units, sizes.pop()


def base(net):
    """The net of an rc piece: NET__piece names a piece of NET."""
    return net.split("__", 1)[0].lower()


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _size(words, line):
    params = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise BenchError(f"no readable w and l: {line}") from None


def devices(lines, cell=CELL):
    """Every four-terminal kit nfet of the cell's subcircuit: (name, terminals, W, L)."""
    found, inside, seen = [], False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == cell
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x") and len(words) >= 6 and words[5] == NFET:
            found.append((words[0], words[1:5], *_size(words[6:], line)))
    if not seen:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    return found


def sources(lines, size, cell=CELL):
    """The unit source nfets, M1: of the units' W and L, one side on AVSS and the other on a node that a device
    gated by VCASC also has on a side, the unit's own source-to-cascode node."""
    nfets = devices(lines, cell)
    cascode_nodes = {base(net) for _, (drain, gate, source, _), _, _ in nfets if base(gate) == CASCODE_GATE
                     for net in (drain, source)}
    if not cascode_nodes:
        raise BenchError(f"no nfet of {cell} has its gate on VCASC")
    found = []
    for name, (drain, gate, source, _), w, l in nfets:
        if (w, l) != size:
            continue
        sides = [base(drain), base(source)]
        own = [net for net in (drain, source) if base(net) in cascode_nodes and base(net) != GROUND]
        if GROUND in sides and len(own) == 1:
            found.append(Finger(name, gate, base(own[0]), own[0].lower()))
    gates = {base(finger.gate) for finger in found}
    if len(gates) > 1:
        raise BenchError(f"the unit source nfets' gates lie on more than one net ({', '.join(sorted(gates))})")
    return found


def _signed(word):
    return -int(word[1:]) if word.startswith("n") else int(word)


def magic_unit(text):
    """Magic's internal unit in um, from the pieces that carry both a point name in um and Magic's own point."""
    ratios = []
    for name, x, y in PAIR.findall(text.lower()):
        readings = points(name)
        if len(readings) == 1:
            for um, internal in zip(readings[0], (_signed(x), _signed(y))):
                if internal:
                    ratios.append(um / internal)
    if not ratios:
        raise BenchError("no rc piece names a point both in um and in Magic's units, so Magic's unit is unknown")
    ratios.sort()
    middle = ratios[len(ratios) // 2]
    if any(abs(ratio - middle) > 1e-6 * abs(middle) for ratio in ratios):
        raise BenchError(f"Magic's unit reads {ratios[0]:.6g} to {ratios[-1]:.6g} um from one rc piece to another")
    return middle


def piece_point(piece, unit):
    """Magic's point of an rc piece, NET__a_X_Yt0, in um."""
    match = PIECE.search(piece)
    return None if not match else (_signed(match.group(1)) * unit, _signed(match.group(2)) * unit)


def points(node):
    """Every reading of a net named after a point, net_X_Y, where a coordinate is written with '_' for its
    decimal point and 'n' for a minus; 12_49_41_315 reads (12.49, 41.315) but 12_41_315 is either (12, 41.315)
    or (12.41, 315)."""
    match = POINT.fullmatch(node)
    if not match:
        return []
    words = match.group(1).split("_")

    def number(parts):
        if len(parts) not in (1, 2) or any(part.startswith("n") for part in parts[1:]):
            return None
        sign = -1.0 if parts[0].startswith("n") else 1.0
        text = parts[0].lstrip("n") + ("." + parts[1] if len(parts) == 2 else "")
        return sign * float(text) if text and text[0] != "." else None

    found = []
    for split in range(1, len(words)):
        x, y = number(words[:split]), number(words[split:])
        if x is not None and y is not None:
            found.append((x, y))
    return found


def assign(fingers, units, pitch, magic=None, fingers_per_unit=FINGERS):
    """{unit index: node} and {node: [fingers]}: each unit's own node is the one whose point lies within half a
    pitch of the unit's gate centroid, and only of that unit. A node that keeps a schematic name is placed by
    Magic's point on its pieces, in units of magic um."""
    reach = 0.5 * min(value for value in pitch if value is not None)
    by_node = {}
    for finger in fingers:
        by_node.setdefault(finger.node, []).append(finger)

    owner = {}
    for node, members in sorted(by_node.items()):
        readings = points(node)
        if not readings and magic is not None:
            readings = sorted({point for point in (piece_point(f.piece, magic) for f in members) if point})
        if not readings:
            raise BenchError(f"the unit node {node} carries no point in its name or its pieces")
        near = {i for x, y in readings for i, unit in enumerate(units) if math.hypot(x - unit.x, y - unit.y) < reach}
        if len(near) != 1:
            raise BenchError(f"the unit node {node} lies within {reach:.3f} um of {len(near)} units, not one")
        unit = near.pop()
        if unit in owner:
            raise BenchError(f"the unit nodes {owner[unit]} and {node} both map to the {units[unit].weight} unit at "
                             f"({units[unit].x:.3f}, {units[unit].y:.3f}) um")
        if len(members) != fingers_per_unit:
            raise BenchError(f"the unit node {node} holds {len(members)} source fingers, not {fingers_per_unit}")
        owner[unit] = node
    missing = [units[i] for i in range(len(units)) if i not in owner]
    if missing:
        where = ", ".join(f"{unit.weight} at ({unit.x:.3f}, {unit.y:.3f}) um" for unit in missing[:4])
        raise BenchError(f"{len(missing)} units have no source nfet in the netlist: {where}")
    return owner, by_node


def shifts(gds, netlist_text, g):
    """{finger name: threshold shift in V}, with the units found; G in V/um."""
    centre, pitch, units, size = places(gds)
    fingers = sources(logical_lines(netlist_text), size)
    named = any(not points(finger.node) for finger in fingers)
    owner, by_node = assign(fingers, units, pitch, magic_unit(netlist_text) if named else None)
    found = {}
    for index, node in owner.items():
        unit = units[index]
        for finger in by_node[node]:
            found[finger.name] = shift(unit.x, unit.y, centre, g)
    return found, units


def shifted(netlist_text, values, cell=CELL):
    """The netlist with a series gate source of each finger's shift, so that its gate sees the line less the
    shift, which raises its threshold by that much."""
    lines = logical_lines(netlist_text)
    names = {name.lower(): value for name, value in values.items()}
    gates, out, inside = {}, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1] == cell
        if inside and head == ".ends":
            for index, name in enumerate(sorted(gates)):
                out.append(f"Vgradient{index} {gates[name]} gradient_{name} {names[name]:.9e}")
            inside = False
        if inside and head in names:
            gates[head] = words[2]
            words[2] = f"gradient_{head}"
            line = " ".join(words)
        out.append(line)
    missing = sorted(set(names) - set(gates))
    if missing:
        raise BenchError(f"no device {', '.join(missing[:4])} in {cell}")
    return "\n".join(out) + "\n"


def deck(header, netlist, control=None):
    """The steps bench with the header and the netlist included after its title line, and with another
    .control block when one is given."""
    title, body = STEPS.read_text().split("\n", 1)
    if control is not None:
        start, stop = body.find(".control\n"), body.find("\n.endc")
        if start < 0 or stop < start:
            raise BenchError(f"{STEPS} holds no .control block")
        body = body[:start + len(".control\n")] + control + body[stop:]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def figures(y, g):
    result = linearity.analyse(y)
    endpoint = linearity.largest(result.inl_endpoint)
    bestfit = linearity.largest(result.inl_bestfit)
    return {"inl_lsb": max(endpoint, bestfit), "inl_endpoint_lsb": endpoint, "inl_bestfit_lsb": bestfit,
            "g_mv_per_mm": g * 1e6}


def simulate(folder, deck_text):
    """Runs the deck in folder with signoff's start-up file, and returns the transfer it wrote."""
    path = folder / "gradient.sp"
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "gradient.log").write_text(done.stdout)
    found = spice.errors(done.stdout)
    if found:
        raise BenchError(f"ngspice error in {path}: {'; '.join(found[:3])}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path}")
    try:
        return linearity.transfer(folder / "transfer.txt")
    except linearity.LinearityError as error:
        raise BenchError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}", description=__doc__)
    parser.add_argument("--g", type=float, default=G_STRESS * 1e6, metavar="MV_PER_MM",
                        help=f"threshold gradient along the array diagonal (default {G_STRESS * 1e6:g})")
    parser.add_argument("--gds", default=str(GDS))
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = os.environ["SIGNOFF_HEADER"]
    except KeyError as error:
        print(f"gradient: FAIL {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    g = args.g * 1e-6
    if not math.isfinite(g):
        print(f"gradient: FAIL G of {args.g!r} mV/mm is not a number", file=sys.stderr)
        return 1

    try:
        text = netlist.read_text()
        values, units = shifts(Path(args.gds), text, g)
        own = folder / "gradient_cells.spice"
        own.write_text(f"* {netlist.name} with the gradient's gate sources, written by {GENERATOR}\n"
                       + shifted(text, values))
        y = simulate(folder, deck(header, own.name))
        result = figures(y, g)
    except (OSError, BenchError, linearity.LinearityError) as error:
        print(f"gradient: FAIL {error}", file=sys.stderr)
        return 1

    result["units"] = len(units)
    result["largest_shift_mv"] = 1e3 * max(abs(value) for value in values.values())
    for name, value in result.items():
        print(f"{name} = {value:.6f}" if name != "units" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

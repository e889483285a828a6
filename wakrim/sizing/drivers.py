import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from wakrim import spice, tech
from wakrim.sizing import dac6
from wakrim.sizing.dac6 import SizingError

ROOT = dac6.ROOT
ROUTE = ROOT / "build" / "route" / "dac6_array.txt"
DRAWN = ROOT / "build" / "route" / "dac6_drivers.txt"
OUTPUT = ROOT / "build" / "sizing" / "drivers.json"
NFET = tech.DEVICES["nfet"]["model"]
PFET = tech.DEVICES["pfet"]["model"]

BITS = dac6.BITS
# At ff and -40 C an nfet_01v8 of 0.15 or 0.16 um makes an inverter's .dc step fall into gmin stepping, and
# one of 0.17 um or longer converges in a few iterations; the pfet's length does not matter.
L_N = 0.18
L_P = 0.15
LENGTHS = {NFET: L_N, PFET: L_P}
LEAST_W = tech.RULES["difftap.2"]
LIGHTEST_W = 1.5
FINGER_MOST = 3.0
SINGLE_MOST = 2.0
P_PER_N = 2
SD = round(tech.RULES["licon.1"] + 2 * tech.RULES["licon.5c"], 4)
RAMP = 1e-9
EDGE = 50e-12
LAYERS = ("met1", "met2", "met3")


@dataclass(frozen=True)
class Inverter:
    fingers: int
    finger_w: float

    @property
    def wn(self):
        return round(self.fingers * self.finger_w, 4)

    @property
    def wp(self):
        return round(P_PER_N * self.fingers * self.finger_w, 4)


@dataclass(frozen=True)
class Bit:
    """Loads in fF of one bit: the array's switch gates and gate-line wire, the drivers' own routing, and for SWB
    the true inverter's input."""
    k: int
    gates: int
    wire_sw: float
    wire_swb: float
    array_sw: float
    array_swb: float
    cell_sw: float
    cell_swb: float
    input_cap: float
    true: Inverter
    complement: Inverter

    @property
    def load_sw(self):
        return self.array_sw + self.cell_sw

    @property
    def load_swb(self):
        return self.array_swb + self.cell_swb + self.input_cap


@dataclass(frozen=True)
class Loads:
    c_switch: float
    c_n_per_um: float
    c_p_per_um: float
    per_um: dict
    lengths: dict
    sidewall: dict


def metal_caps(path=None):
    """Area (aF/um2) and fringe (aF/um) capacitance of met1 to met3 to the substrate, first extraction style
    of the kit's Magic tech file."""
    path, lines = dac6.magic_lines(("defaultareacap", "defaultperimeter"), "the wire capacitance", path)
    found = {}
    for words in lines:
        layer = words[2].replace("metal", "met") if len(words) == 4 else None
        if layer in LAYERS:
            key = (layer, "area" if words[0] == "defaultareacap" else "fringe")
            if key in found:
                continue
            try:
                found[key] = float(words[3])
            except ValueError:
                raise SizingError(f"{path}: {words[0]} of {words[2]} is {words[3]!r}, not a number") from None
    missing = [f"{layer} {kind}" for layer in LAYERS for kind in ("area", "fringe") if (layer, kind) not in found]
    if missing:
        raise SizingError(f"{path} gives no {', '.join(missing)} capacitance")
    return {layer: (found[(layer, "area")], found[(layer, "fringe")]) for layer in LAYERS}


def sidewalls(path=None):
    """Sidewall coupling of met1 to met3, (aF/um, offset um), first extraction style of the kit's Magic tech
    file: two parallel edges `sep` apart couple cap / (sep + offset) per um of run."""
    path, lines = dac6.magic_lines(("defaultsidewall",), "the sidewall capacitance", path)
    found = {}
    for words in lines:
        if len(words) == 5:
            layer = words[2].replace("metal", "met")
            if layer in LAYERS and layer not in found:
                try:
                    found[layer] = (float(words[3]), float(words[4]))
                except ValueError:
                    raise SizingError(f"{path}: defaultsidewall of {words[2]} is not two numbers") from None
    missing = [layer for layer in LAYERS if layer not in found]
    if missing:
        raise SizingError(f"{path} gives no sidewall capacitance for {', '.join(missing)}")
    return found


def coupling_cap(length, sep, cap, offset):
    """Capacitance in fF between two parallel wires `sep` apart over `length`."""
    if sep <= 0 or length < 0:
        raise SizingError(f"parallel wires need a positive spacing and a length, got {sep!r} and {length!r}")
    return cap / (sep + offset) * length * 1e-3


def wire_cap(width, length, area, fringe):
    """Capacitance in fF of a wire to the substrate: area under it and fringe on both long sides."""
    return (area * width + 2 * fringe) * length * 1e-3


_NET = re.compile(r"^net (\S+):")
_WIRE = re.compile(rf"^\s+(met\d): ({spice.NUMBER}) um of wire, ({spice.NUMBER}) um wide\s*$")


def route_lengths(text, source="the route report"):
    """Length and width of each layer of every switch line, from the router's report of dac6_array."""
    lines, net, found = text.splitlines(), None, {}
    for line in lines:
        head = _NET.match(line)
        if head:
            net = head[1]
            continue
        wire = _WIRE.match(line)
        if wire and net is not None:
            found.setdefault(net, {})[wire[1]] = (float(wire[2]), float(wire[3]))
    wanted = [f"{name}{k}" for name in ("SW", "SWB") for k in range(BITS)]
    missing = [name for name in wanted if not found.get(name)]
    if missing:
        raise SizingError(f"{source} gives no wire for {', '.join(missing)}")
    for name in wanted:
        for layer in found[name]:
            if layer not in LAYERS:
                raise SizingError(f"{source}: {name} has wire on {layer}, which has no capacitance here")
    return {name: found[name] for name in wanted}


def read_route(path=ROUTE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}; build dac6_array first (make)") from None
    return route_lengths(text, str(path))


def gate_deck(corner, w, fingers, out_min):
    """Gate capacitance over a full gate swing, as the charge that a 0 to vdd ramp puts on the gate over vdd.
    The switch has drain and source at the lowest OUT; the inverter devices have them at their source rail.
    The charge holds the overlap capacitance, which the model's cgg leaves out."""
    vdd = corner["vdd"]
    finger = round(w / fingers, 4)
    ramp = f"pwl(0 0 {RAMP:g} {vdd:g})"
    body = [f"vs s 0 {out_min:.6f}", f"vdd vdd 0 {vdd:g}",
            f"vgs gs 0 {ramp}", f"vgn gn 0 {ramp}", f"vgp gp 0 {ramp}"]
    body += [f"xsw{i} s gs s 0 {NFET} w={finger:g} l={dac6.SWITCH_L:g}" for i in range(fingers)]
    body += [f"xn 0 gn 0 0 {NFET} w=1 l={L_N:g}", f"xp vdd gp vdd vdd {PFET} w=1 l={L_P:g}"]
    control = [f"tran {RAMP / 1000:g} {RAMP:g}"]
    for name, source in (("c_switch", "vgs"), ("c_n", "vgn"), ("c_p", "vgp")):
        control += [f"meas tran q_{name} integ i({source}) from=0 to={RAMP:g}", f"let {name} = -q_{name} / {vdd:g}",
                    f"print {name}"]
    return dac6.deck(f"driver loads at {corner['name']}", corner, body, control), ["c_switch", "c_n", "c_p"]


def gate_caps(corner, w, fingers, out_min, scratch):
    text, figures = gate_deck(corner, w, fingers, out_min)
    found = spice.run(text, Path(scratch) / f"gates_{corner['name']}", figures)
    return found["c_switch"] * 1e15, found["c_n"] * 1e15, found["c_p"] * 1e15


def input_cap(inverter, loads):
    return inverter.wn * loads.c_n_per_um + inverter.wp * loads.c_p_per_um


def crowded(finger_w):
    """True where the device code's mcon column fills its li exactly, which puts the source metal 0.135 um
    from the gate metal (m1.2)."""
    pitch = tech.RULES["ct.1"] + tech.RULES["ct.2"]
    slack = (finger_w + 2 * (tech.RULES["li.5"] - tech.RULES["licon.5c"]) + tech.RULES["ct.2"]) % pitch
    return slack < 0.01 - 1e-9 or slack > pitch - 1e-9


def inverter_for(wn):
    """Fingers and finger width for an nfet of wn. Over SINGLE_MOST the count is even, so that every drain
    region is shared by two fingers and the drain wiring grows with W alike in every inverter."""
    fingers = max(1, math.ceil(wn / FINGER_MOST - 1e-9))
    if wn > SINGLE_MOST:
        fingers += fingers % 2
    finger_w = max(LEAST_W, dac6.on_grid(wn / fingers))
    while crowded(finger_w):
        finger_w = round(finger_w + dac6.GRID, 4)
    return Inverter(fingers, round(finger_w, 4))


def wire_loads(lengths, per_layer):
    return {name: sum(wire_cap(width, length, *per_layer[layer]) for layer, (length, width) in layers.items())
            for name, layers in lengths.items()}


def plan(loads, wires, cell=None):
    """Widths in proportion to each output's load, so that each inverter sees the same load per um and
    every bit switches after the same delay. The lightest output gets LIGHTEST_W of nfet. `cell` gives the
    capacitance of the drivers' own routing of each output, from a layout of an earlier pass."""
    cell = cell or {}
    array = {f"{name}{k}": 2**k * loads.c_switch + wires[f"{name}{k}"] for name in ("SW", "SWB") for k in range(BITS)}
    sw = {k: array[f"SW{k}"] + cell.get(f"SW{k}", 0.0) for k in range(BITS)}
    true = {}
    per_um = None
    for _ in range(2):
        # the lightest SWB load holds the true inverter's input, which follows from the ratio itself
        swb = {k: array[f"SWB{k}"] + cell.get(f"SWB{k}", 0.0) + (input_cap(true[k], loads) if true else 0)
               for k in range(BITS)}
        per_um = min(min(sw.values()), min(swb.values())) / LIGHTEST_W
        true = {k: inverter_for(sw[k] / per_um) for k in range(BITS)}
    swb = {k: array[f"SWB{k}"] + cell.get(f"SWB{k}", 0.0) + input_cap(true[k], loads) for k in range(BITS)}
    complement = {k: inverter_for(swb[k] / per_um) for k in range(BITS)}
    bits = [Bit(k, 2**k, wires[f"SW{k}"], wires[f"SWB{k}"], array[f"SW{k}"], array[f"SWB{k}"],
                cell.get(f"SW{k}", 0.0), cell.get(f"SWB{k}", 0.0), input_cap(true[k], loads), true[k], complement[k])
            for k in range(BITS)]
    return bits, per_um


def devices(name, drain, gate, source, bulk, model, fingers, finger_w):
    area = round(SD * finger_w, 6)
    perimeter = round(2 * (SD + finger_w), 6)
    return [f"{name}_{i} {drain} {gate} {source} {bulk} {model} w={finger_w:g} l={LENGTHS[model]:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}" for i in range(fingers)]


def delay_deck(corner, bits):
    """The twelve inverters with their loads as capacitors, every D_k stepped at once, both directions."""
    vdd = corner["vdd"]
    body = [f"vdvdd dvdd 0 {vdd:g}", f"vvf vf 0 {vdd:g}",
            f"vd d 0 pulse(0 {vdd:g} 1n {EDGE:g} {EDGE:g} 4n 10n)"]
    control = ["tran 2p 10n"]
    figures = []
    for bit in bits:
        k = bit.k
        body.append(f"vd{k} d{k} d 0")
        body += devices(f"xcn{k}", f"swb{k}", f"d{k}", "0", "0", NFET, bit.complement.fingers, bit.complement.finger_w)
        body += devices(f"xcp{k}", f"swb{k}", f"d{k}", "vf", "dvdd", PFET, P_PER_N * bit.complement.fingers,
                        bit.complement.finger_w)
        body += devices(f"xtn{k}", f"sw{k}", f"swb{k}", "0", "0", NFET, bit.true.fingers, bit.true.finger_w)
        body += devices(f"xtp{k}", f"sw{k}", f"swb{k}", "vf", "dvdd", PFET, P_PER_N * bit.true.fingers,
                        bit.true.finger_w)
        body += [f"csw{k} sw{k} 0 {bit.load_sw:.3f}f", f"cswb{k} swb{k} 0 {bit.array_swb + bit.cell_swb:.3f}f"]
        for edge, d_edge, sw_edge, swb_edge in (("rise", "rise", "rise", "fall"), ("fall", "fall", "fall", "rise")):
            for out, out_edge in ((f"sw{k}", sw_edge), (f"swb{k}", swb_edge)):
                figure = f"t_{out}_{edge}"
                control.append(f"meas tran {figure} trig v(d{k}) val={vdd / 2:g} {d_edge}=1 "
                               f"targ v({out}) val={vdd / 2:g} {out_edge}=1")
                figures.append(figure)
    control += [f"print {figure}" for figure in figures]
    return dac6.deck(f"driver delays at {corner['name']}", corner, body, control), figures


def delays(corner, bits, scratch):
    text, figures = delay_deck(corner, bits)
    found = spice.run(text, Path(scratch) / f"delays_{corner['name']}", figures)
    table = {}
    for bit in bits:
        for edge in ("rise", "fall"):
            for out in ("sw", "swb"):
                table[(bit.k, out, edge)] = found[f"t_{out}{bit.k}_{edge}"] * 1e12
    return table


def spread(table, out, edge):
    values = [table[(k, out, edge)] for k in range(BITS)]
    return max(values) - min(values)


def skew_limit(found):
    """The driver_skew limit in ps: twice the largest spread that the sizing finds at any corner, so that the
    layout's own wiring may add as much skew as the widths leave, rounded up to 0.1 ps."""
    worst = max(worst_spread(table, edge) for table in found.values() for edge in ("rise", "fall"))
    return math.ceil(round(20 * worst, 6)) / 10


def worst_spread(table, edge):
    """The larger of the SW and SWB spreads for one direction of the D edge, in ps."""
    return max(spread(table, "sw", edge), spread(table, "swb", edge))


@dataclass(frozen=True)
class Sizing:
    loads: Loads
    bits: list
    per_um: float
    delays: dict
    corners: dict


def gate_loads(route_text=None, scratch=None):
    """Gate capacitances at tt and the array's switch lines, the part of the sizing that needs no layout."""
    corners = dac6.load_corners()
    sizing = dac6.load()
    lengths = route_lengths(route_text, "the route report") if route_text is not None else read_route()
    per_layer = metal_caps()
    with tempfile.TemporaryDirectory(prefix="drivers_sizing_", dir=scratch) as folder:
        c_switch, c_n, c_p = gate_caps(corners[dac6.TYPICAL], sizing.sw_w, dac6.SWITCH_FINGERS, sizing.out_min, folder)
    return Loads(c_switch, c_n, c_p, per_layer, lengths, sidewalls()), lengths


def drawn_text(bits):
    """The widths as drawn and the drivers' own routing that each output was sized for, which the build writes
    beside the drawing."""
    lines = ["# generated by wakrim.build from wakrim/blocks/drivers.py; do not edit",
             "# cell dac6_drivers, one row an output: net, the drivers' own routing that its inverter was sized for "
             "(fF), the inverter's nfet fingers and finger width (um)"]
    for name, cap, inverter in _outputs(bits):
        lines.append(f"{name} {cap!r} {inverter.fingers} {inverter.finger_w!r}")
    return "\n".join(lines) + "\n"


def _outputs(bits):
    return [(f"SW{bit.k}", bit.cell_sw, bit.true) for bit in bits] + \
        [(f"SWB{bit.k}", bit.cell_swb, bit.complement) for bit in bits]


def read_drawn(path=DRAWN):
    """(routing in fF, inverter) of every output, from the build's report of the drawn drivers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}; build dac6_drivers first (make)") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            cap, fingers, finger_w = float(words[1]), int(words[2]), float(words[3])
            if not (math.isfinite(cap) and cap >= 0 and fingers > 0 and math.isfinite(finger_w) and finger_w > 0):
                raise ValueError
        except ValueError:
            raise SizingError(f"{path} line {number}: expected 'net routing_ff fingers finger_w', "
                              f"got {line!r}") from None
        if words[0] in found:
            raise SizingError(f"{path} line {number}: {words[0]} again")
        found[words[0]] = (cap, Inverter(fingers, finger_w))
    wanted = [f"{name}{k}" for name in ("SW", "SWB") for k in range(BITS)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SizingError(f"{path} gives no {', '.join(missing)}")
    foreign = sorted(set(found) - set(wanted))
    if foreign:
        raise SizingError(f"{path} names {', '.join(foreign)}, which the drivers do not drive")
    return found


def drawn_plan(loads, wires, drawn, source="the drivers' report"):
    """The plan with the drivers' own routing as drawn, which must give the drawn widths."""
    bits, per_um = plan(loads, wires, {name: cap for name, (cap, _) in drawn.items()})
    for name, _, inverter in _outputs(bits):
        if drawn[name][1] != inverter:
            raise SizingError(f"{source}: {name} is drawn as {drawn[name][1].fingers} x {drawn[name][1].finger_w:g} um "
                              f"but its loads size it {inverter.fingers} x {inverter.finger_w:g} um; rebuild (make)")
    return bits, per_um


def size(scratch=None, route_text=None, drawn_path=DRAWN):
    corners = dac6.load_corners()
    drawn = read_drawn(drawn_path)
    loads, lengths = gate_loads(route_text, scratch)
    bits, per_um = drawn_plan(loads, wire_loads(lengths, loads.per_um), drawn, str(drawn_path))
    with tempfile.TemporaryDirectory(prefix="drivers_delays_", dir=scratch) as folder:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(corners, pool.map(lambda name: delays(corners[name], bits, folder), corners)))
    return Sizing(loads, bits, per_um, found, corners)


def save(sizing, path=OUTPUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    document = {
        "generator": "wakrim.sizing.drivers",
        "c_switch_ff": sizing.loads.c_switch,
        "per_um_ff": sizing.per_um,
        "bits": [dict(asdict(bit), load_sw=bit.load_sw, load_swb=bit.load_swb) for bit in sizing.bits],
        "skew_limit_ps": skew_limit(sizing.delays),
        "skew_ps": {name: {edge: worst_spread(table, edge) for edge in ("rise", "fall")}
                    for name, table in sizing.delays.items()},
    }
    path.write_text(json.dumps(document, indent=2) + "\n")
    return path


def main():
    try:
        sizing = size()
    except (SizingError, spice.SpiceError, spice.ModelError) as error:
        print(f"driver sizing failed: {error}", file=sys.stderr)
        return 1
    loads = sizing.loads
    print(f"gate load: charge over a 0 to {sizing.corners[dac6.TYPICAL]['vdd']:g} V gate ramp at {dac6.TYPICAL}, "
          f"divided by the swing; the switch's drain and source at the lowest OUT")
    print(f"    switch {dac6.load().sw_w:g}/{dac6.SWITCH_L:g} um in {dac6.SWITCH_FINGERS} fingers: "
          f"{loads.c_switch:.3f} fF; inverter input {loads.c_n_per_um:.3f} fF/um of nfet and "
          f"{loads.c_p_per_um:.3f} fF/um of pfet")
    print()
    print("wire load: route report of dac6_array, area and fringe capacitance to the substrate from the Magic tech file")
    for layer, (area, fringe) in loads.per_um.items():
        print(f"    {layer}: {area:g} aF/um2, {fringe:g} aF/um each side")
    print()
    print(f"widths: nfet W = load / {sizing.per_um:.3f} fF/um (the lightest load on {LIGHTEST_W:g} um of nfet), "
          f"pfet {P_PER_N} x nfet, L = {L_N:g} um (nfet) and {L_P:g} um (pfet), "
          f"fingers of at most {FINGER_MOST:g} um")
    for bit in sizing.bits:
        print(f"    bit {bit.k}: {bit.gates:2d} gates")
        for out, load, wire, inner, inverter in (("SW", bit.load_sw, bit.wire_sw, bit.cell_sw, bit.true),
                                                 ("SWB", bit.load_swb, bit.wire_swb, bit.cell_swb, bit.complement)):
            extra = f" + input {bit.input_cap:5.2f}" if out == "SWB" else " " * 16
            print(f"        {out + str(bit.k):<5} load {load:6.2f} fF (gates {bit.gates * loads.c_switch:5.2f} + wire "
                  f"{wire:5.2f} + drivers' routing {inner:5.2f}{extra})  nfet {inverter.wn:5.2f} um "
                  f"({inverter.fingers} x {inverter.finger_w:g})  pfet {inverter.wp:5.2f} um")
    print()
    print("50 % delay from a D_k edge, ps, drivers and VF at the corner's vdd, loads as capacitors")
    for name, table in sizing.delays.items():
        corner = sizing.corners[name]
        print(f"    {name} ({corner['vdd']:g} V, {corner['temp']:g} C)")
        for edge in ("rise", "fall"):
            sw = "  ".join(f"{table[(k, 'sw', edge)]:6.1f}" for k in range(BITS))
            swb = "  ".join(f"{table[(k, 'swb', edge)]:6.1f}" for k in range(BITS))
            print(f"        D {edge}: SW0..5 {sw}   SWB0..5 {swb}   spread {worst_spread(table, edge):5.2f}")
    worst = max((worst_spread(table, edge), name, edge) for name, table in sizing.delays.items()
                for edge in ("rise", "fall"))
    print(f"largest spread {worst[0]:.2f} ps, {worst[1]} with D {worst[2]}; limit of driver_skew on the extracted "
          f"cell twice that, {skew_limit(sizing.delays):.1f} ps")
    print(f"wrote {save(sizing).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

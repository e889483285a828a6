import klayout.db as kdb

from wakrim import tech
from wakrim.blocks import dac6_array, dac6_bias, supply_filter
from wakrim.devices import mos, rings
from wakrim.layout import Box, Drawing, Primitive, pin_box
from wakrim.route import density, router
from wakrim.route.router import Net, Pin
from wakrim.views.spice import subckt

R = tech.RULES
BLOCK = "dac6"
BITS = 6
BLOCK_PORTS = [f"D{k}" for k in range(BITS)] + ["OUT", "OUTB", "IREF", "AVDD", "AVSS", "DVDD", "DVSS"]

# nets of a part's ports that take another name in the block; the reference unit's switches sit at the drivers'
# levels, on the filtered supply and on DVSS, so that its switch drop matches an on unit's
RENAME = {
    "array": {"SWREF": "VF", "SWBREF": "DVSS", "G": "IREF"},
    "bias": {"G": "IREF"},
    "loads": {"B": "AVSS"},
}
INSTANCES = {"array": "XA", "bias": "XB", "drivers": "XD", "filter": "XF", "loads": "XL"}

# average currents in mA: the full scale on OUT or OUTB and on both supplies of the array, the reference and
# the replica branch, and the drivers' switching current, far under any least width
CURRENTS = {"OUT": 0.63, "OUTB": 0.63, "AVDD": dac6_bias.AVDD_MA, "AVSS": supply_filter.AVSS_MA,
            "IREF": 0.01, "VCASC": 0.01, "VF": 0.01, "DVDD": 0.01, "DVSS": 0.01}
SHIELDED = ("OUT", "OUTB", "VCASC")

RING_GAP = 1.0
SPACE = 2.0
DNW_SPACE = tech.RULES["dnwell.3"]
MARGIN = 1.5
EDGE_PIN = 0.8
CORE_INSET = 1.0
SHIELD_GAP = 0.2
LOAD_RISE = 6.0
INPUT_PITCH = 1.38
# least width of metal that the wide-metal spacing rules (m1.3ab, m2.3ab, m3.3cd) apply to
WIDE = 3.0


def block_nets(part, primitive):
    rename = RENAME.get(part, {})
    return tuple(rename.get(port, port) for port in primitive.ports)


def cell_name(cascode=True):
    return BLOCK + ("" if cascode else "_simple")


def block_schematic(parts, cascode=True):
    """The subcircuits of the parts, each once, and the block's own subcircuit over them."""
    text = "".join(parts[part].spice for part in INSTANCES)
    devices = [(instance, block_nets(part, parts[part]), parts[part].name, {}) for part, instance in INSTANCES.items()]
    return text + subckt(cell_name(cascode), BLOCK_PORTS, devices)


def _trans(dx, dy, turn=0):
    return kdb.DCplxTrans(1.0, turn, False, dx, dy)


def _moved(box, dx, dy, turn=0):
    moved = kdb.DBox(box.x1, box.y1, box.x2, box.y2).transformed(_trans(dx, dy, turn))
    return Box(round(moved.left, 4), round(moved.bottom, 4), round(moved.right, 4), round(moved.top, 4))


class Placed:
    """A part's drawing as placed in the block."""

    def __init__(self, d, primitive, dx, dy, turn=0):
        self.primitive = primitive
        self.dx, self.dy, self.turn = snap(dx), snap(dy), turn
        d.place(primitive.drawing, self.dx, self.dy, turn=turn)

    def box(self, layers=None):
        return _moved(self.primitive.drawing.bbox(layers), self.dx, self.dy, self.turn)

    def pins(self, name):
        return [(pin.layer, _moved(pin.box, self.dx, self.dy, self.turn)) for pin in self.primitive.pins
                if pin.name == name]

    def labels(self, layer, names):
        """(name, x, y) of the part's labels on `layer` that carry one of `names`, as placed."""
        drawing = self.primitive.drawing
        found = []
        for text in drawing.cell.shapes(drawing.index(f"{layer}_label")).each():
            if text.text_string in names:
                point = kdb.DPoint(text.text_pos.x * tech.DBU, text.text_pos.y * tech.DBU)
                moved = _trans(self.dx, self.dy, self.turn) * point
                found.append((text.text_string, round(moved.x, 4), round(moved.y, 4)))
        return found

    def pin(self, name):
        found = self.pins(name)
        if not found:
            raise ValueError(f"{self.primitive.name} has no pin {name}")
        return found[0]


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 4)


def _strap_ties(d, array_box, ring, straps):
    """met2 from every AVSS strap of the array out over the ring's met1, cut down at both ends."""
    count = density.cuts("via", CURRENTS["AVSS"])
    for x1, x2 in straps:
        x = snap((x1 + x2) / 2)
        for y_end, y_ring in ((array_box.y1, ring.metal.y1 + mos.BUS / 2), (array_box.y2, ring.metal.y2 - mos.BUS / 2)):
            y_ring = snap(y_ring)
            d.rect("met2", x1, min(y_end, y_ring) - 0.3, x2, max(y_end, y_ring) + 0.3)
            dac6_array.via_array(d, "via", count, "x", x, y_ring)


def _array_ground(primitive, placed):
    """One pin inside every AVSS piece that the array's router and plane drew on met2 and met3, so that the
    block's shields may tie to them."""
    anchors = []
    for layer, region in primitive.report.ground.items():
        if layer not in ("met2", "met3"):
            continue
        for polygon in region.merged().each():
            x1, y1, x2, y2 = next(iter(router.region_rects(kdb.Region(polygon))))
            box = Box(*(v / router.NM for v in (x1, y1, x2, y2)))
            anchors.append(Pin(layer, _moved(box, placed.dx, placed.dy, placed.turn)))
    return anchors


def block_layout(parts, cascode=True):
    """Array in the middle inside the AVSS P+ ring; the drivers' island and the filter's island on the side of the
    switch gate lines; the loads and the bias branch on the side of OUT; every net routed. Without the cascode
    the array has no VCASC pin, and the bias part, CG alone, is placed under the loads."""
    d = Drawing(cell_name(cascode))
    array = Placed(d, parts["array"], 0, 0)
    core = array.box()
    ring = rings.draw_ptap_ring(d, "AVSS", rings.grown(core, RING_GAP), rings.WIDTH)
    y_pins = (min(array.pin(net)[1].y1 for net in dac6_array.SWITCH_PORTS + ["G"]) +
              max(array.pin(net)[1].y2 for net in dac6_array.SWITCH_PORTS + ["G"])) / 2

    # drivers' island beside the switch lines, the filter's island turned upright beyond it
    drv = parts["drivers"].drawing.bbox()
    outputs = [parts["drivers"].pins[i].box for i, pin in enumerate(parts["drivers"].pins) if pin.name.startswith("SW")]
    centre = (min(box.y1 for box in outputs) + max(box.y2 for box in outputs)) / 2
    drivers = Placed(d, parts["drivers"], ring.extent.x1 - SPACE - drv.x2, y_pins - centre)
    turned = _moved(parts["filter"].drawing.bbox(), 0, 0, 90)
    turned_dnw = _moved(parts["filter"].drawing.bbox(["dnwell"]), 0, 0, 90)
    drv_dnw = drivers.box(["dnwell"])
    fx = min(drivers.box().x1 - SPACE - turned.x2, drv_dnw.x1 - DNW_SPACE - turned_dnw.x2)
    filt = Placed(d, parts["filter"], fx, ring.extent.y1 - turned.y1, turn=90)

    # loads above OUT's pin, the bias branch below it
    out_pin = array.pin("OUT")[1]
    res = parts["loads"].drawing.bbox()
    loads = Placed(d, parts["loads"], ring.extent.x2 + SPACE - res.x1, out_pin.y2 + LOAD_RISE - res.y1)
    bias_box = _moved(parts["bias"].drawing.bbox(), 0, 0, 90)
    if cascode:
        bias_pin = _moved(pin_box(parts["bias"], "VCASC"), 0, 0, 90)
        bias_y = array.pin("VCASC")[1].centre[1] - bias_pin.centre[1]
    else:
        bias_y = loads.box().y1 - SPACE - bias_box.y2
    bias = Placed(d, parts["bias"], ring.extent.x2 + SPACE - bias_box.x1, bias_y, turn=90)

    # AVSS: the array's straps to the ring, the islands' and the right-hand parts' rings to it by met1 bars
    straps = [(col * dac6_array.PITCH_X + dac6_array.STRAP[0], col * dac6_array.PITCH_X + dac6_array.STRAP[1])
              for col in range(dac6_array.SIDE)]
    _strap_ties(d, core, ring, straps)
    # a met2 rail over the ring's right side, for the shields on the OUT side to tie to
    rail = d.rect("met2", ring.metal.x2 - mos.BUS, ring.metal.y1, ring.metal.x2, ring.metal.y2)
    x = snap((rail.x1 + rail.x2) / 2)
    y = rail.y1 + 2.0
    while y < rail.y2 - 1.0:
        dac6_array.via_array(d, "via", density.cuts("via", CURRENTS["AVSS"]), "y", x, snap(y))
        y += 4.0
    bars = []
    for part in (drivers, loads, bias):
        box = part.box()
        _, avss = part.pin("AVSS") if part is not loads else part.pin("B")
        y = snap((avss.y1 + avss.y2) / 2)
        if box.x2 < ring.extent.x1:
            bars.append(d.rect("met1", avss.x2 - 0.5, y - 0.5, ring.metal.x1 + mos.BUS, y + 0.5))
        elif avss.height > avss.width:
            # a pin along the far side of a turned part: its ring's near side lies as far in from the near edge
            reach = box.x1 + (box.x2 - avss.x2) + avss.width
            bars.append(d.rect("met1", ring.metal.x2 - mos.BUS, y - 0.5, reach, y + 0.5))
        else:
            bars.append(d.rect("met1", ring.metal.x2 - mos.BUS, y - 0.5, avss.x1 + 0.5, y + 0.5))

    # the filter's ring to the array's ring on met2, under the drivers' island
    _, pad = filt.pin("AVSS")
    y = snap(pad.centre[1])
    x = snap(ring.metal.x1 + mos.BUS / 2)
    width = max(density.width("met2", CURRENTS["AVSS"]), pad.height)
    bars.append(d.rect("met2", pad.x1, y - width / 2, x + 0.5, y + width / 2))
    dac6_array.via_array(d, "via", density.cuts("via", CURRENTS["AVSS"]), "y", x, y)

    # the rings check finds each island's rings by their labels, which the parts carry on met1
    for part in (drivers, filt, bias):
        for name, x, y in part.labels("met1", ("AVSS", "DVDD")):
            d.label(name, "met1", x, y)

    # AVSS shields beside the loads' OUT and OUTB pads, down to the loads' own ring
    ring_b = loads.pin("B")[1]
    pads = sorted((loads.pin("OUT")[1], loads.pin("OUTB")[1]), key=lambda box: box.x1)
    shield = density.width("met1", CURRENTS["AVSS"])
    gap = SHIELD_GAP
    columns = [pads[0].x1 - gap - shield, (pads[0].x2 + pads[1].x1 - shield) / 2, pads[1].x2 + gap]
    top = max(pad.y2 for pad in pads) + 0.2
    for x in columns:
        d.rect("met1", snap(x), ring_b.y1, snap(x + shield), top)

    # block pins and the routing area
    x_left = min(filt.box().x1, drivers.box().x1) - MARGIN
    x_right = max(loads.box().x2, bias.box().x2, ring.extent.x2) + MARGIN
    y_low = min(ring.extent.y1, filt.box().y1, bias.box().y1, drivers.box().y1) - MARGIN
    y_high = max(ring.extent.y2, loads.box().y2, drivers.box().y2) + MARGIN
    area = Box(snap(x_left), snap(y_low), snap(x_right), snap(y_high))
    pins = {}

    def edge(net, layer, side, y):
        y = snap(y)
        x = area.x1 if side == "left" else area.x2 - EDGE_PIN
        box = Box(x, y - 0.15, x + EDGE_PIN, y + 0.15)
        d.pin(net, layer, box)
        pins.setdefault(net, []).insert(0, Pin(layer, box))

    filter_top = filt.box().y2
    for k in range(BITS):
        layer, box = drivers.pin(f"D{k}")
        edge(f"D{k}", "met2", "left", max(box.centre[1], filter_top + 2.0 + INPUT_PITCH * k))
    edge("DVDD", "met2", "left", filt.box().y1 + 4.0)
    edge("DVSS", "met2", "left", filt.box().y1 + 8.0)
    edge("OUT", "met3", "right", array.pin("OUT")[1].centre[1])
    edge("OUTB", "met3", "right", array.pin("OUTB")[1].centre[1])
    edge("AVDD", "met2", "right", loads.box().y2 - 1.0)
    edge("IREF", "met2", "right", bias.box().y1 + 1.0)

    # nets: pins of every part on the block net its port is tied to
    owners = {}
    for part, placed in (("array", array), ("bias", bias), ("drivers", drivers), ("filter", filt), ("loads", loads)):
        for port, net in zip(parts[part].ports, block_nets(part, parts[part])):
            if net == "AVSS":
                continue
            for layer, box in placed.pins(port):
                pin = Pin(layer, box)
                pins.setdefault(net, []).append(pin)
                owners[pin] = part

    # the array's shields beside VCASC run on past its pin, so that the block's shields join them
    nm = router.NM
    if cascode:
        vcasc = array.pin("VCASC")[1]
        y_vcasc = snap(vcasc.centre[1])
        window = kdb.Region(kdb.Box(round((vcasc.x2 - 0.01) * nm), round((y_vcasc - 1.2) * nm),
                                    round(vcasc.x2 * nm), round((y_vcasc + 1.2) * nm)))
        for rect in router.region_rects(parts["array"].report.ground["met3"].moved(
                round(array.dx * nm), round(array.dy * nm)) & window.sized(round(0.3 * nm), 0)):
            y1, y2 = rect[1] / nm, rect[3] / nm
            if R["m3.1"] <= y2 - y1 < 0.5:
                d.rect("met3", vcasc.x2 - 0.1, y1, vcasc.x2 + 0.5, y2)

    blockages = []

    # wide metal asks for more than the least spacing, so the router keeps that much more off it
    for layer in router.LAYERS:
        half = round(WIDE / 2 * nm) - 1
        wide = d.region(layer).sized(-half).sized(half)
        extra = round((router.WIDE_SPACE[layer] - router.SPACE[layer]) * nm)
        band = wide.sized(extra) - wide
        blockages += [(layer, Box(*(v / nm for v in rect))) for rect in router.region_rects(band)]

    for placed in (array, drivers, filt):
        box = placed.box()
        inner = Box(box.x1 + CORE_INSET, box.y1 + CORE_INSET, box.x2 - CORE_INSET, box.y2 - CORE_INSET)
        blockages += [(layer, inner) for layer in router.LAYERS]

    order = ["VCASC", "OUT", "OUTB"] + [f"SW{k}" for k in reversed(range(BITS))] + \
        [f"SWB{k}" for k in reversed(range(BITS))] + ["VF", "DVSS", "IREF", "AVDD", "DVDD"] + \
        [f"D{k}" for k in range(BITS)]
    if not cascode:
        order.remove("VCASC")
    missing = sorted(set(pins) - set(order))
    if missing:
        raise ValueError(f"the route order leaves out {', '.join(missing)}")
    nets = []
    for name in order:
        shield = name in SHIELDED
        layers = ("met2", "met3") if name == "VCASC" else router.LAYERS
        if name in ("OUT", "OUTB"):
            layers = ("met1", "met2", "met3")
        crossing = name.startswith("SW") or name in ("VF", "DVSS", "DVDD") or name.startswith("D")
        if crossing:
            layers = ("met2", "met3")
        usable = tuple(pin for pin in pins[name] if pin.layer in layers)
        lost = {owners[pin] for pin in pins[name] if pin in owners} - {owners[pin] for pin in usable if pin in owners}
        if lost:
            raise ValueError(f"{name} reaches {', '.join(sorted(lost))} by no pin on {', '.join(layers)}")
        nets.append(Net(name, usable, CURRENTS.get(name, 0.0), shield, layers))
    anchors = [Pin("met2" if bar is bars[-1] else "met1", bar) for bar in bars] + [Pin("met2", rail)]
    anchors.append(Pin("met1", Box(ring.metal.x1, ring.metal.y1, ring.metal.x2, ring.metal.y1 + mos.BUS)))
    anchors += _array_ground(parts["array"], array)
    ground = Net("AVSS", tuple(anchors), CURRENTS["AVSS"])
    report = router.route(d, nets, ground, blockages=blockages, area=area)

    # internal nets named where the checks and the benches look for them
    if cascode:
        d.label("VCASC", "met3", *vcasc.centre)
    for net in ("VF",) + tuple(f"SW{k}" for k in range(BITS)) + tuple(f"SWB{k}" for k in range(BITS)):
        layer, box = (filt if net == "VF" else drivers).pin(net)
        d.label(net, layer, *box.centre)
    owned = {"bias": bias.box(), "loads": loads.box(), "drivers": drivers.box(), "filter": filt.box()}
    return d, report, owned


def block(parts, cascode=True):
    d, report, owned = block_layout(parts, cascode)
    primitive = Primitive(d, list(BLOCK_PORTS), block_schematic(parts, cascode),
                          "wakrim/blocks/dac6.py from its parts", {"bits": BITS})
    primitive.report = report
    primitive.parts = owned
    return primitive


def parts_text(primitive):
    """The placed parts' boxes, whose own device wiring the shields check of the block leaves out."""
    lines = [f"# generated by wakrim.build from {primitive.source}; do not edit",
             f"# cell {primitive.name}, one row a placed part: name x1 y1 x2 y2 (um)"]
    lines += [f"{name} {box.x1:.3f} {box.y1:.3f} {box.x2:.3f} {box.y2:.3f}" for name, box in primitive.parts.items()]
    return "\n".join(lines) + "\n"


def read_parts(text):
    """(name, (x1, y1, x2, y2)) of every row of a parts file."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 5:
                raise ValueError
            found.append((words[0], tuple(float(word) for word in words[1:])))
        except ValueError:
            raise ValueError(f"parts line {number}: expected 'name x1 y1 x2 y2', got {line!r}") from None
    if not found:
        raise ValueError("parts file holds no part")
    return found

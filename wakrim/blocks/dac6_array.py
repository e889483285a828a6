"""The routed 10 by 10 unit array of dac6: 63 units and the reference unit in the common-centroid placement of
the 6-bit mirror array, inside a ring of 36 dummy units."""
import klayout.db as kdb

from wakrim import tech
from wakrim.arrays import centroid
from wakrim.blocks import dac6_unit
from wakrim.layout import Box, Drawing, Primitive, pin_box
from wakrim.route import density, router
from wakrim.route.router import Net, Pin
from wakrim.views.spice import subckt

R = tech.RULES
BITS = 6
NAME = "dac6_array"
SIDE = centroid.side(BITS) + 2

# average currents in mA: 63 units on OUT or OUTB at 10 uA, the reference unit's current through G, and on
# AVSS the 64 units plus the 10 uA of the cascode bias branch, which dac6 returns through the array's straps
CURRENTS = {"OUT": 0.63, "OUTB": 0.63, "G": 0.01, "AVSS": 0.65}

SWITCH_PORTS = [f"SW{k}" for k in range(BITS)] + [f"SWB{k}" for k in range(BITS)] + ["SWREF", "SWBREF"]
PORTS = ["OUT", "OUTB"] + SWITCH_PORTS + ["VCASC", "G", "AVSS"]
SHIELDED = ("OUT", "OUTB", "VCASC")


def ports(cascode=True):
    return list(PORTS) if cascode else [port for port in PORTS if port != "VCASC"]


def cell_name(cascode=True):
    return NAME + ("" if cascode else "_simple")

PITCH_X = 9.2
TOP_CHANNEL = 3.4
BOTTOM_CHANNEL = 2.72
LEFT = 8.28
RIGHT = 6.44
STRAP = (0.6, 2.9)
STRAP_CUTS = 3
PLANE_TIE = 2.0
PLANE_GRID = 0.1
EDGE_PIN = 0.3
# via3 from the met3 plane up to the met4 plane every 4 um rather than every 2 um: the extracted array's
# factorization takes about 0.57 of the time, for a source spread of 43 uV instead of 34 uV at tt
TOP_TIE = 4.0


def placement():
    """Array position (row, column) of every unit, with the dummy ring as None."""
    grid = centroid.centroid_placement(BITS)
    return {(r, c): (grid[(r - 1, c - 1)] if 0 < r < SIDE - 1 and 0 < c < SIDE - 1 else None)
            for r in range(SIDE) for c in range(SIDE)}


def instances():
    """(instance, weight) of every active unit, in the order of the schematic."""
    names = []
    for name in centroid.names(BITS):
        for u in range(centroid.units(name)):
            names.append((f"X{name}_{u}" if name != "REF" else "XREF", name))
    return names


def unit_nets(name, cascode=True):
    """Nets on the unit ports OUT OUTB SW SWB VCASC G AVSS of a unit of weight `name`, VCASC left out without
    the cascode."""
    if name == "REF":
        nets = ("G", "G", "SWREF", "SWBREF", "VCASC", "G", "AVSS")
    else:
        k = name[1:]
        nets = ("OUT", "OUTB", f"SW{k}", f"SWB{k}", "VCASC", "G", "AVSS")
    return nets if cascode else tuple(net for net in nets if net != "VCASC")


def schematic(sizing, cascode=True):
    """The array's subcircuit after the unit's, which it instantiates."""
    unit = dac6_unit.cell_name(cascode)
    devices = [(instance, unit_nets(weight, cascode), unit, {}) for instance, weight in instances()]
    return dac6_unit.unit_schematic(sizing, cascode) + subckt(cell_name(cascode), ports(cascode), devices)


def flipped(row):
    """Rows alternate in orientation, so that the switch gates of two rows face one channel."""
    return row % 2 == 0


def row_bottoms(height):
    bottoms = [0.0]
    for row in range(SIDE - 1):
        channel = TOP_CHANNEL if not flipped(row) else BOTTOM_CHANNEL
        bottoms.append(round(bottoms[-1] + height + channel, 4))
    return bottoms


def layout(sizing, cascode=True):
    unit = dac6_unit.unit_layout(sizing, cascode=cascode)
    dummy = dac6_unit.unit_layout(sizing, dummy=True, cascode=cascode)
    d = Drawing(cell_name(cascode))
    metal = unit.bbox(["met1"])
    height = metal.height
    bottoms = row_bottoms(height)
    grid = placement()
    pins = {}
    avss = []

    # tiles
    for row in range(SIDE):
        for col in range(SIDE):
            x0 = round(col * PITCH_X, 4)
            if flipped(row):
                y0 = round(bottoms[row] + metal.y2, 4)
            else:
                y0 = round(bottoms[row] - metal.y1, 4)
            name = grid[(row, col)]
            tile = unit if name else dummy
            d.place(tile, x0, y0, upside_down=flipped(row))

            def moved(box):
                if flipped(row):
                    return Box(box.x1 + x0, y0 - box.y2, box.x2 + x0, y0 - box.y1)
                return box.moved(x0, y0)

            avss.append(moved(pin_box(tile, "AVSS")))

            # one n implant along the row, since the gap between two tiles' implants is under nsd.1
            if col:
                implant = tile.bbox(["nsdm"])
                gap = moved(Box(implant.x2 - PITCH_X, implant.y1, implant.x1, implant.y2))
                d.rect("nsdm", gap.x1, gap.y1, gap.x2, gap.y2)
            if not name:
                continue
            nets = unit_nets(name, cascode)
            for port, net in zip(dac6_unit.ports(cascode), nets):
                if port == "AVSS":
                    continue
                pins.setdefault(net, []).append(Pin("met1", moved(pin_box(unit, port))))

    # AVSS straps over each column, with cut arrays down to every tile's tap bus
    y_low = bottoms[0] - 0.5
    y_high = bottoms[-1] + height + 0.5
    straps = []
    for col in range(SIDE):
        x0 = col * PITCH_X
        strap = d.rect("met2", x0 + STRAP[0], y_low, x0 + STRAP[1], y_high)
        straps.append(strap)
        for bus in avss:
            if bus.x1 >= strap.x2 or bus.x2 <= strap.x1:
                continue
            x = round((strap.x1 + strap.x2) / 2, 4)
            y = round((bus.y1 + bus.y2) / 2, 4)
            via_array(d, "via", STRAP_CUTS, "x", x, y)

    # edge pins: switch lines and G on the left, the shielded nets on the right
    x_left = -LEFT
    x_right = (SIDE - 1) * PITCH_X + metal.x2 + RIGHT
    y_mid = snap((bottoms[0] + bottoms[-1] + height) / 2)
    left_names = SWITCH_PORTS + ["G"]
    edge = {}
    for k, net in enumerate(left_names):
        y = snap(y_mid + (k - (len(left_names) - 1) / 2) * 1.36)
        edge[net] = Box(x_left, y - EDGE_PIN / 2, x_left + EDGE_PIN, y + EDGE_PIN / 2)
    for k, net in enumerate(("OUTB", "OUT", "VCASC")[:3 if cascode else 2]):
        y = snap(y_mid + (k - 1) * 4.08)
        edge[net] = Box(x_right - EDGE_PIN, y - EDGE_PIN / 2, x_right, y + EDGE_PIN / 2)
    for net, box in edge.items():
        d.pin(net, "met3", box)
        pins.setdefault(net, []).insert(0, Pin("met3", box))

    # a strap on each side, under the wires to the edge pins, for the shields there to tie to
    for x in (x_left + EDGE_PIN + 0.5, x_right - EDGE_PIN - 1.5):
        straps.append(d.rect("met2", x, y_low, x + 1.0, y_high))
    for strap in (straps[0], straps[SIDE - 1]):
        d.pin("AVSS", "met2", Box(strap.x1, strap.y1, strap.x2, strap.y1 + 1.0))

    order = ["OUT", "OUTB"] + (["VCASC"] if cascode else []) + [f"SW{k}" for k in reversed(range(BITS))] + \
        [f"SWB{k}" for k in reversed(range(BITS))] + ["SWREF", "SWBREF", "G"]
    if sorted(order + ["AVSS"]) != sorted(ports(cascode)):
        raise ValueError(f"the route order {order} does not cover the ports {ports(cascode)}")
    # inside the array met2 is kept for the step from a pin to its row's wire, so that the shielded nets run
    # on met3 over the rows and the others in the channels, and all of them turn on met2 at the edges
    core = Box(-0.5, y_low, (SIDE - 1) * PITCH_X + metal.x2 + 0.3, y_high)
    nets = []
    for name in order:
        shield = name in SHIELDED
        layers = ("met2", "met3") if shield else router.LAYERS
        reach = 1.5 if shield else 5.0
        keepout = tuple(("met2", box) for box in _keepout(core, pins[name], reach))
        nets.append(Net(name, tuple(pins[name]), CURRENTS.get(name, 0.0), shield, layers, keepout))
    ground = Net("AVSS", tuple(Pin("met2", s) for s in straps) + tuple(Pin("met1", b) for b in avss),
                 CURRENTS["AVSS"])
    area = Box(x_left, y_low, x_right, y_high)
    report = router.route(d, nets, ground, area=area)

    # met3 plane on AVSS wherever the routing left met3 free, tied down to the met2 straps
    plane = ground_plane(d, area)
    report.ground["met3"] = report.ground.get("met3", kdb.Region()) + plane
    report.ground["met2"] = report.ground.get("met2", kdb.Region()) + kdb.Region(
        [kdb.Box(*(round(v * router.NM) for v in (s.x1, s.y1, s.x2, s.y2))) for s in straps])
    tie_down(d, plane, straps, PLANE_TIE)

    # solid met4 plane on AVSS over the whole array, cut down to the met3 plane, so that the units' sources
    # see one ground wherever the block feeds it
    top = d.rect("met4", x_left, y_low, x_right, y_high)
    tie_up(d, plane, top, TOP_TIE)
    d.pin("AVSS", "met4", Box(top.x1, top.y1, top.x2, top.y1 + 1.0))
    return d, report


def _keepout(core, pins, reach):
    nm = router.NM
    region = kdb.Region(kdb.Box(*(round(v * nm) for v in (core.x1, core.y1, core.x2, core.y2))))
    for pin in pins:
        x, y = pin.box.centre
        region -= kdb.Region(kdb.Box(round((x - 0.5) * nm), round((y - reach) * nm), round((x + 0.5) * nm),
                                     round((y + reach) * nm)))
    return [Box(*(v / nm for v in rect)) for rect in router.region_rects(region)]


def ground_plane(d, area):
    """Fills met3 inside the area with ground, apart from every met3 shape drawn by the wide-metal spacing,
    shields included, so that no narrow shield joins the wide plane beside its own net; returns the plane as
    a region in nm."""
    nm = router.NM
    space = round(R["m3.3cd"] * nm)
    width = round(density.width("met3", CURRENTS["AVSS"]) * nm)
    metal = d.region("met3")
    box = kdb.Region(kdb.Box(*(round(v * nm) for v in (area.x1, area.y1, area.x2, area.y2))))
    # the keep-out goes out to a 0.1 um grid, so that the plane's edges carry no small steps
    coarse = round(PLANE_GRID * nm)
    keep = kdb.Region()
    for rect in router.region_rects(metal.sized(space)):
        x1, y1 = (rect[0] // coarse) * coarse, (rect[1] // coarse) * coarse
        x2, y2 = -(-rect[2] // coarse) * coarse, -(-rect[3] // coarse) * coarse
        keep.insert(kdb.Box(x1, y1, x2, y2))
    free = box - keep
    free = free.sized(-(width // 2 - 1)).sized(width // 2 - 1)
    free = free.with_area(round(R["m3.6"] * nm * nm), None, False)
    for rect in router.region_rects(free.merged()):
        d.rect("met3", *(v / nm for v in rect))
    return free.merged()


def tie_down(d, plane, straps, step):
    """Two-cut via2 arrays every `step` um along each met2 strap where the met3 plane covers them; a pad may
    overhang a narrow strap where it keeps the wide-metal spacing to all other met2."""
    nm = router.NM
    count = density.cuts("via2", CURRENTS["AVSS"])
    low, high = router.pad_sizes("via2", count, "y", tech.DIRECTION["met2"], tech.DIRECTION["met3"])
    met2 = d.region("met2")
    space = round(R["via2.2"] * nm)
    cuts = d.region("via2").sized(space)
    wide = round(R["m2.3ab"] * nm)
    for strap in straps:
        body = kdb.Region(kdb.Box(*(round(v * nm) for v in (strap.x1, strap.y1, strap.x2, strap.y2))))
        others = (met2 - met2.interacting(body)).sized(wide)
        x = snap((strap.x1 + strap.x2) / 2)
        y = strap.y1 + step / 2
        while y < strap.y2 - step / 4:
            yn = round(snap(y) * nm)
            xn = round(x * nm)
            pad3 = kdb.Region(kdb.Box(xn - high[0], yn - high[1], xn + high[0], yn + high[1]))
            pad2 = kdb.Region(kdb.Box(xn - low[0], yn - low[1], xn + low[0], yn + low[1]))
            new = kdb.Region([kdb.Box(*box) for box in router.cut_boxes("via2", count, "y", xn, yn)])
            if ((pad3 - plane).is_empty() and pad2.interacting(others).is_empty()
                    and new.interacting(cuts).is_empty()):
                via_array(d, "via2", count, "y", x, snap(y))
            y += step


def tie_up(d, plane, top, step):
    """Two-cut via3 arrays on a grid of `step` um wherever the met3 plane encloses them."""
    nm = router.NM
    size, space = round(R["via3.1"] * nm), round(R["via3.2"] * nm)
    count = density.cuts("via3", CURRENTS["AVSS"])
    span = count * size + (count - 1) * space
    enclosure = round(R["via3.5"] * nm)
    cover = plane.sized(-enclosure)
    y = top.y1 + step / 2
    while y < top.y2:
        x = top.x1 + step / 2
        while x < top.x2:
            xn, yn = round(snap(x) * nm), round(snap(y) * nm)
            cuts = [kdb.Box(xn - span // 2 + k * (size + space), yn - size // 2,
                            xn - span // 2 + k * (size + space) + size, yn + size // 2) for k in range(count)]
            if (kdb.Region(cuts) - cover).is_empty():
                for cut in cuts:
                    d.rect("via3", cut.left / nm, cut.bottom / nm, cut.right / nm, cut.top / nm)
            x += step
        y += step


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 4)


def via_array(d, cut, count, axis, x, y):
    directions = (tech.DIRECTION["met1"], tech.DIRECTION["met2"]) if cut == "via" else \
        (tech.DIRECTION["met2"], tech.DIRECTION["met3"])
    low, high = router.pad_sizes(cut, count, axis, *directions)
    layers = ("met1", "met2") if cut == "via" else ("met2", "met3")
    nm = router.NM
    xn, yn = round(x * nm), round(y * nm)
    for box in router.cut_boxes(cut, count, axis, xn, yn):
        d.rect(cut, *(v / nm for v in box))
    for layer, (hx, hy) in zip(layers, (low, high)):
        d.rect(layer, (xn - hx) / nm, (yn - hy) / nm, (xn + hx) / nm, (yn + hy) / nm)


def array(sizing, cascode=True):
    d, report = layout(sizing, cascode)
    primitive = Primitive(d, ports(cascode), schematic(sizing, cascode), "wakrim/blocks/dac6_array.py with the "
                          "unit of wakrim/sizing/dac6.py", {"bits": BITS})
    primitive.report = report
    return primitive

"""Cascode bias of dac6: MN copies the unit's source nfet from the gate line G, the pfet mirror MP1 and MP2
feeds its current into the diode MB, whose gate is VCASC, and nfet MOS capacitors hold G and VCASC to AVSS.
Without the cascode only CG, the capacitor on G, is left."""
from wakrim import tech
from wakrim.devices import mos
from wakrim.devices.rings import CLEAR, WIDTH, draw_ptap_ring, grown, placed
from wakrim.layout import Box, Drawing, Primitive, pin_box, up
from wakrim.route import density
from wakrim.route.vias import via1
from wakrim.views.spice import subckt

R = tech.RULES
NFET = tech.DEVICES["nfet"]["model"]
PFET = tech.DEVICES["pfet"]["model"]
NAME = "dac6_bias"
PORTS = ["G", "VCASC", "AVDD", "AVSS"]
GATE = "PG"
KEYS = ("m1_w", "m1_l", "m1_fingers", "mp_w", "mp_l", "mp_fingers", "mb_w", "mb_l", "mb_fingers",
        "cap_g_w", "cap_g_l", "cap_g_fingers", "cap_vcasc_w", "cap_vcasc_l", "cap_vcasc_fingers")
ROW_GAP = 0.6
NFET_GAP = 0.5
PFET_GAP = 0.4
WELL_GAP = 0.6
PIN = 0.3
# VCASC's pin reaches this far in from the edge, so that the block's via2 onto its middle, whose met2 pad is
# via2.1a + 2 via2.4a = 0.37 um along the wire, ends inside the cell, where the wire's shields end
VCASC_PIN = 0.4
# dac6's AVDD current in mA: the full scale through the loads and the bias branch
AVDD_MA = 0.66
# dac6's AVSS current in mA (supply_filter.AVSS_MA), to which the block's density check holds every AVSS wire
# and cut, the shields' too
AVSS_MA = 0.67


def ports(cascode=True):
    return list(PORTS) if cascode else ["G", "AVSS"]


def cell_name(cascode=True):
    return NAME + ("" if cascode else "_simple")


def sizes(sizing):
    missing = [key for key in KEYS if key not in sizing]
    if missing:
        raise KeyError(f"sizing lacks {', '.join(missing)}")
    return {key: sizing[key] for key in KEYS}


def devices(sizing, cascode=True):
    """(name, kind, total W, L, fingers, drain, gate, source, bulk) of every device, in drawing order."""
    s = sizes(sizing)
    rows = [
        ("MN", "nfet", s["m1_w"], s["m1_l"], s["m1_fingers"], GATE, "G", "AVSS", "AVSS"),
        ("MP1", "pfet", s["mp_w"], s["mp_l"], s["mp_fingers"], GATE, GATE, "AVDD", "AVDD"),
        ("MP2", "pfet", s["mp_w"], s["mp_l"], s["mp_fingers"], "VCASC", GATE, "AVDD", "AVDD"),
        ("MB", "nfet", s["mb_w"], s["mb_l"], s["mb_fingers"], "VCASC", "VCASC", "AVSS", "AVSS"),
        ("CG", "nfet", s["cap_g_w"] * s["cap_g_fingers"], s["cap_g_l"], s["cap_g_fingers"], "AVSS", "G", "AVSS", "AVSS"),
        ("CV", "nfet", s["cap_vcasc_w"] * s["cap_vcasc_fingers"], s["cap_vcasc_l"], s["cap_vcasc_fingers"], "AVSS",
         "VCASC", "AVSS", "AVSS"),
    ]
    return rows if cascode else [row for row in rows if row[0] == "CG"]


def schematic(sizing, cascode=True):
    """One instance a finger, drain and source alternating as the device code draws them."""
    rows = []
    for device, kind, w, l, fingers, drain, gate, source, bulk in devices(sizing, cascode):
        finger_w = mos.check(kind, w, l, fingers, 0)
        model = NFET if kind == "nfet" else PFET
        for i in range(fingers):
            nets = (drain, gate, source, bulk) if i % 2 == 0 else (source, gate, drain, bulk)
            rows.append((f"X{device}_{i + 1}", nets, model, {"w": finger_w, "l": l}))
    return subckt(cell_name(cascode), ports(cascode), rows)


def tie(d, a, b):
    """met1 from box a to box b over the span of a, for two buses of one net stacked in y."""
    d.rect("met1", a.x1, min(a.y1, b.y1), a.x2, max(a.y2, b.y2))


def diode(d, pins):
    """Drain bus run left over the gate pad's column and down into it, so the gate takes the drain's net."""
    gate, drain = pins["G"], pins["D"]
    d.rect("met1", gate.x1, drain.y1, drain.x2, drain.y2)
    d.rect("met1", gate.x1, gate.y1, gate.x2, drain.y2)


def shield_vcasc(d, pins):
    """AVSS met1 beside every met1 run of VCASC, as wide as dac6's AVSS current asks and the least spacing off
    it: MP2's two drain columns and the bus over them, MB's gate column, its drain bus and its drain column.
    Between MP2's columns the shield closes under the bus and passes under the last column to a strip that
    stands on MB's source and bulk; outside, it runs over the bus, down past MB's gate column, over MB's drain
    bus and down both sides of MB's drain column to MB's bulk bus, which the ring holds."""
    mp2, mb = pins["MP2"], pins["MB"]
    width = density.width("met1", AVSS_MA)
    space = R["m1.2"]
    drain, bus = mp2["D"], mb["D"]
    low = mp2["S"].y2 + space
    first = Box(drain.x1, low, drain.x1 + mos.BUS, drain.y2)
    last = Box(drain.x2 - mos.BUS, low, drain.x2, drain.y2)
    column = Box(mb["G"].x1, mb["G"].y1, mb["G"].x2, drain.y2)
    under = drain.y1 - space
    top = drain.y2 + space + width
    right = column.x2 + space
    if last.x1 - space - width < mp2["S"].x2 + space or column.x1 - last.x2 < 2 * space + width:
        raise ValueError("MP2's source bus or MB's gate column leaves no room for the VCASC shields")

    # inside MP2's drain: beside both columns and under the bus, and under the last column to the strip
    # between it and MB's gate column, whose foot joins MB's source and bulk
    d.rect("met1", first.x2 + space, low, first.x2 + space + width, under)
    d.rect("met1", first.x2 + space, under - width, last.x1 - space, under)
    d.rect("met1", last.x1 - space - width, mp2["S"].y1, last.x1 - space, under)
    d.rect("met1", last.x1 - space - width, mp2["S"].y1, column.x1 - space, mp2["S"].y2)
    d.rect("met1", last.x2 + space, mb["B"].y1, column.x1 - space, under)
    d.rect("met1", last.x2 + space, mb["B"].y1, mb["S"].x2, column.y1 - space)

    # outside: left of the first column, over the bus, down past MB's gate column, over MB's drain bus and down
    # beside MB's drain column to its bulk bus
    d.rect("met1", first.x1 - space - width, low, first.x1 - space, top)
    d.rect("met1", first.x1 - space - width, top - width, right + width, top)
    d.rect("met1", right, bus.y2 + space, right + width, top)
    d.rect("met1", right, bus.y2 + space, bus.x2 + space + width, bus.y2 + space + width)
    d.rect("met1", bus.x2 + space, mb["B"].y1, bus.x2 + space + width, bus.y2 + space + width)

    # under MB's drain bus from its gate column, and down the near side of its drain column to its bulk bus
    d.rect("met1", right, min(column.y1, bus.y1 - space - width), bus.x1 - space, bus.y1 - space)
    d.rect("met1", bus.x1 - space - width, mb["B"].y1, bus.x1 - space, bus.y1 - space)


def shield_vcasc_met2(d, column, v_y, ring, pins):
    """AVSS met2 round VCASC's met2 column (from CV's gate to MP2's drain bus, `column` reaching to its via pads'
    ends) and along both sides of its wire at v_y out to the edge, the least spacing off both and as wide as a
    via's met2 pad. Between MB and the ring a row of cuts ties the shield below the wire down to CV's bulk bus and
    one ties the shield above it to MB's bulk bus, both drawn out to the ring, as many cuts as dac6's AVSS
    current asks at a layer change."""
    edge = ring.extent
    width = up(max(density.width("met2", AVSS_MA), R["via.1a"] + 2 * R["m2.4"]))
    space = R["m2.2"]
    near, far = column.x1 - space, column.x2 + space
    low, high = v_y - PIN / 2 - space, v_y + PIN / 2 + space
    foot, head = column.y1 - space - width, column.y2 + space + width
    d.rect("met2", near - width, foot, near, head)
    d.rect("met2", near - width, foot, far + width, foot + width)
    d.rect("met2", near - width, head - width, far + width, head)
    d.rect("met2", far, foot, far + width, low)
    d.rect("met2", far, high, far + width, head)
    below = d.rect("met2", far, low - width, edge.x2, low)
    above = d.rect("met2", far, high, edge.x2, high + width)

    mb = pins["MB"]
    x = up((mb["D"].x2 + ring.metal.x2 - mos.BUS) / 2)
    pitch = R["via.1a"] + R["via.2"]
    count = density.cuts("via", AVSS_MA)
    along = (count - 1) * pitch / 2 + R["via.1a"] / 2 + R["via.5a"]
    across = R["via.1a"] / 2 + R["via.4a"]
    for shield, bulk in ((below, pins["CV"]["B"]), (above, mb["B"])):
        y = round((shield.y1 + shield.y2) / 2, 4)
        if not (bulk.y1 < y + across and y - across < bulk.y2 and bulk.x1 <= x - along
                and x + along <= ring.metal.x2 - mos.BUS):
            raise ValueError(f"the VCASC shield at y = {y} um has no bulk bus under it at x = {x} um")
        for k in range(count):
            via1(d, round(x + (k - (count - 1) / 2) * pitch, 4), y, m1="x", m2="x")


def gate_capacitor_layout(sizing):
    """CG alone as the full drawing has it: upside down, its drains and sources on its bulk, in an AVSS ring
    that its drain and bulk buses join, and its gate out to the left edge on met2."""
    _, kind, w, l, fingers, *_ = devices(sizing, cascode=False)[0]
    built = mos.mos(kind, w, l, fingers, 0)
    d = Drawing(cell_name(False))
    y = built.drawing.bbox().y2
    d.place(built.drawing, 0, y, upside_down=True)
    cap = {p.name: placed(p.box, 0, y, True) for p in built.pins}

    # drains to sources, sources to bulk
    tie(d, cap["S"], cap["B"])
    drain = cap["D"]
    d.rect("met1", drain.x2 - mos.BUS, drain.y1, drain.x2, cap["S"].y2)
    d.rect("met1", cap["S"].x1, cap["S"].y1, drain.x2, cap["S"].y2)

    # guard ring on AVSS, joined by the drain bus and the bulk bus
    ring = draw_ptap_ring(d, "AVSS", grown(d.bbox(), CLEAR), WIDTH)
    d.rect("met1", drain.x2 - mos.BUS, ring.metal.y1, drain.x2, drain.y2)
    bulk = cap["B"]
    d.rect("met1", ring.metal.x1, bulk.y1, bulk.x2, bulk.y2)

    # G on met2 out to the left edge
    edge = ring.extent
    gate = cap["G"]
    gx = round((gate.x1 + gate.x2) / 2, 4)
    g_y = round(round(gate.centre[1] / tech.GRID) * tech.GRID, 4)
    via1(d, gx, g_y, m1="x", m2="x")
    d.rect("met2", edge.x1, g_y - PIN / 2, gx, g_y + PIN / 2)
    d.pin("G", "met2", Box(edge.x1, g_y - PIN / 2, edge.x1 + PIN, g_y + PIN / 2))
    return d


def layout(sizing, cascode=True):
    if not cascode:
        return gate_capacitor_layout(sizing)
    s = sizes(sizing)
    if s["mp_fingers"] != 3 or s["mb_fingers"] != 1:
        raise ValueError(f"the VCASC shields are drawn for MP2 in 3 fingers and MB in 1, not {s['mp_fingers']} "
                         f"and {s['mb_fingers']}")
    built = {name: mos.mos(kind, w, l, fingers, 0) for name, kind, w, l, fingers, *_ in devices(sizing)}
    d = Drawing(NAME)
    pins = {}

    def put(name, x, y, flip=False):
        primitive = built[name]
        d.place(primitive.drawing, x, y, upside_down=flip)
        pins[name] = {p.name: placed(p.box, x, y, flip) for p in primitive.pins}
        return placed(primitive.drawing.bbox(), x, y, flip)

    # capacitors upside down along the bottom, their taps facing the row above
    cg = built["CG"].drawing.bbox()
    cg_box = put("CG", 0, cg.y2, flip=True)
    cv_box = put("CV", up(cg_box.x2 + NFET_GAP - built["CV"].drawing.bbox().x1), cg.y2, flip=True)

    # MN, MP1, MP2 and MB in one row, the pfets in one nwell
    lowest = min(built[name].drawing.bbox().y1 for name in ("MN", "MP1", "MP2", "MB"))
    y = up(max(cg_box.y2, cv_box.y2) + ROW_GAP - lowest)
    x = 0.0
    boxes = {}
    for name, gap in (("MN", WELL_GAP), ("MP1", PFET_GAP), ("MP2", WELL_GAP), ("MB", 0)):
        x = up(x - built[name].drawing.bbox().x1)
        boxes[name] = put(name, x, y)
        x = boxes[name].x2 + gap
    well_low = min(boxes[name].y1 for name in ("MP1", "MP2"))
    well_high = max(boxes[name].y2 for name in ("MP1", "MP2"))
    d.rect("nwell", boxes["MP1"].x1, well_low, boxes["MP2"].x2, well_high)

    mn, mp1, mp2, mb = pins["MN"], pins["MP1"], pins["MP2"], pins["MB"]

    # MP1 and MB as diodes
    diode(d, mp1)
    diode(d, mb)

    # PG: MN's drain over to MP1's gate column, MP1's drain on to MP2's gate
    column = mp1["G"]
    d.rect("met1", mn["D"].x1, mn["D"].y1, column.x2, mn["D"].y2)
    d.rect("met1", column.x1, mp1["D"].y1, column.x2, mn["D"].y2)
    d.rect("met1", mp1["D"].x2 - mos.BUS, mp1["D"].y1, mp2["G"].x2, mp1["D"].y2)
    d.rect("met1", mp2["G"].x1, mp2["G"].y1, mp2["G"].x2, mp1["D"].y2)

    # VCASC: MP2's drain bus on to MB's gate column
    d.rect("met1", mp2["D"].x1, mp2["D"].y1, mb["G"].x2, mp2["D"].y2)
    d.rect("met1", mb["G"].x1, mb["G"].y1, mb["G"].x2, mp2["D"].y2)

    # sources to bulk; the capacitors' drains to their sources
    for name in ("MN", "MP1", "MP2", "MB"):
        tie(d, pins[name]["S"], pins[name]["B"])
    for name in ("CG", "CV"):
        cap = pins[name]
        tie(d, cap["S"], cap["B"])
        drain = cap["D"]
        d.rect("met1", drain.x2 - mos.BUS, drain.y1, drain.x2, cap["S"].y2)
        d.rect("met1", cap["S"].x1, cap["S"].y1, drain.x2, cap["S"].y2)
    d.rect("met1", mp1["B"].x1, mp1["B"].y1, mp2["B"].x2, mp1["B"].y2)

    # MN's and MB's buses down to the capacitors' buses, every one on AVSS
    d.rect("met1", mn["B"].x1, pins["CG"]["B"].y1, mn["B"].x1 + mos.BUS, mn["B"].y2)
    d.rect("met1", mb["B"].x2 - mos.BUS, pins["CV"]["B"].y1, mb["B"].x2, mb["B"].y2)

    # guard ring on AVSS, joined by the capacitors' drain buses and the row's bulk buses
    inner = grown(d.bbox(), CLEAR)
    inner = Box(inner.x1, inner.y1, inner.x2, inner.y2)
    ring = draw_ptap_ring(d, "AVSS", inner, WIDTH)
    for name in ("CG", "CV"):
        drain = pins[name]["D"]
        d.rect("met1", drain.x2 - mos.BUS, ring.metal.y1, drain.x2, drain.y2)
    left, right = pins["CG"]["B"], pins["CV"]["B"]
    d.rect("met1", ring.metal.x1, left.y1, left.x2, left.y2)
    d.rect("met1", right.x1, right.y1, ring.metal.x2, right.y2)
    # MN's and MB's sources straight out to the ring's sides, so that their 10 uA keep off the capacitors' buses
    d.rect("met1", ring.metal.x1, mn["B"].y1, mn["B"].x2, mn["B"].y2)
    d.rect("met1", mb["B"].x1, mb["B"].y1, ring.metal.x2, mb["B"].y2)

    # G on met2: MN's gate down to CG's gate, out to the left edge
    edge = ring.extent
    g_top, g_bottom = mn["G"], pins["CG"]["G"]
    gx = round((g_top.x1 + g_top.x2) / 2, 4)
    for box in (g_top, g_bottom):
        via1(d, gx, round((box.y1 + box.y2) / 2, 4), m1="x")
    half = R["via.1a"] / 2 + R["m2.4"]
    d.rect("met2", gx - half, g_bottom.centre[1], gx + half, g_top.centre[1])
    g_y = round(round(g_bottom.centre[1] / tech.GRID) * tech.GRID, 4)
    d.rect("met2", edge.x1, g_y - PIN / 2, gx, g_y + PIN / 2)
    d.pin("G", "met2", Box(edge.x1, g_y - PIN / 2, edge.x1 + PIN, g_y + PIN / 2))

    # VCASC on met2: CV's gate up to MP2's drain bus, out to the right edge
    v_bottom = pins["CV"]["G"]
    vx = round((v_bottom.x1 + v_bottom.x2) / 2, 4)
    if not mp2["D"].x1 + half <= vx <= mp2["D"].x2 - half:
        raise ValueError(f"CV's gate at x = {vx} um lies outside MP2's drain bus")
    v_top_y = round((mp2["D"].y1 + mp2["D"].y2) / 2, 4)
    v_bottom_y = round((v_bottom.y1 + v_bottom.y2) / 2, 4)
    via1(d, vx, v_top_y, m1="x")
    via1(d, vx, v_bottom_y, m1="x")
    d.rect("met2", vx - half, v_bottom_y, vx + half, v_top_y)
    v_y = up((cv_box.y2 + min(boxes[name].y1 for name in boxes)) / 2)
    d.rect("met2", vx - half, v_y - PIN / 2, edge.x2, v_y + PIN / 2)
    d.pin("VCASC", "met2", Box(round(edge.x2 - VCASC_PIN, 4), v_y - PIN / 2, edge.x2, v_y + PIN / 2))
    shield_vcasc(d, pins)
    shield_vcasc_met2(d, Box(vx - half, v_bottom_y - R["via.1a"] / 2 - R["m2.5"], vx + half,
                             v_top_y + R["via.1a"] / 2 + R["m2.5"]), v_y, ring, pins)

    # AVDD on met2: up from the pfets' joined bulk bus to the top edge
    ax = up((mp1["B"].x2 + mp2["B"].x1) / 2)
    a_y = round((mp1["B"].y1 + mp1["B"].y2) / 2, 4)
    # as many cuts as dac6's AVDD current asks at a layer change, since the block's density check holds every
    # AVDD cut to it
    pitch = R["via.1a"] + R["via.2"]
    count = density.cuts("via", AVDD_MA)
    for k in range(count):
        via1(d, round(ax + (k - (count - 1) / 2) * pitch, 4), a_y, m1="x", m2="x")
    d.rect("met2", ax - PIN / 2, a_y, ax + PIN / 2, edge.y2)
    d.pin("AVDD", "met2", Box(ax - PIN / 2, edge.y2 - PIN, ax + PIN / 2, edge.y2))
    return d


def bias(sizing, cascode=True):
    return Primitive(layout(sizing, cascode), ports(cascode), schematic(sizing, cascode),
                     "wakrim/blocks/dac6_bias.py with the sizes of wakrim/sizing/dac6.py", sizes(sizing))

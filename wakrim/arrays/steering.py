import math

from wakrim import tech
from wakrim.devices import mos
from wakrim.devices.mos import ParameterError
from wakrim.layout import Drawing, Primitive, down, fit
from wakrim.route.vias import via1
from wakrim.views.spice import subckt

R = tech.RULES
NFET = tech.DEVICES["nfet"]["model"]
PORTS = ["OUT", "OUTB", "X", "GP", "GN", "B"]
DUMMIES = 1
LARGER = (2, 0.15, 4)
# the gate ends of one device clear the other device's strap by the poly spacing
STRAP_CLEAR = round(R["poly.8"] + R["poly.2"], 4)


def cell_name(w, l, fingers):
    return f"steer_w{mos.number(w)}_l{mos.number(l)}_f{fingers}"


def check(w, l, fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise ParameterError(f"steering pair fingers must be a whole number, got {fingers!r}")
    if fingers < 2 or fingers % 2:
        raise ParameterError(f"each device of the steering pair needs an even number of fingers (2, 4, ...), "
                             f"got {fingers}, so that both gate centroids fall on the row centre")
    return mos.check("nfet", w, l, fingers, DUMMIES)


def order(fingers):
    """Device of each gate from left to right: M4 M3 M3 M4, repeated."""
    return ["M4" if (i + 1) // 2 % 2 == 0 else "M3" for i in range(2 * fingers)]


def region_nets(fingers):
    """Net of each diffusion region between and beside the gates."""
    devices = order(fingers)
    nets = []
    for j in range(2 * fingers + 1):
        if j % 2:
            nets.append("X")
        else:
            nets.append("OUT" if devices[min(j, 2 * fingers - 1)] == "M3" else "OUTB")
    return nets


def schematic(w, l, fingers):
    finger_w = check(w, l, fingers)
    devices = []
    for device, nets in (("M3", ("OUT", "GP", "X", "B")), ("M4", ("OUTB", "GN", "X", "B"))):
        for i in range(fingers):
            devices.append((f"X{device}_{i}", nets, NFET, {"w": finger_w, "l": l}))
    return subckt(cell_name(w, l, fingers), PORTS, devices)


def centroids(gates, nets=("GP", "GN")):
    """Mean gate position of each device, from gates found in a layout (wakrim.checks.gates)."""
    found = {}
    for net in nets:
        own = [g for g in gates if g.gate == net]
        if not own:
            raise ValueError(f"no gate on {net} among {len(gates)} gates")
        found[net] = (sum(g.x for g in own) / len(own), sum(g.y for g in own) / len(own))
    return found


def centroid_offset(gates):
    """Distance in um between the gate centroids of M3 (GP) and M4 (GN)."""
    found = centroids(gates)
    return math.dist(found["GP"], found["GN"])


def free_spans(x1, x2, blocked):
    """Stretches of [x1, x2] that keep the metal spacing from every blocked met1 column."""
    spans, start = [], x1
    for column in sorted(blocked, key=lambda box: box.x1):
        if column.x2 < x1 or column.x1 > x2:
            continue
        spans.append((start, column.x1 - R["m1.2"]))
        start = column.x2 + R["m1.2"]
    spans.append((start, x2))
    return spans


def gate_pad(d, strap_li, blocked, centre):
    """mcon cuts and a met1 pad on a strap's li1, in the free stretch nearest the row centre."""
    cut = R["ct.1"]
    best = None
    for lo, hi in free_spans(strap_li.x1 - R["m1.5"], strap_li.x2 + R["m1.5"], blocked):
        cuts = fit(max(lo + R["m1.5"], strap_li.x1), min(hi - R["m1.5"], strap_li.x2), cut, R["ct.2"])
        if not cuts:
            continue
        distance = abs((cuts[0] + cuts[-1] + cut) / 2 - centre)
        if best is None or distance < best[0] - 1e-9:
            best = (distance, cuts)
    if best is None:
        raise ParameterError("the steering pair's gate strap has no room for a contact between its columns")
    cuts = best[1]
    y = strap_li.y1
    for x in cuts:
        d.rect("mcon", x, y, x + cut, y + cut)
    pad = (mos.BUS - cut) / 2
    return d.rect("met1", cuts[0] - R["m1.5"], y - pad, cuts[-1] + cut + R["m1.5"], y + cut + pad)


def pair_layout(w, l, fingers):
    finger_w = check(w, l, fingers)
    d = Drawing(cell_name(w, l, fingers))
    pitch = l + mos.SD
    devices = order(fingers)
    nets = region_nets(fingers)
    x0 = DUMMIES * pitch + mos.SD + R["difftap.3"]
    x_end = x0 + 2 * fingers * l + (2 * fingers + 1) * mos.SD

    # one diffusion, both devices interdigitated
    d.rect("diff", x0, 0, x_end, finger_w)
    top_y = finger_w + STRAP_CLEAR
    bottom_y = -STRAP_CLEAR - mos.STRAP_H
    gates = {"M3": [], "M4": []}
    for i, device in enumerate(devices):
        x = x0 + mos.SD + i * pitch
        if device == "M4":
            box = d.rect("poly", x, -R["poly.8"], x + l, top_y)
        else:
            box = d.rect("poly", x, bottom_y + mos.STRAP_H, x + l, finger_w + R["poly.8"])
        gates[device].append(box)
    regions = [mos.sd_column(d, x0 + j * pitch, 0, finger_w) for j in range(len(nets))]
    columns = [metal for _, metal in regions]

    # gate straps, M3's below and away from the OUT bus
    gn_li = mos.poly_strap(d, gates["M4"][0].x1, gates["M4"][-1].x2, top_y)
    gp_li = mos.poly_strap(d, gates["M3"][0].x1, gates["M3"][-1].x2, bottom_y)
    centre = (x0 + x_end) / 2
    out_columns = [m for m, net in zip(columns, nets) if net == "OUT"]
    x_columns = [m for m, net in zip(columns, nets) if net == "X"]
    gn_pad = gate_pad(d, gn_li, out_columns, centre)
    gp_pad = gate_pad(d, gp_li, x_columns, centre)

    # OUT up, X down, OUTB on met2 across the middle
    left, right = columns[0].x1, columns[-1].x2
    out_y1 = gn_pad.y2 + R["m1.2"]
    out_bus = d.rect("met1", left, out_y1, right, out_y1 + mos.BUS)
    x_y2 = gp_pad.y1 - R["m1.2"]
    x_bus = d.rect("met1", left, x_y2 - mos.BUS, right, x_y2)
    for metal in out_columns:
        d.rect("met1", metal.x1, metal.y1, metal.x2, out_bus.y2)
    for metal in x_columns:
        d.rect("met1", metal.x1, x_bus.y1, metal.x2, metal.y2)
    mid = down(finger_w / 2)
    for metal, net in zip(columns, nets):
        if net == "OUTB":
            via1(d, round((metal.x1 + metal.x2) / 2, 4), mid, m1="y", m2="x")
    half = mos.BUS / 2
    outb_line = d.rect("met2", left, mid - half, right, mid + half)

    # dummies, every terminal on the bulk
    dummy_metal = []
    for start in (0, x_end + R["difftap.3"]):
        _, dummy_gates, dummy_regions = mos.finger_row(d, start, finger_w, l, DUMMIES)
        dummy_strap = mos.poly_strap(d, dummy_gates[0].x1, dummy_gates[-1].x2, finger_w + mos.STRAP_GAP)
        for li, metal in dummy_regions:
            d.rect("li1", li.x1, li.y1, li.x2, dummy_strap.y2)
            dummy_metal.append(metal)
        d.rect("li1", min(dummy_strap.x1, dummy_regions[0][0].x1), dummy_strap.y1,
               max(dummy_strap.x2, dummy_regions[-1][0].x2), dummy_strap.y2)
    width = x_end + x0

    # bulk tap under everything
    b_y2 = x_bus.y1 - R["m1.2"]
    tap_top = b_y2 - (mos.BUS - R["licon.1"]) / 2 + R["licon.7"]
    _, b_bus = mos.tap_strip(d, "nfet", 0, width, tap_top)
    for metal in dummy_metal:
        d.rect("met1", metal.x1, b_bus.y1, metal.x2, metal.y2)
    d.rect("nsdm", -R["nsd.5a"], -R["nsd.5a"], width + R["nsd.5a"], finger_w + R["nsd.5a"])

    d.pin("OUT", "met1", out_bus)
    d.pin("OUTB", "met2", outb_line)
    d.pin("X", "met1", x_bus)
    d.pin("GP", "met1", gp_pad)
    d.pin("GN", "met1", gn_pad)
    d.pin("B", "met1", b_bus)
    return d


def steering_pair(w, l, fingers):
    return Primitive(pair_layout(w, l, fingers), list(PORTS), schematic(w, l, fingers),
                     "wakrim/arrays/steering.py", {"w": w, "l": l, "fingers": fingers})


def cells(sizing):
    sized = steering_pair(sizing["sw_w"], sizing["sw_l"], 2)
    sized.source = "wakrim/arrays/steering.py with the switch of wakrim/sizing/dac6.py"
    return [sized, steering_pair(*LARGER)]

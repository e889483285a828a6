from wakrim import tech
from wakrim.devices import mos, rings
from wakrim.layout import Box, Drawing, Primitive, down, pin_box, up
from wakrim.route.vias import via1, via2
from wakrim.sizing import drivers as sizing
from wakrim.views.spice import subckt

R = tech.RULES
NAME = "dac6_drivers"
BITS = sizing.BITS
INPUTS = [f"D{k}" for k in range(BITS)]
OUTPUTS = [f"SW{k}" for k in range(BITS)] + [f"SWB{k}" for k in range(BITS)]
PORTS = INPUTS + OUTPUTS + ["VF", "DVDD", "DVSS", "AVSS"]
NFET = tech.DEVICES["nfet"]["model"]
PFET = tech.DEVICES["pfet"]["model"]

TRACK_PITCH = 1.0
GROUP = 4
STRAP_PITCH = 0.6
STRAP_END = 0.2
STRAP_W = 0.3
SPINE_TOP = 1.6
PASSES = 8
SETTLED = 0.05
TRACK_W = R["m3.1"]
GAP = 0.7
DVSS_W = 0.6
VF_W = 0.6
VF_OFFSET = 0.45
GATE_VIA = 0.13
EDGE_PIN = 0.5
CLEAR = rings.CLEAR


def rows(bits):
    """Inverters from bottom to top: the true inverters SW0..SW5, then the complement inverters SWB0..SWB5,
    each as (input net, output net, bit, inverter)."""
    found = [(f"SWB{bit.k}", f"SW{bit.k}", bit.k, bit.true) for bit in bits]
    found += [(f"D{bit.k}", f"SWB{bit.k}", bit.k, bit.complement) for bit in bits]
    return found


def fingers(prefix, out, gate, source, bulk, model, count, finger_w):
    """One instance a finger, drain and source swapped on every other finger as the device code draws them."""
    found = []
    for i in range(count):
        nets = (out, gate, source, bulk) if i % 2 == 0 else (source, gate, out, bulk)
        found.append((f"{prefix}_{i + 1}", nets, model, {"w": finger_w, "l": sizing.LENGTHS[model]}))
    return found


def schematic(bits):
    devices = []
    for gate, out, k, inverter in rows(bits):
        kind = "T" if out.startswith("SW") and not out.startswith("SWB") else "C"
        devices += fingers(f"X{kind}N{k}", out, gate, "DVSS", "DVSS", NFET, inverter.fingers, inverter.finger_w)
        devices += fingers(f"X{kind}P{k}", out, gate, "VF", "DVDD", PFET, sizing.P_PER_N * inverter.fingers,
                           inverter.finger_w)
    return subckt(NAME, PORTS, devices)


def groups(kind, fingers, finger_w):
    """A device of many fingers as side-by-side devices of at most GROUP fingers, each with its own gate
    contacts, so that no gate is reached through more than a few fingers of li and poly."""
    count = -(-fingers // GROUP)
    unit = 2 if fingers % 2 == 0 else 1
    pairs = fingers // unit
    sizes = [unit * (pairs // count + (1 if i < pairs % count else 0)) for i in range(count)]
    length = sizing.LENGTHS[tech.DEVICES[kind]["model"]]
    return [mos.mos(kind, round(size * finger_w, 4), length, fingers=size) for size in sizes]


def devices(inverter):
    return (groups("nfet", inverter.fingers, inverter.finger_w),
            groups("pfet", sizing.P_PER_N * inverter.fingers, inverter.finger_w))


def extent(side):
    return sum(device.drawing.bbox(["diff"]).x2 for device in side) + R["difftap.3"] * (len(side) - 1)


def height(nfets, pfets):
    body = nfets[0].drawing.bbox()
    other = pfets[0].drawing.bbox([layer for layer in tech.LAYERS if layer != "nwell"])
    return max(body.y2, other.y2) - min(body.y1, other.y1), min(body.y1, other.y1)


def place_side(d, side, x, dy):
    """Places the devices of one side from x; joins their drain, source and bulk buses; returns the first
    device's pins, the last drain and every gate via's x."""
    first, vias, end = None, [], None
    for device in side:
        if end is not None:
            # implants bridged across the diff gap, so that none is narrower than nsd.1
            for layer in ("nsdm", "psdm"):
                box = device.drawing.bbox([layer])
                d.rect(layer, end, box.y1 + dy, x, box.y2 + dy)
        pins = {name: pin_box(device, name).moved(x, dy) for name in "DGSB"}
        d.place(device.drawing, x, dy)
        if device.params["kind"] == "nfet":
            d.rect("met1", pins["S"].x1, pins["B"].y1, pins["S"].x2, pins["S"].y2)
        first = first or pins
        vias.append(round(pins["G"].x1 + GATE_VIA, 4))
        far = far_gate(d, device, x, dy)
        if far is not None:
            vias.append(far)
        last = pins
        end = round(x + device.drawing.bbox(["diff"]).x2, 4)
        x = round(end + R["difftap.3"], 4)
    for name in "DSB":
        box = first[name]
        d.rect("met1", box.x1, box.y1, last[name].x2, box.y2)
    return first, last, vias


def strap_vias(x1, x2):
    """Centres of the vias that tie a source bus from x1 to x2 to its strap, one every STRAP_PITCH."""
    count = max(1, int((x2 - x1 - 2 * STRAP_END) // STRAP_PITCH) + 1)
    return [round(down(x1 + STRAP_END) + i * STRAP_PITCH, 4) for i in range(count)]


def far_gate(d, device, dx, dy):
    """A second gate contact over the last source region, as the device code draws the first one over the
    first; returns its via's x, or None where the last region is a drain."""
    fingers = device.params["fingers"]
    if fingers % 2:
        return None
    gate = pin_box(device, "G").moved(dx, dy)
    right = round(dx + device.drawing.bbox(["diff"]).x2, 4)
    cut, pad = R["ct.1"], (mos.BUS - R["ct.1"]) / 2
    y1 = round(gate.y1 + pad, 4)
    x1 = round(right - R["licon.5c"] - cut, 4)
    d.rect("li1", round(right - 2 * mos.SD, 4), y1, round(x1 + cut, 4), y1 + cut)
    d.rect("mcon", x1, y1, x1 + cut, y1 + cut)
    d.rect("met1", round(right - gate.width, 4), gate.y1, right, gate.y2)
    return round(right - GATE_VIA, 4)


def layout(bits):
    """The drawing, and the wires that it routes for each output, as (layer, box)."""
    d = Drawing(NAME)
    routes = {net: [] for net in OUTPUTS}
    routes["parallel"] = []

    def wire(net, layer, x1, y1, x2, y2):
        routes[net].append((layer, d.rect(layer, x1, y1, x2, y2)))
    placed = [(gate, out, k, *devices(inverter)) for gate, out, k, inverter in rows(bits)]
    tracks = {k: round(TRACK_W / 2 + GATE_VIA + k * TRACK_PITCH, 4) for k in range(BITS)}
    xn = up(max(tracks.values()) + TRACK_PITCH + DVSS_W)
    widest = max(extent(nfets) + R["nsd.5a"] for *_, nfets, _ in placed)
    xp = up(xn + widest + R["difftap.9"] + R["difftap.8"] + GAP)
    well_x = round(xp - R["difftap.8"], 4)

    # rows of inverters, drains joined across the gap
    y, found = 0.0, []
    for gate, out, k, nfets, pfets in placed:
        tall, bottom = height(nfets, pfets)
        dy = round(y - bottom, 4)
        n_first, n_last, n_vias = place_side(d, nfets, xn, dy)
        p_first, p_last, p_vias = place_side(d, pfets, xp, dy)
        pins = {f"n{name}": box for name, box in n_first.items()}
        pins.update({f"p{name}": box for name, box in p_first.items()})
        pins["nLast"] = n_last["D"]
        pins["nEnd"], pins["pEnd"] = n_last["S"].x2, p_last["S"].x2
        drain = pins["nD"]
        d.rect("met1", drain.x1, drain.y1, pins["pD"].x1 + 0.1, drain.y2)
        pins["vias"] = n_vias + p_vias
        found.append((gate, out, k, pins))
        y = round(y + tall + CLEAR, 4)

    # DVSS spine along the nfets' taps, and a met2 strap along each row's sources
    spine_x = round(xn - DVSS_W - 0.3, 4)
    low = min(pins["nB"].y1 for *_, pins in found)
    high = round(max(pins["nD"].y2 for *_, pins in found) + SPINE_TOP, 4)
    spine = d.rect("met1", spine_x, low, spine_x + DVSS_W, high)
    sx = round(spine.x1 + DVSS_W / 2, 4)
    for *_, pins in found:
        bulk, source = pins["nB"], pins["nS"]
        d.rect("met1", spine.x1, bulk.y1, bulk.x1 + 0.1, bulk.y2)
        y = down((source.y1 + source.y2) / 2)
        stops = strap_vias(source.x1, pins["nEnd"])
        for x in [sx] + stops:
            via1(d, x, y, m1="x", m2="x")
        d.rect("met2", sx, y - STRAP_W / 2, stops[-1], y + STRAP_W / 2)

    # VF over the pfets' sources: a met3 strap along each row, tied to the spine
    vf_x = round(xp + VF_OFFSET + VF_W / 2, 4)
    for *_, pins in found:
        source = pins["pS"]
        y = down((source.y1 + source.y2) / 2)
        stops = strap_vias(source.x1, pins["pEnd"])
        for x in stops:
            via1(d, x, y, m1="x", m2="x")
            via2(d, x, y, m2="x")
        half = round(R["via2.1a"] / 2 + max(R["m3.4"], (R["m3.1"] - R["via2.1a"]) / 2), 4)
        d.rect("met3", stops[0] - half, y - half, stops[-1] + half, y + half)

    # gates, outputs and the SWB tracks
    ends = {}
    for gate, out, k, pins in found:
        gy = down((pins["nG"].y1 + pins["nG"].y2) / 2)
        oy = down((pins["nD"].y1 + pins["nD"].y2) / 2)
        far = max(pins["vias"])
        for x in pins["vias"]:
            via1(d, x, gy, m1="x", m2="x")
        ox = down((pins["nLast"].x2 + pins["pD"].x1 - R["difftap.8"]) / 2)
        ox = up(max(pins["nLast"].x2 + 0.3, min(ox, well_x - 0.2)))
        via1(d, ox, oy, m1="x", m2="x")
        ends[out] = (ox, oy)
        if gate.startswith("D"):
            ends[gate] = (far, gy)
        else:
            x = tracks[k]
            via2(d, x, gy, m2="x")
            wire(gate, "met2", x, gy - R["m2.1"] / 2, far, gy + R["m2.1"] / 2)
            ends[f"track{k}"] = (x, gy)
        if out.startswith("SWB"):
            x = tracks[k]
            via2(d, x, oy, m2="x")
            wire(out, "met2", x, oy - R["m2.1"] / 2, ox, oy + R["m2.1"] / 2)
            ends[f"top{k}"] = (x, oy)

        # the input line runs beside the output line, and the two swing apart
        start, stop = (tracks[k], ox) if out.startswith("SWB") else (ox, far)
        routes["parallel"].append((out, gate, "met2", round(stop - start, 4), round(oy - gy - R["m2.1"], 4)))
    for k in range(BITS):
        x, y1 = ends[f"track{k}"]
        _, y2 = ends[f"top{k}"]
        wire(f"SWB{k}", "met3", x - TRACK_W / 2, y1, x + TRACK_W / 2, y2)

    # deep-n-well island: pfet wells joined into the N-ring's right side, then the P+ ring on AVSS
    island = rings.grown(d.bbox(), CLEAR)
    d.rect("nwell", well_x, island.y1, island.x2, island.y2)
    n_ring = rings.draw_dnw_ring(d, "DVDD", island, rings.WIDTH)
    for *_, pins in found:
        bulk = pins["pB"]
        d.rect("met1", bulk.x1, bulk.y1, n_ring.metal.x2 - mos.BUS / 2, bulk.y2)
    p_ring = rings.draw_ptap_ring(d, "AVSS", rings.grown(n_ring.extent, CLEAR), rings.WIDTH)
    edge = p_ring.extent

    # VF out through the top on met3, DVSS and DVDD on met2
    bottom = min(pins["pS"].y1 for *_, pins in found)
    d.rect("met3", vf_x - VF_W / 2, bottom, vf_x + VF_W / 2, edge.y2)
    d.pin("VF", "met3", Box(vf_x - VF_W / 2, edge.y2 - EDGE_PIN, vf_x + VF_W / 2, edge.y2))
    sy = round(spine.y2 - 0.2, 4)
    for step in range(3):
        via1(d, sx, round(sy - step * 0.4, 4), m1="y", m2="y")
    d.rect("met2", sx - DVSS_W / 2, round(sy - 0.8, 4), sx + DVSS_W / 2, edge.y2)
    d.pin("DVSS", "met2", Box(sx - DVSS_W / 2, edge.y2 - EDGE_PIN, sx + DVSS_W / 2, edge.y2))
    dx = round(n_ring.metal.x2 - mos.BUS - 1.0, 4)
    dy = round(n_ring.metal.y2 - mos.BUS / 2, 4)
    via1(d, dx, dy, m1="x", m2="y")
    d.rect("met2", dx - VF_W / 2, dy, dx + VF_W / 2, edge.y2)
    d.pin("DVDD", "met2", Box(dx - VF_W / 2, edge.y2 - EDGE_PIN, dx + VF_W / 2, edge.y2))

    # inputs to the left edge and outputs to the right edge, on met2
    for k in range(BITS):
        x, y = ends[f"D{k}"]
        d.rect("met2", edge.x1, y - R["m2.1"] / 2, x, y + R["m2.1"] / 2)
        d.pin(f"D{k}", "met2", Box(edge.x1, y - R["m2.1"] / 2, edge.x1 + EDGE_PIN, y + R["m2.1"] / 2))
    for net in OUTPUTS:
        x, y = ends[net]
        wire(net, "met2", x, y - R["m2.1"] / 2, edge.x2, y + R["m2.1"] / 2)
        d.pin(net, "met2", Box(edge.x2 - EDGE_PIN, y - R["m2.1"] / 2, edge.x2, y + R["m2.1"] / 2))
    return d, routes


def routing_caps(routes, per_layer, sidewall):
    """Capacitance in fF of each output's own routing: area and fringe of every wire to the substrate, and
    twice the coupling to the input line beside it, which swings the other way."""
    found = {}
    for net in OUTPUTS:
        total = 0.0
        for layer, box in routes[net]:
            length, width = max(box.width, box.height), min(box.width, box.height)
            total += sizing.wire_cap(width, length, *per_layer[layer])
        found[net] = total
    for out, gate, layer, length, sep in routes["parallel"]:
        for net in (out, gate):
            if net in found:
                found[net] += 2 * sizing.coupling_cap(length, sep, *sidewall[layer])
    return found


def sized(route_text=None):
    """Widths that count the drivers' own routing: each pass sizes with the routing of the previous layout,
    until the routing moves by under SETTLED fF on every output."""
    loads, lengths = sizing.gate_loads(route_text)
    wires = sizing.wire_loads(lengths, loads.per_um)
    cell = {}
    bits, per_um = sizing.plan(loads, wires, cell)
    for _ in range(PASSES):
        d, routes = layout(bits)
        found = routing_caps(routes, loads.per_um, loads.sidewall)
        if cell and max(abs(found[net] - cell[net]) for net in OUTPUTS) < SETTLED:
            return loads, bits, per_um, d
        cell = found
        bits, per_um = sizing.plan(loads, wires, cell)
    raise sizing.SizingError(f"the drivers' routing still moves after {PASSES} layout passes")


class Drawn:
    """The report that the build writes beside the drawing, from which the sizing simulates the drawn widths."""

    def __init__(self, bits):
        self.bits = bits

    def text(self):
        return sizing.drawn_text(self.bits)


def drivers(bits, d=None):
    d = d or layout(bits)[0]
    primitive = Primitive(d, list(PORTS), schematic(bits),
                          "wakrim/blocks/drivers.py with wakrim/sizing/drivers.py",
                          {"bits": [(bit.true.fingers, bit.true.finger_w, bit.complement.fingers,
                                     bit.complement.finger_w) for bit in bits]})
    primitive.report = Drawn(bits)
    return primitive


def cells(route_text=None):
    _, bits, _, d = sized(route_text)
    return [drivers(bits, d)]

import math
import re
from dataclasses import dataclass

from wakrim import tech
from wakrim.devices import mos
from wakrim.devices.mos import ParameterError, number
from wakrim.layout import Box, Drawing, Primitive, down, fit, pin_box, up
from wakrim.views.spice import subckt

R = tech.RULES
NFET = tech.DEVICES["nfet"]["model"]
PFET = tech.DEVICES["pfet"]["model"]
LEAST_WIDTH = round(R["licon.1"] + 2 * R["licon.7"], 4)
CLEAR = R["nsd.1"]
WIDTH = LEAST_WIDTH
NWELL_WIDTH = round(R["nwell.6"] + R["nwell.5"], 4)

# rings that the rings check looks for in each cell, as (net, kind) or (net, kind, count); dac6 holds the array's
# P+ ring and the outer P+ rings of the drivers, the filter, the bias and the loads, and the two islands' N-rings
DECLARED = {
    "iso_nfet_group": [("AVSS", "p")],
    "iso_inverters": [("AVSS", "p"), ("DVDD", "n")],
    "dac6_drivers": [("AVSS", "p"), ("DVDD", "n")],
    "rcf_r10x0p35x4p015_m6x6x6x2": [("AVSS", "p"), ("DVDD", "n")],
    "dac6_bias": [("AVSS", "p")],
    "dac6": [("AVSS", "p", 5), ("DVDD", "n", 2)],
}


@dataclass(frozen=True)
class Ring:
    extent: Box
    metal: Box


def grown(box, by):
    return Box(round(box.x1 - by, 4), round(box.y1 - by, 4), round(box.x2 + by, 4), round(box.y2 + by, 4))


def loop(d, layer, outer, inner):
    """Four rectangles between two nested boxes; the sides stand between the bottom and top bars."""
    d.rect(layer, outer.x1, outer.y1, outer.x2, inner.y1)
    d.rect(layer, outer.x1, inner.y2, outer.x2, outer.y2)
    d.rect(layer, outer.x1, inner.y1, inner.x1, inner.y2)
    d.rect(layer, inner.x2, inner.y1, outer.x2, inner.y2)


def cut_loop(d, layer, track, cut, space):
    """Cuts of size `cut` along every side of a track whose outer edge is the box `track`.

    The corners stay free: a cut there would have two adjacent sides on the edge of the li1 loop (li.5).
    """
    end = R["li.5"]
    for y in (track.y1, round(track.y2 - cut, 4)):
        for x in fit(track.x1 + cut + space, track.x2 - cut - space, cut, space):
            d.rect(layer, x, y, x + cut, y + cut)
    for x in (track.x1, round(track.x2 - cut, 4)):
        for y in fit(track.y1 + end, track.y2 - end, cut, space):
            d.rect(layer, x, y, x + cut, y + cut)


def check(kind, net, inner, width):
    if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", net):
        raise ParameterError(f"{kind} net must be a name of letters, digits and underscores, got {net!r}")
    if not isinstance(inner, Box):
        raise ParameterError(f"{kind} inner must be a Box in um, got {inner!r}")
    for name, value in (("x1", inner.x1), ("y1", inner.y1), ("x2", inner.x2), ("y2", inner.y2), ("width", width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{kind} {name} must be a number in um, got {value!r}")
        if not tech.on_grid(value):
            raise ParameterError(f"{kind} {name} = {value} um must lie on the {tech.GRID} um grid")
    if width < LEAST_WIDTH - 1e-9:
        raise ParameterError(f"{kind} width {width} um is under the least ring width {LEAST_WIDTH} um "
                             f"(licon.1 plus licon.7 on both sides)")


def least_inner(kind, width):
    """Least side of the inner box, and the rule that sets it."""
    if kind == "ptap_ring":
        return R["nsd.1"], "nsd.1, psdm spacing across the hole"
    span = nwell_width(width) - R["nwell.5"]
    candidates = [(R["nwell.2a"], "nwell.2a, nwell spacing across the p-well"),
                  (up(R["dnwell.2"] - 2 * span), "dnwell.2, dnwell width")]
    return max(candidates)


def check_inner(kind, inner, width):
    least, rule = least_inner(kind, width)
    for side, value in (("wide", inner.width), ("high", inner.height)):
        if value < least - 1e-9:
            raise ParameterError(f"{kind} inner box {round(value, 4)} um {side} is under the least "
                                 f"{least} um ({rule})")


def nwell_width(width):
    return up(max(NWELL_WIDTH, width + 2 * R["difftap.10"], R["nwell.1"]))


def contacts(d, tap_outer, width):
    """licon, li1, mcon and a met1 loop along the middle of a tap ring; returns the met1 outer box."""
    cut = R["licon.1"]
    track = grown(tap_outer, -down((width - cut) / 2))
    cut_loop(d, "licon", track, cut, R["licon.2"])
    loop(d, "li1", track, grown(track, -cut))
    cut_loop(d, "mcon", track, R["ct.1"], R["ct.2"])
    pad = (mos.BUS - R["ct.1"]) / 2
    metal = grown(track, pad)
    loop(d, "met1", metal, grown(metal, -mos.BUS))
    return metal


def draw_ptap_ring(d, net, inner, width):
    """P+ tap ring around `inner`; nothing of it is drawn inside `inner`, its psdm starts on its edge."""
    check("ptap_ring", net, inner, width)
    check_inner("ptap_ring", inner, width)
    implant = R["nsd.5a"]
    tap_inner = grown(inner, implant)
    tap_outer = grown(tap_inner, width)
    loop(d, "tap", tap_outer, tap_inner)
    extent = grown(tap_outer, implant)
    loop(d, "psdm", extent, inner)
    metal = contacts(d, tap_outer, width)
    d.pin(net, "met1", Box(metal.x1, metal.y1, metal.x2, round(metal.y1 + mos.BUS, 4)))
    return Ring(extent, metal)


def draw_dnw_ring(d, net, inner, width):
    """Deep-n-well N-ring: `inner` is the hole of its nwell ring, the dnwell reaches nwell.5 short of
    the ring's outer edge, and the N+ tap sits in the middle of the nwell ring."""
    check("dnw_ring", net, inner, width)
    check_inner("dnw_ring", inner, width)
    well = nwell_width(width)
    extent = grown(inner, well)
    loop(d, "nwell", extent, inner)
    deep = grown(inner, round(well - R["nwell.5"], 4))
    d.rect("dnwell", deep.x1, deep.y1, deep.x2, deep.y2)
    offset = down((well - width) / 2)
    tap_inner = grown(inner, offset)
    tap_outer = grown(tap_inner, width)
    loop(d, "tap", tap_outer, tap_inner)
    loop(d, "nsdm", grown(tap_outer, R["nsd.5a"]), grown(tap_inner, -R["nsd.5a"]))
    metal = contacts(d, tap_outer, width)
    d.pin(net, "met1", Box(metal.x1, round(metal.y2 - mos.BUS, 4), metal.x2, metal.y2))
    return Ring(extent, metal)


def ring_cell(kind, draw, net, inner, width):
    check(kind, net, inner, width)
    name = f"{kind}_{number(inner.width)}x{number(inner.height)}_w{number(width)}_{net.lower()}"
    d = Drawing(name)
    draw(d, net, inner, width)
    return Primitive(d, [net], subckt(name, [net], []), "wakrim/devices/rings.py",
                     {"net": net, "inner": inner, "width": width})


def ptap_ring(net, inner, width):
    return ring_cell("ptap_ring", draw_ptap_ring, net, inner, width)


def dnw_ring(net, inner, width):
    return ring_cell("dnw_ring", draw_dnw_ring, net, inner, width)


def placed(box, dx, dy, upside_down=False):
    if upside_down:
        box = Box(box.x1, -box.y2, box.x2, -box.y1)
    return box.moved(dx, dy)


def iso_nfet_group(count=3, w=1, l=0.5):
    """nfets in a row, each with its own D, G and S, inside a P+ ring on AVSS that is also their bulk."""
    nfet = mos.mos("nfet", w, l)
    body = nfet.drawing.bbox()
    pitch = up(body.width + CLEAR)
    d = Drawing("iso_nfet_group")
    ports, devices, bulk = [], [], []
    for i in range(count):
        dx = i * pitch
        d.place(nfet.drawing, dx, 0)
        for terminal in ("D", "G", "S"):
            d.pin(f"{terminal}{i + 1}", "met1", placed(pin_box(nfet, terminal), dx, 0))
            ports.append(f"{terminal}{i + 1}")
        bulk.append(placed(pin_box(nfet, "B"), dx, 0))
        devices.append((f"XM{i + 1}", (f"D{i + 1}", f"G{i + 1}", f"S{i + 1}", "AVSS"), NFET, {"w": w, "l": l}))
    inner = grown(d.bbox(), CLEAR)

    # guard ring on AVSS, the nfets' bulk
    ring = draw_ptap_ring(d, "AVSS", inner, WIDTH)
    for box in bulk:
        d.rect("met1", box.x1, ring.metal.y1, box.x2, box.y2)

    ports.append("AVSS")
    return Primitive(d, ports, subckt(d.name, ports, devices), "wakrim/devices/rings.py",
                     {"count": count, "w": w, "l": l})


def inverter(d, dx, nfet, pfet):
    """nfet below, pfet upside down above it, drains joined; returns the gate and output metal, both bulk
    buses and the pfet's nwell."""
    n_drain = placed(pin_box(nfet, "D"), dx, 0)
    p_drain_up = pin_box(pfet, "D")
    dy = round(n_drain.y2 + p_drain_up.y2, 4)
    d.place(nfet.drawing, dx, 0)
    d.place(pfet.drawing, dx, dy, upside_down=True)
    pins = {}
    for name, primitive, y, flip in (("n", nfet, 0, False), ("p", pfet, dy, True)):
        for terminal in ("D", "G", "S", "B"):
            pins[name + terminal] = placed(pin_box(primitive, terminal), dx, y, flip)

    # source to bulk
    for side in "np":
        source, bulk = pins[side + "S"], pins[side + "B"]
        d.rect("met1", source.x1, min(source.y1, bulk.y1), source.x2, max(source.y2, bulk.y2))

    gate = d.rect("met1", pins["nG"].x1, pins["nG"].y1, pins["nG"].x2, pins["pG"].y2)
    output = d.rect("met1", pins["nD"].x1, pins["nD"].y1, pins["nD"].x2, pins["pD"].y2)
    well = placed(pfet.drawing.bbox(["nwell"]), dx, dy, True)
    return gate, output, pins["nB"], pins["pB"], well


def iso_inverters(wn=0.42, wp=0.84, l=0.15):
    """Two inverters in a deep-n-well island: nfets in the isolated p-well on DVSS, pfets in the N-ring's
    nwell on DVDD, and a P+ ring on AVSS around the island."""
    nfet = mos.mos("nfet", wn, l)
    pfet = mos.mos("pfet", wp, l)
    pitch = up(max(nfet.drawing.bbox().width, pfet.drawing.bbox(["psdm"]).width) + CLEAR)
    d = Drawing("iso_inverters")
    ports, devices, gates, outputs, n_bulk, p_bulk, wells = [], [], [], [], [], [], []
    for i in range(2):
        gate, output, n_body, p_body, well = inverter(d, i * pitch, nfet, pfet)
        gates.append(gate)
        outputs.append(output)
        n_bulk.append(n_body)
        p_bulk.append(p_body)
        wells.append(well)
        a, y = f"A{i + 1}", f"Y{i + 1}"
        ports += [a, y]
        devices.append((f"XN{i + 1}", (y, a, "DVSS", "DVSS"), NFET, {"w": wn, "l": l}))
        devices.append((f"XP{i + 1}", (y, a, "DVDD", "DVDD"), PFET, {"w": wp, "l": l}))
    island = grown(d.bbox(), CLEAR)

    # pfet wells joined to the N-ring's top side
    d.rect("nwell", island.x1, min(box.y1 for box in wells), island.x2, island.y2)
    n_ring = draw_dnw_ring(d, "DVDD", island, WIDTH)
    for box in p_bulk:
        d.rect("met1", box.x1, box.y1, box.x2, n_ring.metal.y2 - mos.BUS / 2)

    # p-well tap on DVSS
    dvss = d.rect("met1", n_bulk[0].x2, n_bulk[0].y1, n_bulk[1].x1, n_bulk[1].y2)

    # substrate ring on AVSS outside the island
    draw_ptap_ring(d, "AVSS", grown(n_ring.extent, CLEAR), WIDTH)

    for i in range(2):
        d.pin(f"A{i + 1}", "met1", gates[i])
        d.pin(f"Y{i + 1}", "met1", outputs[i])
    d.pin("DVSS", "met1", dvss)
    ports += ["DVDD", "DVSS", "AVSS"]
    return Primitive(d, ports, subckt(d.name, ports, devices), "wakrim/devices/rings.py",
                     {"wn": wn, "wp": wp, "l": l})


def cells():
    return [
        ptap_ring("AVSS", Box(0, 0, 4, 3), WIDTH),
        dnw_ring("DVDD", Box(0, 0, 4, 3), WIDTH),
        iso_nfet_group(),
        iso_inverters(),
    ]

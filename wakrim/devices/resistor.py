import math
from dataclasses import dataclass

from wakrim import tech
from wakrim.devices import rings
from wakrim.devices.mos import ParameterError, number
from wakrim.layout import Box, Drawing, Primitive, fit, up
from wakrim.views.spice import subckt

R = tech.RULES
WIDTHS = tech.RES_HIGH_PO["widths"]
SLOT = R["licon.1c"]
# the head slot starts on the poly_res edge, so the extracted l is the poly_res length; Magic takes the
# resistor to end licon.8a inside each head, and holds what is left to p+poly.1a
HEAD = round(SLOT + R["licon.8a"], 4)
LEAST_L = round(R["p+poly.1a"] + 2 * R["licon.8a"], 4)
SPACE = R["poly.9"]
PORTS = ["A", "B", "SUB"]


@dataclass(frozen=True)
class Segment:
    poly: Box
    body: Box
    ends: tuple


def check(w, l):
    """The kit's fixed width that w names; refuses any other width and a short or off-grid length."""
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"res_high_po {name} must be a number in um, got {value!r}")
    width = next((fixed for fixed in WIDTHS if abs(fixed - w) < 1e-6), None)
    if width is None:
        raise ParameterError(f"res_high_po width {w} um is not one of the kit's fixed widths "
                             f"({', '.join(f'{fixed:g}' for fixed in WIDTHS)} um)")
    if l < LEAST_L - 1e-9:
        raise ParameterError(f"res_high_po length {l} um is under the least length {LEAST_L} um "
                             f"(p+poly.1a between the heads)")
    if not tech.on_grid(l):
        raise ParameterError(f"res_high_po length {l} um must lie on the {tech.GRID} um grid")
    return width


def model(w):
    return WIDTHS[check(w, LEAST_L)]


def pitch(w):
    return round(check(w, LEAST_L) + SPACE, 4)


def cell_name(w, l):
    return f"res_high_po_w{number(check(w, l))}_l{number(l)}"


def grown(box, by):
    return Box(round(box.x1 - by, 4), round(box.y1 - by, 4), round(box.x2 + by, 4), round(box.y2 + by, 4))


def head(d, x, w, y1, y2):
    """licon slots, li1, mcon and met1 over a head whose slots run from y1 to y2; returns the met1."""
    slot = R["licon.1b"]
    cuts = fit(x + R["licon.8a"], x + w - R["licon.8a"], slot, R["licon.2c"])
    for cut in cuts:
        d.rect("licon", cut, y1, cut + slot, y2)
    li = d.rect("li1", cuts[0] - R["li.5"], y1, cuts[-1] + slot + R["li.5"], y2)
    size = R["ct.1"]
    xs = fit(li.x1, li.x2, size, R["ct.2"])
    ys = fit(li.y1, li.y2, size, R["ct.2"])
    for cx in xs:
        for cy in ys:
            d.rect("mcon", cx, cy, cx + size, cy + size)
    edge = R["m1.5"]
    return d.rect("met1", xs[0] - edge, ys[0] - edge, xs[-1] + size + edge, ys[-1] + size + edge)


def draw_segment(d, x, y, w, l):
    """One vertical segment whose body (the poly_res marker) starts at (x, y)."""
    width = check(w, l)
    poly = d.rect("poly", x, y - HEAD, x + width, y + l + HEAD)
    body = d.rect("poly_res", x, y, x + width, y + l)
    bottom = head(d, x, width, y - SLOT, y)
    top = head(d, x, width, y + l, y + l + SLOT)
    return Segment(poly, body, (bottom, top))


def implant_box(box, by, least):
    """`box` grown by `by`, and further on a side that would stay under `least`."""
    grown_box = grown(box, by)
    x_pad = up(max(0.0, (least - grown_box.width) / 2))
    y_pad = up(max(0.0, (least - grown_box.height) / 2))
    return Box(round(grown_box.x1 - x_pad, 4), round(grown_box.y1 - y_pad, 4),
               round(grown_box.x2 + x_pad, 4), round(grown_box.y2 + y_pad, 4))


def enclose(d, net, poly):
    """rpm and npc over the resistor poly `poly`, psdm over the whole hole and a P+ tap ring on `net`.

    The psdm fills the hole up to the ring's own, because a gap between the two would be under nsd.1.
    """
    rpm = implant_box(poly, R["rpm.3"], R["rpm.1a"])
    d.rect("rpm", rpm.x1, rpm.y1, rpm.x2, rpm.y2)
    npc = grown(poly, R["rpm.5"])
    d.rect("npc", npc.x1, npc.y1, npc.x2, npc.y2)
    clear = grown(poly, round(SPACE - R["nsd.5a"], 4))
    inner = Box(min(clear.x1, rpm.x1), min(clear.y1, rpm.y1), max(clear.x2, rpm.x2), max(clear.y2, rpm.y2))
    d.rect("psdm", inner.x1, inner.y1, inner.x2, inner.y2)
    return rings.draw_ptap_ring(d, net, inner, rings.WIDTH)


def segment(w, l):
    width = check(w, l)
    name = cell_name(width, l)
    d = Drawing(name)
    part = draw_segment(d, 0, 0, width, l)
    enclose(d, "SUB", part.poly)
    d.pin("A", "met1", part.ends[0])
    d.pin("B", "met1", part.ends[1])
    spice = subckt(name, PORTS, [("XR1", ("A", "B", "SUB"), WIDTHS[width], {"l": l})])
    return Primitive(d, list(PORTS), spice, "wakrim/devices/resistor.py", {"w": width, "l": l})

import math

from wakrim import tech
from wakrim.layout import Box, Drawing, Primitive, fit
from wakrim.views.spice import subckt

R = tech.RULES
SD = R["licon.1"] + 2 * R["licon.5c"]
STRAP_GAP = 0.2
STRAP_H = R["licon.1"] + 2 * R["licon.8a"]
BUS = 0.3


class ParameterError(ValueError):
    pass


def check(kind, w, l, fingers, dummies):
    if kind not in tech.DEVICES:
        raise ParameterError(f"device kind {kind!r} is not one of {sorted(tech.DEVICES)}")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{kind} {name} must be a number in um, got {value!r}")
    for name, value in (("fingers", fingers), ("dummies", dummies)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"{kind} {name} must be a whole number, got {value!r}")
    if fingers < 1:
        raise ParameterError(f"{kind} needs at least one finger, got {fingers}")
    if dummies < 0:
        raise ParameterError(f"{kind} dummies must not be negative, got {dummies}")
    limits = tech.DEVICES[kind]
    finger_w = round(w / fingers, 6)
    if finger_w < limits["min_w"] - 1e-9:
        raise ParameterError(f"{kind} finger width {finger_w} um is under the least width "
                             f"{limits['min_w']} um (difftap.2)")
    if l < limits["min_l"] - 1e-9:
        raise ParameterError(f"{kind} length {l} um is under the least length {limits['min_l']} um (poly.1a)")
    if not tech.on_grid(finger_w) or not tech.on_grid(l):
        raise ParameterError(f"{kind} finger width {finger_w} um and length {l} um must lie on the "
                             f"{tech.GRID} um grid")
    return finger_w


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def cell_name(kind, w, l, fingers, dummies):
    return f"{kind}_w{number(w)}_l{number(l)}_f{fingers}_d{dummies}"


def sd_column(d, x, y1, y2, metal=True):
    """Contacts a source or drain region [x, x + SD] x [y1, y2]; returns the li1 and met1 boxes."""
    cut, space = R["licon.1"], R["licon.2"]
    xc = x + R["licon.5c"]
    for y in fit(y1 + R["licon.5c"], y2 - R["licon.5c"], cut, space):
        d.rect("licon", xc, y, xc + cut, y + cut)
    li = d.rect("li1", xc, y1 + R["licon.5c"] - R["li.5"], xc + cut, y2 - R["licon.5c"] + R["li.5"])
    if not metal:
        return li, None
    return li, mcon_column(d, li)


def mcon_column(d, li):
    cut, space = R["ct.1"], R["ct.2"]
    cuts = fit(li.y1, li.y2, cut, space)
    for y in cuts:
        d.rect("mcon", li.x1, y, li.x1 + cut, y + cut)
    pad = (BUS - cut) / 2
    return d.rect("met1", li.x1 - pad, cuts[0] - R["m1.5"], li.x2 + pad, cuts[-1] + cut + R["m1.5"])


def mcon_row(d, li):
    cut, space = R["ct.1"], R["ct.2"]
    cuts = fit(li.x1, li.x2, cut, space)
    for x in cuts:
        d.rect("mcon", x, li.y1, x + cut, li.y1 + cut)
    pad = (BUS - cut) / 2
    return d.rect("met1", cuts[0] - R["m1.5"], li.y1 - pad, cuts[-1] + cut + R["m1.5"], li.y2 + pad)


def poly_strap(d, x1, x2, y):
    """A contacted poly strap from x1 to x2 with its bottom at y; returns the li1 box over its licons."""
    cut, space = R["licon.1"], R["licon.2"]
    width = max(x2 - x1, cut + 2 * R["licon.8"])
    xm = (x1 + x2) / 2
    x1, x2 = round(xm - width / 2, 4), round(xm + width / 2, 4)
    d.rect("poly", x1, y, x2, y + STRAP_H)
    cuts = fit(x1 + R["licon.8"], x2 - R["licon.8"], cut, space)
    yc = y + R["licon.8a"]
    for x in cuts:
        d.rect("licon", x, yc, x + cut, yc + cut)
    d.rect("npc", cuts[0] - R["licon.15"], yc - R["licon.15"], cuts[-1] + cut + R["licon.15"],
           yc + cut + R["licon.15"])
    return d.rect("li1", cuts[0] - R["li.5"], yc, cuts[-1] + cut + R["li.5"], yc + cut)


def tap_strip(d, kind, x1, x2, y):
    """A contacted substrate (nfet) or well (pfet) tap with its top at y; returns the tap and its met1."""
    cut = R["licon.1"]
    top = y
    bottom = y - cut - 2 * R["licon.7"]
    tap = d.rect("tap", x1, bottom, x2, top)
    implant = "psdm" if kind == "nfet" else "nsdm"
    d.rect(implant, x1 - R["nsd.5a"], bottom - R["nsd.5a"], x2 + R["nsd.5a"], top + R["nsd.5a"])
    yc = bottom + R["licon.7"]
    for x in fit(x1 + R["licon.7"], x2 - R["licon.7"], cut, R["licon.2"]):
        d.rect("licon", x, yc, x + cut, yc + cut)
    li = d.rect("li1", x1 + R["licon.7"] - R["li.5"], yc, x2 - R["licon.7"] + R["li.5"], yc + cut)
    return tap, mcon_row(d, li)


def finger_row(d, x0, finger_w, l, fingers):
    """Diffusion with `fingers` gates, contacted source and drain regions; returns the regions' met1 boxes."""
    pitch = l + SD
    x_end = x0 + fingers * l + (fingers + 1) * SD
    d.rect("diff", x0, 0, x_end, finger_w)
    gates = []
    for i in range(fingers):
        x = x0 + SD + i * pitch
        gates.append(d.rect("poly", x, -R["poly.8"], x + l, finger_w + STRAP_GAP))
    regions = [sd_column(d, x0 + j * pitch, 0, finger_w) for j in range(fingers + 1)]
    return x_end, gates, regions


def mos(kind, w, l, fingers=1, dummies=0):
    finger_w = check(kind, w, l, fingers, dummies)
    name = cell_name(kind, w, l, fingers, dummies)
    d = Drawing(name)
    pitch = l + SD
    side = dummies * pitch + SD + R["difftap.3"] if dummies else 0

    # active fingers
    x_end, gates, regions = finger_row(d, side, finger_w, l, fingers)
    strap = poly_strap(d, gates[0].x1, gates[-1].x2, finger_w + STRAP_GAP)

    # dummies, every terminal on the bulk
    dummy_li = []
    for x0 in ((0, x_end + R["difftap.3"]) if dummies else ()):
        x_stop, dummy_gates, dummy_regions = finger_row(d, x0, finger_w, l, dummies)
        dummy_strap = poly_strap(d, dummy_gates[0].x1, dummy_gates[-1].x2, finger_w + STRAP_GAP)
        for li, metal in dummy_regions:
            d.rect("li1", li.x1, li.y1, li.x2, dummy_strap.y2)
            dummy_li.append(metal)
        d.rect("li1", min(dummy_strap.x1, dummy_regions[0][0].x1), dummy_strap.y1,
               max(dummy_strap.x2, dummy_regions[-1][0].x2), dummy_strap.y2)
    width = x_end + (side if dummies else 0)

    # gate pin over the first source region
    source_li = regions[0][0]
    d.rect("li1", source_li.x1, strap.y1, strap.x2, strap.y2)
    cut = R["ct.1"]
    g_cut = Box(source_li.x1, strap.y1, source_li.x1 + cut, strap.y1 + cut)
    d.rect("mcon", g_cut.x1, g_cut.y1, g_cut.x2, g_cut.y2)
    pad = (BUS - cut) / 2
    g_metal = d.rect("met1", 0, g_cut.y1 - pad, g_cut.x2 + R["m1.5"], g_cut.y2 + pad)

    # source and drain buses
    top_metal = max(m.y2 for _, m in regions)
    bottom_metal = min(m.y1 for _, m in regions)
    s_y2 = bottom_metal - R["m1.2"]
    s_bus = d.rect("met1", regions[0][1].x1, s_y2 - BUS, regions[-1][1].x2 if fingers % 2 == 0
                   else regions[-2][1].x2, s_y2)
    d_y1 = g_metal.y2 + R["m1.2"]
    d_bus = d.rect("met1", regions[1][1].x1, d_y1, regions[-1][1].x2 if fingers % 2 else regions[-2][1].x2,
                   d_y1 + BUS)
    for j, (_, metal) in enumerate(regions):
        if j % 2 == 0:
            d.rect("met1", metal.x1, s_bus.y1, metal.x2, metal.y2)
        else:
            d.rect("met1", metal.x1, metal.y1, metal.x2, d_bus.y2)

    # bulk tap under everything
    b_y2 = s_bus.y1 - R["m1.2"]
    tap_top = b_y2 - (BUS - R["licon.1"]) / 2 + R["licon.7"]
    tap, b_bus = tap_strip(d, kind, 0, width, tap_top)
    for metal in dummy_li:
        d.rect("met1", metal.x1, b_bus.y1, metal.x2, metal.y2)

    # implants and well
    implant = "nsdm" if kind == "nfet" else "psdm"
    d.rect(implant, -R["nsd.5a"], -R["nsd.5a"], width + R["nsd.5a"], finger_w + R["nsd.5a"])
    if kind == "pfet":
        top = max(d_bus.y2, finger_w + R["difftap.8"])
        d.rect("nwell", -R["difftap.8"], tap.y1 - R["difftap.10"], width + R["difftap.8"], top)

    d.pin("D", "met1", d_bus)
    d.pin("G", "met1", g_metal)
    d.pin("S", "met1", s_bus)
    d.pin("B", "met1", b_bus)
    devices = [("D" if i % 2 == 0 else "S", "G", "S" if i % 2 == 0 else "D", "B") for i in range(fingers)]
    spice = subckt(name, ["D", "G", "S", "B"],
                   [(f"XM{i + 1}", nets, tech.DEVICES[kind]["model"], {"w": finger_w, "l": l})
                    for i, nets in enumerate(devices)])
    return Primitive(d, ["D", "G", "S", "B"], spice, "wakrim/devices/mos.py",
                     {"kind": kind, "w": w, "l": l, "fingers": fingers, "dummies": dummies})

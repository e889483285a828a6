import math
from dataclasses import dataclass

from wakrim import tech
from wakrim.devices.mos import ParameterError, number
from wakrim.layout import Box, Drawing, Primitive, fit
from wakrim.views.spice import subckt

R = tech.RULES
MODEL = tech.DEVICES["mim"]["model"]
LEAST = max(tech.DEVICES["mim"]["min_w"], R["capm.1"])
GREATEST = tech.DEVICES["mim"]["max_w"]
PLATE_INSET = round(R["capm.4"] - R["m4.3"], 4)
TIE = round(R["capm.5"] + R["via3.1"] + R["m4.3"], 4)
BAND = round(2 * R["m4.3"] + R["via3.1"], 4)


@dataclass(frozen=True)
class Unit:
    capm: Box
    met3: Box
    met4: Box


def check(w, l):
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"cap_mim_m3_1 {name} must be a number in um, got {value!r}")
        if value < LEAST - 1e-9:
            raise ParameterError(f"cap_mim_m3_1 {name} = {value} um is under the least side {LEAST} um (the kit's "
                                 f"cap_mim_m3_1 generator, wmin and lmin; capm.1 alone asks {R['capm.1']} um)")
        if value > GREATEST + 1e-9:
            raise ParameterError(f"cap_mim_m3_1 {name} = {value} um is over the greatest side {GREATEST} um (the "
                                 "kit's cap_mim_m3_1 generator, wmax and lmax)")
        if not tech.on_grid(value):
            raise ParameterError(f"cap_mim_m3_1 {name} = {value} um must lie on the {tech.GRID} um grid")


def cell_name(w, l):
    return f"mim_w{number(w)}_l{number(l)}"


def via3_array(d, box):
    cut, space = R["via3.1"], R["via3.2"]
    for x in fit(box.x1, box.x2, cut, space):
        for y in fit(box.y1, box.y2, cut, space):
            d.rect("via3", x, y, x + cut, y + cut)


def plates(d, x, y, w, l):
    """One unit with its capm's lower left corner at (x, y): met3 bottom plate, capm, and a row of via3 along
    the capm's lower edge under a met4 band.

    The top plate is contacted along one edge only. Magic counts met4 and via3 over the capm as coupling to
    the bottom plate (about 10 fF on an 11 um unit covered with via3), which the capm in between shields.
    """
    capm = d.rect("capm", x, y, x + w, y + l)
    enclose = R["capm.3"]
    met3 = d.rect("met3", x - enclose, y - enclose, x + w + enclose, y + l + enclose)
    inner = R["capm.4"]
    via3_array(d, Box(x + inner, y + inner, x + w - inner, y + inner + R["via3.1"]))
    met4 = d.rect("met4", x + PLATE_INSET, y + PLATE_INSET, x + w - PLATE_INSET, y + BAND + PLATE_INSET)
    return Unit(capm, met3, met4)


def tie(d, unit, side):
    """Joins a unit's top plate to the met3 around it, through via3 beside the capm on the left, right or bottom.

    The met3 under those cuts is the caller's; it must reach capm.5 + via3.1 + via3.5 beyond the capm edge.
    """
    capm, band = unit.capm, unit.met4
    cut, gap = R["via3.1"], R["capm.5"]
    if side in ("left", "right"):
        x = capm.x1 - gap - cut if side == "left" else capm.x2 + gap
        patch = Box(capm.x1 - TIE, band.y1, band.x1, band.y2) if side == "left" else \
            Box(band.x2, band.y1, capm.x2 + TIE, band.y2)
        cuts = Box(x, band.y1 + R["m4.3"], x + cut, band.y2 - R["m4.3"])
    elif side == "bottom":
        y = capm.y1 - gap - cut
        patch = Box(band.x1, capm.y1 - TIE, band.x2, band.y1)
        cuts = Box(band.x1 + R["m4.3"], y, band.x2 - R["m4.3"], y + cut)
    else:
        raise ValueError(f"side must be left, right or bottom, got {side!r}")
    d.rect("met4", patch.x1, patch.y1, patch.x2, patch.y2)
    via3_array(d, cuts)
    return patch


def mim(w, l):
    check(w, l)
    name = cell_name(w, l)
    d = Drawing(name)
    unit = plates(d, 0, 0, w, l)

    # BOT pin on the met3 rim, off the capm
    d.pin("TOP", "met4", unit.met4)
    d.pin("BOT", "met3", Box(unit.met3.x1, unit.met3.y1, unit.capm.x1, unit.met3.y2))
    spice = subckt(name, ["TOP", "BOT"], [("XC1", ("TOP", "BOT"), MODEL, {"w": w, "l": l})])
    return Primitive(d, ["TOP", "BOT"], spice, "wakrim/devices/mim.py", {"w": w, "l": l})

from wakrim import tech
from wakrim.devices import mim
from wakrim.devices.mos import ParameterError, number
from wakrim.layout import Box, Drawing, Primitive, up
from wakrim.sizing import mim as sizing
from wakrim.views.spice import subckt

R = tech.RULES
STRAP = 0.5
SPINE = 0.6
PIN = 1.0
GAP = up(max(R["capm.2a"], STRAP + R["m4.2"] - mim.PLATE_INSET))
MARGIN = up(R["capm.5"] + R["via3.1"] + R["via3.5"])
KEEP_OUT = R["capm.11"]
PORTS = ["TOP", "BOT"]


def cell_name(rows, columns, w, l):
    return f"mim_{rows}x{columns}_w{number(w)}_l{number(l)}"


def check(rows, columns, w, l):
    for name, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"capacitor array {name} must be a whole number, got {value!r}")
        if value < 1:
            raise ParameterError(f"capacitor array needs at least one of {name}, got {value}")
    mim.check(w, l)


def schematic(rows, columns, w, l):
    check(rows, columns, w, l)
    devices = [(f"XC{r}_{c}", ("TOP", "BOT"), mim.MODEL, {"w": w, "l": l})
               for r in range(rows) for c in range(columns)]
    return subckt(cell_name(rows, columns, w, l), PORTS, devices)


def ring_side(c, columns):
    """Side on which a dummy of the ring ties its top plate down: outwards at the ends of a row, else below.

    The channel under the top row of dummies carries no strap, so their cuts can go there.
    """
    if c == 0:
        return "left"
    return "right" if c == columns + 1 else "bottom"


def array_layout(rows, columns, w, l):
    check(rows, columns, w, l)
    d = Drawing(cell_name(rows, columns, w, l))
    pitch_x, pitch_y = round(w + GAP, 4), round(l + GAP, 4)
    n_rows, n_columns = rows + 2, columns + 2

    # units and dummy ring
    units = {}
    for r in range(n_rows):
        for c in range(n_columns):
            unit = mim.plates(d, c * pitch_x, r * pitch_y, w, l)
            units[r, c] = unit
            if not (0 < r <= rows and 0 < c <= columns):
                mim.tie(d, unit, ring_side(c, columns))
    right = (n_columns - 1) * pitch_x + w
    top = (n_rows - 1) * pitch_y + l

    # bottom plate sheet
    sheet = d.rect("met3", -MARGIN, -MARGIN, right + MARGIN, top + MARGIN)

    # top plate straps and spine
    spine_x1 = round(right + mim.TIE + R["m4.2"], 4)
    spine_x2 = round(spine_x1 + SPINE, 4)
    straps = []
    for r in range(1, rows + 1):
        y2 = round(units[r, 1].met4.y1 - R["m4.2"], 4)
        strap = d.rect("met4", units[r, 1].met4.x1, y2 - STRAP, spine_x2, y2)
        straps.append(strap)
        for c in range(1, columns + 1):
            band = units[r, c].met4
            d.rect("met4", band.x1, strap.y2, band.x2, band.y1)

    # pins beyond the keep-out
    pin_y2 = round(-KEEP_OUT, 4)
    pin_y1 = round(pin_y2 - PIN, 4)
    bottom = d.rect("met3", sheet.x1, pin_y1, sheet.x1 + PIN, sheet.y1)
    d.rect("met4", spine_x1, pin_y1, spine_x2, straps[-1].y2)
    pad = d.rect("met4", spine_x1, pin_y1, spine_x1 + PIN, pin_y2)
    island = d.rect("met3", pad.x1, pad.y1, pad.x2, pad.y2)
    inset = max(R["via3.5"], R["m4.3"])
    mim.via3_array(d, Box(pad.x1 + inset, pad.y1 + inset, pad.x2 - inset, pad.y2 - inset))
    d.pin("TOP", "met3", island)
    d.pin("BOT", "met3", Box(bottom.x1, pin_y1, bottom.x2, pin_y2))
    return d


def capacitor_array(rows, columns, w, l):
    d = array_layout(rows, columns, w, l)
    spice = schematic(rows, columns, w, l)
    return Primitive(d, PORTS, spice, "wakrim/arrays/capacitors.py with the unit of wakrim/sizing/mim.py",
                     {"rows": rows, "columns": columns, "w": w, "l": l})


def cells():
    return [capacitor_array(plan.rows, plan.columns, plan.side, plan.side) for plan in sizing.plans()]

from wakrim import tech
from wakrim.arrays import capacitors, resistors
from wakrim.devices import resistor
from wakrim.devices.mim import MODEL as MIM_MODEL
from wakrim.devices.mos import number
from wakrim.layout import Drawing, Primitive, pin_box, up
from wakrim.route.vias import via1, via2
from wakrim.sizing import supply_filter as sizing
from wakrim.views.spice import subckt

R = tech.RULES
PORTS = ["DVDD", "VF", "DVSS"]
WIRE = 0.5
GAP = 3.0
INSET = 3.0


def cell_name(count, l, rows, columns, side):
    return f"rcf_r{count}x{number(l)}_c{rows}x{columns}x{number(side)}"


def schematic(count, l, rows, columns, side):
    nets = ["DVDD"] + [f"N{i + 1}" for i in range(count - 1)] + ["VF"]
    devices = [(f"XR{i + 1}", (nets[i], nets[i + 1], "DVSS"), resistor.model(sizing.RESISTOR_W), {"l": l})
               for i in range(count)]
    devices += [(f"XC{r}_{c}", ("VF", "DVSS"), MIM_MODEL, {"w": side, "l": side})
                for r in range(rows) for c in range(columns)]
    return subckt(cell_name(count, l, rows, columns, side), PORTS, devices)


def stack(d, x, y):
    """met1 up to met3 at (x, y)."""
    via1(d, x, y, m1="x", m2="x")
    via2(d, x, y, m2="x")


def layout(count, l, rows, columns, side):
    cap = capacitors.capacitor_array(rows, columns, side, side)
    res = resistors.series_array(sizing.RESISTOR_W, l, count)
    d = Drawing(cell_name(count, l, rows, columns, side))
    d.place(cap.drawing, 0, 0)
    top, bottom = pin_box(cap, "TOP"), pin_box(cap, "BOT")

    # resistor array under the capacitor pins, between the two pin columns
    extent = res.drawing.bbox()
    dx = up(bottom.x2 + INSET - extent.x1)
    dy = up(min(top.y1, bottom.y1) - GAP - extent.y2)
    if extent.x2 + dx + INSET > top.x1:
        raise ValueError(f"a resistor array {extent.width:.2f} um wide does not fit between the capacitor pins")
    d.place(res.drawing, dx, dy)
    a, b, sub = (pin_box(res, name).moved(dx, dy) for name in ("A", "B", "SUB"))

    # RF to the top plates
    bx, by = b.centre
    stack(d, bx, by)
    column = top.centre[0]
    d.rect("met3", bx - WIRE / 2, by - WIRE / 2, column + WIRE / 2, by + WIRE / 2)
    d.rect("met3", column - WIRE / 2, by - WIRE / 2, column + WIRE / 2, top.y1 + WIRE)

    # ring to the bottom plates
    sx, sy = round(sub.x1 + 0.5, 4), sub.centre[1]
    stack(d, sx, sy)
    column = bottom.centre[0]
    d.rect("met3", column - WIRE / 2, sy - WIRE / 2, sx + WIRE / 2, sy + WIRE / 2)
    d.rect("met3", column - WIRE / 2, sy - WIRE / 2, column + WIRE / 2, bottom.y1 + WIRE)

    d.pin("DVDD", "met1", a)
    d.pin("VF", "met3", top)
    d.pin("DVSS", "met3", bottom)
    return d


def supply_filter(count, l, rows, columns, side):
    d = layout(count, l, rows, columns, side)
    return Primitive(d, list(PORTS), schematic(count, l, rows, columns, side),
                     "wakrim/blocks/supply_filter.py with wakrim/sizing/supply_filter.py",
                     {"count": count, "l": l, "rows": rows, "columns": columns, "side": side})


def cells():
    found = sizing.size()
    return [supply_filter(found.count, found.l, found.plan.rows, found.plan.columns, found.plan.side)]

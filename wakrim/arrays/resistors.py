from wakrim.devices import resistor
from wakrim.devices.mos import ParameterError, number
from wakrim.layout import Box, Drawing, Primitive
from wakrim.sizing import resistors as sizing
from wakrim.views.spice import subckt

SERIES_PORTS = ["A", "B", "SUB"]
PAIR_PORTS = ["OUT", "OUTB", "AVDD", "B"]
SEGMENTS = [(0.35, 0.51), (5.73, 0.51)]


def check(count, dummies):
    for name, value, least in (("count", count, 1), ("dummies", dummies, 1)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParameterError(f"resistor array {name} must be a whole number, got {value!r}")
        if value < least:
            raise ParameterError(f"resistor array {name} must be at least {least}, got {value}")


def series_name(w, l, count, dummies):
    return f"res_w{number(w)}_l{number(l)}_s{count}_d{dummies}"


def pair_name(w, l, dummies):
    return f"res_pair_w{number(w)}_l{number(l)}_d{dummies}"


def row(d, w, l, total):
    """`total` segments side by side at the least spacing, bodies from y = 0."""
    pitch = resistor.pitch(w)
    return [resistor.draw_segment(d, round(i * pitch, 4), 0, w, l) for i in range(total)]


def strap(d, first, second):
    return d.rect("met1", min(first.x1, second.x1), first.y1, max(first.x2, second.x2), first.y2)


def finish(d, net, parts, dummies):
    """Implants and the P+ ring around every segment; dummy heads on both sides tied to the ring."""
    poly = Box(parts[0].poly.x1, parts[0].poly.y1, parts[-1].poly.x2, parts[-1].poly.y2)
    ring = resistor.enclose(d, net, poly)
    for end in (0, 1):
        inner_left = parts[dummies - 1].ends[end]
        d.rect("met1", ring.metal.x1, inner_left.y1, inner_left.x2, inner_left.y2)
        inner_right = parts[-dummies].ends[end]
        d.rect("met1", inner_right.x1, inner_right.y1, ring.metal.x2, inner_right.y2)
    return ring


def series_array(w, l, count, dummies=1, source="wakrim/arrays/resistors.py"):
    """count segments in series, joined by met1 straps at alternate ends, A at the first bottom head."""
    width = resistor.check(w, l)
    check(count, dummies)
    name = series_name(width, l, count, dummies)
    d = Drawing(name)
    parts = row(d, width, l, count + 2 * dummies)
    active = parts[dummies:dummies + count]
    for i in range(count - 1):
        end = 1 if i % 2 == 0 else 0
        strap(d, active[i].ends[end], active[i + 1].ends[end])
    finish(d, "SUB", parts, dummies)
    d.pin("A", "met1", active[0].ends[0])
    d.pin("B", "met1", active[-1].ends[1 if count % 2 else 0])
    nets = ["A"] + [f"N{i + 1}" for i in range(count - 1)] + ["B"]
    devices = [(f"XR{i + 1}", (nets[i], nets[i + 1], "SUB"), resistor.model(width), {"l": l}) for i in range(count)]
    return Primitive(d, list(SERIES_PORTS), subckt(name, SERIES_PORTS, devices), source,
                     {"w": width, "l": l, "count": count, "dummies": dummies})


def load_pair(w, l, dummies=1):
    """R from OUT to AVDD and its match from OUTB to AVDD, one segment each, side by side between dummies,
    so the pair is its own mirror image; the top heads share the AVDD strap."""
    width = resistor.check(w, l)
    check(1, dummies)
    name = pair_name(width, l, dummies)
    d = Drawing(name)
    parts = row(d, width, l, 2 + 2 * dummies)
    out, outb = parts[dummies], parts[dummies + 1]
    avdd = strap(d, out.ends[1], outb.ends[1])
    finish(d, "B", parts, dummies)
    d.pin("OUT", "met1", out.ends[0])
    d.pin("OUTB", "met1", outb.ends[0])
    d.pin("AVDD", "met1", avdd)
    model = resistor.model(width)
    devices = [("XR1", ("OUT", "AVDD", "B"), model, {"l": l}), ("XR2", ("OUTB", "AVDD", "B"), model, {"l": l})]
    return Primitive(d, list(PAIR_PORTS), subckt(name, PAIR_PORTS, devices),
                     "wakrim/arrays/resistors.py with the load of wakrim/sizing/dac6.py",
                     {"w": width, "l": l, "dummies": dummies})


def r1_array():
    count, l = sizing.series(sizing.R1, sizing.R1_W)
    return series_array(sizing.R1_W, l, count,
                        source="wakrim/arrays/resistors.py with R1 of wakrim/sizing/resistors.py")


def cells(sizing_values):
    segments = [resistor.segment(w, l) for w, l in SEGMENTS]
    segments.append(resistor.segment(sizing_values["load_w"], sizing_values["load_l"]))
    return segments + [load_pair(sizing_values["load_w"], sizing_values["load_l"]), r1_array()]

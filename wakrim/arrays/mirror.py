import math

from wakrim import tech
from wakrim.arrays import centroid
from wakrim.devices import mos
from wakrim.layout import Box, Drawing, Primitive, up
from wakrim.route.vias import via1, via2
from wakrim.views.spice import subckt

R = tech.RULES
NFET = tech.DEVICES["nfet"]["model"]
TILE_GAP = 0.4
TRACK = 0.32
TRACK_PITCH = 0.46
SPINE = 0.32
SPINE_PITCH = 0.7
COLUMN = 0.33
COLUMN_PITCH = 0.65
PLANE_VIA_OFFSET = 0.5
PLANE_GAP = 0.5
BITS = (1, 4, 6)
PLACEMENTS = {"centroid": centroid.centroid_placement, "row": centroid.row_placement}


def cell_name(bits, w, l, fingers, placement="centroid"):
    name = f"mirror_b{bits}_w{mos.number(w)}_l{mos.number(l)}_f{fingers}"
    return name if placement == "centroid" else f"{name}_{placement}"


def check(bits, w, l, fingers, placement):
    centroid.check_bits(bits)
    if placement not in PLACEMENTS:
        raise ValueError(f"placement must be one of {sorted(PLACEMENTS)}, got {placement!r}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise mos.ParameterError(f"a mirror unit needs an even number of fingers, got {fingers!r}, so that "
                                 "both outer regions are its source")
    return mos.check("nfet", w, l, fingers, 0)


def ports(bits):
    return [f"D{k}" for k in range(bits)] + ["REF", "G", "S", "B"]


def schematic(bits, w, l, fingers, placement="centroid"):
    finger_w = check(bits, w, l, fingers, placement)
    devices = []
    for name in centroid.names(bits):
        for u in range(centroid.units(name)):
            for f in range(fingers):
                nets = (name, "G", "S", "B") if f % 2 == 0 else ("S", "G", name, "B")
                devices.append((f"X{name}_{u}_{f}", nets, NFET, {"w": finger_w, "l": l}))
    return subckt(cell_name(bits, w, l, fingers, placement), ports(bits), devices)


def tile(finger_w, l, fingers, dummy):
    """One unit at the origin; returns its drawing and the boxes the array wires to."""
    d = Drawing("tile")
    x_end, gates, regions = mos.finger_row(d, 0, finger_w, l, fingers)
    strap = mos.poly_strap(d, gates[0].x1, gates[-1].x2, finger_w + mos.STRAP_GAP)
    if dummy:
        for li, _ in regions:
            d.rect("li1", li.x1, li.y1, li.x2, strap.y2)
        d.rect("li1", min(strap.x1, regions[0][0].x1), strap.y1, max(strap.x2, regions[-1][0].x2), strap.y2)
        g_metal = None
    else:
        g_metal = mos.mcon_row(d, strap)
    return d, {"x_end": x_end, "regions": regions, "strap": strap, "g_metal": g_metal}


def array_layout(bits, w, l, fingers, placement="centroid"):
    finger_w = check(bits, w, l, fingers, placement)
    grid = PLACEMENTS[placement](bits)
    s = centroid.side(bits)
    n = s + 2
    nets = centroid.names(bits)
    d = Drawing(cell_name(bits, w, l, fingers, placement))

    unit, shape = tile(finger_w, l, fingers, dummy=False)
    dummy, _ = tile(finger_w, l, fingers, dummy=True)
    regions = shape["regions"]
    pitch_x = up(shape["x_end"] + TILE_GAP)

    # vertical stack of one row, relative to its diffusion
    s_top = min(m.y1 for _, m in regions) - R["m1.2"]
    s_bottom = s_top - mos.BUS
    tap_top = s_bottom - R["m1.2"] - (mos.BUS - R["licon.1"]) / 2 + R["licon.7"]
    g_top = shape["g_metal"].y2
    probe = Drawing("probe")
    tap_box, b_probe = mos.tap_strip(probe, "nfet", 0, 1, tap_top)
    row_bottom = min(b_probe.y1, tap_box.y1 - R["nsd.5a"])
    pitch_y = up(g_top - row_bottom + R["m1.2"] + 0.1)

    # drain tracks on met2 over the unit's drain column
    count = len(nets)
    if count * TRACK_PITCH > finger_w:
        raise ValueError(f"{count} drain tracks need {count * TRACK_PITCH:.2f} um of finger width, "
                         f"the unit has {finger_w} um")
    first = round(math.floor((finger_w - (count - 1) * TRACK_PITCH) / 2 / tech.GRID) * tech.GRID, 4)
    track_y = {name: round(first + k * TRACK_PITCH, 4) for k, name in enumerate(nets)}

    # left spines and right drain columns
    spine_x = {name: -TILE_GAP - SPINE / 2 - k * SPINE_PITCH for k, name in enumerate(("G", "B"))}
    x_right = (n - 1) * pitch_x + shape["x_end"]
    column_x = {name: round(x_right + TILE_GAP + COLUMN / 2 + k * COLUMN_PITCH, 4)
                for k, name in enumerate(nets)}
    left = min(spine_x.values()) - SPINE / 2
    drain_column = regions[1][1]
    drain_x = round((drain_column.x1 + drain_column.x2) / 2, 4)

    rows_with_units = []
    for row in range(n):
        y0 = row * pitch_y
        active = [(col, grid.get((row - 1, col - 1))) for col in range(n)]
        active = [(col, name) for col, name in active if name is not None and 0 < row < n - 1 and 0 < col < n - 1]

        # units and dummies
        for col in range(n):
            x0 = col * pitch_x
            name = grid.get((row - 1, col - 1)) if 0 < row < n - 1 and 0 < col < n - 1 else None
            d.place(unit if name else dummy, x0, y0)
            if not name:
                li = regions[0][0]
                d.rect("li1", x0 + li.x1, y0 + tap_top - R["licon.7"] - R["licon.1"], x0 + li.x2,
                       y0 + li.y1 + R["li.5"])
        d.rect("nsdm", -R["nsd.5a"], y0 - R["nsd.5a"], x_right + R["nsd.5a"], y0 + finger_w + R["nsd.5a"])

        # substrate tap and its B line
        _, b_line = mos.tap_strip(d, "nfet", 0, x_right, y0 + tap_top)
        d.rect("met1", left, b_line.y1, b_line.x2, b_line.y2)
        via1(d, spine_x["B"], round((b_line.y1 + b_line.y2) / 2, 4), m1="x")
        if not active:
            continue
        rows_with_units.append(row)

        # source bus, gate line and drain tracks
        # the source line drops to the met3 plane at every unit, so that no unit sees the others' current
        s_line = d.rect("met1", 0, y0 + s_bottom, x_right, y0 + s_top)
        d.rect("met2", 0, y0 + s_bottom, x_right, y0 + s_top)
        s_y = round((s_line.y1 + s_line.y2) / 2, 4)
        for col in range(n):
            x0 = col * pitch_x
            via1(d, x0 + drain_x - PLANE_VIA_OFFSET, s_y, m1="x", m2="x")
            via2(d, x0 + drain_x + PLANE_VIA_OFFSET, s_y, m2="x")
        g = shape["g_metal"]
        g_line = d.rect("met1", spine_x["G"] - SPINE / 2, y0 + g.y1, x_right, y0 + g.y2)
        via1(d, spine_x["G"], round((g_line.y1 + g_line.y2) / 2, 4), m1="x")
        for name, y in track_y.items():
            half = TRACK / 2
            d.rect("met2", 0, y0 + y - half, column_x[name] + R["via2.1a"] / 2 + R["via2.4a"], y0 + y + half)
            via2(d, column_x[name], y0 + y)
        for col, name in active:
            x0 = col * pitch_x
            for j, (_, metal) in enumerate(regions):
                if j % 2 == 0:
                    d.rect("met1", x0 + metal.x1, y0 + s_bottom, x0 + metal.x2, y0 + metal.y2)
            via1(d, x0 + drain_x, y0 + track_y[name], m2="x")

    # spines and columns, with their pins
    bottom = rows_with_units[0] * pitch_y
    top = rows_with_units[-1] * pitch_y
    for name, x in spine_x.items():
        if name == "B":
            y1, y2 = b_line.y1 - (n - 1) * pitch_y, b_line.y2
        else:
            y1, y2 = bottom + shape["g_metal"].y1, top + shape["g_metal"].y2
        box = d.rect("met2", x - SPINE / 2, y1, x + SPINE / 2, y2)
        d.pin(name, "met2", box)
    plane = d.rect("met3", 0, bottom + s_bottom, x_right - PLANE_GAP, top + s_top)
    d.pin("S", "met3", plane)
    for name, x in column_x.items():
        box = d.rect("met3", x - COLUMN / 2, bottom + track_y[name] - COLUMN / 2, x + COLUMN / 2,
                     top + track_y[name] + COLUMN / 2)
        d.pin(name, "met3", box)
    return d


def mirror_array(bits, w, l, fingers, placement="centroid"):
    d = array_layout(bits, w, l, fingers, placement)
    spice = schematic(bits, w, l, fingers, placement)
    return Primitive(d, ports(bits), spice, "wakrim/arrays/mirror.py with the unit of wakrim/sizing/dac6.py",
                     {"bits": bits, "w": w, "l": l, "fingers": fingers, "placement": placement})


def cells(sizing):
    return [mirror_array(bits, sizing["m1_w"], sizing["m1_l"], sizing["m1_fingers"]) for bits in BITS]

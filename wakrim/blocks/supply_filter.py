import sys
from dataclasses import dataclass

from wakrim import spice, tech
from wakrim.arrays import resistors
from wakrim.devices import mim, resistor, rings
from wakrim.devices.mim import MODEL as MIM_MODEL
from wakrim.devices.mos import BUS, SD, mcon_row, number, poly_strap, sd_column, tap_strip
from wakrim.layout import Box, Drawing, Primitive, pin_box, up
from wakrim.route import density
from wakrim.route.vias import via1, via2
from wakrim.sizing import mim as mim_sizing
from wakrim.sizing import supply_filter as sizing
from wakrim.views.spice import subckt

R = tech.RULES
NFET = tech.DEVICES["nfet"]["model"]
PORTS = ["DVDD", "VF", "DVSS", "AVSS"]
TAP = round(R["licon.1"] + 2 * R["licon.7"], 4)
TAP_GAP = R["difftap.3"]
# the gate buses need m1.2 to the source and drain columns, which reach licon.5c - m1.5 beyond the diff
STRAP_GAP = 0.25
STRAP_H = round(R["licon.1"] + 2 * R["licon.8a"], 4)
SPINE = 0.3
SPINE_GAP = R["m1.3ab"]
WIRE = 0.5
WIRE2 = 0.3
ISLAND = 1.2
# the via2 landing on the VF spine reaches past the spine
ISLAND_OVER = 0.1
# via2 and via3 stay this far off the capm; the kit asks capm.5 for via3 and nothing tighter for via2
VIA_CLEAR = 0.5
CLEAR = rings.CLEAR
# dac6's AVSS current in mA, which the density check asks of every AVSS cut in the block
AVSS_MA = 0.67
FEOL = ("diff", "tap", "poly", "nsdm", "psdm", "npc", "rpm", "poly_res", "licon", "li1", "mcon", "met1")


@dataclass(frozen=True)
class Contents:
    """Where a level above joins the filter: the met2 end of RF on DVDD, the met3 island of VF, the met3
    tail of the MIM bottom plate on DVSS, the area that the island's rings must enclose, and the capm."""
    dvdd: Box
    vf: Box
    dvss: Box
    extent: Box
    capm: Box


def cell_name(count, w, l, mos_w, mos_l, fingers, rows):
    return f"rcf_r{count}x{number(w)}x{number(l)}_m{number(mos_w)}x{number(mos_l)}x{fingers}x{rows}"


def mos_array(d, w, l, fingers, pairs):
    """MOS capacitor rows in pairs, each pair's two rows facing one poly strap; a P+ tap strip between pairs.

    Sources and drains go down (lower row) or up (upper row) to the tap strips, all on DVSS. The gate buses run
    left to the VF spine, the tap strips right to the DVSS spine. Returns the two spines, the met1 of the
    lowest tap strip and the box of the diffusion.
    """
    pitch = round(l + SD, 4)
    width = round(fingers * l + (fingers + 1) * SD, 4)
    pair = round(TAP + 2 * TAP_GAP + 2 * w + 2 * STRAP_GAP + STRAP_H, 4)
    vf_x2 = -SPINE_GAP
    dvss_x1 = round(width + SPINE_GAP, 4)
    tap_x2 = round(width + R["nsd.5a"], 4)
    taps = []
    for k in range(pairs + 1):
        y = round(k * pair, 4)
        taps.append(tap_strip(d, "nfet", 0, tap_x2, round(y + TAP, 4))[1])
    for k in range(pairs):
        y0 = round(k * pair + TAP, 4)
        low = round(y0 + TAP_GAP, 4)
        strap_y = round(low + w + STRAP_GAP, 4)
        high = round(strap_y + STRAP_H + STRAP_GAP, 4)
        for bottom, downwards in ((low, True), (high, False)):
            d.rect("diff", 0, bottom, width, bottom + w)
            for i in range(fingers):
                x = round(SD + i * pitch, 4)
                y1, y2 = (bottom - R["poly.8"], strap_y) if downwards else (strap_y + STRAP_H, bottom + w + R["poly.8"])
                d.rect("poly", x, y1, x + l, y2)
            tap = taps[k] if downwards else taps[k + 1]
            for j in range(fingers + 1):
                _, metal = sd_column(d, round(j * pitch, 4), bottom, bottom + w)
                d.rect("met1", metal.x1, min(metal.y1, tap.y1), metal.x2, max(metal.y2, tap.y2))
        d.rect("nsdm", -R["nsd.5a"], round(y0 + R["nsd.5a"], 4), tap_x2,
               round(y0 + pair - TAP - R["nsd.5a"], 4))
        li = poly_strap(d, SD, round(width - SD, 4), strap_y)
        bus = mcon_row(d, li)
        d.rect("met1", vf_x2 - SPINE, bus.y1, bus.x1, bus.y2)
    for tap in taps:
        d.rect("met1", tap.x1, tap.y1, dvss_x1 + SPINE, tap.y2)
    top = taps[-1].y2
    vf = d.rect("met1", vf_x2 - SPINE, taps[0].y1, vf_x2, top)
    dvss = d.rect("met1", dvss_x1, taps[0].y1, dvss_x1 + SPINE, top)
    return vf, dvss, taps[0], Box(0, 0, width, round(pairs * pair + TAP, 4))


def via3_island(d, box):
    d.rect("met3", box.x1, box.y1, box.x2, box.y2)
    d.rect("met4", box.x1, box.y1, box.x2, box.y2)
    inset = max(R["via3.5"], R["m4.3"])
    mim.via3_array(d, Box(box.x1 + inset, box.y1 + inset, box.x2 - inset, box.y2 - inset))


def stack(d, x, y):
    """met1 up to met3 at (x, y)."""
    via1(d, x, y, m1="x", m2="x")
    via2(d, x, y, m2="x")


def contents(d, count, w, l, mos_w, mos_l, fingers, rows):
    """The filter without its rings: MOS capacitor rows, RF beside them with its own P+ ring on DVSS, and one
    cap_mim_m3_1 over both as far as the capm's largest side allows."""
    if rows % 2:
        raise ValueError(f"MOS capacitor rows come in facing pairs, got {rows}")
    if count % 2:
        raise ValueError(f"RF needs an even segment count, so that both ends are bottom heads, got {count}")
    vf_spine, dvss_spine, bottom_tap, region = mos_array(d, mos_w, mos_l, fingers, rows // 2)

    # RF right of the DVSS spine, its P+ ring joined to the spine
    res = resistors.series_array(w, l, count)
    extent = res.drawing.bbox()
    gap = R["nsd.1"] + R["nsd.5a"]
    dx = up(region.x2 + R["nsd.5a"] + gap - extent.x1)
    dy = up(region.y1 - R["nsd.5a"] - extent.y1)
    d.place(res.drawing, dx, dy)
    ring = pin_box(res, "SUB").moved(dx, dy)
    d.rect("met1", dvss_spine.x1, dvss_spine.y1, round(ring.x1 + BUS, 4), dvss_spine.y2)
    first, last = (pin_box(res, name).moved(dx, dy) for name in ("A", "B"))
    feol = d.bbox(FEOL)

    # MIM over the rows and RF, clear of the VF island on the left and the DVSS stack at the bottom
    island_x2 = round(vf_spine.x2 + ISLAND_OVER, 4)
    x1 = round(island_x2 + R["capm.11"], 4)
    sy = round(bottom_tap.centre[1], 4)
    y1 = up(sy + R["via2.1a"] / 2 + VIA_CLEAR)
    side_x = min(round(feol.x2 - R["capm.3"] - x1, 4), mim.GREATEST)
    side_y = min(round(feol.y2 - R["capm.3"] - y1, 4), mim.GREATEST)
    if min(side_x, side_y) < mim.LEAST:
        raise ValueError(f"a {side_x:.2f} by {side_y:.2f} um capm is under the least side {mim.LEAST} um")
    unit = mim.plates(d, x1, y1, side_x, side_y)
    sx = up(x1 + side_x / 2)
    stack(d, sx, sy)
    island = Box(round(island_x2 - ISLAND, 4), y1, island_x2, round(y1 + ISLAND, 4))
    plate = d.rect("met3", unit.met3.x1, round(sy - WIRE / 2, 4), unit.met3.x2, unit.met3.y2)

    # VF: spine up to the island, the top plate's band out to it, RF's first end over to the spine
    vx = round(vf_spine.x1 + SPINE / 2, 4)
    via1(d, vx, round(island.y1 + 0.3, 4), m1="y", m2="x")
    via2(d, vx, round(island.y1 + 0.3, 4), m2="x")
    via3_island(d, island)
    d.rect("met4", island.x1, unit.met4.y1, unit.met4.x1, unit.met4.y2)
    d.rect("met4", island.x1, island.y1, island.x2, max(island.y2, unit.met4.y2))
    fx, fy = first.centre
    via1(d, fx, fy, m1="x", m2="x")
    via1(d, vx, fy, m1="y", m2="x")
    d.rect("met2", vx, fy - WIRE2 / 2, fx, fy + WIRE2 / 2)

    # DVDD: RF's last end on met2
    lx, ly = last.centre
    via1(d, lx, ly, m1="x", m2="x")
    dvdd = d.rect("met2", lx, ly - WIRE2 / 2, feol.x2, ly + WIRE2 / 2)
    return Contents(dvdd, island, Box(plate.x1, plate.y1, plate.x2, round(plate.y1 + WIRE, 4)),
                    d.bbox(FEOL), unit.capm)


def label(d, net, layer, box):
    """A text alone, without a pin row: the rings check finds each ring by its met1 label."""
    d.label(net, layer, *box.centre)


def layout(count, w, l, mos_w, mos_l, fingers, rows):
    d = Drawing(cell_name(count, w, l, mos_w, mos_l, fingers, rows))
    inside = contents(d, count, w, l, mos_w, mos_l, fingers, rows)

    # island: N-ring on DVDD, then the P+ ring on AVSS; drawn apart and copied, so that their met1 pins stay out
    rings_drawing = Drawing("rings")
    n_ring = rings.draw_dnw_ring(rings_drawing, "DVDD", rings.grown(inside.extent, CLEAR), rings.WIDTH)
    p_ring = rings.draw_ptap_ring(rings_drawing, "AVSS", rings.grown(n_ring.extent, CLEAR), rings.WIDTH)
    d.place(rings_drawing, 0, 0)
    edge = p_ring.extent

    # pins out to the edges
    dvdd = inside.dvdd
    x = round(n_ring.metal.x2 - BUS / 2, 4)
    via1(d, x, dvdd.centre[1], m1="y", m2="x")
    dvdd = d.rect("met2", dvdd.x1, dvdd.y1, edge.x2, dvdd.y2)
    vf = d.rect("met3", edge.x1, inside.vf.y1, inside.vf.x2, round(inside.vf.y1 + WIRE, 4))
    dvss = d.rect("met3", inside.dvss.x2 - WIRE, edge.y1, inside.dvss.x2, inside.dvss.y2)
    avss_metal = Box(p_ring.metal.x1, p_ring.metal.y1, p_ring.metal.x2, round(p_ring.metal.y1 + BUS, 4))
    ax = round(inside.vf.x2 + R["capm.11"], 4)
    avss = d.rect("met2", ax, edge.y1, round(ax + 2 * WIRE, 4), avss_metal.y2)
    # one row of cuts from the pin down to the ring, as many as dac6's AVSS current asks at a layer change
    pitch = R["via.1a"] + R["via.2"]
    count = density.cuts("via", AVSS_MA)
    for k in range(count):
        cx = round(ax + WIRE + (k - (count - 1) / 2) * pitch, 4)
        via1(d, cx, avss_metal.centre[1], m1="x", m2="x")
    label(d, "DVDD", "met1", Box(x - 0.1, n_ring.metal.y2 - BUS, x + 0.1, n_ring.metal.y2))
    label(d, "AVSS", "met1", avss_metal)
    d.pin("DVDD", "met2", Box(round(edge.x2 - WIRE, 4), dvdd.y1, edge.x2, dvdd.y2))
    d.pin("VF", "met3", Box(edge.x1, vf.y1, round(edge.x1 + WIRE, 4), vf.y2))
    d.pin("DVSS", "met3", Box(dvss.x1, edge.y1, dvss.x2, round(edge.y1 + WIRE, 4)))
    d.pin("AVSS", "met2", Box(avss.x1, edge.y1, avss.x2, round(edge.y1 + WIRE, 4)))
    return d, inside


def schematic(count, w, l, mos_w, mos_l, fingers, rows, capm):
    nets = ["VF"] + [f"N{i + 1}" for i in range(count - 1)] + ["DVDD"]
    devices = [(f"XR{i + 1}", (nets[i], nets[i + 1], "DVSS"), resistor.model(w), {"l": l}) for i in range(count)]
    devices += [(f"XM{r + 1}_{f + 1}", ("DVSS", "VF", "DVSS", "DVSS"), NFET, {"w": mos_w, "l": mos_l})
                for r in range(rows) for f in range(fingers)]
    devices.append(("XC1", ("VF", "DVSS"), MIM_MODEL, {"w": round(capm.width, 4), "l": round(capm.height, 4)}))
    return subckt(cell_name(count, w, l, mos_w, mos_l, fingers, rows), PORTS, devices)


def supply_filter(count, w, l, mos_w, mos_l, fingers, rows):
    d, inside = layout(count, w, l, mos_w, mos_l, fingers, rows)
    return Primitive(d, list(PORTS), schematic(count, w, l, mos_w, mos_l, fingers, rows, inside.capm),
                     "wakrim/blocks/supply_filter.py with wakrim/sizing/supply_filter.py",
                     {"count": count, "w": w, "l": l, "mos_w": mos_w, "mos_l": mos_l, "fingers": fingers,
                      "rows": rows})


def cells():
    found = sizing.size()
    return [supply_filter(*found.parameters)]


def drawn(count, w, l, mos_w, mos_l, fingers, rows):
    """The cell as the sizing weighs it: its name, and its capm and area unless the drawing refuses the sizes."""
    name = cell_name(count, w, l, mos_w, mos_l, fingers, rows)
    try:
        d, inside = layout(count, w, l, mos_w, mos_l, fingers, rows)
    except ValueError:
        return sizing.Drawn(name)
    box = d.bbox()
    capm = (round(inside.capm.width, 4), round(inside.capm.height, 4))
    return sizing.Drawn(name, capm, round(box.width * box.height, 6))


class Drawings(dict):
    """Drawn candidates by their parameters, each drawn when the sizing first asks for it."""

    def __missing__(self, parameters):
        self[parameters] = drawn(*parameters)
        return self[parameters]


def main():
    table = Drawings()
    try:
        sizing.size(drawn=table)
    except (sizing.SizingError, spice.ModelError, spice.SpiceError, mim_sizing.SizingError) as error:
        print(f"supply filter sizing failed: {error}", file=sys.stderr)
        return 1
    sizing.GEOMETRY.write_text(sizing.geometry_text(table))
    print(f"wrote {len(table)} drawn filters into {sizing.GEOMETRY.relative_to(sizing.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

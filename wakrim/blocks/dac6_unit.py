from wakrim import tech
from wakrim.devices import mos
from wakrim.layout import Drawing, Primitive
from wakrim.route.vias import via1
from wakrim.views.spice import subckt

R = tech.RULES
NFET = tech.DEVICES["nfet"]["model"]
UNIT_PORTS = ["OUT", "OUTB", "SW", "SWB", "VCASC", "G", "AVSS"]
PAD_GAP = 0.25


def ports(cascode=True):
    return list(UNIT_PORTS) if cascode else [port for port in UNIT_PORTS if port != "VCASC"]


def cell_name(cascode=True, dummy=False):
    return ("dac6_dummy" if dummy else "dac6_unit") + ("" if cascode else "_simple")


def unit_sizes(sizing):
    keys = ("m1_w", "m1_l", "m1_fingers", "m2_w", "m2_l", "sw_w", "sw_l")
    missing = [key for key in keys if key not in sizing]
    if missing:
        raise KeyError(f"sizing lacks {', '.join(missing)}")
    sizes = {key: sizing[key] for key in keys}
    mos.check("nfet", sizes["m1_w"], sizes["m1_l"], sizes["m1_fingers"], 0)
    mos.check("nfet", sizes["m2_w"], sizes["m2_l"], 1, 0)
    mos.check("nfet", sizes["sw_w"], sizes["sw_l"], 1, 0)
    return sizes


def unit_schematic(sizing, cascode=True):
    """The unit cell's subcircuit, written from its topology alone; without the cascode M1's drains are X."""
    s = unit_sizes(sizing)
    devices = []
    finger_w = round(s["m1_w"] / s["m1_fingers"], 4)
    drain = "P" if cascode else "X"
    for i in range(s["m1_fingers"]):
        nets = (drain, "G", "AVSS", "AVSS") if i % 2 == 0 else ("AVSS", "G", drain, "AVSS")
        devices.append((f"XM1{chr(ord('a') + i)}", nets, NFET, {"w": finger_w, "l": s["m1_l"]}))
    if cascode:
        devices.append(("XM2", ("X", "VCASC", "P", "AVSS"), NFET, {"w": s["m2_w"], "l": s["m2_l"]}))
    devices.append(("XM3", ("OUT", "SW", "X", "AVSS"), NFET, {"w": s["sw_w"], "l": s["sw_l"]}))
    devices.append(("XM4", ("OUTB", "SWB", "X", "AVSS"), NFET, {"w": s["sw_w"], "l": s["sw_l"]}))
    return subckt(cell_name(cascode), ports(cascode), devices)


def _tap_top(m1_regions):
    bottom_metal = min(metal.y1 for _, metal in m1_regions)
    s_y2 = bottom_metal - R["m1.2"]
    return min(-R["difftap.3"], s_y2 - (mos.BUS - R["licon.1"]) / 2 + R["licon.7"])


def unit_layout(sizing, dummy=False, cascode=True):
    """M1 on the left; M2's drain and both switch sources form one uncontacted diffusion on the right.

    The dummy keeps M1, M2 and the diffusion of the unit but leaves out the switch gates, so that M2's drain
    reaches the contacted switch drains, and ties every terminal to AVSS in li1, so that LVS drops it.
    Without the cascode M2's gate is left out and its diffusion kept, so that M1's drains reach the switch
    sources through it.
    """
    s = unit_sizes(sizing)
    d = Drawing(cell_name(cascode, dummy))
    m1_fw = round(s["m1_w"] / s["m1_fingers"], 4)
    fingers = s["m1_fingers"]
    if fingers % 2:
        raise ValueError("the unit's source nfet needs an even finger count, so both outer regions are AVSS")

    # source nfet M1
    m1_end, m1_gates, m1_regions = mos.finger_row(d, 0, m1_fw, s["m1_l"], fingers)
    strap = mos.poly_strap(d, m1_gates[0].x1, m1_gates[-1].x2, m1_fw + mos.STRAP_GAP)
    first_li = m1_regions[0][0]
    if dummy:
        for li, _ in m1_regions:
            d.rect("li1", li.x1, li.y1, li.x2, strap.y2)
        d.rect("li1", first_li.x1, strap.y1, m1_regions[-1][0].x2, strap.y2)
    else:
        d.rect("li1", first_li.x1, strap.y1, strap.x2, strap.y2)
        cut = R["ct.1"]
        pad = (mos.BUS - cut) / 2
        d.rect("mcon", first_li.x1, strap.y1, first_li.x1 + cut, strap.y1 + cut)
        g_metal = d.rect("met1", 0, strap.y1 - pad, first_li.x1 + cut + R["m1.5"], strap.y1 + cut + pad)

    # cascode M2 and the steering pair around the shared node X
    m2_w, m2_l, sw_w, sw_l = s["m2_w"], s["m2_l"], s["sw_w"], s["sw_l"]
    if m2_w < 2 * sw_w + 2 * R["poly.8"] + R["poly.2"]:
        raise ValueError(f"M2 width {m2_w} um leaves no room for two switch rows of {sw_w} um")
    y0 = round((m1_fw - m2_w) / 2, 3) if m1_fw > m2_w else 0
    y0 = round(round(y0 / tech.GRID) * tech.GRID, 4)
    xa = m1_end + R["difftap.3"]
    x_g2 = xa + mos.SD
    x_body = x_g2 + m2_l
    x_g3 = x_body + R["poly.7"] + R["poly.4"] + 0.005
    x_out = x_g3 + sw_l
    x_end = x_out + mos.SD
    top, bottom = y0 + m2_w, y0
    d.rect("diff", xa, bottom, x_g3 - R["poly.4"], top)
    d.rect("diff", x_body, top - sw_w, x_end, top)
    d.rect("diff", x_body, bottom, x_end, bottom + sw_w)

    pad_top = top + PAD_GAP - R["licon.8a"]
    pad_bottom = bottom - PAD_GAP - R["licon.1"] - R["licon.8a"]
    vcasc_li = None
    if cascode:
        d.rect("poly", x_g2, bottom - R["poly.8"], x_g2 + m2_l, pad_top)
        vcasc_li = mos.poly_strap(d, x_g2, x_g2 + m2_l, pad_top)
    vcasc_top = vcasc_li.y2 if cascode else pad_top + R["licon.8a"] + R["licon.1"]
    p2_li, p2_metal = mos.sd_column(d, xa, bottom, top)
    out_li, out_metal = mos.sd_column(d, x_out, top - sw_w, top)
    _, outb_metal = mos.sd_column(d, x_out, bottom, bottom + sw_w)
    if dummy:
        # M2's source, gate and drain to the right source region of M1; OUTB joins through the diffusion
        d.rect("li1", m1_regions[-1][0].x1, out_li.y2 - R["li.1"], out_li.x2, vcasc_top)
        d.pin("AVSS", "met1", mos.tap_strip(d, "nfet", 0, m1_end, _tap_top(m1_regions))[1])
        d.rect("nsdm", -R["nsd.5a"], min(bottom, 0) - R["nsd.5a"], x_end + R["nsd.5a"],
               max(top, m1_fw) + R["nsd.5a"])
        for j, (_, metal) in enumerate(m1_regions):
            if j % 2 == 0:
                d.rect("met1", metal.x1, d.pins[0].box.y1, metal.x2, metal.y2)
        return d
    d.rect("poly", x_g3, top - sw_w - R["poly.8"], x_g3 + sw_l, pad_top)
    d.rect("poly", x_g3, pad_bottom + mos.STRAP_H, x_g3 + sw_l, bottom + sw_w + R["poly.8"])
    sw_li = mos.poly_strap(d, x_g3, x_g3 + sw_l, pad_top)
    swb_li = mos.poly_strap(d, x_g3, x_g3 + sw_l, pad_bottom)
    vcasc_metal = mos.mcon_row(d, vcasc_li) if cascode else None
    sw_metal = mos.mcon_row(d, sw_li)
    swb_metal = mos.mcon_row(d, swb_li)

    # node P from M1's drains to M2's source on met2
    p_y = round(round((bottom + top) / 2 / tech.GRID) * tech.GRID, 4)
    drains = [metal for j, (_, metal) in enumerate(m1_regions) if j % 2]
    for metal in drains + [p2_metal]:
        via1(d, round((metal.x1 + metal.x2) / 2, 4), p_y)
    half = R["via.1a"] / 2 + R["via.5a"]
    d.rect("met2", drains[0].x1, p_y - half, p2_metal.x2, p_y + half)

    # AVSS bus and substrate tap under M1
    tap, avss = mos.tap_strip(d, "nfet", 0, m1_end, _tap_top(m1_regions))
    for j, (_, metal) in enumerate(m1_regions):
        if j % 2 == 0:
            d.rect("met1", metal.x1, avss.y1, metal.x2, metal.y2)
    d.rect("nsdm", -R["nsd.5a"], min(bottom, 0) - R["nsd.5a"], x_end + R["nsd.5a"],
           max(top, m1_fw) + R["nsd.5a"])

    d.pin("OUT", "met1", out_metal)
    d.pin("OUTB", "met1", outb_metal)
    d.pin("SW", "met1", sw_metal)
    d.pin("SWB", "met1", swb_metal)
    if cascode:
        d.pin("VCASC", "met1", vcasc_metal)
    d.pin("G", "met1", g_metal)
    d.pin("AVSS", "met1", avss)
    return d


def unit(sizing, cascode=True):
    return Primitive(unit_layout(sizing, cascode=cascode), ports(cascode), unit_schematic(sizing, cascode),
                     "wakrim/blocks/dac6_unit.py with the sizes of wakrim/sizing/dac6.py",
                     {key: sizing[key] for key in ("m1_w", "m1_l", "m2_w", "m2_l", "sw_w", "sw_l")})


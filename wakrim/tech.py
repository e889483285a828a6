"""SKY130 layers, grid and the design rules that the generators use.

Rule names follow the kit's periphery rule manual; values are in um.
"""

import os

KIT = "sky130A"
GRID = 0.005
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_pin": (70, 16),
    "met3_label": (70, 5),
    "prbndry": (235, 4),
}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15,       # diff or tap width
    "difftap.2": 0.42,       # transistor channel width
    "difftap.3": 0.27,       # diff or tap spacing
    "difftap.8": 0.18,       # nwell enclosure of p diff
    "difftap.9": 0.34,       # n diff to nwell spacing
    "difftap.10": 0.18,      # nwell enclosure of n tap
    "difftap.11": 0.13,      # p tap to nwell spacing
    # poly
    "poly.1a": 0.15,         # poly width, least gate length
    "poly.2": 0.21,          # poly spacing
    "poly.4": 0.075,         # field poly to diff spacing
    "poly.5": 0.055,         # poly to tap spacing
    "poly.7": 0.25,          # diff extension beyond gate
    "poly.8": 0.13,          # poly endcap beyond diff
    # contacts
    "licon.1": 0.17,         # licon size
    "licon.2": 0.17,         # licon spacing
    "licon.5a": 0.04,        # diff enclosure of licon
    "licon.5c": 0.06,        # diff enclosure of licon, one direction
    "licon.7": 0.12,         # tap enclosure of licon, one direction
    "licon.8": 0.05,         # poly enclosure of licon
    "licon.8a": 0.08,        # poly enclosure of licon, one direction
    "licon.9": 0.235,        # poly licon to p diff spacing
    "licon.11": 0.055,       # diff licon to gate spacing
    "licon.14": 0.19,        # poly licon to diff spacing
    "licon.15": 0.1,         # npc enclosure of poly licon
    "npc.1": 0.27,
    "nsd.5a": 0.125,         # implant enclosure of diff or tap
    "nsd.1": 0.38,           # implant width and spacing
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nwell.5": 0.4,          # nwell enclosure of dnwell, outside its edge
    "nwell.6": 1.03,         # dnwell enclosure of an nwell hole
    "nwell.7": 4.5,          # nwell to dnwell spacing, separate nets
    # deep n-well
    "dnwell.2": 3.0,         # dnwell width
    "dnwell.3": 6.3,         # dnwell spacing
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,            # li enclosure of licon, one direction
    "li.6": 0.0561,          # li area
    "ct.1": 0.17,            # mcon size
    "ct.2": 0.19,            # mcon spacing
    # metal 1 and via
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,            # met1 enclosure of mcon
    "m1.5": 0.06,            # met1 enclosure of mcon, one direction
    "m1.6": 0.083,           # met1 area
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,         # met1 enclosure of via
    "via.5a": 0.085,         # met1 enclosure of via, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,           # met2 enclosure of via
    "m2.5": 0.085,           # met2 enclosure of via, one direction
    "m2.6": 0.0676,          # met2 area
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,          # met2 enclosure of via2
    "via2.4a": 0.085,        # met2 enclosure of via2, one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,           # met3 enclosure of via2
    "m3.6": 0.24,            # met3 area
    "m1.3ab": 0.28,          # spacing to met1 wider than 3 um
    "m2.3ab": 0.28,          # spacing to met2 wider than 3 um
    "m3.3cd": 0.4,           # spacing to met3 wider than 3 um
}

DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "min_w": RULES["difftap.2"], "min_l": RULES["poly.1a"]},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "min_w": RULES["difftap.2"], "min_l": RULES["poly.1a"]},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, KIT)
    if not os.path.isdir(path):
        raise RuntimeError(f"kit {KIT} not found under {root}")
    return path


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def snap(value):
    return round(value / GRID) * GRID


# MIM capacitor, met4 and via3
LAYERS.update({
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "met4_label": (71, 5),
    "capm": (89, 44),
})

RULES.update({
    "via3.1": 0.2,           # via3 size
    "via3.2": 0.2,           # via3 spacing
    "via3.4": 0.06,          # met3 enclosure of via3
    "via3.5": 0.09,          # met3 enclosure of via3, two adjacent sides
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,           # met4 enclosure of via3
    "m4.4a": 0.24,           # met4 area
    "capm.1": 1.0,           # capm width
    "capm.2a": 0.84,         # capm spacing
    "capm.2b": 1.2,          # met3 bottom plate to other met3
    "capm.3": 0.14,          # met3 enclosure of capm
    "capm.4": 0.14,          # capm enclosure of via3
    "capm.5": 0.14,          # capm spacing to via3
    # Magic's value; the KLayout deck asks only 0.5 here, but 1.34 is capm.3 plus capm.2b
    "capm.11": 1.34,         # capm to met3 off the bottom plate
})

# the kit's cap_mim_m3_1 device generator takes sides from wmin, lmin to wmax, lmax
DEVICES["mim"] = {"model": "sky130_fd_pr__cap_mim_m3_1", "min_w": 2.0, "max_w": 30.0}

# res_high_po
LAYERS.update({
    "poly_res": (66, 13),
    "rpm": (86, 20),
})

RULES.update({
    "poly.9": 0.48,          # poly resistor spacing to poly or diff/tap
    "p+poly.1a": 0.35,       # P+ poly resistor width, also between its heads (Magic's rules)
    "rpm.1a": 1.27,          # rpm width
    "rpm.3": 0.2,            # rpm enclosure of poly resistor
    "rpm.4": 0.11,           # psdm enclosure of poly resistor
    "rpm.5": 0.095,          # npc enclosure of poly resistor
    "licon.1b": 0.19,        # licon width on a poly resistor
    "licon.1c": 2.0,         # licon length on a poly resistor
    "licon.2c": 0.51,        # poly resistor licon spacing along its long edge
})

# fixed widths and their models
RES_HIGH_PO = {
    "widths": {0.35: "sky130_fd_pr__res_high_po_0p35", 0.69: "sky130_fd_pr__res_high_po_0p69",
               1.41: "sky130_fd_pr__res_high_po_1p41", 2.85: "sky130_fd_pr__res_high_po_2p85",
               5.73: "sky130_fd_pr__res_high_po_5p73"},
}

# routing tracks and average current limits at Tj = 90 C (PITCH and DCCURRENTDENSITY AVERAGE of
# libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef under the kit); metals in mA per um of width,
# cuts in mA a cut. The technology LEF gives licon no figure, so licon takes that of mcon.
PITCH = {"met1": 0.34, "met2": 0.46, "met3": 0.68}
DIRECTION = {"met1": "x", "met2": "y", "met3": "x"}
CURRENT_LIMIT = {
    "met1": 2.8,
    "met2": 2.8,
    "met3": 6.8,
    "licon": 0.36,
    "mcon": 0.36,
    "via": 0.29,
    "via2": 0.48,
    "via3": 0.48,
}

import os
from dataclasses import dataclass

import klayout.db as kdb

from wakrim import tech

CONDUCTORS = ("li1", "met1", "met2", "met3")


class ExtractionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    sides: tuple
    bulk: str
    island: int


def read(path, cell=None):
    """The flattened cell of a GDS file, with its layout; the single top cell when no name is given."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise ExtractionError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ExtractionError(f"{path} cannot be read as GDS: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise ExtractionError(f"{path} must hold exactly one top cell to be read without a cell name, "
                                  f"found {names}")
        found = tops[0]
    else:
        found = layout.cell(cell)
        if found is None:
            raise ExtractionError(f"{path} has no cell {cell}")
    found.flatten(-1, True)
    return layout, found


def _layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def extract(path, cell=None):
    """Every MOS gate of the cell, one a finger, sorted by position."""
    layout, top = read(path, cell)

    # the p substrate is drawn as the cell's extent outside the n wells
    nwell_flat = kdb.Region(top.begin_shapes_rec(_layer(layout, "nwell")))
    substrate = kdb.Region(top.bbox().enlarged(1000)) - nwell_flat
    substrate_index = layout.layer()
    top.shapes(substrate_index).insert(substrate)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def polygons(name, index=None):
        return l2n.make_layer(_layer(layout, name) if index is None else index, name)

    diff, tap, poly = polygons("diff"), polygons("tap"), polygons("poly")
    nwell, nsdm, psdm = polygons("nwell"), polygons("nsdm"), polygons("psdm")
    pwell = polygons("substrate", substrate_index)
    cuts = {name: polygons(name) for name in ("licon", "mcon", "via", "via2")}
    metals = {}
    for name in CONDUCTORS:
        metal = polygons(name)
        if f"{name}_pin" in tech.LAYERS:
            metal = metal | polygons(f"{name}_pin")
        metals[name] = metal
        l2n.register(metal, f"{name}_joined")

    # devices
    gate = poly & diff
    sd = diff - gate
    ngate = (gate & nsdm) - nwell
    pgate = gate & nwell & psdm
    stray = gate - ngate - pgate
    if not stray.is_empty():
        box = stray.bbox()
        raise ExtractionError(f"{stray.count()} gate(s) carry neither an nfet nor a pfet implant, first near "
                              f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um")
    ptap = tap - nwell
    ntap = tap & nwell
    for name, region in (("gate", gate), ("sd", sd), ("ngate", ngate), ("pgate", pgate), ("ptap", ptap),
                         ("ntap", ntap)):
        l2n.register(region, name)
    nfet = kdb.DeviceExtractorMOS4Transistor("nfet")
    pfet = kdb.DeviceExtractorMOS4Transistor("pfet")
    l2n.extract_devices(nfet, {"SD": sd, "G": ngate, "P": poly, "W": pwell})
    l2n.extract_devices(pfet, {"SD": sd, "G": pgate, "P": poly, "W": nwell})

    # connectivity
    for layer in (sd, ptap, ntap, poly, pwell, nwell, *cuts.values(), *metals.values()):
        l2n.connect(layer)
    for lower in (sd, ptap, ntap, poly):
        l2n.connect(lower, cuts["licon"])
    l2n.connect(ptap, pwell)
    l2n.connect(ntap, nwell)
    stack = ["licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
    layers = {**cuts, **metals}
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in CONDUCTORS:
        labels = l2n.make_text_layer(_layer(layout, f"{name}_label"), f"{name}_text")
        l2n.connect(metals[name], labels)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    islands = list(kdb.Region(top.begin_shapes_rec(_layer(layout, "diff"))).merged().each())
    found = []
    for device in (circuit.each_device() if circuit else ()):
        found.append(_gate(l2n, poly, device, layout.dbu, islands))
    if not found:
        raise ExtractionError(f"{top.name} holds no MOS gate")
    return sorted(found, key=lambda g: (round(g.y, 3), round(g.x, 3)))


def _net(device, terminal):
    net = device.net_for_terminal(terminal)
    return net.expanded_name() if net else "(open)"


def _centroid(region, dbu):
    area = sx = sy = 0.0
    for polygon in region.each():
        for triangle in kdb.Region(polygon).delaunay().each():
            points = list(triangle.each_point_hull())
            a = abs(triangle.area())
            area += a
            sx += a * sum(p.x for p in points) / 3
            sy += a * sum(p.y for p in points) / 3
    return sx / area * dbu, sy / area * dbu


def _island(islands, x, y, dbu):
    point = kdb.Point(round(x / dbu), round(y / dbu))
    for index, polygon in enumerate(islands):
        if polygon.bbox().contains(point) and polygon.inside(point):
            return index
    raise ExtractionError(f"the gate at ({x:.3f}, {y:.3f}) um lies on no diffusion")


def _gate(l2n, poly, device, dbu, islands):
    kind = device.device_class().name
    terminals = {t.name: t.id() for t in device.device_class().terminal_definitions()}
    internal = l2n.internal_layout()
    abstract = internal.cell(device.device_abstract.cell_index())
    shape = kdb.Region(abstract.shapes(l2n.layer_index(poly)))
    if shape.is_empty():
        raise ExtractionError(f"{kind} {device.expanded_name()} has no gate shape")
    x, y = _centroid(shape, internal.dbu)
    position = device.trans * kdb.DPoint(x, y)
    return Gate(kind=kind, x=round(position.x, 6), y=round(position.y, 6),
                w=round(device.parameter("W"), 6), l=round(device.parameter("L"), 6),
                gate=_net(device, terminals["G"]),
                sides=(_net(device, terminals["S"]), _net(device, terminals["D"])),
                bulk=_net(device, terminals["B"]), island=_island(islands, position.x, position.y, dbu))

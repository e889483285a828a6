import argparse
import dataclasses
import os
import sys

from wakrim.arrays import capacitors, mirror, resistors, steering
from wakrim.blocks import dac6, dac6_array, dac6_bias, dac6_unit, drivers, supply_filter
from wakrim.devices import rings
from wakrim.devices.mos import mos
from wakrim.sizing import dac6 as dac6_sizing
from wakrim.views import pins, spice

MOS_CELLS = [
    ("nfet", 12, 3, 2, 1),
    ("nfet", 4, 0.5, 2, 1),
    ("nfet", 1, 0.15, 1, 1),
    ("nfet", 0.42, 0.15, 1, 1),
    ("pfet", 4, 0.5, 2, 1),
    ("pfet", 2, 0.15, 1, 1),
    ("pfet", 0.42, 0.15, 1, 1),
]


def primitives(sizing_path=dac6_sizing.OUTPUT):
    """Every primitive, and the parts of dac6 among them by their role in the block."""
    sizing = dac6_sizing.load(sizing_path)
    values = dataclasses.asdict(sizing)
    cells = [mos(*row) for row in MOS_CELLS]
    cells.append(dac6_unit.unit(values))
    cells += mirror.cells(values)
    cells += rings.cells()
    cells += steering.cells(values)
    cells += capacitors.cells()
    cells += resistors.cells(values)
    filters = supply_filter.cells()
    cells += filters
    array = dac6_array.array(values)
    cells.append(array)
    switch_drivers = drivers.cells(array.report.text())
    cells += switch_drivers
    bias = dac6_bias.bias(values)
    cells.append(bias)
    loads = resistors.pair_name(sizing.load_w, sizing.load_l, 1)
    parts = {"array": array, "bias": bias, "drivers": switch_drivers[0], "filter": filters[0],
             "loads": next(cell for cell in cells if cell.name == loads)}
    return cells, parts


def simple_parts(parts, sizing_path=dac6_sizing.OUTPUT):
    """The cells drawn without the cascode (unit, array and bias part), and the parts of dac6_simple: dac6's own
    with that array and bias part. The drivers stay those sized on dac6's array, so that the two blocks differ
    in the cascode alone."""
    values = dataclasses.asdict(dac6_sizing.load(sizing_path))
    array = dac6_array.array(values, cascode=False)
    bias = dac6_bias.bias(values, cascode=False)
    return [dac6_unit.unit(values, cascode=False), array, bias], dict(parts, array=array, bias=bias)


def comparisons(sizing_path=dac6_sizing.OUTPUT):
    sizing = dac6_sizing.load(sizing_path)
    return [mirror.mirror_array(6, sizing.m1_w, sizing.m1_l, sizing.m1_fingers, placement="row")]


def write(primitive, out):
    for folder in ("gds", "cells"):
        os.makedirs(os.path.join(out, folder), exist_ok=True)
    primitive.drawing.layout.write(os.path.join(out, "gds", f"{primitive.name}.gds"))
    with open(os.path.join(out, "cells", f"{primitive.name}.spice"), "w") as handle:
        handle.write(spice.header(primitive.source) + primitive.spice)
    with open(os.path.join(out, "cells", f"{primitive.name}.pins"), "w") as handle:
        handle.write(pins.write(primitive))
    placed = getattr(primitive, "parts", None)
    if placed is not None:
        with open(os.path.join(out, "cells", f"{primitive.name}.parts"), "w") as handle:
            handle.write(dac6.parts_text(primitive))
    report = getattr(primitive, "report", None)
    if report is not None:
        os.makedirs(os.path.join(out, "route"), exist_ok=True)
        with open(os.path.join(out, "route", f"{primitive.name}.txt"), "w") as handle:
            handle.write(report.text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="builds every primitive's GDS, subcircuit and pin list")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = []
    cells, parts = primitives()
    simple_cells, simple = simple_parts(parts)
    for primitive in cells + [dac6.block(parts)] + simple_cells + [dac6.block(simple, cascode=False)]:
        write(primitive, args.out)
        names.append(primitive.name)
    # arrays drawn only to be compared with a listed cell, never signed off
    for primitive in comparisons():
        write(primitive, os.path.join(args.out, "compare"))
    with open(os.path.join(args.out, "cells", "list.txt"), "w") as handle:
        handle.write("\n".join(names) + "\n")
    print(f"built {len(names)} cells into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

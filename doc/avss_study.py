"""Study drawings of dac6_array's AVSS planes, for the drawing table of doc/design_review.rst.

Run from the project's root after `make all`:

    python3 doc/avss_study.py NAME            rewrites build/gds/dac6_array.gds in the variant NAME
    python3 doc/avss_study.py NAME --whole    rewrites every cell, dac6 with the variant's array among them

NAME joins parts with '+': upS (via3 every S um), downS (via2 every S um), colS (via3 only over the met2
straps, every S um), bandW (the met3 plane kept only in bands W um wide over the straps), nomet4 (no met4
plane and no via3), nodum (every poly shape of the dummy tiles left out, so that they hold no device).
Then `signoff sim signoff/primitives.toml avss_drop --corner tt` gives the source spread, and
`python3 -m wakrim.analysis.cost --cell dac6_array --netlist ...` the counts and AMD's figures. The variants
patch the drawing functions in memory only; nothing here is part of the build.
"""
import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as kdb  # noqa: E402

from wakrim import build, tech  # noqa: E402
from wakrim.blocks import dac6_array as array  # noqa: E402
from wakrim.blocks import dac6_unit  # noqa: E402
from wakrim.sizing import dac6 as dac6_sizing  # noqa: E402

TIE_UP, TIE_DOWN, PLANE = array.tie_up, array.tie_down, array.ground_plane


def steps(up=None, down=None):
    if up:
        array.tie_up = lambda d, plane, top, step: TIE_UP(d, plane, top, up)
    if down:
        array.tie_down = lambda d, plane, straps, step: TIE_DOWN(d, plane, straps, down)


def strap_centres():
    return [c * array.PITCH_X + (array.STRAP[0] + array.STRAP[1]) / 2 for c in range(array.SIDE)]


def columns(pitch):
    def tie_up(d, plane, top, step):
        nm = array.router.NM
        size, space = round(array.R["via3.1"] * nm), round(array.R["via3.2"] * nm)
        count = array.density.cuts("via3", array.CURRENTS["AVSS"])
        span = count * size + (count - 1) * space
        cover = plane.sized(-round(array.R["via3.5"] * nm))
        y = top.y1 + pitch / 2
        while y < top.y2:
            for x in strap_centres():
                xn, yn = round(array.snap(x) * nm), round(array.snap(y) * nm)
                cuts = [kdb.Box(xn - size // 2, yn - span // 2 + k * (size + space), xn + size // 2,
                                yn - span // 2 + k * (size + space) + size) for k in range(count)]
                if (kdb.Region(cuts) - cover).is_empty():
                    for cut in cuts:
                        d.rect("via3", cut.left / nm, cut.bottom / nm, cut.right / nm, cut.top / nm)
            y += pitch
    array.tie_up = tie_up


def bands(width):
    def ground_plane(d, area):
        nm = array.router.NM
        real = array.Drawing.rect
        array.Drawing.rect = lambda self, layer, *box: None if layer == "met3" else real(self, layer, *box)
        try:
            free = PLANE(d, area)
        finally:
            array.Drawing.rect = real
        kept = kdb.Region()
        for x in strap_centres():
            kept.insert(kdb.Box(round((x - width / 2) * nm), round(area.y1 * nm), round((x + width / 2) * nm),
                                round(area.y2 * nm)))
        half = round(array.density.width("met3", array.CURRENTS["AVSS"]) * nm) // 2 - 1
        kept = (free & kept).sized(-half).sized(half)
        kept = kept.with_area(round(array.R["m3.6"] * nm * nm), None, False).merged()
        for rect in array.router.region_rects(kept):
            d.rect("met3", *(v / nm for v in rect))
        return kept
    array.ground_plane = ground_plane


def no_met4():
    array.tie_up = lambda *args: None
    rect, pin = array.Drawing.rect, array.Drawing.pin
    array.Drawing.rect = lambda self, layer, *box: array.Box(*box) if layer == "met4" else rect(self, layer, *box)
    array.Drawing.pin = lambda self, net, layer, box: None if layer == "met4" else pin(self, net, layer, box)


def no_dummy_devices():
    unit_layout = dac6_unit.unit_layout

    def drawn(sizing, dummy=False):
        d = unit_layout(sizing, dummy)
        if dummy:
            d.cell.shapes(d.layout.layer(*tech.LAYERS["poly"])).clear()
        return d
    dac6_unit.unit_layout = drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description="one study drawing of dac6_array's AVSS planes")
    parser.add_argument("name")
    parser.add_argument("--whole", action="store_true", help="rewrite every cell, not the array alone")
    args = parser.parse_args(argv)
    for part in args.name.split("+"):
        if part.startswith("up"):
            steps(up=float(part[2:]))
        elif part.startswith("down"):
            steps(down=float(part[4:]))
        elif part.startswith("col"):
            columns(float(part[3:]))
        elif part.startswith("band"):
            bands(float(part[4:]))
        elif part == "nomet4":
            no_met4()
        elif part == "nodum":
            no_dummy_devices()
        else:
            parser.error(f"unknown part {part}")
    if args.whole:
        return build.main(["--out", "build"])
    sizing = dataclasses.asdict(dac6_sizing.load(dac6_sizing.OUTPUT))
    array.array(sizing).drawing.layout.write("build/gds/dac6_array.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())

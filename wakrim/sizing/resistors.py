import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wakrim import spice
from wakrim.devices import resistor
from wakrim.sizing.dac6 import SizingError, load_corners, on_grid

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
DEVICE = "sky130_fd_pr__res_high_po"
TYPICAL = "tt"
R1 = 50e3
R1_W = 1.41
DUMMIES = 1
MOST_SEGMENTS = 200
TERM = re.compile(r"(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*mc_mm_switch\s*\*\s*agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,"
                  r"\s*1\s*\)\s*/\s*sqrt\(([^()]*)\)", re.I)


def typical(path=LIMITS):
    corners = load_corners(path)
    if TYPICAL not in corners:
        raise SizingError(f"{path} has no corner {TYPICAL}")
    return corners[TYPICAL]


def value(w, l, count=1, corner=None, folder=None):
    """count x (head + Rsheet (l + 0.247) / weff), with the body's temperature factor, from the kit model."""
    corner = corner or typical()
    model = spice.res_high_po(corner, folder)
    return count * model.resistance(resistor.check(w, l), l, corner["temp"])


def squarest(options):
    """Of (count, l, height, width) options, the one nearest to square; on a tie, the fewer segments."""
    if not options:
        raise SizingError("no segment count to choose from")
    return min(options, key=lambda option: (abs(option[2] - option[3]), option[0]))


def series(resistance, w, dummies=DUMMIES, corner=None, folder=None):
    """Even segment count and segment length for `resistance` at the typical corner.

    Of the counts whose segments are at least the least length, the one whose array, dummies
    included, is nearest to square.
    """
    if isinstance(resistance, bool) or not isinstance(resistance, (int, float)) or not resistance > 0:
        raise SizingError(f"resistance must be a positive number of ohms, got {resistance!r}")
    width = resistor.check(w, resistor.LEAST_L)
    corner = corner or typical()
    model = spice.res_high_po(corner, folder)
    shortest = model.resistance(width, resistor.LEAST_L, corner["temp"])
    options = []
    for count in range(2, MOST_SEGMENTS + 1, 2):
        if resistance / count < shortest:
            break
        l = on_grid(model.length(width, resistance / count, corner["temp"]))
        height = l + 2 * resistor.HEAD
        across = (count + 2 * dummies) * resistor.pitch(width) - resistor.SPACE
        options.append((count, l, height, across))
    if not options:
        raise SizingError(f"{resistance:g} ohm is under two {width:g} um res_high_po segments of the least "
                          f"length {resistor.LEAST_L} um ({2 * shortest:.1f} ohm)")
    count, l, _, _ = squarest(options)
    return count, l


@dataclass(frozen=True)
class Mismatch:
    head: float
    body: float
    head_area: str
    body_area: str

    def _area(self, expression, w, l):
        return spice.Scope({"w": repr(w), "l": repr(l), "mult": "1"}, "res_high_po mismatch").evaluate(expression)

    def sigma(self, w, l, count=1, corner=None, folder=None):
        """sigma(R)/R of `count` segments in series, each drawing its own head and body."""
        corner = corner or typical()
        model = spice.res_high_po(corner, folder)
        width = resistor.check(w, l)
        head = model.head(width)
        body = model.body(width, l, corner["temp"])
        spread = math.hypot(head * self.head / math.sqrt(self._area(self.head_area, width, l)),
                            body * self.body / math.sqrt(self._area(self.body_area, width, l)))
        return spread / ((head + body) * math.sqrt(count))

    def pair(self, w, l, count=1, corner=None, folder=None):
        """sigma of (R1 - R2) / R for two such resistors."""
        return math.sqrt(2) * self.sigma(w, l, count, corner, folder)


def mismatch(corner=None, folder=None):
    """The head and body mismatch coefficients of res_high_po, times the kit's mismatch_factor."""
    corner = corner or typical()
    kit = spice.kit_folder(folder)
    path = kit / "continuous" / "models_resistors.spice"
    where = f"{DEVICE} in models_resistors.spice"
    models, elements = {}, {}
    for card in spice._subckt(path, DEVICE):
        words = card.split()
        if words[0].lower() == ".model":
            models[words[1].lower()] = spice._assignments(" ".join(words[3:]))
        elif words[0][0].lower() == "r":
            elements[words[0].lower()] = words[3].lower()
    table = spice._parameters(kit / "continuous" / "models_global.spice")
    found = {}
    for part in ("rhead", "rbody"):
        try:
            rsh = models[elements[part]]["rsh"]
        except KeyError:
            raise spice.ModelError(f"{where} has no {part} with a sheet resistance") from None
        match = TERM.search(rsh)
        if not match:
            raise spice.ModelError(f"{where}: the {part} sheet resistance has no mismatch term "
                                   f"'sw_mm_*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(area)'")
        name, area = match[1], match[2]
        text = table.get(name)
        if text is None:
            raise spice.ModelError(f"models_global.spice defines no {name}")
        if not re.fullmatch(spice.NUMBER, text):
            raise spice.ModelError(f"models_global.spice gives {name} as {text!r}, not a number")
        if not 0 < float(text) < 1:
            raise spice.ModelError(f"models_global.spice gives {name} = {text}, out of any plausible range")
        found[part] = (float(text), area)
    factor = spice.corner_scope(corner, folder)["mismatch_factor"]
    return Mismatch(found["rhead"][0] * factor, found["rbody"][0] * factor, found["rhead"][1], found["rbody"][1])


def main():
    try:
        corner = typical()
        model = spice.res_high_po(corner)
        spread = mismatch(corner)
        count, l = series(R1, R1_W)
    except (SizingError, spice.ModelError, resistor.ParameterError) as error:
        print(f"resistor sizing failed: {error}", file=sys.stderr)
        return 1
    print(f"res_high_po at {TYPICAL} ({corner['temp']:g} C): R = head + Rsheet x (l + 0.247)/weff x temperature factor")
    print(f"    head {model.head(R1_W):.1f} ohm, Rsheet {model.sheet:g} ohm/sq, weff {model.weff(R1_W):.4f} um "
          f"at w = {R1_W:g} um")
    print(f"    mismatch: head {spread.head:g}/sqrt({spread.head_area}), body {spread.body:g}/sqrt({spread.body_area})")
    print(f"R1 {R1:g} ohm: {count} segments {R1_W:g} x {l:g} um, {value(R1_W, l, count, corner):.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

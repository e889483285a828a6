import math
import sys
from dataclasses import dataclass

from wakrim import spice, tech

MODEL = tech.DEVICES["mim"]["model"]
TYPICAL = {"name": "tt", "process": "tt", "temp": 27}
UNIT = 250e-15
TARGETS = (1e-12, 4e-12)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class CapMim:
    """cap_mim_m3_1 as the kit's continuous model takes it: C = ca (w + dw)(l + dw), w and l in um."""
    corner: str
    area: float
    dw: float
    scope: spice.Scope
    expression: str

    @property
    def perimeter(self):
        return self.area * self.dw / 2

    @property
    def corners(self):
        return self.area * self.dw ** 2

    def hand(self, w, l):
        return self.area * w * l + self.perimeter * 2 * (w + l) + self.corners

    def model(self, w, l):
        """The model's own expression for the capacitance, evaluated at w by l."""
        return self.scope.with_values(w=w, l=l, mult=1).evaluate(self.expression)


def cap_mim_m3_1(corner=TYPICAL, folder=None):
    folder = spice.kit_folder(folder)
    where = f"{MODEL} in models_capacitors.spice"
    cards = spice._subckt(folder / "continuous" / "models_capacitors.spice", MODEL)
    local, capacitors = {}, []
    for card in cards:
        words = card.split()
        if words[0].lower() == ".param":
            local.update(spice._assignments(card[len(".param"):]))
        elif words[0][0].lower() == "c":
            capacitors.append((words[1:3], spice._assignments(" ".join(words[3:]))))
    if len(capacitors) != 1 or capacitors[0][0] != ["c0", "c1"] or "c" not in capacitors[0][1]:
        raise spice.ModelError(f"{where} is not one capacitor from c0 to c1")
    expression = capacitors[0][1]["c"]
    scope = spice.corner_scope(corner, folder)
    scope.expressions.update({name.lower(): text for name, text in local.items()})
    try:
        area, dw = scope["sw_cap_mim_ca"], scope["sw_cap_mim_dw"] * 1e6
    except spice.ModelError as error:
        raise spice.ModelError(f"{where}: {error}") from None
    found = CapMim(corner.get("name", corner["process"]), area, dw, scope, expression)
    if not 0.5e-15 < found.area < 10e-15 or not 0 <= found.dw < 1:
        raise spice.ModelError(f"{where}: {found.area:g} F/um2 and dw = {found.dw:g} um are out of any plausible range")

    # the three-term form must give what the model gives, or the hand calculation means nothing
    for w, l in ((2.0, 30.0), (11.0, 7.0)):
        if not math.isclose(found.hand(w, l), found.model(w, l), rel_tol=1e-9):
            raise spice.ModelError(f"{where} is not ca (w + dw)(l + dw): {found.model(w, l):g} F at "
                                   f"{w} x {l} um, against {found.hand(w, l):g} F")
    return found


@dataclass(frozen=True)
class Plan:
    target: float
    rows: int
    columns: int
    side: float
    unit: float
    total: float

    @property
    def count(self):
        return self.rows * self.columns


def side_for(model, unit):
    """Side of a square unit of capacitance `unit`, from the area, perimeter and corner terms."""
    a, b, c = model.area, 4 * model.perimeter, model.corners - unit
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def plan(target, model, unit=UNIT):
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise SizingError(f"target capacitance must be a positive number in F, got {target!r}")
    count = max(1, round(target / unit))
    rows = max(k for k in range(1, math.isqrt(count) + 1) if count % k == 0)
    columns = count // rows
    side = round(round(side_for(model, target / count) / tech.GRID) * tech.GRID, 4)
    least, greatest = tech.DEVICES["mim"]["min_w"], tech.DEVICES["mim"]["max_w"]
    if not least <= side <= greatest:
        raise SizingError(f"{target * 1e12:g} pF in {count} units needs a side of {side} um, outside "
                          f"{least} to {greatest} um")
    each = model.hand(side, side)
    return Plan(target, rows, columns, side, each, count * each)


def plans(corner=TYPICAL, folder=None):
    model = cap_mim_m3_1(corner, folder)
    return [plan(target, model) for target in TARGETS]


def main():
    try:
        model = cap_mim_m3_1()
    except spice.ModelError as error:
        print(f"mim sizing failed: {error}", file=sys.stderr)
        return 1
    print(f"{MODEL} at {model.corner}: {model.area * 1e15:.4g} fF/um2 of area, "
          f"{model.perimeter * 1e15:.4g} fF/um of perimeter, {model.corners * 1e15:.4g} fF a unit (dw = {model.dw:g} um)")
    for target in TARGETS:
        try:
            chosen = plan(target, model)
        except SizingError as error:
            print(f"mim sizing failed: {error}", file=sys.stderr)
            return 1
        print(f"{target * 1e12:g} pF: {chosen.rows} x {chosen.columns} units of {chosen.side} x {chosen.side} um, "
              f"{chosen.unit * 1e15:.2f} fF a unit, {chosen.total * 1e15:.2f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())

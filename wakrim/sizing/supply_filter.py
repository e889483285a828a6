import math
import sys
from dataclasses import dataclass
from pathlib import Path

from wakrim import spice
from wakrim.sizing import mim as mim_sizing
from wakrim.sizing import resistors as res_sizing
from wakrim.sizing.dac6 import SizingError, load_corners

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
FREQUENCY = 10e6
ATTENUATION_DB = 20.0
POLE_MAX = 1e6
MARGIN_DB = 1.0
CAPACITANCE = 4e-12
RESISTOR_W = 1.41
START = 40e3
STEP = 1.02
MOST_STEPS = 50


def attenuation_db(r, c, frequency=FREQUENCY):
    """Loss of a first-order RC low-pass at `frequency`, in dB, as a positive number."""
    if not (r > 0 and c > 0 and frequency > 0):
        raise SizingError(f"an RC filter needs positive R, C and frequency, got {r!r}, {c!r}, {frequency!r}")
    return 10 * math.log10(1 + (2 * math.pi * frequency * r * c) ** 2)


def pole(r, c):
    return 1 / (2 * math.pi * r * c)


@dataclass(frozen=True)
class Corner:
    name: str
    r: float
    c: float

    @property
    def attenuation(self):
        return attenuation_db(self.r, self.c)

    @property
    def pole(self):
        return pole(self.r, self.c)


@dataclass(frozen=True)
class Filter:
    count: int
    l: float
    plan: mim_sizing.Plan
    corners: tuple

    @property
    def worst(self):
        return min(self.corners, key=lambda corner: corner.attenuation)

    @property
    def r_typical(self):
        return next(corner.r for corner in self.corners if corner.name == res_sizing.TYPICAL)


def models(corners, folder=None):
    """The res_high_po and cap_mim_m3_1 models of every corner, read once."""
    return {name: (spice.res_high_po(corner, folder), mim_sizing.cap_mim_m3_1(corner, folder))
            for name, corner in corners.items()}


def evaluate(count, l, plan, corners, folder=None, read=None):
    read = read or models(corners, folder)
    found = []
    for name, corner in corners.items():
        resistor_model, capacitor_model = read[name]
        r = count * resistor_model.resistance(RESISTOR_W, l, corner["temp"])
        found.append(Corner(name, r, plan.count * capacitor_model.hand(plan.side, plan.side)))
    return Filter(count, l, plan, tuple(found))


def size(corners=None, folder=None):
    """The least R, in 1.41 um segments, that with the 4 pF array keeps MARGIN_DB above the attenuation
    rule at every corner."""
    corners = corners or load_corners(LIMITS)
    if res_sizing.TYPICAL not in corners:
        raise SizingError(f"the corners hold no {res_sizing.TYPICAL}")
    read = models(corners, folder)
    plan = mim_sizing.plan(CAPACITANCE, read[res_sizing.TYPICAL][1])
    wanted = math.sqrt(10 ** ((ATTENUATION_DB + MARGIN_DB) / 10) - 1)
    target = START
    for _ in range(MOST_STEPS):
        count, l = res_sizing.series(target, RESISTOR_W, corner=corners[res_sizing.TYPICAL], folder=folder)
        found = evaluate(count, l, plan, corners, folder, read)
        if found.worst.attenuation >= ATTENUATION_DB + MARGIN_DB and all(c.pole <= POLE_MAX for c in found.corners):
            return found

        # scale to what the worst corner lacks, at least one step
        worst = found.worst
        reached = 2 * math.pi * FREQUENCY * worst.r * worst.c
        target *= max(STEP, wanted / reached)
    raise SizingError(f"no R up to {target:.0f} ohm gives {ATTENUATION_DB + MARGIN_DB:g} dB at every corner")


def main():
    try:
        found = size()
    except (SizingError, spice.ModelError, mim_sizing.SizingError) as error:
        print(f"supply filter sizing failed: {error}", file=sys.stderr)
        return 1
    print(f"driver-supply filter: RF in {found.count} res_high_po segments {RESISTOR_W:g} x {found.l:g} um, "
          f"CF {found.plan.rows} x {found.plan.columns} cap_mim_m3_1 units of {found.plan.side:g} um")
    print(f"rule: at least {ATTENUATION_DB:g} dB at {FREQUENCY / 1e6:g} MHz and a pole at or under "
          f"{POLE_MAX / 1e6:g} MHz at every corner; sized for {MARGIN_DB:g} dB more")
    for corner in found.corners:
        print(f"    {corner.name:<13} RF {corner.r / 1e3:7.2f} kohm  CF {corner.c * 1e12:6.3f} pF  "
              f"pole {corner.pole / 1e3:6.1f} kHz  {corner.attenuation:5.2f} dB")
    print(f"worst {found.worst.name}: {found.worst.attenuation:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from wakrim import spice, tech
from wakrim.sizing import mim as mim_sizing
from wakrim.sizing import resistors as res_sizing
from wakrim.sizing.dac6 import SizingError, load_corners

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
GEOMETRY = ROOT / "cells" / "rcf_geometry.txt"
NFET = tech.DEVICES["nfet"]["model"]
FREQUENCY = 10e6
ATTENUATION_DB = 20.0
POLE_MAX = 1e6
MARGIN_DB = 1.0
CAPACITANCE = 4e-12
RESISTOR_W = 0.35
START = 40e3
STEP = 1.02
MOST_STEPS = 50
# one finger W inside the kit's 5 to 7 um bins of nfet_01v8; L from the 4 to 8 um bins
MOS_W = 6.0
MOS_LENGTHS = (4.0, 6.0)
MOST_FINGERS = 8
MOST_PAIRS = 3
MOST_ROUNDS = 5


def bins(folder=None):
    """(wmin, wmax, lmin, lmax) in um of every model bin of nfet_01v8, from the kit's model file."""
    path = spice.kit_folder(folder) / "continuous" / "models_fet.spice"
    found = []
    for card in spice._subckt(path, NFET):
        if not card.lower().startswith(".model"):
            continue
        values = spice._assignments(card)
        try:
            found.append(tuple(float(values[key]) * 1e6 for key in ("wmin", "wmax", "lmin", "lmax")))
        except (KeyError, ValueError):
            raise spice.ModelError(f"{card.split()[1]} in {path.name} has no readable wmin, wmax, lmin and lmax") from None
    if not found:
        raise spice.ModelError(f"{NFET} in {path.name} holds no model bin")
    return found


def binned(w, l, table):
    """True when one of the bins takes a finger of w by l um."""
    return any(wmin - 1e-6 <= w <= wmax + 1e-6 and lmin - 1e-6 <= l <= lmax + 1e-6 for wmin, wmax, lmin, lmax in table)


def attenuation_db(r, c, frequency=FREQUENCY):
    """Loss of a first-order RC low-pass at `frequency`, in dB, as a positive number."""
    if not (r > 0 and c > 0 and frequency > 0):
        raise SizingError(f"an RC filter needs positive R, C and frequency, got {r!r}, {c!r}, {frequency!r}")
    return 10 * math.log10(1 + (2 * math.pi * frequency * r * c) ** 2)


def pole(r, c):
    return 1 / (2 * math.pi * r * c)


@dataclass(frozen=True)
class Gate:
    """One nfet_01v8 finger as a capacitor from VF to DVSS at `frequency`, from the kit model's admittance."""
    corner: str
    w: float
    l: float
    c: float
    rs: float

    @property
    def per_area(self):
        return self.c / (self.w * self.l)

    @property
    def loss_angle(self):
        """2 pi f Rs C: the channel's series resistance against the gate's reactance."""
        return 2 * math.pi * FREQUENCY * self.rs * self.c


def gate_deck(corner, w, l, folder=None):
    return "\n".join([
        "nfet_01v8 as a MOS capacitor, gate at the corner's supply, source, drain and body at 0",
        spice.model_header(corner, folder),
        "Vg g 0 dc {vdd} ac 1",
        f"Xm 0 g 0 0 {NFET} w={w:g} l={l:g}",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let y = -i(Vg)",
        f"let c_gate = imag(y) / (2 * pi * {FREQUENCY:g})",
        "let rs_gate = real(1 / y)",
        "print c_gate",
        "print rs_gate",
        ".endc",
        ".end",
    ])


def gate(corner, w, l, folder=None, workdir=None):
    with tempfile.TemporaryDirectory() as scratch:
        found = spice.run(gate_deck(corner, w, l, folder), workdir or scratch, ["c_gate", "rs_gate"])
    name = corner.get("name", corner["process"])
    c = found["c_gate"]
    if not 1e-15 < c / (w * l) < 20e-15:
        raise SizingError(f"nfet_01v8 {w} x {l} um at {name}: {c / (w * l) * 1e15:.3g} fF/um2 is no gate oxide")
    return Gate(name, w, l, c, found["rs_gate"])


@dataclass(frozen=True)
class Corner:
    name: str
    r: float
    c_mos: float
    c_mim: float
    gate: Gate

    @property
    def c(self):
        return self.c_mos + self.c_mim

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
    mos_l: float
    fingers: int
    rows: int
    capm: tuple
    area: float
    corners: tuple

    @property
    def parameters(self):
        return self.count, RESISTOR_W, self.l, MOS_W, self.mos_l, self.fingers, self.rows

    @property
    def worst(self):
        return min(self.corners, key=lambda corner: corner.attenuation)

    @property
    def least_c(self):
        return min(self.corners, key=lambda corner: corner.c)

    @property
    def r_typical(self):
        return next(corner.r for corner in self.corners if corner.name == res_sizing.TYPICAL)


@dataclass(frozen=True)
class Drawn:
    """A candidate cell as wakrim.blocks.supply_filter draws it; capm and area are None where the drawing
    refuses the sizes."""
    name: str
    capm: tuple = None
    area: float = None


def key(count, w, l, mos_w, mos_l, fingers, rows):
    return count, round(w, 4), round(l, 4), round(mos_w, 4), round(mos_l, 4), fingers, rows


def geometry_text(table):
    """The committed table of drawn candidates, one row a cell, in the order of the sizing's search."""
    lines = ["# generated by wakrim.blocks.supply_filter; do not edit",
             "# the filters that wakrim.sizing.supply_filter weighs, as drawn, one row a cell: name, RF segments,",
             "# segment W and L, finger W and L, fingers, rows, then capm W and L (um) and area (um2), or 'refused'"]
    for parameters, drawn in table.items():
        shape = "refused" if drawn.capm is None else f"{drawn.capm[0]!r} {drawn.capm[1]!r} {drawn.area!r}"
        lines.append(" ".join([drawn.name, *(repr(value) for value in parameters), shape]))
    return "\n".join(lines) + "\n"


def read_geometry(path=GEOMETRY):
    """Drawn of every row of the table, by the cell's parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}; write it with python3 -m wakrim.blocks.supply_filter"
                          ) from None
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) not in (9, 11) or (len(words) == 9 and words[8] != "refused"):
                raise ValueError
            count, fingers, rows = int(words[1]), int(words[6]), int(words[7])
            sizes = [float(word) for word in words[2:6]]
            shape = [float(word) for word in words[8:]] if len(words) == 11 else []
            if not all(math.isfinite(value) and value > 0 for value in sizes + shape):
                raise ValueError
        except ValueError:
            raise SizingError(f"{path} line {number}: expected 'name count w l mos_w mos_l fingers rows' and then "
                              f"'capm_w capm_l area' or 'refused', got {line!r}") from None
        parameters = key(count, *sizes, fingers, rows)
        if parameters in table:
            raise SizingError(f"{path} line {number}: {words[0]} again")
        table[parameters] = Drawn(words[0], tuple(shape[:2]), shape[2]) if shape else Drawn(words[0])
    if not table:
        raise SizingError(f"{path} holds no cell")
    return table


class Models:
    """The res_high_po and cap_mim_m3_1 models and one simulated finger of each length, at every corner, and the
    drawn candidates (by default the committed table)."""

    def __init__(self, corners, folder=None, drawn=None):
        self.corners = corners
        self.folder = folder
        self.drawn = read_geometry() if drawn is None else drawn
        self.passives = {name: (spice.res_high_po(corner, folder), mim_sizing.cap_mim_m3_1(corner, folder))
                         for name, corner in corners.items()}
        self.gates = {}

    def gate(self, name, l):
        if (name, l) not in self.gates:
            self.gates[name, l] = gate(self.corners[name], MOS_W, l, self.folder)
        return self.gates[name, l]


def geometry(count, l, mos_l, fingers, rows, drawn):
    """The cell's capm and area as drawn; None where the drawing refuses the sizes."""
    parameters = key(count, RESISTOR_W, l, MOS_W, mos_l, fingers, rows)
    try:
        found = drawn[parameters]
    except KeyError:
        raise SizingError(f"no drawing of the filter {parameters} in {GEOMETRY.name}; write it again with "
                          "python3 -m wakrim.blocks.supply_filter") from None
    return None if found.capm is None else (found.capm, found.area)


def evaluate(count, l, mos_l, fingers, rows, models):
    drawn = geometry(count, l, mos_l, fingers, rows, models.drawn)
    if drawn is None:
        return None
    capm, area = drawn
    found = []
    for name, corner in models.corners.items():
        resistor_model, capacitor_model = models.passives[name]
        r = count * resistor_model.resistance(RESISTOR_W, l, corner["temp"])
        finger = models.gate(name, mos_l)
        found.append(Corner(name, r, rows * fingers * finger.c, capacitor_model.hand(*capm), finger))
    return Filter(count, l, mos_l, fingers, rows, capm, area, tuple(found))


def smallest_capacitor(count, l, models):
    """Of the MOS lengths, finger counts and row pairs, the smallest cell with CAPACITANCE at every corner."""
    best = None
    for mos_l in MOS_LENGTHS:
        for pairs in range(1, MOST_PAIRS + 1):
            for fingers in range(1, MOST_FINGERS + 1):
                found = evaluate(count, l, mos_l, fingers, 2 * pairs, models)
                if found is None or found.least_c.c < CAPACITANCE:
                    continue
                if best is None or (found.area, -found.least_c.c) < (best.area, -best.least_c.c):
                    best = found
                break
    if best is None:
        raise SizingError(f"no MOS capacitor up to {MOST_FINGERS} fingers and {2 * MOST_PAIRS} rows reaches "
                          f"{CAPACITANCE * 1e12:g} pF at every corner")
    return best


def least_resistor(found, models):
    """The least R, in RESISTOR_W segments, that keeps MARGIN_DB above the attenuation rule at every corner
    with the capacitor of `found`."""
    wanted = math.sqrt(10 ** ((ATTENUATION_DB + MARGIN_DB) / 10) - 1)
    target = START
    for _ in range(MOST_STEPS):
        count, l = res_sizing.series(target, RESISTOR_W, corner=models.corners[res_sizing.TYPICAL],
                                     folder=models.folder)
        trial = evaluate(count, l, found.mos_l, found.fingers, found.rows, models)
        if trial is not None:
            if trial.worst.attenuation >= ATTENUATION_DB + MARGIN_DB and all(c.pole <= POLE_MAX for c in trial.corners):
                return trial

            # scale to what the worst corner lacks, at least one step
            worst = trial.worst
            target *= max(STEP, wanted / (2 * math.pi * FREQUENCY * worst.r * worst.c))
        else:
            target *= STEP
    raise SizingError(f"no R up to {target:.0f} ohm gives {ATTENUATION_DB + MARGIN_DB:g} dB at every corner")


def size(corners=None, folder=None, drawn=None):
    """The smallest MOS capacitor with the MIM over it that holds CAPACITANCE at every corner, then the least
    RF for the margin; repeated while RF's array changes the MIM over it. `drawn` maps each candidate's
    parameters to its Drawn, by default the committed table."""
    corners = corners or load_corners(LIMITS)
    if res_sizing.TYPICAL not in corners:
        raise SizingError(f"the corners hold no {res_sizing.TYPICAL}")
    table = bins(folder)
    outside = [l for l in MOS_LENGTHS if not binned(MOS_W, l, table)]
    if outside:
        raise SizingError(f"nfet_01v8 {MOS_W:g} um wide and {outside[0]:g} um long is in no model bin of the kit")
    models = Models(corners, folder, drawn)
    count, l = res_sizing.series(START, RESISTOR_W, corner=corners[res_sizing.TYPICAL], folder=folder)
    for _ in range(MOST_ROUNDS):
        found = least_resistor(smallest_capacitor(count, l, models), models)
        if (found.count, found.l) == (count, l):
            return found
        count, l = found.count, found.l
    raise SizingError(f"RF and CF did not settle in {MOST_ROUNDS} rounds")


def main():
    try:
        found = size()
    except (SizingError, spice.ModelError, spice.SpiceError, mim_sizing.SizingError) as error:
        print(f"supply filter sizing failed: {error}", file=sys.stderr)
        return 1
    print(f"driver-supply filter {read_geometry()[key(*found.parameters)].name}")
    print(f"RF in {found.count} res_high_po segments {RESISTOR_W:g} x {found.l:g} um; CF in {found.rows} rows of "
          f"{found.fingers} nfet_01v8 fingers {MOS_W:g} x {found.mos_l:g} um, gate on VF, with one cap_mim_m3_1 "
          f"{found.capm[0]:g} x {found.capm[1]:g} um over them")
    print(f"rule: at least {ATTENUATION_DB:g} dB at {FREQUENCY / 1e6:g} MHz and a pole at or under "
          f"{POLE_MAX / 1e6:g} MHz at every corner, sized for {MARGIN_DB:g} dB more, with CF at least "
          f"{CAPACITANCE * 1e12:g} pF at every corner")
    print("MOS capacitance from an ngspice .ac of one finger at the corner's supply; 2 pi f Rs C is the "
          "channel's series loss at 10 MHz")
    print(f"    {'corner':<13} {'fF/um2':>6} {'2pifRsC':>8} {'CMOS pF':>8} {'CMIM pF':>8} {'CF pF':>6} "
          f"{'RF kohm':>8} {'pole kHz':>8} {'loss dB':>7}")
    for corner in found.corners:
        print(f"    {corner.name:<13} {corner.gate.per_area * 1e15:6.3f} {corner.gate.loss_angle:8.4f} "
              f"{corner.c_mos * 1e12:8.3f} {corner.c_mim * 1e12:8.3f} {corner.c * 1e12:6.3f} "
              f"{corner.r / 1e3:8.2f} {corner.pole / 1e3:8.1f} {corner.attenuation:7.2f}")
    print(f"worst {found.worst.name}: {found.worst.attenuation:.2f} dB; least CF {found.least_c.c * 1e12:.3f} pF "
          f"at {found.least_c.name}")
    print(f"cell area {found.area:.0f} um2 with the deep-n-well island and the AVSS ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())

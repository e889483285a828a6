import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from wakrim.arrays.centroid import units
from wakrim.checks.centroid import FINGERS, CentroidError, array
from wakrim.checks.gates import ExtractionError, extract
from wakrim.sizing import dac6 as dac6_sizing

G_STRESS = 0.2e-3
GRADIENTS_MV_PER_MM = (10, 20, 50, 100, 200, 300)
BITS = 6
GENERATOR = "wakrim.analysis.gradient"


class GradientError(RuntimeError):
    pass


def shift(x, y, centre, g):
    """Threshold shift in V of a gate centroid at (x, y) um, for a gradient g in V/um along (1, 1)/sqrt(2)."""
    return g * ((x - centre[0]) + (y - centre[1])) / math.sqrt(2)


def weight_currents(found, gm_over_i, g):
    """Each weight's current in unit currents; each finger carries its share and its own shift."""
    currents = {}
    for name, members in found.weights.items():
        currents[name] = sum((1 - gm_over_i * shift(gate.x, gate.y, found.centre, g)) / found.fingers
                             for gate in members)
    return currents


def transfer(currents, bits):
    missing = [f"D{k}" for k in range(bits) if f"D{k}" not in currents]
    if missing:
        raise GradientError(f"no current for {', '.join(missing)}")
    return [sum(currents[f"D{k}"] for k in range(bits) if code >> k & 1) for code in range(2 ** bits)]


@dataclass(frozen=True)
class Linearity:
    inl_endpoint: float
    inl_bestfit: float
    endpoint_step: float
    bestfit_step: float


def linearity(y):
    """Endpoint INL in LSB of the endpoint step, best-fit INL in LSB of the least-squares slope."""
    n = len(y)
    if n < 3:
        raise GradientError(f"a transfer of {n} codes has no INL")
    step = (y[-1] - y[0]) / (n - 1)
    if not step > 0:
        raise GradientError(f"the transfer does not rise (endpoint step {step:g}), so it has no LSB")
    endpoint = max(abs((value - y[0]) / step - i) for i, value in enumerate(y))

    mean_i = (n - 1) / 2
    mean_y = sum(y) / n
    slope = sum((i - mean_i) * (value - mean_y) for i, value in enumerate(y)) / sum((i - mean_i) ** 2
                                                                                   for i in range(n))
    offset = mean_y - slope * mean_i
    bestfit = max(abs(value - offset - slope * i) for i, value in enumerate(y)) / slope
    return Linearity(endpoint, bestfit, step, slope)


def load_array(path, bits=BITS, fingers=FINGERS, cell=None):
    """The unit array of a built GDS, refused unless every weight has its exact number of gates."""
    try:
        gates = extract(path, cell)
    except ExtractionError as error:
        raise GradientError(str(error)) from None
    try:
        found = array(gates, bits, fingers)
    except CentroidError as error:
        raise GradientError(f"{path}: {error}") from None
    for name, members in found.weights.items():
        expected = units(name) * fingers
        if len(members) != expected:
            raise GradientError(f"{path}: {name} has {len(members)} gates, not {expected}")
    return found


def predict(found, gm_over_i, g, bits=BITS):
    return linearity(transfer(weight_currents(found, gm_over_i, g), bits))


def table(arrays, gm_over_i, gradients=GRADIENTS_MV_PER_MM, bits=BITS):
    """Rows of (G in mV/mm, {placement: Linearity})."""
    return [(value, {name: predict(found, gm_over_i, value * 1e-6, bits) for name, found in arrays.items()})
            for value in gradients]


def render(rows, placements):
    head = "G (mV/mm)" + "".join(f"  {name + ' endpoint':>18}  {name + ' best-fit':>18}" for name in placements)
    lines = [head]
    for value, results in rows:
        lines.append(f"{value:>9g}" + "".join(f"  {results[name].inl_endpoint:>18.4f}  "
                                               f"{results[name].inl_bestfit:>18.4f}" for name in placements))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="INL of a binary mirror array under a linear threshold gradient")
    parser.add_argument("centroid_gds")
    parser.add_argument("row_gds")
    parser.add_argument("--sizing", default=str(dac6_sizing.OUTPUT))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--fingers", type=int, default=FINGERS)
    parser.add_argument("--out", help="also write the table to this file")
    args = parser.parse_args(argv)

    try:
        gm_over_i = dac6_sizing.load(args.sizing).gm_over_i
        arrays = {"centroid": load_array(args.centroid_gds, args.bits, args.fingers),
                  "row": load_array(args.row_gds, args.bits, args.fingers)}
        rows = table(arrays, gm_over_i, bits=args.bits)
    except (GradientError, dac6_sizing.SizingError) as error:
        print(f"gradient: FAIL {error}", file=sys.stderr)
        return 1

    lines = [f"gm/I {gm_over_i:.2f} /V of the unit source nfet; shift G x (dx + dy)/sqrt(2) from the array centre; "
             "INL in LSB"]
    for name, found in arrays.items():
        lines.append(f"{name}: {found.unit_count} units, centre ({found.centre[0]:.3f}, {found.centre[1]:.3f}) um")
    lines += render(rows, list(arrays))
    stress = {name: predict(found, gm_over_i, G_STRESS, args.bits) for name, found in arrays.items()}
    lines.append(f"at the stress gradient {G_STRESS * 1e6:g} mV/mm: " + ", ".join(
        f"{name} {result.inl_endpoint:.4f} LSB" for name, result in stress.items()))
    print("\n".join(lines))
    if args.out:
        header = [f"# generated by {GENERATOR}; do not edit",
                  f"# inputs: {args.centroid_gds}, {args.row_gds}, {args.sizing}",
                  "# remade by: make gradient"]
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

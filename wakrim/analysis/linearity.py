import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 64
FULL_SCALE = 1.0
VLSB = FULL_SCALE / (CODES - 1)
CARRY = 31
CODE_TOLERANCE = 1e-6
FIGURES = ("offset_lsb", "gain_error_lsb", "inl_endpoint_lsb", "inl_bestfit_lsb", "dnl_max_lsb", "min_step_lsb",
           "dnl_carry_lsb")
DEFAULT_FILE = "transfer.txt"
GENERATOR = "wakrim.analysis.linearity"


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    """Offset and gain error in nominal LSB; every deviation and step divided by lsb, the smaller of the nominal
    and the endpoint LSB in volts."""
    offset: float
    gain_error: float
    lsb: float
    inl_endpoint: tuple
    inl_bestfit: tuple
    dnl: tuple
    steps: tuple


def check(y, nominal=VLSB):
    """The transfer as floats, refused unless it has 64 finite codes and a falling OUT of at least half the
    nominal full scale."""
    if not (math.isfinite(nominal) and nominal > 0):
        raise LinearityError(f"nominal LSB {nominal!r} is not a positive number")
    try:
        y = [float(value) for value in y]
    except (TypeError, ValueError):
        raise LinearityError("the transfer holds a value that is not a number") from None
    if len(y) != CODES:
        raise LinearityError(f"the transfer has {len(y)} codes, not {CODES}")
    bad = [i for i, value in enumerate(y) if not math.isfinite(value)]
    if bad:
        raise LinearityError(f"code {bad[0]} is {y[bad[0]]!r}")

    full = y[-1] - y[0]
    least = 0.5 * (CODES - 1) * nominal
    if full < 0:
        raise LinearityError(f"the full scale y(63) - y(0) of {full:.6g} V is negative: OUT rises with the code, "
                             "or y is not V(AVDD) - V(OUT)")
    if full < least:
        raise LinearityError(f"the full scale y(63) - y(0) of {full:.6g} V is under half the nominal "
                             f"{2 * least:.6g} V")
    return y


def fit(y):
    """Intercept and slope of the least-squares line through (i, y(i))."""
    n = len(y)
    mean_i = (n - 1) / 2
    mean_y = math.fsum(y) / n
    slope = (math.fsum((i - mean_i) * (value - mean_y) for i, value in enumerate(y))
             / math.fsum((i - mean_i) ** 2 for i in range(n)))
    return mean_y - slope * mean_i, slope


def analyse(y, nominal=VLSB):
    y = check(y, nominal)
    last = CODES - 1

    # per-code correction, in nominal LSB
    offset = y[0] / nominal
    gain_error = (y[-1] - y[0]) / nominal - last
    corrected = [value / nominal - offset - i / last * gain_error for i, value in enumerate(y)]

    # deviations leave nominal LSB for the smaller of it and the endpoint LSB
    endpoint_lsb = (y[-1] - y[0]) / last
    lsb = min(nominal, endpoint_lsb)
    scale = nominal / lsb
    intercept, slope = fit(y)
    return Linearity(
        offset=offset,
        gain_error=gain_error,
        lsb=lsb,
        inl_endpoint=tuple((value - i) * scale for i, value in enumerate(corrected)),
        inl_bestfit=tuple((value - intercept - slope * i) / lsb for i, value in enumerate(y)),
        dnl=tuple((corrected[i + 1] - corrected[i] - 1) * scale for i in range(last)),
        steps=tuple((y[i + 1] - y[i]) / lsb for i in range(last)),
    )


def largest(values):
    return max(abs(value) for value in values)


def figures(y, nominal=VLSB, names=FIGURES):
    """The named figures of a transfer y(i) = V(AVDD) - V(OUT), in the order asked."""
    if isinstance(names, str):
        names = (names,)
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        raise LinearityError(f"no figure named {', '.join(unknown)}; figures are {', '.join(FIGURES)}")
    if not names:
        raise LinearityError("no figure asked for")
    result = analyse(y, nominal)
    every = {
        "offset_lsb": result.offset,
        "gain_error_lsb": result.gain_error,
        "inl_endpoint_lsb": largest(result.inl_endpoint),
        "inl_bestfit_lsb": largest(result.inl_bestfit),
        "dnl_max_lsb": largest(result.dnl),
        "min_step_lsb": min(result.steps),
        "dnl_carry_lsb": result.dnl[CARRY],
    }
    return {name: every[name] for name in names}


def difference(y, reference, nominal=VLSB):
    """The largest |y(i) - reference(i)| over the 64 codes and its code, in the smaller of the nominal LSB and the
    reference's endpoint LSB; the earlier code on a tie to 1e-9 LSB."""
    y = check(y, nominal)
    reference = check(reference, nominal)
    lsb = min(nominal, (reference[-1] - reference[0]) / (CODES - 1))
    deviations = [abs(a - b) / lsb for a, b in zip(y, reference)]
    code = max(range(CODES), key=lambda i: (round(deviations[i], 9), -i))
    return deviations[code], code


def transfer(path):
    """y of each code from an ngspice wrdata file over the code: 'code y', or 'code y code z ...' with the sweep
    repeated before each further vector. Lines that begin with # ahead of the first value are a note."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LinearityError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None

    y = []
    columns = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or (columns is None and words[0].startswith("#")):
            continue
        where = f"{path}, line {number}"
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LinearityError(f"{where}: not a line of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LinearityError(f"{where}: a value is not finite: {line.strip()!r}")
        if columns is None:
            if len(values) % 2:
                raise LinearityError(f"{where}: {len(values)} column{'s' if len(values) > 1 else ''}, "
                                     "not 'code y' or 'code y code z ...'")
            columns = len(values)
        elif len(values) != columns:
            raise LinearityError(f"{where}: {len(values)} columns, where the first line has {columns}")
        code = values[0]
        if any(values[k] != code for k in range(2, columns, 2)):
            raise LinearityError(f"{where}: the repeated sweep columns differ from the code {words[0]}")

        expected = len(y)
        if expected >= CODES:
            raise LinearityError(f"{where}: more than {CODES} codes")
        if abs(code - expected) > CODE_TOLERANCE:
            raise LinearityError(f"{where}: code {words[0]}, expected {expected} (codes 0 to {CODES - 1} in order)")
        y.append(values[1])

    if len(y) != CODES:
        raise LinearityError(f"{path}: {len(y)} codes, not {CODES}")
    return y


def render(values):
    # round away the last bits so that an ideal transfer prints 0.000000 rather than -0.000000 or 3e-15
    return [f"{name} = {round(value, 6) + 0.0:.6f}" for name, value in values.items()]


def fail(message):
    print(f"linearity: FAIL {message}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="linearity figures of the dac6 transfer y = V(AVDD) - V(OUT)")
    parser.add_argument("file", nargs="?",
                        help=f"wrdata file of the 64-code sweep (default: $SIGNOFF_DIR/{DEFAULT_FILE})")
    parser.add_argument("--figures", help=f"comma-separated subset of {','.join(FIGURES)}")
    parser.add_argument("--against", metavar="FILE",
                        help="a second transfer of the same block; prints the largest difference instead of figures")
    parser.add_argument("--within", type=float, metavar="LSB",
                        help="with --against, fail when any code differs by more than this")
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            return fail("no file given and SIGNOFF_DIR is not set")
        path = os.path.join(folder, DEFAULT_FILE)
    names = FIGURES if args.figures is None else tuple(name.strip() for name in args.figures.split(",")
                                                         if name.strip())

    # every figure is computed before the first is printed, so a refusal prints none
    try:
        y = transfer(path)
    except LinearityError as error:
        return fail(error)

    if args.against is not None:
        if args.within is None or not (math.isfinite(args.within) and args.within > 0):
            return fail("--against needs --within, a positive number of LSB")
        try:
            largest, code = difference(y, transfer(args.against))
        except LinearityError as error:
            return fail(error)
        print(f"largest_difference_lsb = {round(largest, 6) + 0.0:.6f}")
        print(f"at_code = {code}")
        if largest > args.within:
            return fail(f"{path} differs from {args.against} by {largest:.6f} LSB at code {code}, "
                        f"more than {args.within:g}")
        return 0
    if args.within is not None:
        return fail("--within needs --against")

    try:
        values = figures(y, names=names)
    except LinearityError as error:
        return fail(f"{path}: {error}")
    print("\n".join(render(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

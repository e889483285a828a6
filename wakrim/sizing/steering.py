import math
import sys

from wakrim.sizing import dac6

RIPPLE_HZ = 10e6
ROW = "B5"


class LimitError(ValueError):
    pass


def b5_db(path=dac6.LIMITS):
    try:
        value = dac6.spec_row(path, ROW).get("min")
    except dac6.SizingError as error:
        raise LimitError(str(error)) from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LimitError(f"{path}: {ROW} has no positive min in dB, got {value!r}")
    return float(value)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LimitError(f"{name} must be a positive number, got {value!r}")


def coupling_limit_ff(rejection_db, units, r_load, hz=RIPPLE_HZ):
    """Largest coupling from one on switch's gate to OUT that alone keeps DVDD ripple rejection at rejection_db.

    At code 111111 the gates of all units follow DVDD, and each couples C into OUT, whose load R goes to AVDD.
    The ripple on OUT is 2 pi f R units C times the DVDD ripple while R is far under 1/(2 pi f C_OUT), so
    C = 10^(-rejection_db/20) / (2 pi f R units). No attenuation of the drivers' supply filter is counted.
    """
    _positive("rejection", rejection_db)
    _positive("load resistance", r_load)
    _positive("frequency", hz)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise LimitError(f"units must be a whole number of at least 1, got {units!r}")
    return 1e15 * 10 ** (-rejection_db / 20) / (2 * math.pi * hz * r_load * units)


def rejection_db(c_unit_ff, units, r_load, hz=RIPPLE_HZ):
    _positive("coupling", c_unit_ff)
    _positive("load resistance", r_load)
    return -20 * math.log10(2 * math.pi * hz * r_load * units * c_unit_ff * 1e-15)


def limit(sizing_path=dac6.OUTPUT, limits_path=dac6.LIMITS):
    sizing = dac6.load(sizing_path)
    return coupling_limit_ff(b5_db(limits_path), sizing.units, sizing.r_load_max)


def main():
    try:
        sizing = dac6.load()
        db = b5_db()
        value = coupling_limit_ff(db, sizing.units, sizing.r_load_max)
    except (LimitError, dac6.SizingError) as error:
        print(f"steering pair limit failed: {error}", file=sys.stderr)
        return 1
    print(f"B5 {db:g} dB at {RIPPLE_HZ / 1e6:g} MHz, {sizing.units} units, largest load {sizing.r_load_max:.1f} ohm "
          f"({sizing.worst_headroom_corner})")
    print(f"coupling of one on switch's gate to OUT at most {value:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

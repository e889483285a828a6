import math

from wakrim import tech

LEAST_WIDTH = {"met1": tech.RULES["m1.1"], "met2": tech.RULES["m2.1"], "met3": tech.RULES["m3.1"]}


def width(layer, current):
    """Wire width in um for an average current in mA: the layer's least width or I / J, whichever is larger,
    rounded up to an even number of grid steps so that a wire centred on a track keeps its edges on the grid."""
    if current < 0 or not math.isfinite(current):
        raise ValueError(f"current must be a finite number of mA, not negative, got {current!r}")
    step = 2 * tech.GRID
    needed = max(LEAST_WIDTH[layer], current / tech.CURRENT_LIMIT[layer])
    return round(math.ceil(needed / step - 1e-9) * step, 4)


def cuts(cut, current):
    """Cuts that a layer change needs for an average current in mA."""
    if current < 0 or not math.isfinite(current):
        raise ValueError(f"current must be a finite number of mA, not negative, got {current!r}")
    return max(1, math.ceil(current / tech.CURRENT_LIMIT[cut] - 1e-9))

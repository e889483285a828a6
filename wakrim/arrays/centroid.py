"""Placement of a binary-weighted unit array with one reference unit on a square grid.

Weight k (net D<k>) has 2**k units; the reference (REF) has one. Positions are (row, column) from the
lower left. The common-centroid placement fills the grid with point-symmetric pairs of positions, so that
every weight of two or more units has its centroid at the array centre. The two single units (D0 and
REF) take the diagonal pair of the four central positions, point-symmetric about the centre and
0.71 pitch from it. The row placement fills the same grid row by row, from the lower left, for
comparison. Positions that hold no unit are left as None and are drawn as dummies.
"""

import math

MAX_BITS = 6


class PlacementError(ValueError):
    pass


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, int):
        raise PlacementError(f"bits must be a whole number, got {bits!r}")
    if not 1 <= bits <= MAX_BITS:
        raise PlacementError(f"bits must lie from 1 to {MAX_BITS}, got {bits}")
    return bits


def names(bits):
    """Net names from the reference up: REF, D0, D1, ..."""
    return ["REF"] + [f"D{k}" for k in range(check_bits(bits))]


def units(name):
    return 1 if name == "REF" else 2 ** int(name[1:])


def side(bits):
    """The smallest even side whose square holds the 2**bits units."""
    total = 2 ** check_bits(bits)
    s = math.isqrt(total - 1) + 1
    return s + s % 2


def mirror(position, s):
    r, c = position
    return (s - 1 - r, s - 1 - c)


def _pairs(s):
    """Point-symmetric pairs of positions, each given by its member nearer the lower left."""
    found = []
    for r in range(s):
        for c in range(s):
            other = mirror((r, c), s)
            if (r, c) < other:
                found.append((r, c))
    return found


def _radius_order(position, s):
    centre = (s - 1) / 2
    dy, dx = position[0] - centre, position[1] - centre
    return (round(math.hypot(dx, dy), 9), round(math.atan2(dy, dx), 9), position)


def centroid_placement(bits):
    s = side(bits)
    m = s // 2
    grid = {(r, c): None for r in range(s) for c in range(s)}
    grid[(m - 1, m - 1)] = "D0"
    grid[(m, m)] = "REF"
    pairs = [p for p in _pairs(s) if p != (m - 1, m - 1)]
    pairs.sort(key=lambda p: _radius_order(p, s))
    # pairs a class still needs; None stands for the positions left as dummies
    need = {f"D{k}": 2 ** (k - 1) for k in range(1, bits)}
    need[None] = len(pairs) - sum(need.values())
    share = {name: count / len(pairs) for name, count in need.items()}
    given = {name: 0 for name in need}
    order = list(need)
    for done, pair in enumerate(pairs, 1):
        # the class furthest behind its share of the pairs placed so far takes this pair
        open_ = [name for name in order if given[name] < need[name]]
        pick = max(open_, key=lambda name: (share[name] * done - given[name], -order.index(name)))
        given[pick] += 1
        grid[pair] = pick
        grid[mirror(pair, s)] = pick
    return grid


def row_placement(bits):
    s = side(bits)
    grid = {(r, c): None for r in range(s) for c in range(s)}
    sequence = [name for name in names(bits) for _ in range(units(name))]
    for index, name in enumerate(sequence):
        grid[(index // s, index % s)] = name
    return grid


def centroids(grid):
    """Centroid of each net's positions, in pitches, with the array centre at (0, 0)."""
    s = math.isqrt(len(grid))
    centre = (s - 1) / 2
    sums = {}
    for (r, c), name in grid.items():
        if name is None:
            continue
        x, y, n = sums.get(name, (0.0, 0.0, 0))
        sums[name] = (x + c - centre, y + r - centre, n + 1)
    return {name: (x / n, y / n) for name, (x, y, n) in sums.items()}


def render(grid):
    """The grid as text, top row first, for reports and tests."""
    s = math.isqrt(len(grid))
    rows = []
    for r in reversed(range(s)):
        rows.append(" ".join(f"{grid[(r, c)] or '.':>3}" for c in range(s)))
    return "\n".join(rows)

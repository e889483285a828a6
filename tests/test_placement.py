from collections import Counter

import pytest

from wakrim.arrays import centroid


@pytest.mark.parametrize("bits, side", [(1, 2), (2, 2), (3, 4), (4, 4), (5, 6), (6, 8)])
def test_side(bits, side):
    assert centroid.side(bits) == side


@pytest.mark.parametrize("place", [centroid.centroid_placement, centroid.row_placement])
@pytest.mark.parametrize("bits", range(1, 7))
def test_unit_counts(place, bits):
    counts = Counter(place(bits).values())
    for name in centroid.names(bits):
        assert counts[name] == centroid.units(name)
    assert counts[None] == centroid.side(bits) ** 2 - 2 ** bits


@pytest.mark.parametrize("bits", range(1, 7))
def test_centroid_placement_is_point_symmetric(bits):
    grid = centroid.centroid_placement(bits)
    s = centroid.side(bits)
    for position, name in grid.items():
        if name not in ("D0", "REF"):
            assert grid[centroid.mirror(position, s)] == name
    m = s // 2
    assert grid[(m - 1, m - 1)] == "D0" and grid[(m, m)] == "REF"


@pytest.mark.parametrize("bits", range(1, 7))
def test_centroids_at_the_centre(bits):
    found = centroid.centroids(centroid.centroid_placement(bits))
    for name, (x, y) in found.items():
        if name in ("D0", "REF"):
            assert abs(x) == abs(y) == 0.5
        else:
            assert (x, y) == (0, 0)


def test_row_placement_by_hand():
    grid = centroid.row_placement(6)
    assert [grid[(0, c)] for c in range(8)] == ["REF", "D0", "D1", "D1", "D2", "D2", "D2", "D2"]
    # D5 fills the top four rows: its centroid is 2 pitches above the centre
    assert centroid.centroids(grid)["D5"] == (0, 2)


def test_weights_spread_over_the_radius():
    grid = centroid.centroid_placement(6)
    centre = 3.5
    # square rings 0.5 to 3.5 pitches from the centre; the innermost holds only D0, REF and one pair
    for name, inner in (("D3", 1.5), ("D4", 1.5), ("D5", 0.5)):
        radii = [max(abs(r - centre), abs(c - centre)) for (r, c), n in grid.items() if n == name]
        assert min(radii) == inner and max(radii) == 3.5


@pytest.mark.parametrize("bits", [0, 7, -1])
def test_bits_outside_fail(bits):
    with pytest.raises(centroid.PlacementError):
        centroid.centroid_placement(bits)


@pytest.mark.parametrize("bits", ["6", 6.0, None, True])
def test_garbled_bits_fail(bits):
    with pytest.raises(centroid.PlacementError, match="whole number"):
        centroid.side(bits)

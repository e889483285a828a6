import math
import re

import klayout.db as kdb
import pytest

from wakrim.arrays import centroid, mirror
from wakrim.devices.mos import ParameterError
from wakrim.views import pins as pinlist


def gates(cell):
    return cell.drawing.region("poly") & cell.drawing.region("diff")


@pytest.fixture(scope="module")
def b4():
    return mirror.mirror_array(4, 12, 3, 2)


def test_name_encodes_parameters():
    assert mirror.cell_name(6, 12, 3, 2) == "mirror_b6_w12_l3_f2"
    assert mirror.cell_name(6, 12, 3, 2, "row") == "mirror_b6_w12_l3_f2_row"


def test_ports():
    assert mirror.ports(4) == ["D0", "D1", "D2", "D3", "REF", "G", "S", "B"]


def test_pins_match_ports(b4):
    read = pinlist.read(pinlist.write(b4))
    assert sorted(pin.name for pin in read) == sorted(b4.ports)
    assert b4.spice.splitlines()[0].split()[2:] == b4.ports


@pytest.mark.parametrize("bits", [1, 4])
def test_schematic_counts_units(bits):
    spice = mirror.schematic(bits, 12, 3, 2)
    for name in centroid.names(bits):
        fingers = [line for line in spice.splitlines() if re.match(rf"X{name}_\d+_\d+ ", line)]
        assert len(fingers) == 2 * centroid.units(name)
    assert " m=" not in spice


def test_every_position_is_drawn_with_a_dummy_ring(b4):
    s = centroid.side(4)
    assert gates(b4).count() == 2 * (s + 2) ** 2


def test_drain_vias_one_a_unit(b4):
    # one via1 a unit on its drain column, one a position on the source line, two a row at the spines
    s = centroid.side(4)
    vias = b4.drawing.region("via").count()
    assert vias == 2 ** 4 + s * (s + 2) + s + (s + 2)


@pytest.mark.parametrize("bits", [0, 7])
def test_bits_just_outside_fail(bits):
    with pytest.raises(centroid.PlacementError, match="bits must lie"):
        mirror.mirror_array(bits, 12, 3, 2)


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_fingers_fail(fingers):
    with pytest.raises(ParameterError, match="even number of fingers"):
        mirror.mirror_array(1, 12, 3, fingers)


def test_length_just_under_least_fails():
    with pytest.raises(ParameterError, match="least length"):
        mirror.mirror_array(1, 12, 0.145, 2)


def test_finger_width_just_under_tracks_fails():
    # seven drain tracks at 0.46 um need 3.22 um of finger width
    mirror.array_layout(6, 6.44, 3, 2)
    with pytest.raises(ValueError, match="drain tracks"):
        mirror.array_layout(6, 6.43, 3, 2)


@pytest.mark.parametrize("args, message", [((4, "12", 3, 2), "must be a number"), ((4, 12, 3, 2.0), "even"),
                                           (("4", 12, 3, 2), "whole number"), ((4, 12, 3, 2, "diagonal"),
                                                                              "placement must be")])
def test_garbled_parameters_fail(args, message):
    with pytest.raises(ValueError, match=message):
        mirror.mirror_array(*args)


def test_row_placement_is_a_separate_cell():
    cell = mirror.mirror_array(1, 12, 3, 2, "row")
    assert cell.name == "mirror_b1_w12_l3_f2_row"

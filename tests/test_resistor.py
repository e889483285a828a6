import math
import re

import pytest

from wakrim import spice, tech
from wakrim.arrays import resistors
from wakrim.devices import resistor
from wakrim.devices.mos import ParameterError
from wakrim.views import pins as pinlist

KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def boxes(primitive, layer):
    return [(box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)
            for box in (polygon.bbox() for polygon in primitive.drawing.region(layer).each())]


def instances(primitive):
    return [line.split() for line in primitive.spice.splitlines() if line.startswith("X")]


def assert_pins_match_ports(primitive):
    read = pinlist.read(pinlist.write(primitive))
    assert sorted(pin.name for pin in read) == sorted(primitive.ports)
    assert primitive.spice.splitlines()[0].split()[2:] == primitive.ports


# segment
def test_names_encode_parameters():
    assert resistor.cell_name(1.41, 5.685) == "res_high_po_w1p41_l5p685"
    assert resistors.series_name(1.41, 20.505, 10, 1) == "res_w1p41_l20p505_s10_d1"
    assert resistors.pair_name(1.41, 5.685, 1) == "res_pair_w1p41_l5p685_d1"


@pytest.mark.parametrize("w", KIT_WIDTHS)
def test_each_kit_width_has_its_kit_model(w):
    name = resistor.model(w)
    assert name == f"sky130_fd_pr__res_high_po_{w:.2f}".replace(".", "p")
    text = (spice.kit_folder() / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    assert re.search(rf"^\.subckt {name} r0 r1 sub mult=1 l=1$", text, re.M)


@pytest.mark.parametrize("w", [0.345, 0.355, 1.405, 1.415, 5.735, 1.0])
def test_widths_off_the_kit_list_fail(w):
    with pytest.raises(ParameterError, match="fixed widths"):
        resistor.segment(w, 5)


def test_length_just_under_least_fails():
    # p+poly.1a (0.35 um) between the heads, plus licon.8a (0.08 um) that Magic takes at each end
    assert resistor.LEAST_L == 0.51
    resistor.segment(0.35, 0.51)
    with pytest.raises(ParameterError, match="least length 0.51 um"):
        resistor.segment(0.35, 0.505)


@pytest.mark.parametrize("w, l, message", [
    ("1.41", 5, "w must be a number"),
    (1.41, None, "l must be a number"),
    (1.41, math.nan, "l must be a number"),
    (True, 5, "w must be a number"),
    (1.41, 5.6851, "grid"),
])
def test_garbled_parameters_fail(w, l, message):
    with pytest.raises(ParameterError, match=message):
        resistor.segment(w, l)


@pytest.mark.parametrize("w", KIT_WIDTHS)
def test_segment_geometry(w):
    cell = resistor.segment(w, 2.0)
    # the extracted l is the length of the poly_res marker, and w the poly width
    (body,) = boxes(cell, "poly_res")
    assert body[2] - body[0] == pytest.approx(w) and body[3] - body[1] == pytest.approx(2.0)
    (poly,) = boxes(cell, "poly")
    assert poly[3] - poly[1] == pytest.approx(2.0 + 2 * 2.08)
    slots = boxes(cell, "licon")
    head_slots = [box for box in slots if box[3] - box[1] > 1]
    assert head_slots and len(head_slots) % 2 == 0
    assert all(box[3] - box[1] == pytest.approx(0.17) for box in slots if box not in head_slots)
    for x1, y1, x2, y2 in head_slots:
        assert (round(x2 - x1, 4), round(y2 - y1, 4)) == (0.19, 2.0)
        assert x1 - body[0] >= 0.08 - 1e-9 and body[2] - x2 >= 0.08 - 1e-9
    (rpm,) = boxes(cell, "rpm")
    assert min(rpm[2] - rpm[0], rpm[3] - rpm[1]) >= 1.27 - 1e-9
    assert poly[0] - rpm[0] >= 0.2 - 1e-9 and rpm[3] - poly[3] >= 0.2 - 1e-9


def test_head_slots_fill_the_width():
    # 0.19 um slots 0.51 um apart, at least 0.08 um inside each side: 1, 1, 2, 4 and 8 a head
    slots = [[box for box in boxes(resistor.segment(w, 2.0), "licon") if box[3] - box[1] > 1] for w in KIT_WIDTHS]
    assert [len(found) // 2 for found in slots] == [1, 1, 2, 4, 8]


def test_segment_views():
    cell = resistor.segment(1.41, 5.685)
    assert_pins_match_ports(cell)
    assert instances(cell) == [["XR1", "A", "B", "SUB", "sky130_fd_pr__res_high_po_1p41", "l=5.685"]]


# arrays
@pytest.fixture(scope="module")
def r1():
    return resistors.series_array(1.41, 20.505, 10)


@pytest.fixture(scope="module")
def pair():
    return resistors.load_pair(1.41, 5.685)


def test_series_views(r1):
    assert_pins_match_ports(r1)
    chain = instances(r1)
    assert len(chain) == 10 and " m=" not in r1.spice
    assert chain[0][1] == "A" and chain[-1][2] == "B"
    for first, second in zip(chain, chain[1:]):
        assert first[2] == second[1]
    assert {row[3] for row in chain} == {"SUB"} and {row[5] for row in chain} == {"l=20.505"}


@pytest.mark.parametrize("count, ends", [(1, "B top"), (2, "B bottom"), (3, "B top")])
def test_series_ends(count, ends):
    cell = resistors.series_array(0.35, 1.0, count)
    pins = {pin.name: pin.box for pin in cell.pins}
    assert pins["A"].centre[1] < 0
    assert (pins["B"].centre[1] > 1.0) == (ends == "B top")


def test_series_draws_every_segment_and_dummy(r1):
    assert len(boxes(r1, "poly_res")) == 10 + 2
    assert len(boxes(resistors.series_array(1.41, 2.0, 3, dummies=2), "poly_res")) == 3 + 4


def test_series_joins_alternate_ends(r1):
    # the ring merges with the dummy ties; nine straps join eighteen heads, and A and B stay alone
    pieces = sorted((polygon.bbox() for polygon in r1.drawing.region("met1").each()), key=lambda box: box.area())
    ring, heads = pieces[-1], pieces[:-1]
    assert len(heads) == 11
    top = [box for box in heads if box.bottom > 0]
    assert len(top) == 5 and len(heads) - len(top) == 6
    pitch = round(resistor.pitch(1.41) / tech.DBU)
    assert sorted(box.width() // pitch for box in heads) == [0] * 2 + [1] * 9


@pytest.mark.parametrize("count, dummies, message", [
    (0, 1, "count must be at least 1"),
    (1, 0, "dummies must be at least 1"),
    (2.0, 1, "count must be a whole number"),
    (True, 1, "count must be a whole number"),
    (2, "1", "dummies must be a whole number"),
])
def test_series_parameters_just_outside_fail(count, dummies, message):
    with pytest.raises(ParameterError, match=message):
        resistors.series_array(1.41, 2.0, count, dummies)


def test_series_refuses_a_bad_segment():
    with pytest.raises(ParameterError, match="fixed widths"):
        resistors.series_array(1.4, 2.0, 2)
    with pytest.raises(ParameterError, match="least length"):
        resistors.series_array(1.41, 0.5, 2)


def test_pair_views(pair):
    assert_pins_match_ports(pair)
    assert pair.ports == ["OUT", "OUTB", "AVDD", "B"]
    assert instances(pair) == [["XR1", "OUT", "AVDD", "B", "sky130_fd_pr__res_high_po_1p41", "l=5.685"],
                               ["XR2", "OUTB", "AVDD", "B", "sky130_fd_pr__res_high_po_1p41", "l=5.685"]]


def test_pair_is_its_own_mirror_image(pair):
    bodies = sorted(boxes(pair, "poly_res"))
    assert len(bodies) == 4
    centre = (bodies[0][0] + bodies[-1][2]) / 2
    pins = {pin.name: pin.box for pin in pair.pins}
    assert centre - pins["OUT"].x2 == pytest.approx(pins["OUTB"].x1 - centre, abs=1e-6)
    assert pins["OUT"].y1 == pins["OUTB"].y1
    assert pins["AVDD"].centre[0] == pytest.approx(centre, abs=1e-6)


@pytest.mark.parametrize("dummies", [0, -1, 1.5])
def test_pair_dummies_just_outside_fail(dummies):
    with pytest.raises(ParameterError, match="dummies"):
        resistors.load_pair(1.41, 5.685, dummies)

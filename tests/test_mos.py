import re

import pytest

from wakrim.devices.mos import ParameterError, cell_name, mos
from wakrim.views import pins as pinlist


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_least_width_and_length_pass(kind):
    cell = mos(kind, 0.42, 0.15)
    assert cell.name == f"{kind}_w0p42_l0p15_f1_d0"


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_just_under_least_fails(kind):
    with pytest.raises(ParameterError, match="least width 0.42"):
        mos(kind, 0.415, 0.15)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_finger_width_just_under_least_fails(kind):
    with pytest.raises(ParameterError, match="finger width 0.415"):
        mos(kind, 0.83, 0.15, fingers=2)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_length_just_under_least_fails(kind):
    with pytest.raises(ParameterError, match="least length 0.15"):
        mos(kind, 1, 0.145)


@pytest.mark.parametrize("args, message", [
    (("nfet", "1u", 0.15), "w must be a number"),
    (("nfet", 1, None), "l must be a number"),
    (("nfet", float("nan"), 0.15), "w must be a number"),
    (("nfet", 1, 0.15, 1.5), "fingers must be a whole number"),
    (("nfet", 1, 0.15, 0), "at least one finger"),
    (("nfet", 1, 0.15, 1, -1), "dummies must not be negative"),
    (("nfet", 1, 0.15, True), "fingers must be a whole number"),
    (("nokit_fet", 1, 0.15), "is not one of"),
    (("nfet", 1.0013, 0.15), "grid"),
    (("pfet", 1, 0.1513), "grid"),
])
def test_garbled_parameter_fails_clearly(args, message):
    with pytest.raises(ParameterError, match=message):
        mos(*args)


def test_missing_parameter_fails():
    with pytest.raises(TypeError, match="l"):
        mos("nfet", 1)


def test_cell_names_encode_parameters():
    assert cell_name("nfet", 12, 3, 2, 1) == "nfet_w12_l3_f2_d1"
    assert cell_name("pfet", 0.42, 0.15, 1, 0) == "pfet_w0p42_l0p15_f1_d0"


@pytest.mark.parametrize("row", [("nfet", 12, 3, 2, 1), ("nfet", 1, 0.15, 1, 2), ("pfet", 4, 0.5, 2, 1),
                                 ("pfet", 2.52, 0.15, 3, 0)])
def test_subcircuit_fingers_and_ports(row):
    cell = mos(*row)
    lines = cell.spice.splitlines()
    assert lines[0] == f".subckt {cell.name} D G S B"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == row[3]
    finger_w = row[1] / row[3]
    for line in devices:
        w = float(re.search(r" w=(\S+)", line).group(1))
        assert w == pytest.approx(finger_w, abs=1e-4)


@pytest.mark.parametrize("row", [("nfet", 12, 3, 2, 1), ("pfet", 2, 0.15, 1, 1), ("nfet", 3, 0.5, 3, 0)])
def test_pin_list_matches_ports(row):
    cell = mos(*row)
    read = pinlist.read(pinlist.write(cell))
    assert sorted({pin.name for pin in read}) == sorted(cell.ports)
    ports = cell.spice.splitlines()[0].split()[2:]
    assert ports == cell.ports


def test_dummies_sit_on_the_bulk():
    cell = mos("nfet", 2, 0.5, 2, 2)
    gates = cell.drawing.region("poly") & cell.drawing.region("diff")
    assert gates.count() == 2 + 2 * 2


def test_pfet_sits_in_nwell():
    cell = mos("pfet", 2, 0.15, 1, 1)
    well = cell.drawing.region("nwell")
    assert (cell.drawing.region("diff") - well).is_empty()
    assert (cell.drawing.region("tap") - well).is_empty()
    assert mos("nfet", 2, 0.15, 1, 1).drawing.region("nwell").is_empty()

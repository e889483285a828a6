import math
import os
import re

import pytest

from wakrim.arrays import steering
from wakrim.checks.gates import Gate, extract
from wakrim.devices.mos import ParameterError
from wakrim.views import pins as pinlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILT = [("steer_w1p2_l0p15_f2", 2), ("steer_w2_l0p15_f4", 4)]


def gate(x, net, y=0.25):
    return Gate(kind="nfet", x=x, y=y, w=0.5, l=0.15, gate=net, sides=("X", "OUT"), bulk="B", island=0)


@pytest.fixture(scope="module")
def built_gates():
    found = {}
    for name, _ in BUILT:
        path = os.path.join(ROOT, "build", "gds", f"{name}.gds")
        if not os.path.exists(path):
            pytest.fail(f"{path} is missing: run make first")
        found[name] = extract(path)
    return found


# parameters
def test_name_encodes_parameters():
    assert steering.cell_name(1, 0.15, 2) == "steer_w1_l0p15_f2"
    assert steering.cell_name(2.5, 0.5, 4) == "steer_w2p5_l0p5_f4"


def test_least_finger_width_passes_and_just_under_fails():
    steering.pair_layout(0.84, 0.15, 2)
    with pytest.raises(ParameterError, match="finger width 0.415 um is under the least width 0.42"):
        steering.pair_layout(0.83, 0.15, 2)


def test_least_length_passes_and_just_under_fails():
    steering.pair_layout(1, 0.15, 2)
    with pytest.raises(ParameterError, match="length 0.145 um is under the least length 0.15"):
        steering.pair_layout(1, 0.145, 2)


@pytest.mark.parametrize("fingers", [0, 1, 3, 5])
def test_fingers_other_than_even_fail(fingers):
    with pytest.raises(ParameterError, match="even number of fingers"):
        steering.steering_pair(2.52, 0.15, fingers)


@pytest.mark.parametrize("args, message", [
    (("1u", 0.15, 2), "w must be a number"),
    ((1, None, 2), "l must be a number"),
    ((1, float("inf"), 2), "l must be a number"),
    ((1, 0.15, 2.0), "fingers must be a whole number"),
    ((1, 0.15, True), "fingers must be a whole number"),
    ((1, 0.15, "2"), "fingers must be a whole number"),
    ((1.0013, 0.15, 2), "grid"),
    ((1, 0.1513, 2), "grid"),
])
def test_garbled_parameter_fails_clearly(args, message):
    with pytest.raises(ParameterError, match=message):
        steering.steering_pair(*args)


def test_missing_parameter_fails():
    with pytest.raises(TypeError, match="fingers"):
        steering.steering_pair(1, 0.15)


# topology
@pytest.mark.parametrize("fingers, expected", [
    (2, "M4 M3 M3 M4"),
    (4, "M4 M3 M3 M4 M4 M3 M3 M4"),
])
def test_order_is_abba(fingers, expected):
    assert " ".join(steering.order(fingers)) == expected


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_every_source_region_is_shared_by_both_devices(fingers):
    devices = steering.order(fingers)
    nets = steering.region_nets(fingers)
    for j, net in enumerate(nets):
        beside = {devices[i] for i in (j - 1, j) if 0 <= i < len(devices)}
        if net == "X":
            assert beside == {"M3", "M4"}
        else:
            assert beside == {"M3" if net == "OUT" else "M4"}


def test_schematic_devices_and_ports():
    lines = steering.schematic(2, 0.15, 4).splitlines()
    assert lines[0] == ".subckt steer_w2_l0p15_f4 OUT OUTB X GP GN B"
    devices = [line.split() for line in lines if line.startswith("X")]
    m3 = [d for d in devices if d[0].startswith("XM3")]
    m4 = [d for d in devices if d[0].startswith("XM4")]
    assert len(m3) == len(m4) == 4
    assert all(d[1:5] == ["OUT", "GP", "X", "B"] for d in m3)
    assert all(d[1:5] == ["OUTB", "GN", "X", "B"] for d in m4)
    assert all("w=0.5" in d and "l=0.15" in d for d in devices)
    assert not any(field.startswith("m=") for d in devices for field in d)


# pins
@pytest.mark.parametrize("args", [(1, 0.15, 2), (2, 0.15, 4), (1.5, 0.5, 2)])
def test_pins_match_ports(args):
    cell = steering.steering_pair(*args)
    read = pinlist.read(pinlist.write(cell))
    assert sorted(pin.name for pin in read) == sorted(steering.PORTS)
    assert cell.spice.splitlines()[0].split()[2:] == steering.PORTS == cell.ports


@pytest.mark.parametrize("name, fingers", BUILT)
def test_committed_views_match_the_generator(name, fingers):
    w = float(re.search(r"_w(\w+?)_l", name).group(1).replace("p", "."))
    cell = steering.steering_pair(w, 0.15, fingers)
    with open(os.path.join(ROOT, "cells", f"{name}.pins")) as handle:
        committed = pinlist.read(handle.read())
    assert [(p.name, p.layer) for p in committed] == [(p.name, p.layer) for p in cell.pins]
    with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
        assert cell.spice in handle.read()


@pytest.mark.parametrize("name, fingers", BUILT)
def test_labelled_pins_reach_their_devices(built_gates, name, fingers):
    gates = built_gates[name]
    active = [g for g in gates if g.gate in ("GP", "GN")]
    assert len(active) == 2 * fingers
    for g in active:
        drain = "OUT" if g.gate == "GP" else "OUTB"
        assert sorted(g.sides) == sorted(["X", drain]) and g.bulk == "B"
    dummies = [g for g in gates if g.gate not in ("GP", "GN")]
    assert len(dummies) == 2 and all(g.gate == "B" and g.sides == ("B", "B") for g in dummies)
    assert len({g.island for g in active}) == 1
    assert all(g.island != active[0].island for g in dummies)


# interdigitation
def test_centroids_of_a_planted_row():
    gates = [gate(0, "GN"), gate(1, "GP"), gate(2, "GP"), gate(3, "GN")]
    found = steering.centroids(gates)
    assert found["GP"] == pytest.approx((1.5, 0.25)) and found["GN"] == pytest.approx((1.5, 0.25))
    assert steering.centroid_offset(gates) == pytest.approx(0)


@pytest.mark.parametrize("order", [("GP", "GN"), ("GN", "GP")])
def test_offset_of_an_unbalanced_row_either_way(order):
    # A A B B: the centroids lie 2 pitches apart whichever device comes first
    first, second = order
    gates = [gate(0, first), gate(1, first), gate(2, second), gate(3, second)]
    assert steering.centroid_offset(gates) == pytest.approx(2.0)


@pytest.mark.parametrize("dy", [0.1, -0.1])
def test_offset_counts_both_axes(dy):
    gates = [gate(0, "GN"), gate(1, "GP", 0.25 + dy), gate(2, "GP", 0.25 + dy), gate(3, "GN")]
    assert steering.centroid_offset(gates) == pytest.approx(abs(dy))


def test_offset_without_a_device_fails():
    with pytest.raises(ValueError, match="no gate on GN"):
        steering.centroid_offset([gate(0, "GP"), gate(1, "GP")])


@pytest.mark.parametrize("name, fingers", BUILT)
def test_built_pairs_share_one_centroid(built_gates, name, fingers):
    assert steering.centroid_offset(built_gates[name]) < 1e-6


@pytest.mark.parametrize("name, fingers", BUILT)
def test_built_fingers_follow_the_order(built_gates, name, fingers):
    active = sorted((g for g in built_gates[name] if g.gate in ("GP", "GN")), key=lambda g: g.x)
    expected = ["GP" if device == "M3" else "GN" for device in steering.order(fingers)]
    assert [g.gate for g in active] == expected
    pitches = {round(b.x - a.x, 4) for a, b in zip(active, active[1:])}
    assert pitches == {round(0.15 + 0.29, 4)}
    assert len({round(g.y, 4) for g in active}) == 1


def test_odd_layout_would_be_off_centre():
    # three fingers each in M4 M3 M3 M4 M4 M3 order: 7/3 against 8/3 pitches, which the generator refuses
    gates = [gate(x, net) for x, net in enumerate(["GN", "GP", "GP", "GN", "GN", "GP"])]
    assert steering.centroid_offset(gates) == pytest.approx(1 / 3)
    assert math.isclose(steering.centroid_offset(gates[:4]), 0, abs_tol=1e-12)

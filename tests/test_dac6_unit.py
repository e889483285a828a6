import klayout.db as kdb
import pytest

from wakrim.blocks import dac6_unit
from wakrim.views import pins as pinlist

SIZES = dict(m1_w=12, m1_l=3, m1_fingers=2, m2_w=4, m2_l=0.5, sw_w=1, sw_l=0.15)


def test_schematic_topology():
    lines = dac6_unit.unit_schematic(SIZES).splitlines()
    assert lines[0] == ".subckt dac6_unit " + " ".join(dac6_unit.UNIT_PORTS)
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert devices["XM2"][1:5] == ["X", "VCASC", "P", "AVSS"]
    assert devices["XM3"][1:5] == ["OUT", "SW", "X", "AVSS"]
    assert devices["XM4"][1:5] == ["OUTB", "SWB", "X", "AVSS"]
    m1 = [d for name, d in devices.items() if name.startswith("XM1")]
    assert len(m1) == 2 and all("G" == d[2] for d in m1)


def test_missing_size_fails():
    sizes = dict(SIZES)
    del sizes["m2_l"]
    with pytest.raises(KeyError, match="m2_l"):
        dac6_unit.unit_schematic(sizes)


def test_switch_under_least_width_fails():
    with pytest.raises(ValueError, match="least width"):
        dac6_unit.unit_layout(dict(SIZES, sw_w=0.415))


def test_odd_source_fingers_fail():
    with pytest.raises(ValueError, match="even finger count"):
        dac6_unit.unit_layout(dict(SIZES, m1_fingers=3, m1_w=12))


def test_cascode_drain_and_switch_sources_share_one_uncontacted_diffusion():
    d = dac6_unit.unit_layout(SIZES)
    diff = d.region("diff")
    gates = d.region("poly") & diff
    sd = diff - d.region("poly")
    channels = sorted(gates.each(), key=lambda p: p.bbox().width())
    switch_and_cascode = [g for g in gates.each() if g.bbox().width() < 1000]
    assert len(switch_and_cascode) == 3
    shared = [piece for piece in sd.each()
              if all(kdb.Region(piece).sized(1).interacting(kdb.Region(g)).count() for g in switch_and_cascode)]
    assert len(shared) == 1
    assert kdb.Region(shared[0]).interacting(d.region("licon")).is_empty()
    assert len(channels) == 5


def test_pins_match_ports():
    cell = dac6_unit.unit(SIZES)
    read = pinlist.read(pinlist.write(cell))
    assert sorted(pin.name for pin in read) == sorted(dac6_unit.UNIT_PORTS)

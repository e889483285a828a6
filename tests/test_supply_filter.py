import math
import re

import pytest

from test_spice import ROOT
from wakrim import spice
from wakrim.blocks import supply_filter as block
from wakrim.sizing import resistors as res_sizing
from wakrim.sizing import supply_filter as sizing
from wakrim.sizing.dac6 import SizingError
from wakrim.views import pins as pinlist



@pytest.fixture(scope="module")
def found():
    return sizing.size()


@pytest.fixture(scope="module")
def cell(found):
    return block.supply_filter(found.count, found.l, found.plan.rows, found.plan.columns, found.plan.side)


# hand calculation
def test_attenuation_by_hand():
    # 40 kohm and 4 pF: 2 pi x 10 MHz x 160 ns = 10.053, 10 log10(1 + 101.06) = 20.09 dB
    assert sizing.attenuation_db(40e3, 4e-12) == pytest.approx(20.09, abs=0.01)
    assert sizing.pole(40e3, 4e-12) == pytest.approx(994.7e3, rel=1e-3)


@pytest.mark.parametrize("r, c", [(0, 4e-12), (40e3, -1e-12), (math.nan, 4e-12)])
def test_garbled_filter_values_fail(r, c):
    with pytest.raises(SizingError, match="positive"):
        sizing.attenuation_db(r, c)


def test_every_corner_keeps_the_margin(found):
    assert {corner.name for corner in found.corners} == {"tt", "ss_hot_low", "ff_cold_high", "ff_hot_low"}
    for corner in found.corners:
        assert corner.attenuation >= sizing.ATTENUATION_DB + sizing.MARGIN_DB, corner.name
        assert corner.pole <= sizing.POLE_MAX, corner.name


def test_least_resistor_that_keeps_the_margin(found):
    # R that would just meet the margin at the worst corner, with every corner scaled alike
    wanted = math.sqrt(10 ** ((sizing.ATTENUATION_DB + sizing.MARGIN_DB) / 10) - 1)
    reached = 2 * math.pi * sizing.FREQUENCY * found.worst.r * found.worst.c
    least = found.r_typical * wanted / reached
    assert least <= found.r_typical <= 1.03 * least


def test_worst_corner_res_low_cap_low(found):
    assert found.worst.name == "ff_cold_high"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_either_order(order):
    corners = (sizing.Corner("a", 60e3, 4e-12), sizing.Corner("b", 50e3, 3.5e-12))[::order]
    assert sizing.Filter(1, 1.0, None, corners).worst.name == "b"


def test_missing_typical_corner_fails():
    corners = dict(sizing.load_corners(sizing.LIMITS))
    del corners["tt"]
    with pytest.raises(SizingError, match="no tt"):
        sizing.size(corners)


# cell
def test_pins_match_ports(cell):
    read = pinlist.read(pinlist.write(cell))
    assert sorted(pin.name for pin in read) == sorted(block.PORTS)
    assert cell.spice.splitlines()[0].split()[2:] == block.PORTS


def test_schematic_holds_the_sized_devices(cell, found):
    lines = cell.spice.splitlines()
    resistors = [line for line in lines if line.startswith("XR")]
    capacitors = [line for line in lines if line.startswith("XC")]
    assert len(resistors) == found.count
    assert len(capacitors) == found.plan.count
    assert resistors[0].split()[1] == "DVDD" and resistors[-1].split()[2] == "VF"
    assert all(line.split()[1:3] == ["VF", "DVSS"] for line in capacitors)
    assert not any(re.search(r"\bm=", line) for line in lines)


def test_listed_cell_is_the_sized_one(cell, rows):
    assert rows["rcf_attenuation"]["cell"] == cell.name
    assert rows["rcf_attenuation"]["min"] == sizing.ATTENUATION_DB
    assert rows["rcf_pole"]["max"] == sizing.POLE_MAX / 1e3
    assert cell.name in (ROOT / "benches" / "rcf.sp").read_text()


def test_resistor_too_wide_for_the_pins_fails(found):
    with pytest.raises(ValueError, match="does not fit"):
        block.layout(found.count, found.l, 1, 1, 2.0)


# bench
def bench(replacement, header=".param vdd=1.8\n"):
    lines = []
    for line in (ROOT / "benches" / "rcf.sp").read_text().splitlines():
        lines += replacement if line.startswith("X") else [line]
    return "\n".join([lines[0], header.strip()] + lines[1:]) + "\n"


@pytest.mark.parametrize("r, c", [(40e3, 4e-12), (62e3, 4e-12)])
def test_bench_reads_a_known_rc(tmp_path, r, c):
    figures = spice.run(bench([f"Rf dvdd vf {r}", f"Cf vf 0 {c}"]), tmp_path, ["attenuation_db", "pole_khz"])
    assert figures["attenuation_db"] == pytest.approx(sizing.attenuation_db(r, c), abs=0.02)
    assert figures["pole_khz"] == pytest.approx(sizing.pole(r, c) / 1e3, rel=0.01)


def test_bench_without_a_filter_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(bench([]), tmp_path, ["attenuation_db", "pole_khz"])


def test_hand_value_against_the_kit_models(tmp_path, cell, found):
    tt = res_sizing.typical()
    text = bench(cell.spice.splitlines() + ["XF dvdd vf 0 " + cell.name], header=spice.model_header(tt))
    figures = spice.run(text, tmp_path, ["attenuation_db", "pole_khz"])
    hand = next(corner for corner in found.corners if corner.name == "tt")
    assert figures["attenuation_db"] == pytest.approx(hand.attenuation, abs=0.3)
    assert figures["pole_khz"] == pytest.approx(hand.pole / 1e3, rel=0.03)

"""The assembled dac6 as built: its schematic over the parts, its pins, its floorplan and the layout checks."""
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from wakrim.blocks import dac6
from wakrim.checks import density, rings, shields
from wakrim.devices import rings as drawn_rings
from wakrim.views import pins as pinlist

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "dac6.gds"
SPICE = ROOT / "build" / "cells" / "dac6.spice"
PINS = ROOT / "build" / "cells" / "dac6.pins"
PARTS = ROOT / "build" / "cells" / "dac6.parts"


@pytest.fixture(scope="module")
def built():
    for path in (GDS, SPICE, PINS, PARTS):
        if not path.exists():
            pytest.fail(f"{path} is missing: run make first")
    return GDS


def subcircuits(text):
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def test_pins_are_the_architectures(built):
    assert dac6.BLOCK_PORTS == ["D0", "D1", "D2", "D3", "D4", "D5", "OUT", "OUTB", "IREF", "AVDD", "AVSS",
                                "DVDD", "DVSS"]
    found = pinlist.read(PINS.read_text())
    assert {pin.name for pin in found} == set(dac6.BLOCK_PORTS)


def test_block_ties_each_part_to_its_nets(built):
    blocks = subcircuits(SPICE.read_text())
    top = blocks["dac6"]
    assert top["ports"] == dac6.BLOCK_PORTS
    instances = {words[0]: words for words in top["lines"]}
    assert sorted(instances) == ["XA", "XB", "XD", "XF", "XL"]
    for words in top["lines"]:
        assert words[-1] in blocks, f"{words[-1]} has no subcircuit in dac6.spice"
        assert len(words) - 2 == len(blocks[words[-1]]["ports"])
        assert not any(word.lower().startswith("m=") for word in words)

    array = dict(zip(blocks["dac6_array"]["ports"], instances["XA"][1:-1]))
    # the reference unit's switches sit at the drivers' levels, its diode on the reference input
    assert array["SWREF"] == "VF" and array["SWBREF"] == "DVSS" and array["G"] == "IREF"
    assert array["OUT"] == "OUT" and array["OUTB"] == "OUTB" and array["AVSS"] == "AVSS"
    for k in range(6):
        assert array[f"SW{k}"] == f"SW{k}" and array[f"SWB{k}"] == f"SWB{k}"
    bias = dict(zip(blocks["dac6_bias"]["ports"], instances["XB"][1:-1]))
    assert bias == {"G": "IREF", "VCASC": "VCASC", "AVDD": "AVDD", "AVSS": "AVSS"}
    loads = dict(zip(blocks[instances["XL"][-1]]["ports"], instances["XL"][1:-1]))
    assert loads == {"OUT": "OUT", "OUTB": "OUTB", "AVDD": "AVDD", "B": "AVSS"}
    drivers = dict(zip(blocks["dac6_drivers"]["ports"], instances["XD"][1:-1]))
    assert drivers["VF"] == "VF" and drivers["DVSS"] == "DVSS" and drivers["DVDD"] == "DVDD"
    supply = dict(zip(blocks[instances["XF"][-1]]["ports"], instances["XF"][1:-1]))
    assert supply == {"DVDD": "DVDD", "VF": "VF", "DVSS": "DVSS", "AVSS": "AVSS"}


def test_no_ideal_element_in_the_block(built):
    for name, block in subcircuits(SPICE.read_text()).items():
        for words in block["lines"]:
            assert words[0][0].upper() == "X", f"{name}: {' '.join(words)} is not a kit device or a subcircuit"


def test_floorplan(built):
    layout = kdb.Layout()
    layout.read(str(built))
    box = layout.top_cell().dbbox()
    found = {pin.name: pin for pin in pinlist.read(PINS.read_text())}
    # inputs on the drivers' side, outputs on the other
    for k in range(6):
        assert found[f"D{k}"].box.x1 == pytest.approx(box.left, abs=1e-3)
    for name in ("OUT", "OUTB"):
        assert found[name].layer == "met3" and found[name].box.x2 == pytest.approx(box.right, abs=1e-3)


def test_rings_check_passes(built):
    passed, lines = rings.check(str(built), drawn_rings.DECLARED["dac6"])
    assert passed, lines


def test_shields_check_passes_on_the_routed_wiring(built):
    # the block's own wiring alone, with the parts' cells left out, so that a failure of the whole block's check
    # below tells the router's shields from a part's
    parts = dac6.read_parts(PARTS.read_text())
    assert [name for name, _ in parts] == ["bias", "loads", "drivers", "filter"]
    passed, lines = shields.check(str(built), parts=parts)
    assert passed, lines


def test_shields_check_passes_on_the_whole_block(built):
    # the parts' own wiring included: the bias cell's VCASC wiring (MP2's drain, MB and CV's gate) has its shields
    passed, lines = shields.check(str(built))
    assert passed, lines
    assert not any(line.startswith("metal inside a part's own cell") for line in lines)
    assert lines[-1] == "shields: PASS 3 nets"


def test_density_check_passes(built):
    passed, lines = density.check(str(built), dict(dac6.CURRENTS))
    assert passed, lines

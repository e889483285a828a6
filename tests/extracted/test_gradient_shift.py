"""The gradient bench's map from the extracted dac6 to the built array, and one unit shifted by a known amount.

They need the block extracted by `signoff extract signoff/dac.toml dac6` and its built GDS, so `make test` runs
them after the sign-off.
"""
import re
from pathlib import Path

import pytest

from wakrim import spice
from wakrim.analysis import cost
from wakrim.analysis import gradient_bench as gb
from wakrim.analysis.gradient import G_STRESS
from wakrim.sizing.dac6 import LIMITS, load_corners

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "dac6.spice"
GDS = ROOT / "build" / "gds" / "dac6.gds"
SHIFT = 2e-3
PROBE = "@m.xdut.{}.msky130_fd_pr__nfet_01v8[{}]"


@pytest.fixture(scope="module")
def text():
    for path in (NETLIST, GDS):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make and signoff extract signoff/dac.toml dac6")
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def found(text):
    centre, pitch, units, size = gb.places(GDS)
    fingers = gb.sources(gb.logical_lines(text), size)
    owner, by_node = gb.assign(fingers, units, pitch, gb.magic_unit(text))
    return centre, units, owner, by_node


def test_every_unit_found_once(text, found):
    values, units = gb.shifts(GDS, text, G_STRESS)
    counts = {}
    for unit in units:
        counts[unit.weight] = counts.get(unit.weight, 0) + 1
    assert len(units) == 64
    assert counts == {"REF": 1, "D0": 1, "D1": 2, "D2": 4, "D3": 8, "D4": 16, "D5": 32}
    assert len(values) == 128
    assert max(abs(value) for value in values.values()) < G_STRESS * 60


def test_a_missing_source_nfet_fails(text, found):
    _, _, owner, by_node = found
    name = by_node[owner[0]][0].name
    line = re.search(rf"^{name} .*$", text, re.M).group(0)
    with pytest.raises(gb.BenchError, match="source fingers, not 2"):
        gb.shifts(GDS, text.replace(line, line.replace(" w=6 ", " w=5.9 ")), G_STRESS)


def test_two_units_on_one_node_fail(text, found):
    _, _, owner, by_node = found
    first, second = by_node[owner[1]][0].node, by_node[owner[2]][0].node
    joined = re.sub(rf"\b{re.escape(second)}(?=__|\s)", first, text, flags=re.I)
    with pytest.raises(gb.BenchError, match="of 2 units, not one"):
        gb.shifts(GDS, joined, G_STRESS)


def operating_point(text, fingers, shift, folder):
    options, init = cost.spice_table()
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(spice.model_header(load_corners(LIMITS)["tt"]) + f".option {options}\n")
    (folder / "cells.spice").write_text(gb.shifted(text, {f.name: shift for f in fingers}))
    probes = [f"let id_{f.name.lower()} = {PROBE.format(f.name.lower(), 'id')}\n"
              f"let gm_{f.name.lower()} = {PROBE.format(f.name.lower(), 'gm')}" for f in fingers]
    names = [f"{kind}_{f.name.lower()}" for f in fingers for kind in ("id", "gm")]
    control = "op\n" + "\n".join(probes) + "\nprint " + " ".join(names)
    deck = gb.deck("header.spice", "cells.spice", control).replace("Vcode code 0 0", "Vcode code 0 63")
    try:
        return spice.run(deck, folder, names, init=init)
    except spice.SpiceError as error:
        pytest.fail(str(error))


def test_known_shift_moves_the_unit_by_gm_times_the_shift(text, found, tmp_path):
    # the D5 unit farthest from the centre along the diagonal, at code 111111 so that it is on
    centre, units, owner, by_node = found
    index = max((i for i in owner if units[i].weight == "D5"),
                key=lambda i: abs(units[i].x - centre[0] + units[i].y - centre[1]))
    fingers = by_node[owner[index]]
    before = operating_point(text, fingers, 0.0, tmp_path / "before")
    after = operating_point(text, fingers, SHIFT, tmp_path / "after")
    current = sum(before[f"id_{f.name.lower()}"] for f in fingers)
    gm = sum(before[f"gm_{f.name.lower()}"] for f in fingers)
    change = sum(after[f"id_{f.name.lower()}"] for f in fingers) - current
    print(f"unit at ({units[index].x:.3f}, {units[index].y:.3f}) um: {current * 1e6:.4f} uA, gm {gm * 1e6:.3f} uS, "
          f"{SHIFT * 1e3:g} mV moved it {change * 1e9:.3f} nA against -gm x shift = {-gm * SHIFT * 1e9:.3f} nA")
    assert change == pytest.approx(-gm * SHIFT, rel=0.05)

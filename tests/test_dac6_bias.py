import dataclasses
import os
import re

import klayout.db as kdb
import pytest

from wakrim import spice, tech
from wakrim.blocks import dac6, dac6_bias
from wakrim.checks import rings as ring_check
from wakrim.checks import shields
from wakrim.devices import rings
from wakrim.sizing import dac6 as dac6_sizing
from wakrim.views import pins as pinlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "bias_mirror.sp")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def sizes(sized):
    return dataclasses.asdict(sized)


@pytest.fixture(scope="module")
def cell(sizes):
    return dac6_bias.bias(sizes)


def instances(text):
    """Device lines of a subcircuit by instance: (nets, model, parameters)."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (tuple(words[1:5]), words[5], dict(word.split("=") for word in words[6:]))
    return found


# schematic
def test_ports_are_exactly_the_four(cell):
    assert cell.ports == ["G", "VCASC", "AVDD", "AVSS"]
    assert cell.spice.splitlines()[0] == ".subckt dac6_bias G VCASC AVDD AVSS"


def test_devices_and_nets(sized, cell):
    found = instances(cell.spice)
    groups = {}
    for name, (nets, model, params) in found.items():
        groups.setdefault(name.rsplit("_", 1)[0], []).append((nets, model, params))
    assert sorted(groups) == ["XCG", "XCV", "XMB", "XMN", "XMP1", "XMP2"]
    assert len(groups["XMN"]) == sized.m1_fingers
    assert len(groups["XMP1"]) == len(groups["XMP2"]) == sized.mp_fingers
    assert len(groups["XMB"]) == sized.mb_fingers
    assert len(groups["XCG"]) == sized.cap_g_fingers and len(groups["XCV"]) == sized.cap_vcasc_fingers

    def terminals(group):
        """(gate, drain and source as a set, bulk, model) over the group's fingers."""
        return {(nets[1], frozenset((nets[0], nets[2])), nets[3], model) for nets, model, _ in groups[group]}

    assert terminals("XMN") == {("G", frozenset({"PG", "AVSS"}), "AVSS", NFET)}
    assert terminals("XMP1") == {("PG", frozenset({"PG", "AVDD"}), "AVDD", PFET)}
    assert terminals("XMP2") == {("PG", frozenset({"VCASC", "AVDD"}), "AVDD", PFET)}
    assert terminals("XMB") == {("VCASC", frozenset({"VCASC", "AVSS"}), "AVSS", NFET)}
    assert terminals("XCG") == {("G", frozenset({"AVSS"}), "AVSS", NFET)}
    assert terminals("XCV") == {("VCASC", frozenset({"AVSS"}), "AVSS", NFET)}


def test_sizes_follow_the_sizing(sized, cell):
    def size(group):
        return {(float(p["w"]), float(p["l"])) for name, (_, _, p) in instances(cell.spice).items()
                if name.rsplit("_", 1)[0] == group}

    assert size("XMN") == {(sized.m1_w / sized.m1_fingers, sized.m1_l)}
    assert size("XMP1") == size("XMP2") == {(sized.mp_w / sized.mp_fingers, sized.mp_l)}
    assert size("XMB") == {(sized.mb_w / sized.mb_fingers, sized.mb_l)}
    assert size("XCG") == {(sized.cap_g_w, sized.cap_g_l)}
    assert size("XCV") == {(sized.cap_vcasc_w, sized.cap_vcasc_l)}


def test_missing_size_fails(sizes):
    partial = dict(sizes)
    del partial["mp_l"]
    with pytest.raises(KeyError, match="mp_l"):
        dac6_bias.schematic(partial)


def test_committed_views_are_the_built_ones(cell):
    with open(os.path.join(ROOT, "cells", "dac6_bias.spice")) as handle:
        assert handle.read().split("\n", 1)[1] == cell.spice
    with open(os.path.join(ROOT, "cells", "dac6_bias.pins")) as handle:
        assert handle.read() == pinlist.write(cell)


# pins and layout
def test_pins_on_the_cell_s_edges(cell):
    box = cell.drawing.bbox()
    found = {pin.name: pin for pin in cell.pins}
    assert sorted(found) == sorted(cell.ports) and len(cell.pins) == 4
    assert found["G"].layer == "met2" and found["G"].box.x1 == pytest.approx(box.x1)
    assert found["VCASC"].layer == "met2" and found["VCASC"].box.x2 == pytest.approx(box.x2)
    assert found["AVDD"].layer == "met2" and found["AVDD"].box.y2 == pytest.approx(box.y2)
    assert found["AVSS"].layer == "met1" and found["AVSS"].box.y1 == pytest.approx(box.y1, abs=0.2)


def test_pfets_sit_in_one_nwell(cell):
    wells = cell.drawing.region("nwell")
    assert wells.count() == 1
    pdiff = cell.drawing.region("diff") & cell.drawing.region("psdm")
    assert (pdiff - wells).is_empty()


def test_area_stays_under_a_thousand_um2(cell):
    box = cell.drawing.bbox()
    assert box.width * box.height < 1000


def test_guard_ring_is_declared_and_found(cell, tmp_path):
    assert rings.DECLARED["dac6_bias"] == [("AVSS", "p")]
    path = str(tmp_path / "dac6_bias.gds")
    cell.drawing.layout.write(path)
    passed, lines = ring_check.check(path, rings.DECLARED["dac6_bias"])
    assert passed, "\n".join(lines)


def test_vcasc_has_its_avss_shields(cell, tmp_path):
    # MP2's drain columns and bus, MB's gate column, drain bus and drain column on met1, and the column from CV's
    # gate and the wire to the pin on met2; OUT and OUTB are not in the cell
    path = str(tmp_path / "dac6_bias.gds")
    cell.drawing.layout.write(path)
    _, lines = shields.check(path)
    assert "shield AVSS: one net" in lines
    assert "VCASC: 8 segment(s), 66.965 um, no gap, pass" in lines


def test_shields_take_dac6_avss_current():
    # the block's density check holds every AVSS wire and cut of the cell to the block's AVSS current
    assert dac6_bias.AVSS_MA == dac6.CURRENTS["AVSS"]


def test_vcasc_pin_holds_the_blocks_via2_pad(cell):
    # the block lands a via2 on the pin's middle; its met2 pad, 0.37 um along the wire, stays inside the cell,
    # where the wire's shields end
    box = cell.drawing.bbox()
    pin = next(pin.box for pin in cell.pins if pin.name == "VCASC")
    centre = (pin.x1 + pin.x2) / 2
    assert box.x2 - centre >= (tech.RULES["via2.1a"] + 2 * tech.RULES["via2.4a"]) / 2


def test_shields_are_drawn_for_three_pfet_fingers(sizes):
    with pytest.raises(ValueError, match="drawn for MP2 in 3 fingers"):
        dac6_bias.layout(dict(sizes, mp_fingers=5))


def test_via_column_off_the_drain_bus_fails(sizes):
    # a wider G capacitor pushes CV's gate past MP2's drain bus, where the VCASC column has nothing to land on
    with pytest.raises(ValueError, match="outside MP2's drain bus"):
        dac6_bias.layout(dict(sizes, cap_g_fingers=sizes["cap_g_fingers"] + 4))


# bench
@pytest.fixture(scope="module")
def deck():
    with open(DECK) as handle:
        return handle.read()


def test_bench_replica_and_reference_are_the_sized_ones(deck, sized):
    line = re.search(r"^XMB\s.*$", deck, re.M).group(0)
    assert (float(re.search(r"\bw=(\S+)", line)[1]), float(re.search(r"\bl=(\S+)", line)[1])) == (sized.mb_w, sized.mb_l)
    source = [line for line in deck.splitlines() if re.match(r"XR1[ab]\s", line)]
    assert len(source) == sized.m1_fingers
    assert all(f"w={sized.m1_w / sized.m1_fingers:g} l={sized.m1_l:g}" in line for line in source)
    assert re.search(rf"^XR2 x vcasc p 0 {NFET} w={sized.m2_w:g} l={sized.m2_l:g}$", deck, re.M)
    assert re.search(r"^XDUT g vcasc avdd 0 dac6_bias$", deck, re.M)


STAND_IN = """.subckt dac6_bias G VCASC AVDD AVSS
Ifeed AVDD VCASC {feed}
XMB VCASC VCASC AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=3.7
.ends dac6_bias
"""


@pytest.mark.parametrize("feed, deviation", [(10.3e-6, 3.0), (9.7e-6, 3.0), (10e-6, 0.0)])
def test_bench_reads_the_diode_s_current_in_both_senses(deck, sized, tmp_path, feed, deviation):
    assert (sized.mb_w, sized.mb_l, sized.mb_fingers) == (2, 3.7, 1), "the stand-in's MB follows the sizing"
    corner = dac6_sizing.load_corners()["tt"]
    title, body = deck.split("\n", 1)
    text = "\n".join([title, spice.model_header(corner).rstrip(), STAND_IN.replace("{feed}", f"{feed:g}"), body])
    found = spice.run(text, tmp_path, ["dev_pct", "i_ua", "vcasc_v", "vg_v"])
    assert found["i_ua"] == pytest.approx(feed * 1e6, rel=1e-4)
    assert found["dev_pct"] == pytest.approx(deviation, abs=1e-3)
    assert found["vcasc_v"] == pytest.approx(sized.vcasc["tt"], abs=0.03)


def test_rows_follow_the_sizing(rows, sized):
    corners = ("tt", "ss_hot_low", "ff_cold_high", "ff_hot_low")
    deviation = {name: 100 * (sized.i_bias[name] / sized.iunit - 1) for name in corners}
    slack = 100 * (sized.cascode_margin - sized.cascode_margin_needed) * min(sized.gm_over_i_mb[n] for n in corners)
    row = rows["bias_mirror"]
    assert row["figure"] == "bias_mirror.dev_pct" and row["cell"] == "dac6_bias"
    assert row["max"] == pytest.approx(max(deviation.values()) + slack, abs=0.01)
    hot = rows["bias_mirror_hot"]
    assert sorted(hot["corners"]) == ["ff_hot_low", "ss_hot_low"]
    assert hot["max"] == pytest.approx(max(deviation[n] for n in hot["corners"]) + slack, abs=0.01)


# the sizing's cascode step
def test_stack_deck_feeds_mb_from_the_branch_not_an_ideal_source():
    corner = dac6_sizing.load_corners()["tt"]
    found = dac6_sizing.candidates((12.0, 3.0))[:2]
    text, figures = dac6_sizing.stack_deck(corner, 12, 1.2, 0.8, found, 185.0, start=5)
    lines = text.splitlines()
    for k in (5, 6):
        assert not [line for line in lines if re.match(rf"i\w* \S+ vc{k} ", line)], "an ideal source feeds VCASC"
        assert f"xmn{k} a{k} g{k} 0 0 {NFET} w=12 l=3 nf=2" in lines
        assert f"xmp1_{k} a{k} a{k} avdd avdd {PFET} w=12 l=3 nf=3" in lines
        assert f"xmp2_{k} b{k} a{k} avdd avdd {PFET} w=12 l=3 nf=3" in lines
        assert f"vib{k} b{k} vc{k} 0" in lines
        assert all(f"c{k}_{name}" in figures for name in ("ib", "vdsn", "vdsatn", "gmib", "gmip"))
    assert "c4_ib" not in figures and "c7_ib" not in figures

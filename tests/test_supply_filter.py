import math
import re

import pytest

from test_spice import ROOT
from wakrim import spice, tech
from wakrim.blocks import supply_filter as block
from wakrim.devices import rings
from wakrim.layout import Drawing
from wakrim.sizing import resistors as res_sizing
from wakrim.sizing import supply_filter as sizing
from wakrim.sizing.dac6 import SizingError
from wakrim.views import pins as pinlist

# eps_ox / toxe of nfet_01v8 in the kit's model cards: 3.9 x 8.854e-12 F/m / 4.148 nm
COX = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12


@pytest.fixture(scope="module")
def found():
    return sizing.size()


@pytest.fixture(scope="module")
def cell(found):
    return block.supply_filter(*found.parameters)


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
        assert corner.c >= sizing.CAPACITANCE, corner.name


def test_least_resistor_that_keeps_the_margin(found):
    # R that would just meet the margin at the worst corner, with every corner scaled alike
    wanted = math.sqrt(10 ** ((sizing.ATTENUATION_DB + sizing.MARGIN_DB) / 10) - 1)
    reached = 2 * math.pi * sizing.FREQUENCY * found.worst.r * found.worst.c
    least = found.r_typical * wanted / reached
    assert least <= found.r_typical <= 1.03 * least


def test_worst_corner_res_low_cap_low(found):
    assert found.worst.name == "ff_cold_high"


def corner(name, r, c_mos, c_mim):
    return sizing.Corner(name, r, c_mos, c_mim, sizing.Gate(name, 6.0, 6.0, c_mos, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_least_picked_in_either_order(order):
    corners = (corner("a", 60e3, 3e-12, 1e-12), corner("b", 50e3, 2.6e-12, 0.9e-12))[::order]
    chosen = sizing.Filter(2, 1.0, 6.0, 1, 2, (2, 2), 1.0, corners)
    assert chosen.worst.name == "b"
    assert chosen.least_c.name == "b"


def test_missing_typical_corner_fails():
    corners = dict(sizing.load_corners(sizing.LIMITS))
    del corners["tt"]
    with pytest.raises(SizingError, match="no tt"):
        sizing.size(corners)


# MOS capacitor
def test_gate_capacitance_near_the_oxide_by_hand(found):
    # the channel in inversion sits a little below the oxide, and the overlap adds a little
    for item in found.corners:
        assert 0.85 * COX <= item.gate.per_area <= 1.05 * COX, item.name


def test_channel_resistance_does_not_matter_at_10_mhz(found):
    for item in found.corners:
        assert 0 <= item.gate.loss_angle < 0.01, item.name


@pytest.mark.parametrize("w, l, inside", [
    (6.0, 6.0, True),
    (0.42, 0.15, True),
    (6.0, 20.2, True),
    (0.415, 6.0, False),
    (6.0, 0.145, False),
    (6.0, 20.25, False),
])
def test_model_bins(w, l, inside):
    assert sizing.binned(w, l, sizing.bins()) == inside


@pytest.mark.parametrize("per_area, passes", [(0.99e-15, False), (1.01e-15, True), (19.9e-15, True),
                                               (20.1e-15, False)])
def test_gate_figure_out_of_any_oxide_fails(monkeypatch, per_area, passes):
    monkeypatch.setattr(sizing.spice, "run", lambda *args, **kwargs: {"c_gate": per_area * 36, "rs_gate": 1.0})
    tt = res_sizing.typical()
    if passes:
        assert sizing.gate(tt, 6.0, 6.0).per_area == pytest.approx(per_area)
    else:
        with pytest.raises(SizingError, match="no gate oxide"):
            sizing.gate(tt, 6.0, 6.0)


def test_finger_outside_the_bins_stops_ngspice(tmp_path):
    with pytest.raises(spice.SpiceError, match="valid modelname"):
        sizing.gate(res_sizing.typical(), 0.3, 6.0, workdir=tmp_path)


def test_sized_finger_lies_in_a_bin(found):
    assert sizing.binned(sizing.MOS_W, found.mos_l, sizing.bins())


def test_garbled_model_bins_fail(tmp_path):
    folder = tmp_path / "continuous"
    folder.mkdir()
    (folder / "models_fet.spice").write_text(f".subckt {sizing.NFET} d g s b\n.model nshort_model.1 nmos\n"
                                             "+ level = 54 lmin = 1E-6\n.ends\n")
    with pytest.raises(spice.ModelError, match="no readable wmin"):
        sizing.bins(tmp_path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(spice.ModelError, match="cannot read"):
        sizing.bins(tmp_path)


# cell
def test_pins_match_ports(cell):
    read = pinlist.read(pinlist.write(cell))
    assert sorted(pin.name for pin in read) == sorted(block.PORTS)
    assert cell.spice.splitlines()[0].split()[2:] == block.PORTS


def test_pins_on_upper_metal_at_the_edges(cell):
    edge = cell.drawing.bbox()
    for pin in cell.pins:
        assert pin.layer in ("met2", "met3"), pin.name
        box = pin.box
        touches = [box.x1 == edge.x1, box.x2 == edge.x2, box.y1 == edge.y1, box.y2 == edge.y2]
        assert any(touches), pin.name


def test_schematic_holds_the_sized_devices(cell, found):
    lines = cell.spice.splitlines()
    resistors = [line for line in lines if line.startswith("XR")]
    gates = [line for line in lines if line.startswith("XM")]
    capacitors = [line for line in lines if line.startswith("XC")]
    assert len(resistors) == found.count
    assert resistors[0].split()[1] == "VF" and resistors[-1].split()[2] == "DVDD"
    assert all(line.split()[3] == "DVSS" for line in resistors)
    assert len(gates) == found.fingers * found.rows
    assert all(line.split()[1:6] == ["DVSS", "VF", "DVSS", "DVSS", sizing.NFET] for line in gates)
    assert len(capacitors) == 1 and capacitors[0].split()[1:3] == ["VF", "DVSS"]
    assert f"w={found.capm[0]:g}" in capacitors[0] and f"l={found.capm[1]:g}" in capacitors[0]
    assert not any(re.search(r"\bm=", line) for line in lines)


def test_listed_cell_is_the_sized_one(cell, rows):
    assert rows["rcf_attenuation"]["cell"] == cell.name
    assert rows["rcf_pole"]["cell"] == cell.name
    assert rows["rcf_attenuation"]["min"] == sizing.ATTENUATION_DB
    assert rows["rcf_pole"]["max"] == sizing.POLE_MAX / 1e3
    assert f" {cell.name}\n" in (ROOT / "benches" / "rcf.sp").read_text()
    assert rings.DECLARED[cell.name] == [("AVSS", "p"), ("DVDD", "n")]


def test_cell_is_in_an_island(cell):
    d = cell.drawing
    dnwell = d.region("dnwell")
    gates = d.region("poly") & d.region("diff")
    assert not gates.is_empty() and (gates - dnwell).is_empty()
    ptap = d.region("tap") & d.region("psdm")
    assert not (ptap & dnwell).is_empty() and not (ptap - dnwell).is_empty()


def test_contents_without_rings(cell, found):
    d = Drawing("host")
    inside = block.contents(d, *found.parameters)
    assert d.region("dnwell").is_empty() and d.region("nwell").is_empty()
    assert not d.pins
    assert (round(inside.capm.width, 4), round(inside.capm.height, 4)) == found.capm
    for box in (inside.dvdd, inside.vf, inside.dvss):
        assert box.width > 0 and box.height > 0


@pytest.mark.parametrize("count, rows, message", [(10, 3, "facing pairs"), (9, 2, "even segment count")])
def test_odd_counts_fail(found, count, rows, message):
    with pytest.raises(ValueError, match=message):
        block.layout(count, sizing.RESISTOR_W, found.l, sizing.MOS_W, found.mos_l, found.fingers, rows)


def test_capm_under_the_least_side_fails(found, monkeypatch):
    # RF alone is taller than a least capm, so the cap on the side stands in for a small cell
    monkeypatch.setattr(block.mim, "GREATEST", round(block.mim.LEAST - tech.GRID, 4))
    with pytest.raises(ValueError, match="least side"):
        block.layout(*found.parameters)


# the committed table of drawn filters
def test_committed_table_is_the_drawing():
    table = sizing.read_geometry()
    for parameters, drawn in table.items():
        assert block.drawn(*parameters) == drawn, drawn.name


def test_table_lists_the_sized_cell(found, cell):
    assert sizing.read_geometry()[sizing.key(*found.parameters)].name == cell.name


def test_table_text_reads_back(tmp_path):
    table = {sizing.key(10, 0.35, 4.015, 6.0, 6.0, 6, 2): sizing.Drawn("a", (30.0, 13.37), 1136.903),
             sizing.key(8, 0.35, 4.055, 6.0, 4.0, 1, 2): sizing.Drawn("b")}
    path = tmp_path / "geometry.txt"
    path.write_text(sizing.geometry_text(table))
    assert sizing.read_geometry(path) == table
    assert sizing.geometry(8, 4.055, 4.0, 1, 2, table) is None
    assert sizing.geometry(10, 4.015, 6.0, 6, 2, table) == ((30.0, 13.37), 1136.903)


def test_candidate_missing_from_the_table_fails():
    with pytest.raises(SizingError, match="no drawing of the filter"):
        sizing.geometry(10, 4.015, 6.0, 6, 2, {})


ROW = "a 10 0.35 4.015 6.0 6.0 6 2 30.0 13.37 1136.903\n"


@pytest.mark.parametrize("text, message", [
    ("# no rows\n", "holds no cell"),
    (ROW + ROW.replace("a ", "b "), "b again"),
    (ROW.replace(" 1136.903", ""), "line 1"),
    (ROW.replace("30.0 13.37 1136.903", "refuse"), "line 1"),
    (ROW.replace("13.37", "13.37um"), "line 1"),
    (ROW.replace("4.015", "-4.015"), "line 1"),
    (ROW.replace(" 6 2 ", " 6.5 2 "), "line 1"),
    (ROW.replace("1136.903", "nan"), "line 1"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "geometry.txt"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        sizing.read_geometry(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="python3 -m wakrim.blocks.supply_filter"):
        sizing.read_geometry(tmp_path / "geometry.txt")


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
    text = bench(cell.spice.splitlines() + ["XF dvdd vf 0 0 " + cell.name], header=spice.model_header(tt))
    figures = spice.run(text, tmp_path, ["attenuation_db", "pole_khz"])
    hand = next(item for item in found.corners if item.name == "tt")
    assert figures["attenuation_db"] == pytest.approx(hand.attenuation, abs=0.3)
    assert figures["pole_khz"] == pytest.approx(hand.pole / 1e3, rel=0.03)


# extracted cell
def capacitance_at_vf(netlist, name, tmp_path):
    """imag(Y) / omega at VF at 10 MHz, VF and DVDD at the supply, DVSS and AVSS at 0."""
    tt = res_sizing.typical()
    deck = "\n".join(["filter capacitance at VF", spice.model_header(tt), f".include {netlist}",
                      "Vd dvdd 0 dc {vdd}", "Vf vf 0 dc {vdd} ac 1", f"XF dvdd vf 0 0 {name}", ".control",
                      f"ac lin 1 {sizing.FREQUENCY:g} {sizing.FREQUENCY:g}",
                      f"let c_vf = imag(-i(Vf)) / (2 * pi * {sizing.FREQUENCY:g})", "print c_vf", ".endc", ".end"])
    return spice.run(deck, tmp_path, ["c_vf"])["c_vf"]


def test_mos_capacitance_against_the_extracted_cell(tmp_path, cell, found):
    path = ROOT / "build" / "extracted" / f"{cell.name}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run signoff extract signoff/primitives.toml {cell.name}")
    hand = next(item for item in found.corners if item.name == "tt")
    extracted = capacitance_at_vf(path, cell.name, tmp_path)

    # the MIM by hand taken off, the rest is the MOS capacitor and the wiring
    assert extracted - hand.c_mim == pytest.approx(hand.c_mos, rel=0.1)


def test_capacitance_at_vf_reads_a_known_capacitor(tmp_path):
    netlist = tmp_path / "known.spice"
    netlist.write_text(".subckt known DVDD VF DVSS AVSS\nR1 DVDD VF 40k\nC1 VF DVSS 3p\nC2 VF AVSS 1p\n.ends known\n")
    assert capacitance_at_vf(netlist, "known", tmp_path / "run") == pytest.approx(4e-12, rel=1e-3)

import dataclasses
import argparse
import math
import os

import klayout.db as kdb
import pytest

from wakrim import tech
from wakrim.blocks import dac6_bias, drivers, supply_filter
from wakrim.checks import rings as check
from wakrim.devices import rings
from wakrim.devices.mos import ParameterError
from wakrim.layout import Box, Drawing, pin_box
from wakrim.sizing import dac6 as dac6_sizing
from wakrim.views import pins as pinlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = round(tech.GRID / tech.DBU)
LEAST = round(rings.LEAST_WIDTH / tech.DBU)
ROUTE = os.path.join(ROOT, "build", "route", "dac6_array.txt")


def drivers_cell():
    if not os.path.exists(ROUTE):
        pytest.fail(f"{ROUTE} is missing: run make first")
    with open(ROUTE) as handle:
        return drivers.cells(handle.read())[0]


BUILDERS = {"iso_nfet_group": rings.iso_nfet_group, "iso_inverters": rings.iso_inverters, "dac6_drivers": drivers_cell,
            "dac6_bias": lambda: dac6_bias.bias(dataclasses.asdict(dac6_sizing.load()))}
BUILDERS.update({cell.name: lambda cell=cell: cell for cell in supply_filter.cells()})
# the assembled block is checked on its build by tests/test_dac6_block.py
DECLARED_RINGS = [(cell, item[0], item[1]) for cell, items in rings.DECLARED.items() if cell in BUILDERS
                  for item in items]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    paths = {}
    for name, build in BUILDERS.items():
        primitive = build()
        paths[name] = str(folder / f"{name}.gds")
        primitive.drawing.layout.write(paths[name])
    ring = rings.ptap_ring("AVSS", Box(0, 0, 4, 3), rings.WIDTH)
    paths["ring"] = str(folder / "ring.gds")
    ring.drawing.layout.write(paths["ring"])
    return paths


def rewrite(source, target, change=None, extra=()):
    """A flat copy of a GDS with each layer's region passed through change(name, region)."""
    layout, top = check.load(source)
    shapes = check.Shapes(layout, top)
    out = kdb.Layout()
    out.dbu = layout.dbu
    cell = out.create_cell(top.name)
    for name, (number, datatype) in tech.LAYERS.items():
        region = shapes.region(name)
        if change is not None:
            region = change(name, region)
        for layer, box in extra:
            if layer == name:
                region = region + kdb.Region(box)
        target_layer = out.layer(number, datatype)
        cell.shapes(target_layer).insert(region)
        index = shapes.index(name)
        if index is not None and name.endswith(("_label", "_pin")):
            for text in kdb.Texts(top.begin_shapes_rec(index)).each():
                cell.shapes(target_layer).insert(text)
    out.write(target)
    return target


def found_ring(path, net, kind):
    layout, top = check.load(path)
    rings, text = check.find_ring(check.Shapes(layout, top), net, kind)
    assert rings is not None, text
    return rings[0]


def run(path, declared):
    passed, lines = check.check(path, declared)
    return passed, "\n".join(lines)


def box_um(x1, y1, x2, y2):
    return kdb.Box(*(round(value / tech.DBU) for value in (x1, y1, x2, y2)))


# the check on whole cells

@pytest.mark.parametrize("cell", sorted(BUILDERS))
def test_both_cells_pass(built, cell):
    passed, text = run(built[cell], rings.DECLARED[cell])
    assert passed, text
    assert text.splitlines()[-1].startswith("rings: PASS")


@pytest.mark.parametrize("cell", sorted(rings.DECLARED))
def test_every_built_cell_that_declares_rings_passes(cell):
    path = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing: run make first")
    passed, text = run(path, rings.DECLARED[cell])
    assert passed, text


@pytest.mark.parametrize("cell, net, kind", DECLARED_RINGS)
def test_each_ring_removed_fails(built, tmp_path, cell, net, kind):
    ring = found_ring(built[cell], net, kind)
    band = kdb.Region(ring.polygon).sized(round(0.2 / tech.DBU))
    layers = ("tap", "psdm", "nsdm", "licon", "li1", "mcon", "met1", "met1_pin")
    target = rewrite(built[cell], str(tmp_path / "cut.gds"),
                     lambda name, region: region - band if name in layers else region)
    passed, text = run(target, rings.DECLARED[cell])
    assert not passed

    # a cell may hold loops of its own inside the island, such as the P+ ring of the filter's RF on DVSS
    layout, top = check.load(target)
    others = len(check.loops(check.Shapes(layout, top), kind))
    if others:
        assert f"ring {net}:{kind}: FAIL {others} closed loop(s) of {check.MATERIAL[kind]}, none with a met1 label {net}" in text
    else:
        assert f"ring {net}:{kind}: FAIL no closed loop" in text
    assert text.splitlines()[-1].startswith("rings: FAIL")


@pytest.mark.parametrize("gap", [tech.GRID, 0.3])
def test_ring_with_a_gap_fails(built, tmp_path, gap):
    ring = found_ring(built["iso_nfet_group"], "AVSS", "p")
    outer = ring.polygon.bbox()
    middle = (outer.bottom + outer.top) // 2
    cut = kdb.Box(outer.left, middle, outer.left + LEAST * 2, middle + round(gap / tech.DBU))
    target = rewrite(built["iso_nfet_group"], str(tmp_path / "gap.gds"),
                     lambda name, region: region - kdb.Region(cut) if name == "tap" else region)
    passed, text = run(target, [("AVSS", "p")])
    assert not passed
    assert "ring AVSS:p: FAIL no closed loop" in text


def test_ring_of_the_least_width_passes_and_one_step_narrower_fails(built, tmp_path):
    ring = found_ring(built["iso_nfet_group"], "AVSS", "p")
    assert kdb.Region(ring.polygon).width_check(LEAST).is_empty()
    assert not kdb.Region(ring.polygon).width_check(LEAST + STEP).is_empty()
    outer = ring.polygon.bbox()
    shave = kdb.Box(outer.left, outer.bottom, outer.left + STEP, outer.top)
    target = rewrite(built["iso_nfet_group"], str(tmp_path / "narrow.gds"),
                     lambda name, region: region - kdb.Region(shave) if name == "tap" else region)
    passed, text = run(target, [("AVSS", "p")])
    assert not passed
    assert f"narrower than {rings.LEAST_WIDTH} um" in text


def test_side_without_licon_fails(built, tmp_path):
    ring = found_ring(built["iso_nfet_group"], "AVSS", "p")
    outer = ring.polygon.bbox()
    side = kdb.Box(outer.left, outer.bottom, outer.left + LEAST, outer.top)
    target = rewrite(built["iso_nfet_group"], str(tmp_path / "bare.gds"),
                     lambda name, region: region - kdb.Region(side) if name == "licon" else region)
    passed, text = run(target, [("AVSS", "p")])
    assert not passed
    assert "1 of 4 sides without licon" in text


def test_ring_labelled_with_another_net_fails(built):
    passed, text = run(built["iso_nfet_group"], [("DVSS", "p")])
    assert not passed
    assert "none with a met1 label DVSS" in text


def test_ring_of_the_wrong_kind_fails(built):
    passed, text = run(built["iso_nfet_group"], [("AVSS", "n")])
    assert not passed
    assert "ring AVSS:n: FAIL no closed loop" in text


def test_island_without_its_n_ring_declared_fails(built):
    passed, text = run(built["iso_inverters"], [("AVSS", "p")])
    assert not passed
    assert text.count("over dnwell: FAIL outside every declared N-ring") == 4


# a gate beside the hole of a ring

def gate_at(x, y):
    """A diff and a poly rectangle whose crossing is a 0.15 by 0.5 um gate with its lower left at (x, y)."""
    return [("diff", box_um(x, y, x + 0.6, y + 0.5)), ("poly", box_um(x, y - 0.2, x + 0.15, y + 0.7))]


@pytest.mark.parametrize("dx, passes", [(0, True), (-tech.GRID, False)])
def test_gate_just_outside_the_ring_fails(built, tmp_path, dx, passes):
    hole_x1 = -tech.RULES["nsd.5a"]
    target = rewrite(built["ring"], str(tmp_path / "gate.gds"), extra=gate_at(round(hole_x1 + dx, 4), 1))
    passed, text = run(target, [("AVSS", "p")])
    assert passed == passes, text
    if not passes:
        assert "substrate: FAIL outside every declared P+ ring" in text


@pytest.mark.parametrize("overlap, passes", [(0, True), (tech.GRID, False)])
def test_gate_touching_dnwell_needs_an_n_ring(built, tmp_path, overlap, passes):
    well = box_um(1.15 - overlap, 0.5, 3.5, 2.5)
    target = rewrite(built["ring"], str(tmp_path / "well.gds"), extra=gate_at(1, 1) + [("dnwell", well)])
    passed, text = run(target, [("AVSS", "p")])
    assert passed == passes, text


# unreadable inputs

def test_missing_gds_fails(tmp_path, capsys):
    assert check.main([str(tmp_path / "none.gds"), "--ring", "AVSS:p"]) == 1
    assert "rings: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbled" * 10])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert check.main([str(path), "--ring", "AVSS:p"]) == 1
    assert "rings: FAIL" in capsys.readouterr().out


def test_truncated_gds_fails(built, tmp_path):
    with open(built["iso_nfet_group"], "rb") as handle:
        content = handle.read()
    path = tmp_path / "half.gds"
    path.write_bytes(content[:len(content) // 2])
    passed, lines = check.check(str(path), [("AVSS", "p")])
    assert not passed
    assert "not a readable layout" in lines[-1]


def test_missing_cell_fails(built):
    passed, lines = check.check(built["iso_nfet_group"], [("AVSS", "p")], cell="nokit_cell")
    assert not passed
    assert "holds no cell nokit_cell" in lines[-1]


def test_cell_without_a_gate_fails(built, capsys):
    assert check.main([built["ring"], "--ring", "AVSS:p"]) == 1
    assert "has no gate" in capsys.readouterr().out


@pytest.mark.parametrize("ring", ["AVSS", "AVSS:x", ":p", "AV SS:p"])
def test_garbled_ring_argument_fails(built, ring):
    with pytest.raises(SystemExit) as stop:
        check.main([built["iso_nfet_group"], "--ring", ring])
    assert stop.value.code == 2


def test_ring_declared_twice_fails(built):
    passed, lines = check.check(built["iso_nfet_group"], [("AVSS", "p"), ("AVSS", "p")])
    assert not passed
    assert "declared twice" in lines[-1]


def test_no_ring_declared_fails(built):
    passed, lines = check.check(built["iso_nfet_group"], [])
    assert not passed
    assert "no ring declared" in lines[-1]


# the generators

@pytest.mark.parametrize("make", [rings.ptap_ring, rings.dnw_ring])
def test_least_ring_width(make):
    inner = Box(0, 0, 4, 3)
    assert make("AVSS", inner, rings.LEAST_WIDTH).params["width"] == rings.LEAST_WIDTH
    with pytest.raises(ParameterError, match="least ring width 0.41"):
        make("AVSS", inner, round(rings.LEAST_WIDTH - tech.GRID, 4))


@pytest.mark.parametrize("make, least, rule", [(rings.ptap_ring, 0.38, "nsd.1"), (rings.dnw_ring, 1.27, "nwell.2a")])
@pytest.mark.parametrize("side", ["wide", "high"])
def test_inner_box_too_small(make, least, rule, side):
    def box(size):
        return Box(0, 0, size, 4) if side == "wide" else Box(0, 0, 4, size)
    make("AVSS", box(least), rings.WIDTH)
    with pytest.raises(ParameterError, match=f"{side} is under the least {least} um \\({rule}"):
        make("AVSS", box(round(least - tech.GRID, 4)), rings.WIDTH)


@pytest.mark.parametrize("args, message", [
    (("", Box(0, 0, 4, 3), 0.41), "net must be a name"),
    (("A-B", Box(0, 0, 4, 3), 0.41), "net must be a name"),
    ((5, Box(0, 0, 4, 3), 0.41), "net must be a name"),
    (("AVSS", (0, 0, 4, 3), 0.41), "inner must be a Box"),
    (("AVSS", Box(0, 0, 4, 3), "0.41"), "width must be a number"),
    (("AVSS", Box(0, 0, 4, 3), math.nan), "width must be a number"),
    (("AVSS", Box(0, 0, "4", 3), 0.41), "x2 must be a number"),
    (("AVSS", Box(0, 0, 4.0013, 3), 0.41), "grid"),
    (("AVSS", Box(0, 0, 4, 3), 0.4113), "grid"),
])
@pytest.mark.parametrize("make", [rings.ptap_ring, rings.dnw_ring])
def test_garbled_parameter_fails_clearly(make, args, message):
    with pytest.raises(ParameterError, match=message):
        make(*args)


def test_cell_names_encode_parameters():
    assert rings.ptap_ring("AVSS", Box(0, 0, 4, 3), 0.41).name == "ptap_ring_4x3_w0p41_avss"
    assert rings.dnw_ring("DVDD", Box(0, 0, 2.5, 1.5), 0.5).name == "dnw_ring_2p5x1p5_w0p5_dvdd"


@pytest.mark.parametrize("index", range(len(rings.cells())))
def test_pins_against_ports(index):
    cell = rings.cells()[index]
    read = pinlist.read(pinlist.write(cell))
    assert sorted(pin.name for pin in read) == sorted(cell.ports)
    assert cell.spice.splitlines()[0].split()[2:] == cell.ports


def test_ring_schematic_is_empty_with_the_ring_net_as_port():
    cell = rings.dnw_ring("DVDD", Box(0, 0, 4, 3), 0.41)
    assert cell.spice.splitlines() == [f".subckt {cell.name} DVDD", f".ends {cell.name}"]


def test_island_taps_dvss_in_the_dnwell_and_avss_outside():
    d = rings.iso_inverters().drawing
    dnwell = d.region("dnwell")
    nwell = d.region("nwell")
    ptap = d.region("tap") & d.region("psdm")
    well_taps = ptap & dnwell
    substrate = ptap - dnwell
    assert well_taps.count() == 2
    assert (well_taps & nwell).is_empty()
    assert substrate.count() == 1 and substrate.count() == (ptap - well_taps).count()
    assert substrate.separation_check(nwell, round(tech.RULES["difftap.11"] / tech.DBU)).is_empty()
    ring = next(substrate.each())
    assert (dnwell - check.hole_of(ring)).is_empty()


def two_groups(path, labelled=(0, 1)):
    """Two guarded nfet groups side by side, each P+ ring carrying a met1 label AVSS if listed."""
    group = rings.iso_nfet_group()
    d = Drawing("two_groups")
    pitch = round(group.drawing.bbox().width + 3.0, 2)
    for i in range(2):
        d.place(group.drawing, i * pitch, 0)
        if i in labelled:
            x, y = pin_box(group, "AVSS").moved(i * pitch, 0).centre
            d.cell.shapes(d.index("met1_label")).insert(kdb.Text("AVSS", kdb.Trans(round(x / tech.DBU),
                                                                                   round(y / tech.DBU))))
    d.layout.write(str(path))
    return path


def test_two_rings_declared_as_two_pass(tmp_path):
    passed, text = run(two_groups(tmp_path / "two.gds"), [("AVSS", "p", 2)])
    assert passed, text
    assert "2 closed loops of tap and psdm" in text


@pytest.mark.parametrize("count", [1, 3])
def test_two_rings_declared_as_another_count_fail(tmp_path, count):
    passed, text = run(two_groups(tmp_path / "two.gds"), [("AVSS", "p", count)])
    assert not passed
    assert "2 closed loop(s) of tap and psdm labelled AVSS" in text


@pytest.mark.parametrize("labelled", [(0,), (1,)])
def test_one_of_two_rings_unlabelled_fails(tmp_path, labelled):
    passed, text = run(two_groups(tmp_path / "two.gds", labelled), [("AVSS", "p", 2)])
    assert not passed
    assert "1 closed loop(s) of tap and psdm labelled AVSS, declared as 2" in text


def test_ring_count_is_read_and_a_garbled_count_refused():
    assert check.declaration("AVSS:p") == ("AVSS", "p")
    assert check.declaration("AVSS:p:2") == ("AVSS", "p", 2)
    for text in ("AVSS:p:0", "AVSS:p:x", "AVSS:p:", "AVSS:p:-1"):
        with pytest.raises(argparse.ArgumentTypeError):
            check.declaration(text)


def test_a_ring_declared_twice_with_counts_is_refused(tmp_path):
    passed, text = run(two_groups(tmp_path / "two.gds"), [("AVSS", "p", 2), ("AVSS", "p")])
    assert not passed and "declared twice" in text

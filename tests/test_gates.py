import klayout.db as kdb
import pytest

from wakrim.checks.gates import ExtractionError, extract
from wakrim.devices.mos import mos


def write(primitive, path):
    primitive.drawing.layout.write(str(path))
    return path


def drawn_gates(primitive):
    dbu = primitive.drawing.layout.dbu
    gates = primitive.drawing.region("poly") & primitive.drawing.region("diff")
    return sorted((p.bbox().center().x * dbu, p.bbox().center().y * dbu) for p in gates.each())


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_fingers_and_dummies_of_a_unit(tmp_path, kind):
    cell = mos(kind, 12, 3, 2, 1)
    gates = extract(write(cell, tmp_path / "unit.gds"))
    assert len(gates) == 4
    assert {g.kind for g in gates} == {kind}
    assert all((g.w, g.l) == (6.0, 3.0) for g in gates)
    drawn = drawn_gates(cell)
    assert len(drawn) == 4
    for found, expected in zip(sorted((g.x, g.y) for g in gates), drawn):
        assert found == pytest.approx(expected, abs=1e-6)
    active = [g for g in gates if g.gate == "G"]
    dummies = [g for g in gates if g.gate != "G"]
    assert len(active) == 2 and len(dummies) == 2
    assert all(sorted(g.sides) == ["D", "S"] and g.bulk == "B" for g in active)
    assert all(g.gate == "B" and g.sides == ("B", "B") and g.bulk == "B" for g in dummies)
    assert active[0].island == active[1].island != dummies[0].island


def test_one_gate_a_finger(tmp_path):
    gates = extract(write(mos("nfet", 4, 0.5, 4, 0), tmp_path / "four.gds"))
    assert len(gates) == 4
    assert [g.x for g in gates] == sorted(g.x for g in gates)
    assert all(g.w == pytest.approx(1.0) and g.l == pytest.approx(0.5) for g in gates)


def test_named_cell_in_a_library(tmp_path):
    first, second = mos("nfet", 1, 0.15), mos("pfet", 2, 0.15)
    layout = kdb.Layout()
    layout.dbu = 0.001
    for primitive in (first, second):
        target = layout.create_cell(primitive.name)
        target.copy_tree(primitive.drawing.cell)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert [g.kind for g in extract(path, second.name)] == ["pfet"]
    with pytest.raises(ExtractionError, match="exactly one top cell"):
        extract(path)
    with pytest.raises(ExtractionError, match="no cell nokit_cell"):
        extract(path, "nokit_cell")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such GDS file"):
        extract(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(ExtractionError, match="cannot be read as GDS"):
        extract(path)


def test_truncated_file_fails(tmp_path):
    whole = write(mos("nfet", 1, 0.15), tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ExtractionError):
        extract(path)


def test_no_gate_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("metal_only")
    cell.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "metal.gds"
    layout.write(str(path))
    with pytest.raises(ExtractionError, match="holds no MOS gate"):
        extract(path)


def test_gate_without_implant_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(65, 20)).insert(kdb.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(kdb.Box(800, -200, 1200, 1200))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(ExtractionError, match="neither an nfet nor a pfet"):
        extract(path)

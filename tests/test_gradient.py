import dataclasses
import json
import math

import pytest

from drawn_array import SD, draw
from wakrim.analysis import gradient
from wakrim.arrays.centroid import centroid_placement, row_placement, side
from wakrim.checks.centroid import array
from wakrim.checks.gates import Gate
from wakrim.sizing import dac6 as dac6_sizing

GM_OVER_I = 13.08
PITCH = (10.0, 14.0)


@pytest.fixture(scope="module")
def six_bit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("six_bit")
    centroid = draw(centroid_placement(6), folder / "centroid.gds", 6, pitch=PITCH, name="centroid")
    row = draw(row_placement(6), folder / "row.gds", 6, pitch=PITCH, name="row")
    return centroid, row


def test_stress_gradient_is_stated():
    assert gradient.G_STRESS == 0.2e-3
    assert gradient.GRADIENTS_MV_PER_MM == (10, 20, 50, 100, 200, 300)


def test_shift_of_one_unit_by_hand(tmp_path):
    bits = 2
    path = draw(centroid_placement(bits), tmp_path / "array.gds", bits, pitch=PITCH)
    found = gradient.load_array(path, bits)

    # REF sits at (1, 1) of the 2 by 2 core, one pitch in from the lower-left dummy corner
    s, l, w = side(bits), 3.0, 6.0
    width = 2 * l + 3 * SD
    centre = ((s + 1) * PITCH[0] / 2 + width / 2, (s + 1) * PITCH[1] / 2 + w / 2)
    assert found.centre == pytest.approx(centre, abs=1e-9)
    left = 2 * PITCH[0]
    fingers = [left + SD + l / 2, left + 2 * SD + 1.5 * l]
    y = 2 * PITCH[1] + w / 2
    ref = sorted(found.weights["REF"], key=lambda g: g.x)
    for gate, x in zip(ref, fingers):
        assert (gate.x, gate.y) == pytest.approx((x, y), abs=1e-9)
        projected = ((x - centre[0]) + (y - centre[1])) / math.sqrt(2)
        g = 0.2e-3
        assert gradient.shift(gate.x, gate.y, found.centre, g) == pytest.approx(g * projected, abs=1e-9)
    assert (y - centre[1]) == pytest.approx(PITCH[1] / 2)


def test_up_right_unit_gets_a_positive_shift(tmp_path):
    bits = 2
    found = gradient.load_array(draw(centroid_placement(bits), tmp_path / "array.gds", bits, pitch=PITCH), bits)
    for gate in found.weights["REF"]:
        assert gate.x > found.centre[0] and gate.y > found.centre[1]
        assert gradient.shift(gate.x, gate.y, found.centre, 0.2e-3) > 0
    for gate in found.weights["D0"]:
        assert gradient.shift(gate.x, gate.y, found.centre, 0.2e-3) < 0
    currents = gradient.weight_currents(found, GM_OVER_I, 0.2e-3)
    assert currents["REF"] < 1 < currents["D0"]
    assert gradient.shift(found.centre[0] + 1, found.centre[1] + 1, found.centre, -0.2e-3) < 0


def linear_array():
    # one row: dummy, REF, D0, D1, D1, dummy at x = -25 to 25 um, one finger a unit
    xs = {-25: "B", -15: "REF", -5: "D0", 5: "D1", 15: "D1", 25: "B"}
    return [Gate("nfet", float(x), 0.0, 6.0, 3.0, "G", ("S", net), "B", i) for i, (x, net) in enumerate(xs.items())]


def test_linear_array_by_hand():
    found = array(linear_array(), 2, fingers=1)
    assert found.centre == (0.0, 0.0)
    assert found.pitch == (10.0, None)

    # with gm/I G / sqrt(2) = 0.01 /um each unit carries 1 - 0.01 x: D0 1.05, D1 0.95 + 0.85
    g = 0.2e-3
    gm_over_i = 0.01 * math.sqrt(2) / g
    currents = gradient.weight_currents(found, gm_over_i, g)
    assert currents["D0"] == pytest.approx(1.05, abs=1e-12)
    assert currents["D1"] == pytest.approx(1.80, abs=1e-12)
    y = gradient.transfer(currents, 2)
    assert y == pytest.approx([0, 1.05, 1.80, 2.85], abs=1e-12)

    # endpoint step 0.95, errors +0.1 and -0.1 at codes 1 and 2
    result = gradient.linearity(y)
    assert result.endpoint_step == pytest.approx(0.95)
    assert result.inl_endpoint == pytest.approx(2 / 19, abs=1e-12)

    # least squares: slope 4.65 / 5 = 0.93, offset 0.03, residuals -0.03, 0.09, -0.09, 0.03
    assert result.bestfit_step == pytest.approx(0.93)
    assert result.inl_bestfit == pytest.approx(0.09 / 0.93, abs=1e-12)


def test_no_gradient_no_inl():
    found = array(linear_array(), 2, fingers=1)
    result = gradient.linearity(gradient.transfer(gradient.weight_currents(found, GM_OVER_I, 0.0), 2))
    assert result.inl_endpoint == pytest.approx(0, abs=1e-12) and result.inl_bestfit == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("y", [[0, 0, 0, 0], [0, -1, -2, -3], [0, 1]])
def test_flat_falling_or_short_transfer_is_refused(y):
    with pytest.raises(gradient.GradientError):
        gradient.linearity(y)


def test_centroid_placement_far_better_than_row(six_bit):
    centroid, row = (gradient.load_array(path) for path in six_bit)
    at_stress = {name: gradient.predict(found, GM_OVER_I, gradient.G_STRESS)
                 for name, found in (("centroid", centroid), ("row", row))}
    assert at_stress["row"].inl_endpoint > 0.5
    assert at_stress["centroid"].inl_endpoint < 0.05
    assert at_stress["centroid"].inl_endpoint < at_stress["row"].inl_endpoint / 20
    assert at_stress["centroid"].inl_bestfit < at_stress["row"].inl_bestfit / 20


def test_inl_grows_linearly_with_the_gradient(six_bit):
    row = gradient.load_array(six_bit[1])
    rows = gradient.table({"row": row}, GM_OVER_I)
    small = rows[0][1]["row"].inl_endpoint
    assert [value for value, _ in rows] == [10, 20, 50, 100, 200, 300]
    assert rows[3][1]["row"].inl_endpoint == pytest.approx(10 * small, rel=0.02)


def sizing_file(path, gm_over_i=GM_OVER_I):
    blank = {float: 0.0, int: 0, str: "", dict: {}}
    fields = {field.name: blank[field.type] for field in dataclasses.fields(dac6_sizing.Sizing)}
    fields.update(units=63, m1_fingers=2, mb_fingers=1, worst_headroom_corner="ff_hot_low", gm_over_i=gm_over_i)
    path.write_text(json.dumps(fields))
    return path


def test_cli_prints_and_writes_the_table(six_bit, tmp_path, capsys):
    out = tmp_path / "table.txt"
    sizing = sizing_file(tmp_path / "dac6.json")
    assert gradient.main([str(six_bit[0]), str(six_bit[1]), "--sizing", str(sizing), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("gm/I 13.08 /V")
    assert len([line for line in printed if line.split()[0].isdigit()]) == 6
    written = out.read_text().splitlines()
    assert written[0] == "# generated by wakrim.analysis.gradient; do not edit"
    assert written[1] == f"# inputs: {six_bit[0]}, {six_bit[1]}, {sizing}"
    assert written[2] == "# remade by: make gradient"
    assert written[3:] == printed


@pytest.mark.parametrize("broken", ["centroid", "row", "sizing"])
def test_missing_input_fails(six_bit, tmp_path, capsys, broken):
    paths = {"centroid": str(six_bit[0]), "row": str(six_bit[1]),
             "sizing": str(sizing_file(tmp_path / "dac6.json"))}
    paths[broken] = str(tmp_path / "absent")
    assert gradient.main([paths["centroid"], paths["row"], "--sizing", paths["sizing"]]) == 1
    assert capsys.readouterr().err.startswith("gradient: FAIL")


def test_garbled_gds_fails(six_bit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout" * 40)
    with pytest.raises(gradient.GradientError, match="cannot be read as GDS"):
        gradient.load_array(path)


def test_weight_with_a_unit_missing_fails(tmp_path):
    grid = centroid_placement(3)
    position = next(p for p, name in grid.items() if name == "D1")
    path = draw(grid, tmp_path / "array.gds", 3, pitch=PITCH, missing={position})
    with pytest.raises(gradient.GradientError, match="D1 has 2 gates, not 4"):
        gradient.load_array(path, 3)

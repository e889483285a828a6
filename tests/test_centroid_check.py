import math

import pytest

from drawn_array import draw
from wakrim.arrays.centroid import centroid_placement, row_placement, side
from wakrim.checks import centroid
from wakrim.checks.gates import Gate, extract

PITCH = (10.0, 12.0)
BITS = 3


def run(path, bits=BITS, fingers=2):
    lines, passed = centroid.report(path, bits, fingers)
    return lines, passed, lines[-1]


def snap(value):
    return round(round(value / 0.005) * 0.005, 4)


def offset_for(distance, axis):
    """Move along one axis that puts a unit at (+0.5, +0.5) pitch at `distance` pitch from the centre."""
    along = math.sqrt(distance**2 - 0.25) - 0.5
    return snap(along * PITCH[axis])


def moved(axis, move):
    return (move, 0.0) if axis == 0 else (0.0, move)


def expected_distance(axis, move, base=(0.5, 0.5)):
    shifted = list(base)
    shifted[axis] += math.copysign(move / PITCH[axis], base[axis])
    return math.hypot(*shifted)


@pytest.mark.parametrize("bits", [1, 2, 3])
def test_centroid_placement_passes(tmp_path, bits):
    path = draw(centroid_placement(bits), tmp_path / "array.gds", bits, pitch=PITCH)
    lines, passed, last = run(path, bits)
    assert passed and last == "centroid: PASS"
    rows = {line.split()[0]: line for line in lines if line.split()[0] in ("REF", "D0")}
    assert "distance 0.707 pitch" in rows["REF"] and "distance 0.707 pitch" in rows["D0"]


def test_pitch_and_centre_found_from_the_gates(tmp_path):
    path = draw(centroid_placement(BITS), tmp_path / "array.gds", BITS, pitch=PITCH)
    found = centroid.array(extract(path), BITS)
    s = side(BITS)
    width = 2 * 3.0 + 3 * 0.29
    assert found.pitch == pytest.approx(PITCH)
    assert found.centre == pytest.approx(((s + 1) * PITCH[0] / 2 + width / 2, (s + 1) * PITCH[1] / 2 + 3.0))
    assert found.unit_count == (s + 2) ** 2


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("target, passes", [(0.745, True), (0.755, False)])
def test_limit_of_three_quarters_pitch(tmp_path, axis, target, passes):
    move = offset_for(target, axis)
    distance = expected_distance(axis, move)
    assert (distance <= centroid.LIMIT) == passes and abs(distance - 0.75) < 0.006
    m = side(BITS) // 2
    path = draw(centroid_placement(BITS), tmp_path / "array.gds", BITS, pitch=PITCH,
                offsets={(m, m): moved(axis, move)})
    lines, passed, last = run(path)
    assert passed == passes
    ref = next(line for line in lines if line.startswith("REF"))
    assert f"distance {distance:.3f} pitch" in ref
    if passes:
        assert last == "centroid: PASS"
    else:
        assert last.startswith("centroid: FAIL REF at") and "over 0.75" in last


@pytest.mark.parametrize("worse", ["REF", "D0"])
@pytest.mark.parametrize("targets", [(0.74, 0.72), (0.9, 0.8)])
def test_worst_weight_picked_in_either_order(tmp_path, worse, targets):
    m = side(BITS) // 2
    high, low = (offset_for(target, 0) for target in targets)
    ref_move, d0_move = (high, low) if worse == "REF" else (low, high)
    path = draw(centroid_placement(BITS), tmp_path / "array.gds", BITS, pitch=PITCH,
                offsets={(m, m): (ref_move, 0.0), (m - 1, m - 1): (-d0_move, 0.0)})
    lines, passed, last = run(path)
    worst = expected_distance(0, high)
    assert lines[-2] == f"worst {worse} at {worst:.3f} pitch, limit 0.75"
    if targets[0] < 0.75:
        assert passed and last == "centroid: PASS"
    else:
        other = "D0" if worse == "REF" else "REF"
        assert not passed
        assert last.startswith(f"centroid: FAIL {worse} at {worst:.3f}, {other} at")


def test_row_placement_fails(tmp_path):
    path = draw(row_placement(BITS), tmp_path / "row.gds", BITS, pitch=PITCH)
    lines, passed, last = run(path)
    assert not passed and last.startswith("centroid: FAIL REF at 2.121")


def test_missing_weight_fails(tmp_path):
    m = side(BITS) // 2
    path = draw(centroid_placement(BITS), tmp_path / "array.gds", BITS, pitch=PITCH, missing={(m - 1, m - 1)})
    lines, passed, last = run(path)
    assert not passed and "D0 has no gate" in last
    assert any(line.startswith("D0") and "no centroid" in line for line in lines)


def test_missing_unit_fails(tmp_path):
    grid = centroid_placement(BITS)
    position = next(p for p, name in grid.items() if name == "D2")
    path = draw(grid, tmp_path / "array.gds", BITS, pitch=PITCH, missing={position})
    lines, passed, last = run(path)
    assert not passed and "D2 has 6 gates, not 8 (4 units of 2 fingers)" in last


def test_fingers_a_unit_is_a_parameter(tmp_path):
    one = draw(centroid_placement(BITS), tmp_path / "one.gds", BITS, fingers=1, pitch=PITCH)
    assert run(one, fingers=1)[1]
    two = draw(centroid_placement(BITS), tmp_path / "two.gds", BITS, pitch=PITCH)
    lines, passed, last = run(two, fingers=1)
    assert not passed and "REF has 2 gates, not 1" in last


def test_undeclared_weight_fails(tmp_path):
    path = draw(centroid_placement(BITS), tmp_path / "array.gds", BITS, pitch=PITCH)
    lines, passed, last = run(path, bits=BITS - 1)
    assert not passed and "D2 is drawn but 2 bits declare only REF, D0, D1" in last


@pytest.mark.parametrize("bits", [0, 7, "3"])
def test_bad_bit_count_fails(tmp_path, bits):
    path = draw(centroid_placement(1), tmp_path / "array.gds", 1, pitch=PITCH)
    lines, passed, last = run(path, bits=bits)
    assert not passed and last.startswith("centroid: FAIL bits must")


def test_missing_gds_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "absent.gds"), "--bits", "3"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    assert centroid.main([str(path), "--bits", "3"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")


def test_cli_passes_with_exit_zero(tmp_path, capsys):
    path = draw(centroid_placement(2), tmp_path / "array.gds", 2, pitch=PITCH)
    assert centroid.main([str(path), "--bits", "2", "--fingers", "2"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "centroid: PASS"
    assert [line.split()[0] for line in out[1:4]] == ["REF", "D0", "D1"]


def test_shorted_weights_fail():
    gates = [Gate("nfet", x, y, 6.0, 3.0, "G", ("S", "D0,D1" if (x, y) == (0, 0) else "D1"), "B", i)
             for i, (x, y) in enumerate([(0, 0), (10, 0), (0, 10), (10, 10)])]
    found, rows, failures = centroid.check(gates, 2, fingers=1)
    assert "REF has no gate" in failures
    assert "D1 has 4 gates, not 2 (2 units of 1 fingers)" in failures

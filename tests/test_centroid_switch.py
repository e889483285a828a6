"""The centroid check keyed by switch lines: on gate lists of a switched unit array, and on dac6 as built."""
import math
from dataclasses import replace
from pathlib import Path

import pytest

from drawn_array import draw
from wakrim.arrays.centroid import centroid_placement, row_placement, side
from wakrim.checks import centroid
from wakrim.checks.gates import Gate

ROOT = Path(__file__).resolve().parent.parent
BUILT = [ROOT / "build" / "gds" / name for name in ("dac6_array.gds", "dac6.gds")]
PITCH = (10.0, 12.0)
BITS = 3
FOOT = (6.0, 3.0)


def unit(number, x, y, weight):
    """The gates of one unit centred at (x, y) um, shaped as the dac6 unit: two current-source fingers on G,
    the cascode, and the switch pair on the unit's own nodes; a dummy ties every terminal to AVSS."""
    p, x_node = f"${2 * number}", f"${2 * number + 1}"
    if weight is None:
        tied = ("AVSS", ("AVSS", "AVSS"), "AVSS")
        return [Gate("nfet", x + dx, y, *FOOT, *tied, 3 * number) for dx in (-1.65, 1.65)] + \
            [Gate("nfet", x + 4.0, y, 4.0, 0.5, *tied, 3 * number + 1)]
    if weight == "REF":
        lines, drains = ("SWREF", "SWBREF"), ("G", "G")
    else:
        lines, drains = (f"SW{weight[1:]}", f"SWB{weight[1:]}"), ("OUT", "OUTB")
    return [Gate("nfet", x - 1.65, y, *FOOT, "G", (p, "AVSS"), "AVSS", 3 * number),
            Gate("nfet", x + 1.65, y, *FOOT, "G", ("AVSS", p), "AVSS", 3 * number),
            Gate("nfet", x + 4.0, y, 4.0, 0.5, "VCASC", (x_node, p), "AVSS", 3 * number + 1),
            Gate("nfet", x + 4.5, y + 1.0, 1.2, 0.15, lines[0], (drains[0], x_node), "AVSS", 3 * number + 2),
            Gate("nfet", x + 4.5, y - 1.0, 1.2, 0.15, lines[1], (drains[1], x_node), "AVSS", 3 * number + 2)]


def switched(grid, offsets=None, missing=(), rename=None):
    """Gates of a placement grid inside a dummy ring; `offsets` moves whole units by (dx, dy) um and `rename`
    maps a net to another name on every gate."""
    offsets = offsets or {}
    rename = rename or {}
    s = math.isqrt(len(grid))
    gates = []
    for number, (r, c) in enumerate((r, c) for r in range(-1, s + 1) for c in range(-1, s + 1)):
        if (r, c) in missing:
            continue
        dx, dy = offsets.get((r, c), (0.0, 0.0))
        weight = grid[(r, c)] if 0 <= r < s and 0 <= c < s else None
        gates += unit(number, (c + 1) * PITCH[0] + dx, (r + 1) * PITCH[1] + dy, weight)
    return [replace(g, gate=rename.get(g.gate, g.gate), sides=tuple(rename.get(n, n) for n in g.sides))
            for g in gates]


def run(gates, bits=BITS):
    found, rows, failures = centroid.check(gates, bits, key="switch")
    return found, {row.name: row for row in rows}, failures


def offset_for(distance):
    """Move along x that puts a unit at (+0.5, +0.5) pitch at `distance` pitch from the centre."""
    return (math.sqrt(distance**2 - 0.25) - 0.5) * PITCH[0]


def test_centroid_placement_passes():
    found, rows, failures = run(switched(centroid_placement(BITS)))
    assert failures == []
    assert found.pitch == pytest.approx(PITCH) and found.unit_count == (side(BITS) + 2) ** 2
    assert found.centre == pytest.approx(((side(BITS) + 1) * PITCH[0] / 2, (side(BITS) + 1) * PITCH[1] / 2))
    assert rows["REF"].distance == pytest.approx(math.sqrt(0.5))
    assert rows["D0"].distance == pytest.approx(math.sqrt(0.5))
    assert {name: row.gates for name, row in rows.items()} == {"REF": 2, "D0": 2, "D1": 4, "D2": 8}


def test_weights_are_the_current_sources():
    found, rows, failures = run(switched(centroid_placement(BITS)))
    assert {(g.w, g.l, g.gate) for members in found.weights.values() for g in members} == {(*FOOT, "G")}


@pytest.mark.parametrize("target, passes", [(0.745, True), (0.755, False)])
def test_limit_of_three_quarters_pitch(target, passes):
    m = side(BITS) // 2
    found, rows, failures = run(switched(centroid_placement(BITS), offsets={(m, m): (offset_for(target), 0.0)}))
    assert rows["REF"].distance == pytest.approx(target)
    if passes:
        assert failures == []
    else:
        assert failures == ["REF at 0.755 pitch, over 0.75"]


@pytest.mark.parametrize("worse", ["REF", "D0"])
@pytest.mark.parametrize("targets", [(0.74, 0.72), (0.9, 0.8)])
def test_worst_weight_picked_in_either_order(worse, targets):
    m = side(BITS) // 2
    high, low = (offset_for(target) for target in targets)
    ref_move, d0_move = (high, low) if worse == "REF" else (low, high)
    gates = switched(centroid_placement(BITS), offsets={(m, m): (ref_move, 0.0), (m - 1, m - 1): (-d0_move, 0.0)})
    found, rows, failures = run(gates)
    worst = max(rows.values(), key=lambda row: row.distance)
    assert worst.name == worse and worst.distance == pytest.approx(targets[0])
    other = "D0" if worse == "REF" else "REF"
    if targets[0] < 0.75:
        assert failures == []
    else:
        assert failures == [f"{worse} at {targets[0]:.3f}, {other} at {targets[1]:.3f} pitch, over 0.75"]


def test_row_placement_fails():
    found, rows, failures = run(switched(row_placement(BITS)))
    assert failures and failures[-1].startswith("REF at 2.121")


def test_reference_found_by_its_drains_on_the_gate_line():
    """In dac6 the reference switch's line is the filter output, merged with DVDD by the extraction."""
    found, rows, failures = run(switched(centroid_placement(BITS), rename={"SWREF": "DVDD,VF", "G": "IREF"}))
    assert failures == [] and rows["REF"].gates == 2


def test_reference_without_its_diode_fails():
    gates = [replace(g, sides=("OUT", g.sides[1])) if g.gate in ("SWREF", "SWBREF") else g
             for g in switched(centroid_placement(BITS))]
    found, rows, failures = run(gates)
    assert "REF has no gate" in failures and rows["REF"].offset is None


def test_device_of_the_unit_size_outside_the_array_is_left_out():
    gates = switched(centroid_placement(BITS))
    clean = centroid.array(gates, BITS, key="switch")
    bias = [Gate("nfet", 200.0, y, *FOOT, "G", ("AVSS", "$bias"), "AVSS", 10_000) for y in (0.0, 3.3)]
    found = centroid.array(gates + bias, BITS, key="switch")
    assert found.centre == clean.centre and found.unit_count == clean.unit_count
    assert found.ignored == clean.ignored + 2


def test_missing_unit_fails():
    grid = centroid_placement(BITS)
    position = next(p for p, name in grid.items() if name == "D2")
    found, rows, failures = run(switched(grid, missing={position}))
    assert "D2 has 6 gates, not 8 (4 units of 2 fingers)" in failures


def test_missing_weight_fails():
    m = side(BITS) // 2
    found, rows, failures = run(switched(centroid_placement(BITS), missing={(m - 1, m - 1)}))
    assert "D0 has no gate" in failures and rows["D0"].offset is None


def test_shorted_switch_lines_fail():
    found, rows, failures = run(switched(centroid_placement(BITS), rename={"SW0": "SW0,SW1", "SW1": "SW0,SW1"}))
    assert "D0 has 6 gates, not 2 (1 units of 2 fingers)" in failures
    assert "D1 has 6 gates, not 4 (2 units of 2 fingers)" in failures


def test_two_units_on_one_node_fail():
    grid = centroid_placement(BITS)
    first, second = [p for p, name in sorted(grid.items()) if name == "D1"]
    s = side(BITS)
    numbers = {(r, c): n for n, (r, c) in enumerate((r, c) for r in range(-1, s + 1) for c in range(-1, s + 1))}
    join = {f"${2 * numbers[second] + 1}": f"${2 * numbers[first] + 1}"}
    found, rows, failures = run(switched(grid, rename=join))
    assert "SW1 drives 2 switch gates in 1 units" in failures


def test_undeclared_switch_line_fails():
    found, rows, failures = run(switched(centroid_placement(BITS)), bits=BITS - 1)
    assert "SW2 is drawn but 2 bits declare only REF, D0, D1" in failures


def test_switch_with_no_own_node_fails():
    gates = [replace(g, sides=("OUT", "OUTB")) if g.gate == "SW0" else g
             for g in switched(centroid_placement(BITS))]
    with pytest.raises(centroid.CentroidError, match="SW0 switch at .* leads to no unlabelled node"):
        centroid.check(gates, BITS, key="switch")


def test_unknown_key_fails():
    with pytest.raises(centroid.CentroidError, match="key must be one of drain, switch"):
        centroid.check(switched(centroid_placement(BITS)), BITS, key="gate")


def test_gds_with_no_switch_lines_fails(tmp_path):
    path = draw(centroid_placement(BITS), tmp_path / "mirror.gds", BITS, pitch=PITCH)
    lines, passed = centroid.report(path, BITS, key="switch")
    assert not passed and lines[-1] == "centroid: FAIL no gate has any of SW0, SW1, SW2 as its gate"


def test_missing_gds_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "absent.gds"), "--bits", "6", "--key", "switch"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    assert centroid.main([str(path), "--bits", "6", "--key", "switch"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("centroid: FAIL")


@pytest.mark.parametrize("path", BUILT, ids=lambda path: path.stem)
def test_built_dac6_passes(path, capsys):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    assert centroid.main([str(path), "--bits", "6", "--key", "switch"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].endswith("100 units of 2 fingers, pitch 9.200 x 9.970 um, centre (44.835, 49.300) um")
    rows = {line.split()[0]: line for line in out if line.split()[0] in ("REF", "D0", "D1", "D5")}
    assert "gates   2/2" in rows["REF"] and "gates  64/64" in rows["D5"]
    assert "distance 0.707 pitch" in rows["REF"] and "distance 0.707 pitch" in rows["D0"]
    assert out[-2:] == ["worst REF at 0.707 pitch, limit 0.75", "centroid: PASS"]


def test_built_dac6_fails_with_the_wrong_bit_count(capsys):
    assert centroid.main([str(BUILT[1]), "--bits", "5", "--key", "switch"]) == 1
    assert "SW5 is drawn but 5 bits declare only" in capsys.readouterr().out.splitlines()[-1]

"""cap_mim_m3_1 unit and arrays: limits, views, the hand calculation and the capacitance bench."""
import math
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from wakrim import spice, tech
from wakrim.arrays import capacitors
from wakrim.devices import mim
from wakrim.devices.mos import ParameterError
from wakrim.layout import Drawing
from wakrim.sizing import mim as sizing

ROOT = Path(__file__).resolve().parents[1]
KIT = spice.kit_folder()
DECK = ROOT / "benches" / "mim.sp"
CHARGE = ROOT / "tests" / "cases" / "mim_charge.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
TT = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}
SIDE = 11.03


@pytest.fixture(scope="module")
def plans():
    return {round(plan.target * 1e12): plan for plan in sizing.plans()}


@pytest.fixture(scope="module")
def arrays(plans):
    return {target: capacitors.capacitor_array(plan.rows, plan.columns, plan.side, plan.side)
            for target, plan in plans.items()}


def boxes(primitive, layer):
    d = primitive.drawing
    return [shape.bbox() for shape in d.region(layer).each()]


# unit limits
@pytest.mark.parametrize("w, l", [(2.0, 2.0), (30.0, 30.0), (2.0, 30.0)])
def test_least_and_greatest_sides_pass(w, l):
    unit = mim.mim(w, l)
    capm, = boxes(unit, "capm")
    assert (capm.width() * tech.DBU, capm.height() * tech.DBU) == pytest.approx((w, l))


@pytest.mark.parametrize("w, l, message", [
    (1.995, 11.0, "w = 1.995 um is under the least side 2.0 um"),
    (11.0, 1.995, "l = 1.995 um is under the least side 2.0 um"),
    (30.005, 11.0, "w = 30.005 um is over the greatest side 30.0 um"),
    (11.0, 30.005, "l = 30.005 um is over the greatest side 30.0 um"),
])
def test_side_just_past_a_limit_fails(w, l, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        mim.mim(w, l)
    with pytest.raises(ParameterError, match=re.escape(message)):
        capacitors.capacitor_array(2, 2, w, l)


@pytest.mark.parametrize("w, l, message", [
    ("11", 11.0, "w must be a number"),
    (11.0, None, "l must be a number"),
    (True, 11.0, "w must be a number"),
    (math.nan, 11.0, "w must be a number"),
    (11.0025, 11.0, "grid"),
])
def test_garbled_side_fails(w, l, message):
    with pytest.raises(ParameterError, match=message):
        mim.mim(w, l)


@pytest.mark.parametrize("rows, columns, message", [
    (0, 2, "at least one of rows"),
    (2, 0, "at least one of columns"),
    (2.0, 2, "rows must be a whole number"),
    (2, "2", "columns must be a whole number"),
    (True, 2, "rows must be a whole number"),
])
def test_garbled_array_size_fails(rows, columns, message):
    with pytest.raises(ParameterError, match=message):
        capacitors.capacitor_array(rows, columns, SIDE, SIDE)


def test_one_by_one_array_passes():
    one = capacitors.capacitor_array(1, 1, 2.0, 2.0)
    assert len(boxes(one, "capm")) == 9


def test_tie_on_an_unknown_side_fails():
    d = Drawing("t")
    unit = mim.plates(d, 0, 0, SIDE, SIDE)
    with pytest.raises(ValueError, match="left, right or bottom"):
        mim.tie(d, unit, "top")


# unit geometry
def test_unit_rules():
    unit = mim.mim(SIDE, SIDE)
    capm, = boxes(unit, "capm")
    met3, = boxes(unit, "met3")
    dbu, R = tech.DBU, tech.RULES
    assert (capm.left - met3.left) * dbu == pytest.approx(R["capm.3"])
    cuts = boxes(unit, "via3")
    assert cuts
    inner = capm.enlarged(-round(R["capm.4"] / dbu))
    assert all(inner.contains(cut.p1) and inner.contains(cut.p2) for cut in cuts)
    assert all(cut.width() * dbu == pytest.approx(R["via3.1"]) for cut in cuts)
    met4 = unit.drawing.region("met4")
    assert (kdb.Region([kdb.Box(c) for c in cuts]) - met4.sized(-round(R["m4.3"] / dbu))).is_empty()


def test_unit_pins_against_ports():
    unit = mim.mim(SIDE, SIDE)
    assert [pin.name for pin in unit.pins] == unit.ports == ["TOP", "BOT"]
    assert re.findall(r"^XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03$", unit.spice, re.M)
    bottom = next(pin for pin in unit.pins if pin.name == "BOT").box
    capm, = boxes(unit, "capm")
    assert bottom.x2 <= capm.left * tech.DBU


# arrays
def test_plans_pick_the_units(plans):
    assert (plans[1].rows, plans[1].columns, plans[1].side) == (2, 2, SIDE)
    assert (plans[4].rows, plans[4].columns, plans[4].side) == (4, 4, SIDE)


def test_plan_of_twelve_units_is_three_by_four():
    model = sizing.cap_mim_m3_1()
    chosen = sizing.plan(3e-12, model)
    assert (chosen.rows, chosen.columns) == (3, 4)
    assert chosen.total == pytest.approx(3e-12, rel=1e-3)


@pytest.mark.parametrize("target, unit, message", [
    (1e-12, 5e-15, "outside 2.0 to 30.0 um"),
    (4e-12, 4e-12, "outside 2.0 to 30.0 um"),
    (-1e-12, sizing.UNIT, "positive number"),
    ("1p", sizing.UNIT, "positive number"),
    (math.nan, sizing.UNIT, "positive number"),
])
def test_plan_out_of_reach_or_garbled_fails(target, unit, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.plan(target, sizing.cap_mim_m3_1(), unit)


@pytest.mark.parametrize("target", [1, 4])
def test_array_schematic_has_one_instance_a_unit(arrays, plans, target):
    array, plan = arrays[target], plans[target]
    lines = [line for line in array.spice.splitlines() if line.startswith("X")]
    assert len(lines) == plan.count
    assert all(re.fullmatch(rf"XC\d+_\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 w={SIDE} l={SIDE}", line) for line in lines)
    assert " m=" not in array.spice.lower()


@pytest.mark.parametrize("target", [1, 4])
def test_array_has_its_dummy_ring(arrays, plans, target):
    plan = plans[target]
    assert len(boxes(arrays[target], "capm")) == (plan.rows + 2) * (plan.columns + 2)


@pytest.mark.parametrize("target", [1, 4])
def test_array_pins_beyond_the_keep_out(arrays, target):
    array = arrays[target]
    assert [pin.name for pin in array.pins] == array.ports == ["TOP", "BOT"]
    capm = array.drawing.region("capm")
    reach = round(tech.RULES["capm.11"] / tech.DBU)
    for pin in array.pins:
        box = kdb.Box(*(round(value / tech.DBU) for value in (pin.box.x1, pin.box.y1, pin.box.x2, pin.box.y2)))
        assert pin.layer == "met3"
        assert (kdb.Region(box) & capm.sized(reach - 1)).is_empty(), f"{pin.name} inside the keep-out"


@pytest.mark.parametrize("target", [1, 4])
def test_top_pin_lies_on_its_own_met3(arrays, target):
    array = arrays[target]
    met3 = array.drawing.region("met3")
    pieces = {pin.name: [piece for piece in met3.each() if piece.bbox().contains(kdb.Point(
        round(pin.box.centre[0] / tech.DBU), round(pin.box.centre[1] / tech.DBU)))] for pin in array.pins}
    top, bottom = pieces["TOP"], pieces["BOT"]
    assert len(top) == len(bottom) == 1
    assert top[0].area() < bottom[0].area() / 100


def test_committed_views_match_the_build(arrays):
    for array in arrays.values():
        committed = (ROOT / "cells" / f"{array.name}.spice").read_text()
        assert committed.endswith(array.spice)


# model and hand calculation
def test_model_terms_at_tt():
    model = sizing.cap_mim_m3_1()
    assert model.area == pytest.approx(2.0e-15)
    assert model.dw == pytest.approx(0.15)
    assert model.perimeter == pytest.approx(0.15e-15)
    # 2 fF/um2 x (11.03 + 0.15)^2
    assert model.hand(SIDE, SIDE) == pytest.approx(249.98480e-15, rel=1e-6)


def test_cap_corners_move_area_and_dw():
    high = sizing.cap_mim_m3_1({"name": "ss_hot_low", "process": "ss", "res": "high", "cap": "high"})
    low = sizing.cap_mim_m3_1({"name": "ff_cold_high", "process": "ff", "res": "low", "cap": "low"})
    typical = sizing.cap_mim_m3_1()
    assert low.hand(SIDE, SIDE) < typical.hand(SIDE, SIDE) < high.hand(SIDE, SIDE)
    assert high.area == pytest.approx(2.23e-15) and low.dw == pytest.approx(0.055)


def copy_of_kit(folder, models):
    combined = folder / "combined"
    (combined / "continuous").mkdir(parents=True)
    for name in ("sky130.lib.spice", "corners", "rescap"):
        (combined / name).symlink_to(KIT / name)
    for path in (KIT / "continuous").iterdir():
        if path.name == "models_capacitors.spice":
            if models is not None:
                (combined / "continuous" / path.name).write_text(models)
        else:
            (combined / "continuous" / path.name).symlink_to(path)
    return combined


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(spice.ModelError, match="cannot read the model file"):
        sizing.cap_mim_m3_1(folder=copy_of_kit(tmp_path, None))


def test_model_of_another_form_fails(tmp_path):
    text = (KIT / "continuous" / "models_capacitors.spice").read_text()
    changed = text.replace("carea = {sw_cap_mim_ca*wc*lc*", "carea = {sw_cap_mim_ca*wc*wc*", 1)
    assert changed != text
    with pytest.raises(spice.ModelError, match=re.escape("is not ca (w + dw)(l + dw)")):
        sizing.cap_mim_m3_1(folder=copy_of_kit(tmp_path, changed))


def test_model_without_its_capacitor_fails(tmp_path):
    text = (KIT / "continuous" / "models_capacitors.spice").read_text()
    changed = re.sub(r"(?m)^c1 c0  c1 c = \{carea\}$", "", text, count=1)
    assert changed != text
    with pytest.raises(spice.ModelError, match="not one capacitor from c0 to c1"):
        sizing.cap_mim_m3_1(folder=copy_of_kit(tmp_path, changed))


# bench
def deck_with(path, body):
    """The deck with the kit's tt models and the given subcircuits, as signoff would run it."""
    title, rest = Path(path).read_text().split("\n", 1)
    return f"{title}\n{spice.model_header(TT)}{body}{rest}"


def committed(arrays):
    return "".join((ROOT / "cells" / f"{array.name}.spice").read_text() for array in arrays.values())


@pytest.fixture(scope="module")
def kit_runs(arrays, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    figures = ["c_1p_ff", "c_4p_ff"]
    admittance = spice.run(deck_with(DECK, committed(arrays)), folder / "ac", figures)
    charge = spice.run(deck_with(CHARGE, committed(arrays)), folder / "tran", figures)
    return admittance, charge


def test_deck_instantiates_the_built_cells(arrays):
    text = DECK.read_text()
    assert re.findall(r"^X1 top1 bot1 (\S+)$", text, re.M) == [arrays[1].name]
    assert re.findall(r"^X4 top4 bot4 (\S+)$", text, re.M) == [arrays[4].name]


def test_hand_calculation_against_the_kit_model(kit_runs, plans):
    admittance, _ = kit_runs
    assert admittance["c_1p_ff"] == pytest.approx(plans[1].total * 1e15, rel=1e-4)
    assert admittance["c_4p_ff"] == pytest.approx(plans[4].total * 1e15, rel=1e-4)


def test_admittance_against_charge(kit_runs):
    admittance, charge = kit_runs
    for figure in ("c_1p_ff", "c_4p_ff"):
        assert admittance[figure] == pytest.approx(charge[figure], rel=2e-3)


def stand_in(path, top_bottom, to_ground):
    """The deck with each array replaced by a plate-to-plate capacitor and each plate's capacitance to ground."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^X(\d) (\S+) (\S+) ", line)
        if match:
            k, top, bottom = match.groups()
            lines += [f"Cplates{k} {top} {bottom} {top_bottom[k]}", f"Ctop{k} {top} 0 {to_ground}",
                      f"Cbot{k} {bottom} 0 {to_ground}"]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("path", [DECK, CHARGE], ids=["admittance", "charge"])
def test_bench_reads_planted_plate_to_plate_capacitance(path, tmp_path):
    found = spice.run(stand_in(path, {"1": "1.3p", "4": "3.1p"}, "2p"), tmp_path, ["c_1p_ff", "c_4p_ff"])
    assert found["c_1p_ff"] == pytest.approx(1300, rel=2e-3)
    assert found["c_4p_ff"] == pytest.approx(3100, rel=2e-3)


def test_rows_are_the_hand_value_within_5_percent(plans):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    rows = {row["name"]: row for row in config["spec"]}
    for target, name in ((1, "mim_c_1p"), (4, "mim_c_4p")):
        hand = plans[target].total * 1e15
        row = rows[name]
        assert 0.95 * hand <= row["min"] <= 0.95 * hand + 0.1
        assert 1.05 * hand - 0.1 <= row["max"] <= 1.05 * hand
        assert row["corners"] == ["tt"] and row["figure"] == f"mim.c_{target}p_ff"
        assert row["cell"] in config["library"]["cells"]

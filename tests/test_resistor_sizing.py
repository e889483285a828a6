import math
import re
import statistics

import pytest

from test_spice import KIT, ROOT, copy_of_kit
from wakrim import spice
from wakrim.arrays import resistors as arrays
from wakrim.sizing import dac6
from wakrim.sizing import resistors as sizing
from wakrim.sizing.dac6 import SizingError



@pytest.fixture(scope="module")
def tt():
    return sizing.typical()


# hand value
def test_value_by_hand():
    # head 345.8312 / (weff + 0.1558), body 325 (l + 0.247) / weff (1 + 0.514e-3 dT + 0.122e-5 dT^2), dT = -3 K
    weff = 1.41 - 0.001
    head = 345.8312 / (weff + 0.1558)
    body = 325 * (5.685 + 0.247) / weff * (1 - 3 * 0.514e-3 + 9 * 0.122e-5)
    assert sizing.value(1.41, 5.685) == pytest.approx(head + body, rel=1e-9)
    assert sizing.value(1.41, 5.685, count=3) == pytest.approx(3 * (head + body), rel=1e-9)


def test_value_against_ngspice(tt, tmp_path):
    # one run of the kit's fixed-width model; 0.1 % would catch a lost head (14 %) or a factor of 2
    deck = (f"* resistors\n{spice.model_header(tt)}va a 0 1\nvb b 0 1\n"
            "xa a 0 0 sky130_fd_pr__res_high_po_1p41 l=5.685\n"
            "xb1 b m 0 sky130_fd_pr__res_high_po_0p35 l=20.505\nxb2 m 0 0 sky130_fd_pr__res_high_po_0p35 l=20.505\n"
            ".control\nop\nlet ra = -1 / i(va)\nlet rb = -1 / i(vb)\nprint ra\nprint rb\n.endc\n.end\n")
    found = spice.run(deck, tmp_path, ["ra", "rb"])
    assert sizing.value(1.41, 5.685, corner=tt) == pytest.approx(found["ra"], rel=1e-3)
    assert sizing.value(0.35, 20.505, 2, corner=tt) == pytest.approx(found["rb"], rel=1e-3)


def test_value_refuses_a_width_off_the_kit_list():
    with pytest.raises(arrays.ParameterError, match="fixed widths"):
        sizing.value(1.4, 5.685)


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot_low"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n')
    with pytest.raises(SizingError, match="no corner tt"):
        sizing.typical(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(SizingError, match="cannot read"):
        sizing.typical(limits)


# series count
def test_r1_series():
    count, l = sizing.series(sizing.R1, 1.41)
    assert (count, l) == (10, 20.505)
    assert sizing.value(1.41, l, count) == pytest.approx(50e3, rel=1e-4)


def test_series_nearer_square_for_other_values():
    assert sizing.series(sizing.R1 * 4, 1.41)[0] > 10
    assert sizing.series(sizing.R1 / 4, 1.41)[0] < 10


def test_squarest_in_both_orders():
    options = [(8, 25.9, 30.1, 18.4), (10, 20.5, 24.7, 22.2), (12, 16.9, 21.0, 26.0)]
    assert sizing.squarest(options)[0] == 10
    assert sizing.squarest(options[::-1])[0] == 10
    tie = [(4, 1, 10.0, 9.0), (6, 1, 10.0, 11.0)]
    assert sizing.squarest(tie)[0] == 4 and sizing.squarest(tie[::-1])[0] == 4
    with pytest.raises(SizingError, match="no segment count"):
        sizing.squarest([])


def test_series_just_under_two_least_segments_fails(tt):
    shortest = sizing.value(1.41, 0.51, 2, corner=tt)
    assert sizing.series(shortest * 1.001, 1.41, corner=tt) == (2, 0.51)
    with pytest.raises(SizingError, match="under two"):
        sizing.series(shortest * 0.99, 1.41, corner=tt)


@pytest.mark.parametrize("resistance", [0, -5e3, "50k", None, math.nan, True])
def test_series_garbled_resistance_fails(resistance):
    with pytest.raises(SizingError, match="positive number"):
        sizing.series(resistance, 1.41)


# mismatch
def test_mismatch_terms_from_the_kit():
    spread = sizing.mismatch()
    assert (spread.head, spread.body) == pytest.approx((0.063, 0.0206))
    assert (spread.head_area, spread.body_area) == ("w*mult", "w*l*mult")


def test_pair_prediction_by_hand():
    head = 345.8312 / (1.409 + 0.1558)
    body = sizing.value(1.41, 5.685) - head
    one = math.hypot(head * 0.063 / math.sqrt(1.41), body * 0.0206 / math.sqrt(1.41 * 5.685)) / (head + body)
    assert sizing.mismatch().pair(1.41, 5.685) == pytest.approx(math.sqrt(2) * one, rel=1e-9)
    assert sizing.mismatch().pair(1.41, 5.685) == pytest.approx(0.013697, rel=1e-4)
    assert sizing.mismatch().pair(1.41, 5.685, count=4) == pytest.approx(0.013697 / 2, rel=1e-4)


def test_pair_prediction_against_a_monte_carlo_run(tt, tmp_path):
    # 200 pairs in one run, each instance drawing its own mismatch; the sample sigma of 200 is
    # within 15 % of the true one with odds of about 1000 to 1, and a factor of sqrt(2) falls outside
    pairs = 200
    body = [f"* mismatch\n{spice.model_header(tt)}.param MC_MM_SWITCH=1"]
    control = [".control", "op"]
    for k in range(pairs):
        body += [f"va{k} a{k} 0 1", f"xa{k} a{k} 0 0 sky130_fd_pr__res_high_po_1p41 l=5.685",
                 f"vb{k} b{k} 0 1", f"xb{k} b{k} 0 0 sky130_fd_pr__res_high_po_1p41 l=5.685"]
        control += [f"let d{k} = 200 * (i(vb{k}) - i(va{k})) / (i(va{k}) + i(vb{k}))", f"print d{k}"]
    deck = "\n".join(body + control + [".endc", ".end"])
    found = spice.run(deck, tmp_path, [f"d{k}" for k in range(pairs)])
    sample = statistics.stdev(found[f"d{k}"] for k in range(pairs)) / 100
    assert sample == pytest.approx(sizing.mismatch().pair(1.41, 5.685, corner=tt), rel=0.15)


def test_mismatch_term_missing_fails(tmp_path):
    text = (KIT / "continuous" / "models_resistors.spice").read_text()
    cut = text.replace("+ rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor"
                       "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}", "+ rsh = {sw_sky130_fd_pr__res_high_po_rs}")
    assert cut != text
    with pytest.raises(spice.ModelError, match="rbody sheet resistance has no mismatch term"):
        sizing.mismatch(folder=copy_of_kit(tmp_path, {"models_resistors.spice": cut}))


@pytest.mark.parametrize("replacement, message", [
    ("sw_mm_sky130_fd_pr__res_high_po = 2.0.60e-02", "not a number"),
    ("sw_mm_sky130_fd_pr__res_high_po = 2.060e+02", "out of any plausible range"),
    ("sw_mm_nokit_res_high_po = 2.060e-02", "defines no sw_mm_sky130_fd_pr__res_high_po"),
])
def test_garbled_mismatch_coefficient_fails(tmp_path, replacement, message):
    text = (KIT / "continuous" / "models_global.spice").read_text()
    garbled = text.replace("sw_mm_sky130_fd_pr__res_high_po = 2.060e-02", replacement)
    assert garbled != text
    with pytest.raises(spice.ModelError, match=message):
        sizing.mismatch(folder=copy_of_kit(tmp_path, {"models_global.spice": garbled}))


# rows and benches
def test_value_rows_are_the_hand_value_within_2_pct(rows):
    load = dac6.load()
    pair = sizing.value(load.load_w, load.load_l)
    count, l = sizing.series(sizing.R1, sizing.R1_W)
    r1 = sizing.value(sizing.R1_W, l, count)
    for name, hand in (("res_out_value", pair), ("res_outb_value", pair), ("res_r1_value", r1)):
        row = rows[name]
        assert 0.98 * hand <= row["min"] <= 0.98 * hand + 0.1
        assert 1.02 * hand - 0.1 <= row["max"] <= 1.02 * hand
        assert row["corners"] == ["tt"] and row["unit"] == "ohm"


def test_sigma_row_is_1p2_times_the_prediction(rows):
    load = dac6.load()
    bound = 1.2 * 100 * sizing.mismatch().pair(load.load_w, load.load_l)
    row = rows["res_pair_sigma"]
    assert 0.9999 * bound <= row["max"] <= bound
    assert row["samples"] == 40 and row["statistic"] == "sigma" and row["figure"] == "res_pair.mismatch_pct"


@pytest.mark.parametrize("bench, cell", [("res_pair.sp", "pair"), ("res_r1.sp", "r1")])
def test_benches_name_the_built_cells(bench, cell, rows):
    load = dac6.load()
    name = arrays.pair_name(load.load_w, load.load_l, 1) if cell == "pair" else arrays.r1_array().name
    text = (ROOT / "benches" / bench).read_text()
    assert re.search(rf"^X\w+ .* {name}$", text, re.M)
    assert {row["cell"] for row in rows.values() if row["figure"].startswith(bench[:-3] + ".")} == {name}

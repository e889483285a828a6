"""The unit bench and its rows agree with the sizing code and the specification."""
import math
import os
import re

import pytest

from wakrim.sizing import dac6 as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "unit.sp")


@pytest.fixture(scope="module")
def deck():
    with open(DECK) as handle:
        return handle.read()


def param(deck, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, re.M)
    assert len(found) == 1, f"{name} is set {len(found)} times in the deck"
    return float(found[0].replace("u", "e-6"))


def test_replica_is_the_sized_one(deck, sized):
    line = re.search(r"^XMB\s.*$", deck, re.M).group(0)
    w = float(re.search(r"\bw=(\S+)", line).group(1))
    l = float(re.search(r"\bl=(\S+)", line).group(1))
    assert (w, l) == (sized.mb_w, sized.mb_l)
    assert sized.mb_fingers == 1


def test_unit_current_is_the_sized_one(deck, sized):
    assert param(deck, "iunit") == pytest.approx(sized.iunit)


def test_lowest_out_is_the_specification_s(deck, sized):
    # 0.411 V is the lowest OUT of the specification at ff_hot_low; the sizing's own figure on the 5 nm
    # grid lies 3 mV above it, so the bench sweeps from the lower of the two
    assert param(deck, "out_min") == 0.411
    assert param(deck, "out_min") <= sized.out_min


def test_reference_is_sixteen_units(deck):
    assert len(re.findall(r"^XR\d+\s.*\bdac6_unit\s*$", deck, re.M)) == 16
    assert "{16 * iunit}" in deck


def test_sigma_row_is_1p2_times_the_prediction(rows, sized):
    row = rows["unit_sigma"]
    assert row["samples"] == 40 and row["statistic"] == "sigma/mean"
    bound = 1.2 * sized.sigma_i_rel
    assert 0.99 * bound <= row["max"] <= bound


def test_compliance_row(rows):
    row = rows["unit_compliance"]
    assert row["max"] == 1 and row["figure"] == "unit.dev_pct"


# the deck's measurement, run on a stand-in for the unit whose current is known at every OUT
def stand_in_deck(deck, current, out_min=None):
    """The unit deck with its cells replaced by a behavioural current sink on OUT."""
    start = deck.index("Vsweep")
    lines = [deck.splitlines()[0], ".param vdd = 1.8", ".param iunit = 10u",
             f".param out_min = {out_min if out_min is not None else param(deck, 'out_min')}"]
    tail = deck[start:]
    dut = re.search(r"^XDUT\s.*$", tail, re.M).group(0)
    tail = tail.replace(dut, f"Bdut out 0 i = {current}")
    return "\n".join(lines) + "\n" + tail.replace("{vdd}", "1.8")


def deviation(deck, tmp_path, current, out_min=None, name="run"):
    from wakrim import spice
    return spice.run(stand_in_deck(deck, current, out_min), tmp_path, ["dev_pct", "i_ua"], name)


# current rises by `hi` from 0.9 V to AVDD and falls by `lo` from 0.9 V to the lowest OUT
SHAPE = "iunit * (1 + {hi} * max(v(out) - 0.9, 0) / 0.9 - {lo} * max(0.9 - v(out), 0) / (0.9 - out_min))"


@pytest.mark.parametrize("hi, lo", [(0.02, 0.005), (0.005, 0.02)])
def test_measurement_takes_the_larger_side(deck, tmp_path, hi, lo):
    found = deviation(deck, tmp_path, SHAPE.format(hi=hi, lo=lo))
    # the value at 0.9 V is interpolated across the stand-in's kink, which costs under 0.01 %
    assert found["dev_pct"] == pytest.approx(100 * max(hi, lo), abs=0.01)
    assert found["i_ua"] == pytest.approx(10, abs=0.001)


def test_measurement_of_a_flat_current(deck, tmp_path):
    found = deviation(deck, tmp_path, SHAPE.format(hi=0, lo=0))
    assert found["dev_pct"] == pytest.approx(0, abs=1e-6)


def test_measurement_without_the_reference_point_fails(deck, tmp_path):
    # a sweep that starts above 0.9 V never reaches the point that the deviation is taken against
    from wakrim import spice
    with pytest.raises(spice.SpiceError):
        deviation(deck, tmp_path, SHAPE.format(hi=0.01, lo=0), out_min=1.0)

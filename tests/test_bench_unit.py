"""The unit bench and its rows agree with the sizing code and the specification."""
import math
import os
import re
import tomllib

import pytest

from wakrim.sizing import dac6 as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "unit.sp")
CONFIG = os.path.join(ROOT, "signoff", "primitives.toml")
SIZING = os.path.join(ROOT, "build", "sizing", "dac6.json")


@pytest.fixture(scope="module")
def sized():
    if not os.path.exists(SIZING):
        pytest.fail(f"{SIZING} is missing: run make first")
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def deck():
    with open(DECK) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def rows():
    with open(CONFIG, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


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

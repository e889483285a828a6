"""The mirror bench's measurement, run on a stand-in array whose weights are known."""
import os
import re
import tomllib

import pytest

from wakrim import spice
from wakrim.sizing import dac6 as sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "mirror6.sp")
CONFIG = os.path.join(ROOT, "signoff", "primitives.toml")
SIZING = os.path.join(ROOT, "build", "sizing", "dac6.json")
ERRORS_PCT = [0.5, -0.3, 0.0, 1.2, -1.2, 0.05]


@pytest.fixture(scope="module")
def deck():
    with open(DECK) as handle:
        return handle.read()


def stand_in(deck, errors_pct, reference=True):
    """The deck with the array replaced by transconductors on the gate line (0.6 V gives each weight)."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("XA "):
            if reference:
                lines.append("Gref ref 0 g 0 {iref / 0.6}")
            for k, error in enumerate(errors_pct):
                lines.append(f"Gd{k} d{k} 0 g 0 {{{2 ** k} * iref * {1 + error / 100!r} / 0.6}}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def test_each_ratio_reads_its_planted_error(deck, tmp_path):
    found = spice.run(stand_in(deck, ERRORS_PCT), tmp_path, [f"ratio_d{k}_pct" for k in range(6)])
    for k, error in enumerate(ERRORS_PCT):
        assert found[f"ratio_d{k}_pct"] == pytest.approx(abs(error), abs=1e-3)
        assert found[f"i_d{k}_ua"] == pytest.approx(10 * 2 ** k * (1 + error / 100), rel=1e-4)
    assert found["vg"] == pytest.approx(0.6, rel=1e-3)


def test_a_missing_reference_fails(deck, tmp_path):
    # no reference unit: the servo cannot hold the reference drain, and the run must not give figures
    with pytest.raises(spice.SpiceError):
        found = spice.run(stand_in(deck, ERRORS_PCT, reference=False), tmp_path, ["ratio_d0_pct"])
        if abs(found["vref_err_mv"]) > 1:
            raise spice.SpiceError(f"reference drain off by {found['vref_err_mv']} mV")


def test_drains_sit_at_the_unit_s_source_to_cascode_voltage(deck):
    vd = float(re.search(r"^\.param vd = (\S+)", deck, re.M).group(1))
    # the sized operating points put Vds(M1) from 0.17 to 0.26 V over the corners
    s = sizing.load(SIZING)
    assert min(s.vds_m1.values()) <= vd <= max(s.vds_m1.values())


@pytest.mark.parametrize("k, expected", [(0, 0.010564), (3, 0.0079229), (5, 0.0075856)])
def test_weight_sigma_by_hand(k, expected):
    # 0.74698 % x sqrt(1 + 2^-k)
    assert sizing.weight_sigma(0.0074698, k) == pytest.approx(expected, rel=1e-4)


def test_sigma_rows_are_1p2_times_the_prediction():
    with open(CONFIG, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    unit = sizing.load(SIZING).sigma_i_rel
    for k in range(6):
        row = rows[f"mirror_sigma_d{k}"]
        bound = 1.2 * sizing.weight_sigma(unit, k)
        assert 0.999 * bound <= row["max"] <= bound
        assert row["samples"] == 40 and row["figure"] == f"mirror6.i_d{k}_ua"
        assert rows[f"mirror_ratio_d{k}"]["max"] == 1

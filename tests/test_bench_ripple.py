"""The ripple bench of dac6, run on the stand-in block of test_bench_dac6 with couplings of known size."""
import math
from pathlib import Path

import pytest

from test_bench_dac6 import R_LOAD, deck
from wakrim import spice

ROOT = Path(__file__).resolve().parent.parent
RIPPLE = ROOT / "benches" / "ripple.sp"
FIGURES = ["dvdd_rejection_000000_db", "dvdd_rejection_111111_db", "dvdd_rejection_db", "dvdd_rejection_diff_db",
           "avdd_rejection_000000_db", "avdd_rejection_111111_db", "avdd_rejection_db", "avdd_rejection_diff_db"]


def run(tmp_path, extra):
    text = deck(RIPPLE, [1, 2, 4, 8, 16, 32]).replace(".ends dac6", "\n".join([*extra, ".ends dac6"]), 1)
    return spice.run(text, tmp_path, FIGURES)


def rejection(gain):
    return -20 * math.log10(abs(gain))


def test_a_coupling_capacitor_against_the_hand_value(tmp_path):
    # by hand: 10 fF from DVDD onto OUT, whose load is R: OUT = j w R C of the ripple at 10 MHz, far under the
    # pole; AVDD reaches OUT at 0 dB through the load, and OUT - OUTB only through the 100 kohm beside OUTB's
    # load and the 10 fF, here to AC ground, at 1 MHz
    found = run(tmp_path, ["Cc dvdd out 10f", "Rmis outb avdd 100k"])
    expected = rejection(2 * math.pi * 10e6 * R_LOAD * 10e-15)
    assert found["dvdd_rejection_db"] == pytest.approx(expected, abs=0.05)
    assert found["dvdd_rejection_000000_db"] == pytest.approx(found["dvdd_rejection_111111_db"], abs=1e-6)
    assert found["avdd_rejection_db"] == pytest.approx(0, abs=1e-3)
    assert found["avdd_rejection_diff_db"] == pytest.approx(rejection(2 * math.pi * 1e6 * R_LOAD * 10e-15), abs=0.05)


@pytest.mark.parametrize("worse", ["000000", "111111"])
def test_the_worse_code_is_taken_either_way_round(tmp_path, worse):
    # 1 fF at both codes (80 dB by hand) and 1 uA/V from DVDD into OUT at one code only, D5 high or low: there
    # the gain is R x 1 uA/V beside the capacitor's quarter-turned term, about 56 dB
    test = "v(d5) > 0.9" if worse == "111111" else "v(d5) < 0.9"
    found = run(tmp_path, ["Cc dvdd out 1f", f"Bk avss out i = '{test} ? 1e-6 * v(dvdd) : 0'"])
    other = "000000" if worse == "111111" else "111111"
    capacitor = 2 * math.pi * 10e6 * R_LOAD * 1e-15
    assert found[f"dvdd_rejection_{other}_db"] == pytest.approx(rejection(capacitor), abs=0.05)
    assert found[f"dvdd_rejection_{worse}_db"] == pytest.approx(rejection(complex(R_LOAD * 1e-6, capacitor)),
                                                                abs=0.05)
    assert found["dvdd_rejection_db"] == found[f"dvdd_rejection_{worse}_db"]


def test_a_block_without_the_nodeset_nets_gives_no_figure(tmp_path):
    text = deck(RIPPLE, [1, 2, 4, 8, 16, 32]).replace("Rvcasc vcasc avss 100k\n", "")
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path, FIGURES)

"""At ff and -40 C an nfet_01v8 of 0.15 um makes a driver inverter's .dc step fall into ngspice's dynamic gmin
stepping. The same deck at 0.15 um stands beside the block's, so that the detector is shown to see the note."""
import json
import re

import pytest

from wakrim import spice
from wakrim.sizing import dac6
from wakrim.sizing import drivers as sizing

CORNER = "ff_cold_high"
GMIN = "Starting dynamic gmin stepping"
SHORT_L = 0.15
# `rusage totiter` counts from the start of the run. Measured with bit 5's inverter (6 nfet fingers of 2.495 um
# at 0.18 um, 12 pfet fingers): 14 iterations for each dc, 28 for both; at 0.15 um 136 for each, 272 for both,
# with two gmin steppings.
MOST_EACH = 20
MOST_BOTH = 40


@pytest.fixture(scope="module")
def bit():
    """The largest true inverter of build/sizing/drivers.json, with its SW load."""
    if not sizing.OUTPUT.is_file():
        pytest.fail(f"{sizing.OUTPUT} is missing: run make first")
    bits = json.loads(sizing.OUTPUT.read_text())["bits"]
    return max(bits, key=lambda bit: bit["true"]["fingers"] * bit["true"]["finger_w"])


def deck(bit, l_n=None):
    """The inverter's fingers as wakrim.sizing.drivers.devices writes them, its nfets at l_n if given, load_sw on
    the output, and two dc commands of two points each, with the iteration count after each."""
    corner = dac6.load_corners()[CORNER]
    vdd = corner["vdd"]
    true = bit["true"]
    nfets = sizing.devices("xn", "out", "in", "0", "0", sizing.NFET, true["fingers"], true["finger_w"])
    if l_n is not None:
        nfets = [line.replace(f" l={sizing.L_N:g} ", f" l={l_n:g} ") for line in nfets]
        assert all(f" l={l_n:g} " in line for line in nfets)
    pfets = sizing.devices("xp", "out", "in", "dvdd", "dvdd", sizing.PFET, sizing.P_PER_N * true["fingers"],
                           true["finger_w"])
    return "\n".join([f"* driver inverter of bit {bit['k']} at {CORNER}, written by tests/test_driver_convergence.py",
                      spice.model_header(corner).rstrip(), f"vdvdd dvdd 0 {vdd:g}", "vin in 0 0", *nfets, *pfets,
                      f"cload out 0 {bit['load_sw']:.3f}f",
                      ".control", f"dc vin 0 {vdd:g} {vdd:g}", "rusage totiter", f"dc vin {vdd:g} 0 {-vdd:g}",
                      "rusage totiter", ".endc", ".end", ""])


def run(text, folder):
    spice.run(text, folder)
    log = (folder / "run.log").read_text()
    assert log.count("No. of Data Rows : 2") == 2, "the two dc commands did not both run their two points"
    totals = [int(value) for value in re.findall(r"^Total iterations = (\d+)\s*$", log, re.M)]
    assert len(totals) == 2, f"ngspice printed {len(totals)} iteration counts, not two"
    return log, totals


def test_the_block_nfet_converges_without_gmin_stepping(bit, tmp_path):
    log, (first, both) = run(deck(bit), tmp_path)
    assert GMIN not in log
    assert 0 < first <= MOST_EACH and 0 < both - first <= MOST_EACH and both <= MOST_BOTH


def test_a_015_um_nfet_falls_into_gmin_stepping(bit, tmp_path):
    log, (_, both) = run(deck(bit, SHORT_L), tmp_path)
    assert GMIN in log
    assert both > MOST_BOTH

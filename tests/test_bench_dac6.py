"""The supply and steps benches of dac6, run on a stand-in block whose currents are known."""
from pathlib import Path

import pytest

from wakrim import spice
from wakrim.analysis import linearity
from wakrim.sizing.dac6 import LIMITS, load_corners

ROOT = Path(__file__).resolve().parent.parent
STEPS = ROOT / "benches" / "steps.sp"
SUPPLY = ROOT / "benches" / "supply.sp"
R_LOAD = 1.0 / 630e-6
PORTS = "d0 d1 d2 d3 d4 d5 out outb iref avdd avss dvdd dvss"


def stand_in(weights):
    """dac6 as six switched sinks of w_k x 10 uA on ideal loads of 1/630 uA ohm; IREF into a resistor, and the
    nets that the benches set nodes on."""
    lines = [f".subckt dac6 {PORTS}", f"Rl out avdd {R_LOAD:.6f}", f"Rlb outb avdd {R_LOAD:.6f}",
             "Rref iref avss 68k", "Rvcasc vcasc avss 100k", "Rvf vf dvss 100k"]
    lines += [f"R{net} {net} dvss 100k" for k in range(6) for net in (f"sw{k}", f"swb{k}")]
    for bit, weight in enumerate(weights):
        current = f"{weight * 10:.12g}u"
        lines.append(f"Bon{bit} out avss i = 'v(d{bit}) > 0.9 ? {current} : 0'")
        lines.append(f"Boff{bit} outb avss i = 'v(d{bit}) > 0.9 ? 0 : {current}'")
    lines.append(".ends dac6")
    return "\n".join(lines)


def deck(path, weights):
    text = path.read_text().splitlines()
    header = spice.model_header(load_corners(LIMITS)["tt"])
    return "\n".join([text[0], header, stand_in(weights)] + text[1:]) + "\n"


def transfer(tmp_path, weights):
    found = spice.run(deck(STEPS, weights), tmp_path, ["full_scale_v"])
    return found, linearity.transfer(tmp_path / "transfer.txt")


def test_steps_of_an_ideal_block(tmp_path):
    found, y = transfer(tmp_path, [1, 2, 4, 8, 16, 32])
    assert found["full_scale_v"] == pytest.approx(1.0, abs=1e-6)
    # every code read back in order, one LSB apart
    for code, value in enumerate(y):
        assert value == pytest.approx(code / 63, abs=1e-6)
    assert linearity.figures(y, names=("min_step_lsb",))["min_step_lsb"] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("weight, step", [(31.01, 0.01), (30.99, -0.01)])
def test_carry_step_just_either_side_of_b3(tmp_path, weight, step):
    weights = [1, 2, 4, 8, 16, weight]
    _, y = transfer(tmp_path, weights)
    # by hand: the 31 to 32 step is w5 - 31 units; every other step is one unit or more, and the endpoint LSB,
    # (31 + w5)/63 units, is under the nominal one when w5 < 32, so the step reads (w5 - 31) 63 / (31 + w5)
    expected = step * 63 / (31 + weight)
    found = linearity.figures(y, names=("min_step_lsb",))["min_step_lsb"]
    assert found == pytest.approx(expected, abs=1e-5)
    assert (found >= 0) == (step > 0)


def test_swapped_bit_order_is_not_monotonic(tmp_path):
    _, y = transfer(tmp_path, [2, 1, 4, 8, 16, 32])
    assert linearity.figures(y, names=("min_step_lsb",))["min_step_lsb"] == pytest.approx(-1.0, abs=1e-5)


def test_supply_counts_the_loads_and_not_the_reference(tmp_path):
    found = spice.run(deck(SUPPLY, [1, 2, 4, 8, 16, 32]), tmp_path, ["iavdd_ma", "iref_ua", "vout"])
    # code 111111: 630 uA through the OUT load; the bench's pfet mirror feeds IREF from a supply of its own
    assert found["iavdd_ma"] == pytest.approx(0.63, abs=1e-6)
    assert found["vout"] == pytest.approx(1.8 - 1.0, abs=1e-6)
    assert found["iref_ua"] == pytest.approx(20, rel=0.05)


def test_supply_with_one_bit_off(tmp_path):
    found = spice.run(deck(SUPPLY, [1, 2, 4, 8, 16, 31]), tmp_path, ["iavdd_ma"])
    assert found["iavdd_ma"] == pytest.approx(0.62, abs=1e-6)

"""The supply and steps benches of dac6, run on a stand-in block whose currents are known."""
from pathlib import Path

import pytest

from wakrim import spice
from wakrim.analysis import carry, linearity
from wakrim.sizing.dac6 import LIMITS, load_corners

ROOT = Path(__file__).resolve().parent.parent
STEPS = ROOT / "benches" / "steps.sp"
SUPPLY = ROOT / "benches" / "supply.sp"
RAMP = ROOT / "benches" / "ramp.sp"
CARRY = ROOT / "benches" / "carry.sp"
R_LOAD = 1.0 / 630e-6
IDEAL = [1, 2, 4, 8, 16, 32]
PORTS = "d0 d1 d2 d3 d4 d5 out outb iref avdd avss dvdd dvss"


def stand_in(weights, r_load=R_LOAD):
    """dac6 as six switched sinks of w_k x 10 uA on ideal loads of 1/630 uA ohm; IREF into a resistor, and the
    nets that the benches set nodes on."""
    lines = [f".subckt dac6 {PORTS}", f"Rl out avdd {r_load:.6f}", f"Rlb outb avdd {r_load:.6f}",
             "Rref iref avss 68k", "Rvcasc vcasc avss 100k", "Rvf vf dvss 100k"]
    lines += [f"R{net} {net} dvss 100k" for k in range(6) for net in (f"sw{k}", f"swb{k}")]
    for bit, weight in enumerate(weights):
        current = f"{weight * 10:.12g}u"
        lines.append(f"Bon{bit} out avss i = 'v(d{bit}) > 0.9 ? {current} : 0'")
        lines.append(f"Boff{bit} outb avss i = 'v(d{bit}) > 0.9 ? 0 : {current}'")
    lines.append(".ends dac6")
    return "\n".join(lines)


def deck(path, weights, r_load=R_LOAD, edits=()):
    text = path.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    text = text.splitlines()
    header = spice.model_header(load_corners(LIMITS)["tt"])
    return "\n".join([text[0], header, stand_in(weights, r_load)] + text[1:]) + "\n"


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


# ramp
def ramp(tmp_path, weights=IDEAL, r_load=R_LOAD, edits=()):
    spice.run(deck(RAMP, weights, r_load, edits), tmp_path, name="ramp")
    return linearity.transfer(tmp_path / "transfer.txt")


def test_ramp_of_an_ideal_block(tmp_path):
    y = ramp(tmp_path)
    for code, value in enumerate(y):
        assert value == pytest.approx(code / 63, abs=1e-6)
    found = linearity.figures(y)
    for name in ("offset_lsb", "gain_error_lsb", "inl_endpoint_lsb", "inl_bestfit_lsb", "dnl_max_lsb"):
        assert found[name] == pytest.approx(0, abs=1e-4), name


@pytest.mark.parametrize("scale", [1.12, 0.85])
def test_ramp_gain_error_follows_the_load(tmp_path, scale):
    # R13: by hand, a load scale times the nominal reads a full scale of 63 scale LSB, so a gain error of
    # 63 (scale - 1) LSB and an INL of zero
    found = linearity.figures(ramp(tmp_path, r_load=R_LOAD * scale))
    assert found["gain_error_lsb"] == pytest.approx(63 * (scale - 1), abs=1e-3)
    assert found["inl_endpoint_lsb"] == pytest.approx(0, abs=1e-4)


@pytest.fixture(scope="module")
def dc_transfer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    spice.run(deck(STEPS, IDEAL), folder, ["full_scale_v"])
    return linearity.transfer(folder / "transfer.txt")


def test_ramp_against_steps(tmp_path, dc_transfer):
    largest, _ = linearity.difference(ramp(tmp_path), dc_transfer)
    assert largest < 1e-4


# each of these would make a ramp read the wrong code, and the comparison with the .dc transfer must catch it
SLIPS = {
    "code time doubled": [(".tran {tc} {64 * tc}", ".tran {tc / 2} {32 * tc}")],
    "one sample late": [(".tran {tc} {64 * tc}", ".tran {tc} {65 * tc}"), ("y[1, 64]", "y[2, 65]")],
    "bits swapped": [("Vd0 d0 0", "Vd0 d1 0"), ("Vd1 d1 0", "Vd1 d0 0")],
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_ramp_slip_is_caught_by_the_comparison(tmp_path, dc_transfer, slip):
    # a slip either leaves a transfer that linearity.py refuses (too small or a rising OUT) or one far off
    y = ramp(tmp_path, edits=SLIPS[slip])
    try:
        largest, _ = linearity.difference(y, dc_transfer)
    except linearity.LinearityError:
        return
    assert largest > 0.05


# carry
def carry_run(tmp_path, weights):
    printed = spice.run(deck(CARRY, weights), tmp_path, [f"y_{code}" for code in
                                                          ("000000", "000111", "111110", "011111", "100000")],
                        name="run")
    return printed, carry.run_figures(tmp_path)


def test_carry_of_an_ideal_block(tmp_path):
    printed, found = carry_run(tmp_path, IDEAL)
    for code in ("000000", "000111", "111110", "011111", "100000"):
        assert printed[f"y_{code}"] == pytest.approx(int(code, 2) / 63, abs=1e-6), code
    assert found["lsb_v"] == pytest.approx(1 / 63, rel=1e-6)
    assert found["dnl_carry_lsb"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("weight", [32.6, 31.4])
def test_carry_dnl_either_side_of_b2(tmp_path, weight):
    # by hand: the 31 to 32 step is w5 - 31 units and the endpoint LSB (62 code) is (30 + w5) / 62 units
    _, found = carry_run(tmp_path, [1, 2, 4, 8, 16, weight])
    lsb = (30 + weight) / 62
    expected = (weight - 31 - lsb) / min(lsb, 1.0)
    assert found["dnl_carry_lsb"] == pytest.approx(expected, abs=1e-5)
    assert abs(found["dnl_carry_lsb"]) > 0.5


def test_carry_with_bits_swapped(tmp_path):
    # bit 0 weighs 2 and bit 1 weighs 1: 000111 still reads 7 units and the carry step one unit, but 111110 reads
    # 61 units, so the endpoint LSB is 61/62 unit and the carry DNL 1/61
    printed, found = carry_run(tmp_path, [2, 1, 4, 8, 16, 32])
    assert printed["y_111110"] == pytest.approx(61 / 63, abs=1e-6)
    assert found["dnl_carry_lsb"] == pytest.approx(1 / 61, abs=1e-5)

"""The settle bench of dac6, run on the stand-in block of test_bench_dac6, whose load and currents are known."""
import math
from pathlib import Path

import pytest

from test_bench_dac6 import R_LOAD, deck
from wakrim import spice

ROOT = Path(__file__).resolve().parent.parent
SETTLE = ROOT / "benches" / "settle.sp"
ADMITTANCE = ROOT / "tests" / "cases" / "output_admittance.sp"
FIGURES = ["settle_rise_ns", "settle_fall_ns", "settle_ns", "glitch_lsb", "iref_kick_mv", "lsb_mv"]
IDEAL = [1, 2, 4, 8, 16, 32]
EDGE = "{t1} {level(code_a, 5)} {t1 + trise} {level(code_b, 5)}"


def run(tmp_path, code_a=31, code_b=32, extra=(), edits=()):
    """The bench on the stand-in with the codes set; `extra` lines go into the stand-in's subcircuit."""
    text = deck(SETTLE, IDEAL, edits=((".param code_a = 31", f".param code_a = {code_a}"),
                                      (".param code_b = 32", f".param code_b = {code_b}"), *edits))
    if extra:
        text = text.replace(".ends dac6", "\n".join([*extra, ".ends dac6"]), 1)
    return spice.run(text, tmp_path, FIGURES)


@pytest.mark.parametrize("own", [0.0, 0.5e-12])
def test_full_scale_step_against_the_hand_value(tmp_path, own):
    # by hand: from 0 to 63 the output moves 63 LSB, and an RC step comes within half an LSB of its end after
    # ln(2 x 63) time constants, here R times 1 pF plus the block's own capacitance on OUT
    extra = [f"Cown out avss {own:.3g}"] if own else []
    found = run(tmp_path, 0, 63, extra)
    expected = math.log(2 * 63) * R_LOAD * (1e-12 + own) * 1e9
    assert found["settle_rise_ns"] == pytest.approx(expected, rel=0.05)
    assert found["settle_fall_ns"] == pytest.approx(expected, rel=0.05)


def test_major_carry_of_an_ideal_block(tmp_path):
    # by hand: one LSB step, within half an LSB after ln 2 time constants, no glitch, no kick on IREF
    found = run(tmp_path)
    expected = math.log(2) * R_LOAD * 1e-12 * 1e9
    assert found["settle_ns"] == pytest.approx(expected, rel=0.05)
    assert found["glitch_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["iref_kick_mv"] == pytest.approx(0, abs=1e-3)
    assert found["lsb_mv"] == pytest.approx(1e3 / 63, rel=1e-6)


@pytest.mark.parametrize("late_edge", ["rise", "fall"])
def test_a_late_msb_glitches_and_settles_later_in_its_own_direction(tmp_path, late_edge):
    # D5 switches 5 ns after the other bits on one edge only: for those 5 ns the code is 000000 (rising) or
    # 111111 (falling), about 31 LSB away, and OUT then settles from there, ln(2 x 31 x 0.96) tau after D5
    if late_edge == "rise":
        edit = (EDGE, "{t1 + 5n} {level(code_a, 5)} {t1 + 5n + trise} {level(code_b, 5)}")
    else:
        edit = ("Vd5 d5 0 dc {level(code, 5)} pwl(0 {level(code_a, 5)} {t1} {level(code_a, 5)} {t1 + trise} {level(code_b, 5)}\n"
                "+ {t1 + hold} {level(code_b, 5)} {t1 + hold + trise} {level(code_a, 5)})",
                "Vd5 d5 0 dc {level(code, 5)} pwl(0 {level(code_a, 5)} {t1} {level(code_a, 5)} {t1 + trise} {level(code_b, 5)}\n"
                "+ {t1 + hold + 5n} {level(code_b, 5)} {t1 + hold + 5n + trise} {level(code_a, 5)})")
    found = run(tmp_path, edits=(edit,))
    tau = R_LOAD * 1e-12 * 1e9
    deviation = 31 * (1 - math.exp(-5 / tau))
    late = 5 + math.log(2 * (deviation + 1)) * tau
    on_time = math.log(2) * tau
    assert found["glitch_lsb"] == pytest.approx(deviation, rel=0.05)
    slow, fast = ("settle_rise_ns", "settle_fall_ns") if late_edge == "rise" else ("settle_fall_ns", "settle_rise_ns")
    assert found[slow] == pytest.approx(late, rel=0.1)
    assert found[fast] == pytest.approx(on_time, rel=0.05)
    assert found["settle_ns"] == found[slow]


def test_iref_kick_by_a_coupling_capacitor(tmp_path):
    # by hand: 10 fF from D5 onto IREF, which holds 1 pF to AVSS: a 1.8 V edge lifts it by 1.8 x 10 / 1010 V,
    # 17.8 mV, far faster than its 68 kohm x 1 pF recovery
    found = run(tmp_path, extra=["Ckick d5 iref 10f", "Cgate iref avss 1p"])
    assert found["iref_kick_mv"] == pytest.approx(1.8e3 * 10 / 1010, rel=0.1)


def test_an_output_that_never_settles_gives_no_figure(tmp_path):
    # 300 pF: a time constant of 476 ns against a hold of 300 ns, so OUT never enters the band
    with pytest.raises(spice.SpiceError):
        run(tmp_path, edits=((".param cload = 1p", ".param cload = 300p"),))


def test_no_step_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, 31, 31)


def test_output_admittance_of_the_stand_in(tmp_path):
    # the hand check on the extracted block takes R and C of OUT from this deck: here the load and 0.5 pF
    text = deck(ADMITTANCE, IDEAL).replace(".ends dac6", "Cown out avss 0.5p\n.ends dac6", 1)
    found = spice.run(text, tmp_path, ["r_out_000000", "c_out_000000_ff", "r_out_111111", "c_out_111111_ff"])
    for code in ("000000", "111111"):
        assert found[f"r_out_{code}"] == pytest.approx(R_LOAD, rel=1e-6)
        assert found[f"c_out_{code}_ff"] == pytest.approx(500, rel=1e-6)

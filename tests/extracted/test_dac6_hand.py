"""Hand checks of the settle and ripple benches on the extracted dac6 at tt.

They need the block extracted by `signoff extract signoff/dac.toml dac6` and the primitives' sign-off run of
steer_kick, so `make test` runs them after the sign-off. A missing input, a stale edit or a garbled log fails
them outright rather than as the listed miss, which only an assertion on a figure may show.
"""
import math
import re
from pathlib import Path

import pytest

from wakrim import spice
from wakrim.analysis import cost
from wakrim.sizing.dac6 import LIMITS, load_corners

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "dac6.spice"
STEER_LOG = ROOT / "build" / "signoff" / "primitives" / "spec" / "steer_kick" / "tt" / "run.log"
SETTLE = ROOT / "benches" / "settle.sp"
RIPPLE = ROOT / "benches" / "ripple.sp"
ADMITTANCE = ROOT / "tests" / "cases" / "output_admittance.sp"
CLOAD = 1e-12


def extracted(path, options, edits=()):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run signoff extract signoff/dac.toml dac6")
    text = path.read_text()
    for old, new in edits:
        if old not in text:
            pytest.fail(f"{path} no longer holds {old!r}")
        text = text.replace(old, new)
    lines = text.splitlines()
    header = spice.model_header(load_corners(LIMITS)["tt"])
    option = [f".option {options}"] if options else []
    return "\n".join([lines[0], header, *option, f".include {NETLIST}"] + lines[1:]) + "\n"


def run(path, tmp_path, figures, edits=()):
    # the options and .spiceinit lines that signoff adds to every run of signoff/dac.toml
    options, init = cost.spice_table()
    try:
        return spice.run(extracted(path, options, edits), tmp_path, figures, init=init)
    except spice.SpiceError as error:
        pytest.fail(str(error))


def printed(log, name):
    if not log.is_file():
        pytest.fail(f"{log} is missing: the primitives' sign-off must run first")
    found = re.findall(rf"^{name}\s*=\s*({spice.NUMBER})\s*$", log.read_text(), re.M)
    if len(found) != 1:
        pytest.fail(f"{log}: {len(found)} values of {name}")
    return float(found[0])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss wakrim:miss:settle_full_scale_hand")
def test_full_scale_step_against_ln_126_rc(tmp_path):
    # by hand: from 000000 to 111111 OUT moves 63 LSB, and a single-pole step comes within half an LSB of its
    # end after ln(2 x 63) time constants; R and C are the output's own, at the code it ends on, from the
    # admittance at 10 MHz, with 1 pF beside C
    own = run(ADMITTANCE, tmp_path / "admittance",
              ["r_out_000000", "c_out_000000_ff", "r_out_111111", "c_out_111111_ff"])
    found = run(SETTLE, tmp_path / "settle", ["settle_rise_ns", "settle_fall_ns"],
                edits=((".param code_a = 31", ".param code_a = 0"), (".param code_b = 32", ".param code_b = 63")))
    rise = math.log(126) * own["r_out_111111"] * (CLOAD + 1e-15 * own["c_out_111111_ff"]) * 1e9
    fall = math.log(126) * own["r_out_000000"] * (CLOAD + 1e-15 * own["c_out_000000_ff"]) * 1e9
    print(f"0 to 63: {found['settle_rise_ns']:.3f} ns against {rise:.3f} ns; "
          f"63 to 0: {found['settle_fall_ns']:.3f} ns against {fall:.3f} ns")
    assert found["settle_rise_ns"] == pytest.approx(rise, rel=0.2)
    assert found["settle_fall_ns"] == pytest.approx(fall, rel=0.2)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss wakrim:miss:ripple_unfiltered_hand")
def test_unfiltered_ripple_against_steer_kick(tmp_path):
    # the drivers' supply VF tied to the DVDD pin in a copy of the deck, so the filter is bypassed; at 111111
    # every on switch's gate then carries the whole ripple, and steer_kick's figure at tt is the rejection that
    # that gate coupling alone gives with the same load
    expected = printed(STEER_LOG, "rejection_alone_db")
    found = run(RIPPLE, tmp_path, ["dvdd_rejection_111111_db"],
                edits=(("XDUT d0", "Vbypass xdut.vf dvdd 0\nXDUT d0"),))
    print(f"unfiltered at 111111: {found['dvdd_rejection_111111_db']:.2f} dB against steer_kick's {expected:.2f} dB")
    assert found["dvdd_rejection_111111_db"] == pytest.approx(expected, abs=3)

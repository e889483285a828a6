"""The steering pair's benches: their settings against the sizing, their measurements on stand-ins, and
their figures on the schematic pair against the kit's operating point and a second simulation."""
import math
import os
import re
import tomllib

import pytest

from wakrim import spice
from wakrim.arrays import steering
from wakrim.sizing import dac6 as sizing
from wakrim.sizing import steering as limits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RON = os.path.join(ROOT, "benches", "steer_ron.sp")
KICK = os.path.join(ROOT, "benches", "steer_kick.sp")
CORNERS = os.path.join(ROOT, "signoff", "primitives.limits.toml")
SIZING = os.path.join(ROOT, "build", "sizing", "dac6.json")
CELL = "steer_w1p2_l0p15_f2"
FINGER = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def ron_deck():
    with open(RON) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def kick_deck():
    with open(KICK) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def corners():
    with open(CORNERS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def param(deck, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, re.M)
    assert len(found) == 1, f"{name} is set {len(found)} times in the deck"
    return float(found[0].replace("u", "e-6"))


def device(deck, instance):
    line = re.search(rf"^{instance}\s.*$", deck, re.M).group(0)
    return float(re.search(r"\bw=(\S+)", line).group(1)), float(re.search(r"\bl=(\S+)", line).group(1))


def with_models(deck, corner, cells=(CELL,)):
    """The deck as signoff runs it on the schematic: models, temperature and vdd of the corner, and the cells."""
    lines = deck.splitlines()
    includes = [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in cells]
    return "\n".join([lines[0], spice.model_header(corner).rstrip(), *includes, *lines[1:]]) + "\n"


def stand_in(deck, *elements):
    """The deck at 1.8 V without models, with the pair replaced by the given elements."""
    lines = [deck.splitlines()[0], ".param vdd = 1.8"]
    for line in deck.splitlines()[1:]:
        if line.startswith("XDUT "):
            lines += list(elements)
        elif re.match(r"^X(MB|M2|RL)\s", line):
            continue
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    # the kit's devices go too: a fixed cascode bias and a 1587.3 ohm load stand in for them
    text = text.replace("Ifs rl 0", "Rload avdd rl 1587.3\nIfs rl 0")
    text = text.replace("Isink p 0", "Vcasc vcasc 0 0.96\nRm2 x p 20k\nIsink p 0")
    return text


# on-resistance bench
def test_ron_bench_is_set_from_the_sizing(ron_deck, sized):
    # 0.411 V is the lowest OUT of the specification; the sizing's own figure lies 3 mV above it
    assert param(ron_deck, "out_min") == 0.411 <= sized.out_min
    assert param(ron_deck, "iunit") == pytest.approx(sized.iunit)
    assert param(ron_deck, "dvdd_min") == min(c["vdd"] for c in sizing.load_corners().values())
    assert re.search(rf"^XDUT .* {CELL}$", ron_deck, re.M)
    assert CELL == steering.cell_name(sized.sw_w, sized.sw_l, 2)


def test_ron_row_is_the_sizing_rule(rows):
    row = rows["steer_ron"]
    assert row["figure"] == "steer_ron.ron_ohm" and row["cell"] == CELL
    assert row["max"] == pytest.approx(sizing.SWITCH_DROP_MAX / sizing.IUNIT)


@pytest.mark.parametrize("ohms", [2500, 3100])
def test_ron_measures_a_planted_resistor(ron_deck, tmp_path, ohms):
    found = spice.run(stand_in(ron_deck, f"Rsw out x {ohms}"), tmp_path, ["ron_ohm", "drop_mv", "i_ua"])
    assert found["ron_ohm"] == pytest.approx(ohms, rel=1e-6)
    assert found["drop_mv"] == pytest.approx(ohms * 1e-2, rel=1e-6)
    assert found["i_ua"] == pytest.approx(10, rel=1e-6)


def test_ron_without_a_switch_fails(ron_deck, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(stand_in(ron_deck), tmp_path, ["ron_ohm"])


def test_ron_against_the_kit_operating_point(ron_deck, corners, tmp_path):
    # hand: in triode Id = beta (Vov Vds - Vds^2 / 2), so Vds / Id = (1 / gds) (Vov - Vds) / (Vov - Vds / 2),
    # with gds and Vth of one finger from the kit's operating point at the bench's bias
    corner = corners["ss_hot_low"]
    found = spice.run(with_models(ron_deck, corner), tmp_path / "bench", ["ron_ohm", "drop_mv"])
    vd, vg = param(ron_deck, "out_min"), param(ron_deck, "dvdd_min")
    vs = vd - found["drop_mv"] * 1e-3
    probe = f"@m.xf.m{FINGER}"
    deck = "\n".join([
        "* one finger of M3 at the bench's bias", spice.model_header(corner).rstrip(),
        f"vd d 0 {vd}", f"vs s 0 {vs:.6f}", f"vg g 0 {vg}", f"xf d g s 0 {FINGER} w=0.5 l=0.15",
        ".control", "op", f"let gds = {probe}[gds]", f"let vth = {probe}[vth]", "print gds vth", ".endc", ".end", ""])
    point = spice.run(deck, tmp_path / "op", ["gds", "vth"])
    overdrive, vds = vg - vs - point["vth"], vd - vs
    hand = (overdrive - vds) / (overdrive - vds / 2) / (2 * point["gds"])
    assert found["ron_ohm"] == pytest.approx(hand, rel=0.15)


# coupling bench
def test_kick_bench_is_set_from_the_sizing(kick_deck, sized):
    assert param(kick_deck, "iunit") == pytest.approx(sized.iunit)
    assert param(kick_deck, "units") == sized.units
    assert (param(kick_deck, "load_w"), param(kick_deck, "load_l")) == (sized.load_w, sized.load_l)
    assert device(kick_deck, "XM2") == (sized.m2_w, sized.m2_l)
    assert device(kick_deck, "XMB") == (sized.mb_w, sized.mb_l)
    assert param(kick_deck, "step_rel") == 0.01
    assert param(kick_deck, "ripple_hz") == limits.RIPPLE_HZ
    assert re.search(rf"^XDUT .* {CELL}$", kick_deck, re.M)


def test_kick_row_is_the_derived_limit(rows, sized):
    row = rows["steer_kick"]
    assert row["figure"] == "steer_kick.c_ff" and row["cell"] == CELL and row["unit"] == "fF"
    bound = limits.limit(SIZING)
    assert 0.999 * bound <= row["max"] <= bound


def test_limit_by_hand():
    # 10^(-40/20) / (2 pi x 10 MHz x 1914.3 ohm x 63) = 0.01 / 7.5775e12 = 1.3197 fF
    assert limits.coupling_limit_ff(40, 63, 1914.3) == pytest.approx(1.3197, abs=1e-4)
    # the architecture's hand estimate: 270 fF in all on 1587 ohm is about 31 dB
    assert limits.rejection_db(270 / 63, 63, 1587.3) == pytest.approx(31.4, abs=0.05)
    assert limits.rejection_db(limits.coupling_limit_ff(40, 63, 1914.3), 63, 1914.3) == pytest.approx(40)


def test_limit_takes_the_largest_load(sized):
    assert limits.limit(SIZING) == pytest.approx(
        limits.coupling_limit_ff(40, sized.units, max(sized.r_load_by_corner.values())))


def test_b5_is_read_from_the_locked_limits():
    assert limits.b5_db() == 40


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "B4"\nmax = 50\n', "0 rows named B5"),
    ('[[spec]]\nname = "B5"\nmin = "40 dB"\n', "no positive min"),
    ('[[spec]]\nname = "B5"\nmax = 40\n', "no positive min"),
    ('[[spec]]\nname = "B5"\nmin = 40\n[[spec]]\nname = "B5"\nmin = 30\n', "2 rows named B5"),
    ('[[spec]\nname = "B5"\n', "cannot read B5"),
])
def test_garbled_b5_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(limits.LimitError, match=message):
        limits.b5_db(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(limits.LimitError, match="cannot read B5"):
        limits.b5_db(tmp_path / "absent.toml")


@pytest.mark.parametrize("args, message", [
    ((40, 0, 1914.3), "units"),
    ((40, 63.0, 1914.3), "units"),
    ((40, 63, -1), "load resistance"),
    ((40, 63, float("nan")), "load resistance"),
    ((0, 63, 1914.3), "rejection"),
])
def test_garbled_limit_inputs_fail(args, message):
    with pytest.raises(limits.LimitError, match=message):
        limits.coupling_limit_ff(*args)


@pytest.mark.parametrize("farads", [1.5e-15, -1.2e-15])
def test_kick_measures_a_planted_coupling_either_sign(kick_deck, tmp_path, farads):
    found = spice.run(stand_in(kick_deck, "Rsw out x 2k", f"Bkick 0 out i = {farads!r} * ddt(v(gp))"), tmp_path,
                      ["c_ff", "c_signed_ff", "step_mv", "r_load_ohm", "rejection_alone_db"])
    assert found["c_signed_ff"] == pytest.approx(farads * 1e15, rel=0.01)
    assert found["c_ff"] == pytest.approx(abs(farads) * 1e15, rel=0.01)
    assert found["step_mv"] == pytest.approx(18, rel=1e-6)
    assert found["r_load_ohm"] == pytest.approx(1587.3, rel=1e-6)
    assert found["rejection_alone_db"] == pytest.approx(limits.rejection_db(abs(farads) * 1e15, 63, 1587.3), abs=0.1)


def test_kick_without_a_step_fails(kick_deck, tmp_path):
    flat = kick_deck.replace(".param step_rel = 0.01", ".param step_rel = 0")
    with pytest.raises(spice.SpiceError):
        spice.run(stand_in(flat, "Rsw out x 2k", "Cgp gp out 1.5f"), tmp_path, ["c_ff"])


def ac_deck(deck, corner):
    """The coupling bench as a small-signal run at the ripple frequency, with the gate charges of M3."""
    body = deck[:deck.index(".control")]
    body = re.sub(r"^Vgp .*$", "Vgp gp 0 dc {vdd} ac 1", body, flags=re.M)
    control = ["op", "let c_hand = 0"]
    for i in range(2):
        probe = f"@m.xdut.xm3_{i}.m{FINGER}"
        for name, sign in (("cgso", 1), ("cgdo", 1), ("cgs", -1), ("cgd", -1)):
            control += [f"let part = {probe}[{name}]", f"let c_hand = c_hand + {sign} * 1e15 * part"]
    control += ["print c_hand", "ac lin 1 10meg 10meg", "let c_ac = 1e15 * imag(i(Vout)) / (2 * pi * 10e6)",
                "print c_ac", ".endc", ".end"]
    return with_models(body + ".control\n" + "\n".join(control), corner)


@pytest.mark.parametrize("name, hand", [("ff_hot_low", True), ("ff_cold_high", False)])
def test_kick_against_small_signal_and_the_gate_charge(kick_deck, corners, tmp_path, name, hand):
    corner = corners[name]
    step = spice.run(with_models(kick_deck, corner), tmp_path / "step", ["c_signed_ff"])["c_signed_ff"]
    small = spice.run(ac_deck(kick_deck, corner), tmp_path / "ac", ["c_ac", "c_hand"])
    # second method: the same coupling at 10 MHz, with the same sign
    assert step == pytest.approx(small["c_ac"], rel=0.1)
    if hand:
        # at the lowest OUT, M3 is deep in triode and X barely moves, so nearly all of the gate charge
        # that goes to drain and source (intrinsic and overlap) reaches OUT
        assert step == pytest.approx(small["c_hand"], rel=0.2)

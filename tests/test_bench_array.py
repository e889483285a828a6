"""The unit array's weight and source-drop benches, run on stand-ins whose currents are known."""
import collections
import importlib.util
import math
import os

import pytest

from wakrim import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WEIGHTS = os.path.join(ROOT, "benches", "array_weights.sp")
AVSS_DROP = os.path.join(ROOT, "benches", "avss_drop.py")
PORTS = "OUT OUTB SW0 SW1 SW2 SW3 SW4 SW5 SWB0 SWB1 SWB2 SWB3 SWB4 SWB5 SWREF SWBREF VCASC G AVSS"
FIGURES = [f"err_d{bit}_lsb" for bit in range(6)] + ["weight_err_lsb", "i_out_ua", "vg"]


@pytest.fixture(scope="module")
def deck():
    with open(WEIGHTS) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def bench():
    found = importlib.util.spec_from_file_location("avss_drop", AVSS_DROP)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


# weight bench
def weights_deck(deck, errors=(0,) * 6, out="out"):
    """The weight deck at 1.8 V with the array replaced by one sink of (2^k + e_k) x 10 uA per bit."""
    lines = [deck.splitlines()[0], ".param vdd = 1.8", f".subckt dac6_array {PORTS.lower()}",
             "Rg g avss 100k", "Rvcasc vcasc avss 100k"]
    for bit, error in enumerate(errors):
        current = f"{(2 ** bit + error) * 10:.12g}u"
        lines.append(f"Bon{bit} {out} avss i = 'v(sw{bit}) > v(swb{bit}) ? {current} : 0'")
        lines.append(f"Boff{bit} outb avss i = 'v(sw{bit}) > v(swb{bit}) ? 0 : {current}'")
    lines.append(".ends dac6_array")

    for line in deck.splitlines()[1:]:
        lines.append("Rmb vcasc 0 100k" if line.startswith("XMB ") else line)
    return "\n".join(lines) + "\n"


def weights(deck, tmp_path, errors):
    return spice.run(weights_deck(deck, errors), tmp_path, FIGURES)


def expected(errors):
    total = 63 + sum(errors)
    return [(2 ** bit + error) * 63 / total - 2 ** bit for bit, error in enumerate(errors)]


def test_ideal_weights(deck, tmp_path):
    found = weights(deck, tmp_path, (0,) * 6)
    for bit in range(6):
        assert found[f"err_d{bit}_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["weight_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["i_out_ua"] == pytest.approx(630, abs=1e-6)


def test_weights_by_hand(deck, tmp_path):
    found = weights(deck, tmp_path, (0, 0, 0, 0.12, 0, 0))
    assert found["err_d3_lsb"] == pytest.approx(8.12 / (63.12 / 63) - 8, abs=1e-6)
    for bit in (0, 1, 2, 4, 5):
        assert found[f"err_d{bit}_lsb"] == pytest.approx(-2 ** bit * 0.12 / 63.12, abs=1e-6)
    assert found["weight_err_lsb"] == pytest.approx(8.12 / (63.12 / 63) - 8, abs=1e-6)
    assert found["i_out_ua"] == pytest.approx(631.2, abs=1e-6)


@pytest.mark.parametrize("margin", [0.0005, -0.0005])
def test_weight_error_at_the_limit(deck, tmp_path, rows, margin):
    limit = rows["array_weights"]["max"]
    target = limit + margin

    # e on bit 0 alone reads e (63 - 1) / (63 + e) on bit 0 and at most 32 e / (63 + e) elsewhere
    planted = 63 * target / (62 - target)
    found = weights(deck, tmp_path, (planted, 0, 0, 0, 0, 0))
    assert found["err_d0_lsb"] == pytest.approx(target, abs=1e-6)
    assert found["weight_err_lsb"] == pytest.approx(target, abs=1e-6)
    assert (found["weight_err_lsb"] > limit) == (margin > 0)


@pytest.mark.parametrize("errors", [(0, 0, 0.05, 0, 0, -0.08), (0, 0, -0.08, 0, 0, 0.05)])
def test_weight_error_is_the_largest_magnitude(deck, tmp_path, errors):
    found = weights(deck, tmp_path, errors)
    wanted = expected(errors)
    for bit in range(6):
        assert found[f"err_d{bit}_lsb"] == pytest.approx(wanted[bit], abs=1e-6)
    assert found["weight_err_lsb"] == pytest.approx(max(abs(error) for error in wanted), abs=1e-6)


def test_weights_without_current_on_out(deck, tmp_path):
    try:
        found = spice.run(weights_deck(deck, out="outb"), tmp_path)
    except spice.SpiceError:
        found = spice.values((tmp_path / "run.log").read_text())
    assert found["i_out_ua"] == 0
    assert not math.isfinite(found.get("weight_err_lsb", math.nan))


# source-drop bench
HEADER = """* stand-in models at 1.8 V
.param vdd=1.8
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
* a saturated finger: 5 uA from the higher of drain and source to the lower
Bch d s i = '5u * tanh((v(d) - v(s)) / 10m)'
.ends sky130_fd_pr__nfet_01v8
"""

# units per AVSS piece, two fingers each
PIECES = {"AVSS": 8, "AVSS__1": 16, "AVSS__2": 16, "AVSS__label18xt10": 16, "AVSS__4": 8}
CHAIN = ["R1 AVSS__1 AVSS 10", "R2 AVSS__2 AVSS__1 20", "R3 AVSS__label18xt10 AVSS__2 5",
         "R4 AVSS__4 AVSS__label18xt10 40"]
OTHERS = [
    "X900 AVSS__1 AVSS__1 AVSS__1 AVSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=3",
    "X901 OUTB VCASC AVSS AVSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.935 as=1.16 ps=8.58 w=6 l=3",
    "X902 OUTB VCASC AVSS AVSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.935 as=1.16 ps=8.58 w=4 l=0.5",
    "X903 OUT SW0 OUTB AVSS sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.4 ps=2.935 w=1.2 l=0.15",
    "X904 AVSS__2 G AVSS__2 AVSS sky130_fd_pr__nfet_01v8 w=4 l=3",
]
UNUSED = """.subckt dac6_unit OUT OUTB SW SWB VCASC G AVSS
XM1a P G AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=3
RP P AVSS 1k
.ends dac6_unit
"""


def fingers():
    lines = []
    for piece, units in PIECES.items():
        for unit in range(units):
            gate = "G__label14xt78" if unit % 2 else "G"
            number = len(lines)
            lines.append(f"X{number} OUT {gate} {piece} AVSS__label18xt10 sky130_fd_pr__nfet_01v8 "
                         "ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=3")
            lines.append(f"X{number + 1} {piece} {gate} OUT AVSS sky130_fd_pr__nfet_01v8 "
                         "ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=3")
    return lines


def write_netlist(path, lines=None, extra=()):
    body = [f".subckt dac6_array {PORTS}", "RG G AVSS 100k", "RVCASC VCASC AVSS 100k",
            "RGL G__label14xt78 G 1k", *CHAIN, *(fingers() if lines is None else lines), *OTHERS, *extra,
            ".ends dac6_array"]
    path.write_text("* dac6_array, stand-in\n" + UNUSED + "\n".join(body) + "\n")
    return path


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """SIGNOFF_* set as signoff sets them for a command bench; the netlist is written by the test."""
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return netlist


def test_sources_are_the_fingers_on_g(bench, tmp_path):
    found = bench.sources(write_netlist(tmp_path / "cells.spice"))
    assert collections.Counter(found) == {piece.lower(): 2 * units for piece, units in PIECES.items()}


@pytest.mark.parametrize("finger", ["X999 OUT G OUTB AVSS sky130_fd_pr__nfet_01v8 w=6 l=3",
                                    "X999 AVSS__1 G__label14xt78 AVSS__2 AVSS sky130_fd_pr__nfet_01v8 w=6 l=3"])
def test_a_finger_not_once_on_avss_is_an_error(bench, tmp_path, finger):
    netlist = write_netlist(tmp_path / "cells.spice", extra=[finger])
    with pytest.raises(RuntimeError, match="X999"):
        bench.sources(netlist)


def test_main_gives_the_hand_calculation(bench, signoff, capsys):
    write_netlist(signoff)
    assert bench.main() == 0
    found = spice.values(capsys.readouterr().out)

    # 560, 400, 240 and 80 uA down 10, 20, 5 and 40 ohm: the pieces sit at 5.6, 13.6, 14.8 and 18.0 mV
    assert found["source_spread_uv"] == pytest.approx(18000, rel=1e-3)
    assert found["source_mean_uv"] == pytest.approx((32 * (5600 + 13600 + 14800) + 16 * 18000) / 128, rel=1e-3)


def test_main_wants_128_fingers(bench, signoff, capsys):
    write_netlist(signoff, fingers()[:-1])
    assert bench.main() != 0
    assert "127 source nfet fingers" in capsys.readouterr().err


def test_main_wants_every_terminal_voltage(bench, signoff, monkeypatch, capsys):
    write_netlist(signoff)
    read = bench.voltages
    monkeypatch.setattr(bench, "voltages",
                        lambda raw: {name: value for name, value in read(raw).items() if name != "v(xa.avss__4)"})
    assert bench.main() != 0
    assert "no voltage of avss__4" in capsys.readouterr().err


RAW = """Title: avss spread of the unit array at code 111111
Date: Fri Dec 25 02:41:19  2026
Command: ngspice-45
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(out)\tvoltage
\t1\ti(vout)\tcurrent
\t2\tv(xa.avss__1)\tvoltage
Values:
 0\t9.000000000000000e-01
\t-6.400000000000014e-04
\t5.600000000000008e-03
"""


def test_voltages_of_a_raw_file(bench, tmp_path):
    raw = tmp_path / "avss.raw"
    raw.write_text(RAW)
    assert bench.voltages(raw) == pytest.approx({"v(out)": 0.9, "i(vout)": -640e-6, "v(xa.avss__1)": 5.6e-3})


@pytest.mark.parametrize("cut", ["\t5.6", "e-03"])
def test_voltages_of_a_truncated_raw_file(bench, tmp_path, cut):
    # cut inside the last value, the file still holds three numbers, the last of them read as 5.6 V
    raw = tmp_path / "avss.raw"
    raw.write_text(RAW[:RAW.rindex(cut)])
    with pytest.raises((RuntimeError, ValueError)):
        bench.voltages(raw)

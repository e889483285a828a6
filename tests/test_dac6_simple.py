"""dac6_simple, dac6 without the cascode: its generated subcircuits against dac6's, and the output resistance of
a unit with and without M2 at tt."""
import math
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from wakrim import spice
from wakrim.analysis import linearity
from wakrim.blocks import dac6_array, dac6_bias, dac6_unit

ROOT = Path(__file__).resolve().parent.parent
SIMPLE = ROOT / "cells" / "dac6_simple.spice"
CASCODE = ROOT / "cells" / "dac6.spice"
GDS = ROOT / "build" / "gds" / "dac6_simple.gds"
ROUT = ROOT / "tests" / "cases" / "unit_rout.sp"
LIMITS = ROOT / "signoff" / "dac_simple.limits.toml"
# R of OUT at tt on the extracted dac6, from the hand check of its output admittance
R_LOAD = 1617.5
FIGURES = ["rout_casc_mohm", "rout_simple_mohm", "rout_casc_1p3_mohm", "rout_simple_1p7_mohm",
           "rout_simple_1p3_mohm", "rout_simple_0p9_mohm", "x_simple_1p7", "x_simple_1p3", "x_simple_0p9"]


def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name]["lines"].append(words)
    return found


def committed(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make cells")
    return subcircuits(path.read_text())


def test_unit_without_cascode_keeps_m1_and_the_switches(sized):
    values = vars(sized)
    full = subcircuits(dac6_unit.unit_schematic(values))["dac6_unit"]
    simple = subcircuits(dac6_unit.unit_schematic(values, cascode=False))["dac6_unit_simple"]
    assert simple["ports"] == [port for port in full["ports"] if port != "VCASC"]
    assert [words[0] for words in simple["lines"]] == [words[0] for words in full["lines"] if words[0] != "XM2"]
    for old, new in zip([words for words in full["lines"] if words[0] != "XM2"], simple["lines"]):
        assert new[-3:] == old[-3:]
        assert [net.replace("P", "X") for net in old[1:5]] == new[1:5]


def test_committed_simple_block_has_no_m2_and_no_vcasc():
    simple, full = committed(SIMPLE), committed(CASCODE)
    assert "dac6_simple" in simple
    for name, cell in simple.items():
        assert "VCASC" not in cell["ports"], name
        assert not any("VCASC" in word.upper() for words in cell["lines"] for word in words), name
    assert not any(words[0] == "XM2" for words in simple["dac6_unit_simple"]["lines"])
    assert any(words[0] == "XM2" for words in full["dac6_unit"]["lines"])
    assert [words[0] for words in simple["dac6_bias_simple"]["lines"]] == \
        [words[0] for words in full["dac6_bias"]["lines"] if words[0].startswith("XCG_")]


def test_unit_count_and_m1_are_dac6s():
    simple, full = committed(SIMPLE), committed(CASCODE)
    units = [words[0] for words in simple["dac6_array_simple"]["lines"] if words[-1] == "dac6_unit_simple"]
    assert units == [words[0] for words in full["dac6_array"]["lines"] if words[-1] == "dac6_unit"]
    assert len(units) == 64
    m1 = [words[-2:] for words in full["dac6_unit"]["lines"] if words[0].startswith("XM1")]
    assert m1 and [words[-2:] for words in simple["dac6_unit_simple"]["lines"] if words[0].startswith("XM1")] == m1
    for part in ("dac6_drivers", "dac6_array_simple", "dac6_bias_simple"):
        assert part in simple


def test_simple_array_has_no_vcasc_port():
    assert "VCASC" in dac6_array.ports() and "VCASC" not in dac6_array.ports(cascode=False)
    assert dac6_bias.ports(cascode=False) == ["G", "AVSS"]


def test_built_simple_block_labels_no_vcasc():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make first")
    layout = kdb.Layout()
    layout.read(str(GDS))
    assert layout.top_cell().name == "dac6_simple"
    texts = {shape.text_string.upper() for cell in layout.each_cell() for layer in layout.layer_indexes()
             for shape in cell.shapes(layer).each() if shape.is_text()}
    assert "VCASC" not in texts
    assert "OUT" in texts


def test_unit_output_resistance_at_tt(tmp_path):
    with open(LIMITS, "rb") as handle:
        corner = next(row for row in tomllib.load(handle)["corner"] if row["name"] == "tt")
    title, body = ROUT.read_text().split("\n", 1)
    includes = f".include {CASCODE}\n.include {SIMPLE}\n"
    found = spice.run("\n".join([title, spice.model_header(corner) + includes + body]), tmp_path, FIGURES)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "unit_iv.txt").read_text().splitlines()
            if line.strip()]
    for name, column in (("casc", 1), ("simple", 3)):
        y = ramp_from_unit([(row[0], row[column]) for row in rows])
        found.update({f"{figure}_{name}": value for figure, value in
                      linearity.figures(y, names=("inl_endpoint_lsb", "inl_bestfit_lsb")).items()})
    print(" ".join(f"{name}={value:.4g}" for name, value in found.items()))
    assert all(math.isfinite(found[name]) and found[name] > 0 for name in FIGURES)
    assert found["rout_casc_mohm"] > found["rout_simple_mohm"]
    # the on switch follows OUT once it leaves saturation, so X of the simple unit falls with OUT
    assert found["x_simple_1p7"] > found["x_simple_0p9"]


def ramp_from_unit(sweep, load=R_LOAD, vdd=1.8):
    """y(n) = V(AVDD) - V(OUT) of n units on the load, each drawing the swept unit's current at that OUT, solved
    by fixed-point steps from the ideal level."""
    volts = [v for v, _ in sweep]

    def current(v):
        k = next((k for k in range(1, len(volts)) if volts[k] >= v), None)
        if k is None or v < volts[0]:
            raise ValueError(f"OUT = {v:.3f} V lies outside the sweep")
        (v0, i0), (v1, i1) = sweep[k - 1], sweep[k]
        return i0 + (i1 - i0) * (v - v0) / (v1 - v0)

    y = []
    for n in range(64):
        level = n * load * current(vdd)
        for _ in range(50):
            level = n * load * current(vdd - level)
        y.append(level)
    return y


def test_ramp_from_the_unit_curve_of_an_ideal_source():
    flat = [(0.7 + 0.01 * k, 10e-6) for k in range(112)]
    found = linearity.figures(ramp_from_unit(flat), names=("inl_endpoint_lsb",))
    assert found["inl_endpoint_lsb"] < 1e-9
    # a unit of finite r_out: the bow of N^2 R_L / (4 r_out) at mid-scale, by hand
    rout = 5e6
    sloped = [(v, 10e-6 + (v - 1.8) / rout) for v, _ in flat]
    found = linearity.figures(ramp_from_unit(sloped), names=("inl_endpoint_lsb",))
    assert found["inl_endpoint_lsb"] == pytest.approx(63 ** 2 * R_LOAD / (4 * rout), rel=0.1)
    with pytest.raises(ValueError, match="outside the sweep"):
        ramp_from_unit([(1.5 + 0.01 * k, 10e-6) for k in range(31)])

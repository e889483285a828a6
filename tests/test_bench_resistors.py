"""The resistor benches' measurements, run on stand-ins whose resistances are known."""
import pytest

from test_spice import ROOT
from wakrim import spice

HEADER = ".param vdd=1.8\n"


def deck(name, replacement):
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines():
        if line.startswith("X"):
            lines += replacement
        else:
            lines.append(line)
    first, rest = lines[0], lines[1:]
    return "\n".join([first, HEADER.strip()] + rest) + "\n"


@pytest.mark.parametrize("r_out, r_outb", [(1500.0, 1530.0), (1530.0, 1500.0)])
def test_pair_reads_each_load_and_the_signed_mismatch(tmp_path, r_out, r_outb):
    text = deck("res_pair.sp", [f"Rout avdd out {r_out}", f"Routb avdd outb {r_outb}"])
    found = spice.run(text, tmp_path, ["r_out_ohm", "r_outb_ohm", "mismatch_pct"])
    assert found["r_out_ohm"] == pytest.approx(r_out, rel=1e-6)
    assert found["r_outb_ohm"] == pytest.approx(r_outb, rel=1e-6)
    assert found["mismatch_pct"] == pytest.approx(200 * (r_out - r_outb) / (r_out + r_outb), rel=1e-6)


def test_pair_without_loads_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(deck("res_pair.sp", []), tmp_path, ["r_out_ohm", "r_outb_ohm"])


def test_r1_reads_its_resistance(tmp_path):
    found = spice.run(deck("res_r1.sp", ["Rstand a b 48000"]), tmp_path, ["r_ohm"])
    assert found["r_ohm"] == pytest.approx(48000, rel=1e-6)


def test_r1_open_gives_no_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(deck("res_r1.sp", []), tmp_path, ["r_ohm"])

import hashlib
import os
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from wakrim import tech
from wakrim.checks import density, nets
from wakrim.layout import Box, Drawing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = tech.GRID
CUT = tech.RULES["via.1a"]
SPACE = tech.RULES["via.2"]


def nm(value):
    return round(value / tech.DBU)


class Net:
    """OUT as a met1 wire into a met2 wire through a row of via cuts, with more drawn at will."""

    def __init__(self, cuts=3, met1=0.3, met2=0.3):
        self.d = Drawing("net")
        self.wire("met1", 0, 0, 6, met1)
        self.junction(6, 0, cuts)
        self.wire("met2", 6, 0, 6, met2)
        self.d.pin("OUT", "met1", Box(0.5, 0, 1, 0.1))

    def wire(self, layer, x, y, length, width):
        """A wire from (x, y) along x, or along y on met2; a width off the grid is drawn as it is."""
        if layer == "met2":
            box = kdb.Box(nm(x), nm(y), nm(x) + nm(width), nm(y + length))
        else:
            box = kdb.Box(nm(x), nm(y), nm(x + length), nm(y) + nm(width))
        self.d.cell.shapes(self.d.index(layer)).insert(box)

    def junction(self, x, y, cuts):
        """A met1 and met2 pad left of (x, y) holding a row of `cuts` via cuts."""
        length = cuts * CUT + (cuts - 1) * SPACE + 0.2
        for layer in ("met1", "met2"):
            self.d.rect(layer, x - length, y, x + 0.3, y + 0.3)
        for k in range(cuts):
            left = round(x - length + 0.1 + k * (CUT + SPACE), 4)
            self.d.rect("via", left, y + 0.075, left + CUT, y + 0.225)

    def write(self, path):
        self.d.layout.write(str(path))
        return str(path)


def run(net, tmp_path, currents):
    passed, lines = density.check(net.write(tmp_path / "net.gds"), currents)
    return passed, "\n".join(lines)


def net_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


# the clean net

def test_clean_net_passes(tmp_path):
    passed, text = run(Net(), tmp_path, {"OUT": 0.63})
    assert passed, text
    assert net_line(text, "OUT") == ("OUT 0.63 mA: met1 needs 0.225 um, least 0.300 um; met2 needs 0.225 um, "
                                     "least 0.300 um; met3 needs 0.093 um, no metal; 1 layer change(s); "
                                     "licon needs 2 cut(s), none; mcon needs 2 cut(s), none; via needs 3 cut(s), "
                                     "fewest 3; via2 needs 2 cut(s), none; via3 needs 2 cut(s), none; pass")
    assert text.splitlines()[-1] == "density: PASS 1 nets"
    assert "gate contacts on poly carry no average current" in text.splitlines()[0]


# widths

@pytest.mark.parametrize("layer", ["met1", "met2"])
@pytest.mark.parametrize("milliamps, limit, width, passes", [
    (0.63, 0.225, 0.225, True), (0.63, 0.225, 0.22, False),
    # 0.6 mA needs 0.2143 um, rounded up to 0.215 um
    (0.6, 0.215, 0.215, True), (0.6, 0.215, 0.214, False), (0.6, 0.215, 0.21, False),
])
def test_width_against_the_rounded_up_limit(tmp_path, layer, milliamps, limit, width, passes):
    passed, text = run(Net(**{layer: width}), tmp_path, {"OUT": milliamps})
    assert passed == passes, text
    assert f"{layer} needs {limit:.3f} um, least {width:.3f} um" in text
    if not passes:
        assert f"narrow OUT {layer} at" in text and f"{width:.3f} um, needs {limit:.3f} um" in text


@pytest.mark.parametrize("widths", [(0.2, 0.21), (0.21, 0.2)])
def test_least_of_two_narrow_places(tmp_path, widths):
    net = Net()
    net.wire("met1", 0, 2, 5, widths[0])
    net.wire("met1", 0, 3, 5, widths[1])
    net.d.rect("met1", 0, 0, 0.3, 3.5)
    passed, text = run(net, tmp_path, {"OUT": 0.63})
    assert not passed
    assert "met1 needs 0.225 um, least 0.200 um" in net_line(text, "OUT")
    assert text.count("narrow OUT met1") == 2
    assert text.splitlines()[-1] == "density: FAIL OUT met1 under 0.225 um in 2 place(s), least 0.200 um"


# cuts

@pytest.mark.parametrize("cuts, passes", [(1, False), (2, False), (3, True)])
def test_via_cuts_for_out_at_063_ma(tmp_path, cuts, passes):
    passed, text = run(Net(cuts=cuts), tmp_path, {"OUT": 0.63})
    assert passed == passes, text
    assert f"via needs 3 cut(s), fewest {cuts}" in net_line(text, "OUT")
    if not passes:
        assert "short OUT via at" in text and f": {cuts} cut(s), needs 3" in text
        assert text.splitlines()[-1] == f"density: FAIL OUT via 1 cluster(s) under 3 cut(s), fewest {cuts}"


@pytest.mark.parametrize("counts", [(1, 2), (2, 1)])
def test_fewest_of_two_short_clusters(tmp_path, counts):
    net = Net(cuts=3)
    for x, cuts in zip((6, 10), counts):
        net.junction(x, 3, cuts)
    net.d.rect("met2", 6, 3, 10.3, 3.3)
    passed, text = run(net, tmp_path, {"OUT": 0.63})
    assert not passed
    assert "3 layer change(s)" in net_line(text, "OUT")
    assert "via needs 3 cut(s), fewest 1" in net_line(text, "OUT")
    assert text.count("short OUT via") == 2
    assert text.splitlines()[-1] == "density: FAIL OUT via 2 cluster(s) under 3 cut(s), fewest 1"


@pytest.mark.parametrize("gap, passes", [(2 * SPACE, True), (2 * SPACE + STEP, False)])
def test_cuts_twice_the_spacing_apart_share_a_cluster(tmp_path, gap, passes):
    net = Net(cuts=2)
    net.d.rect("met1", 5.3, 0.3, 6.3, 1.5)
    net.d.rect("met2", 5.3, 0.3, 6.3, 1.5)
    bottom = round(0.225 + gap, 4)
    for k in range(2):
        left = round(5.43 + k * (CUT + SPACE), 4)
        net.d.rect("via", left, bottom, left + CUT, bottom + CUT)
    passed, text = run(net, tmp_path, {"OUT": 0.63})
    assert passed == passes, text
    if passes:
        assert "1 layer change(s)" in net_line(text, "OUT") and "via needs 3 cut(s), fewest 4" in text
    else:
        assert "2 layer change(s)" in net_line(text, "OUT") and "via needs 3 cut(s), fewest 2" in text


def contact(d, layer_below, licons):
    """A licon column on diffusion or poly under li1, tied up to the OUT wire by two mcons."""
    d.rect(layer_below, 2, 1, 2.4, 2.6)
    for k in range(licons):
        y = round(1.1 + k * 0.34, 4)
        d.rect("licon", 2.115, y, 2.285, y + 0.17)
    d.rect("li1", 1.95, 0, 2.45, 2.5)
    for x in (2.0, 2.21):
        d.rect("mcon", x, 0.06, x + 0.17, 0.23)


@pytest.mark.parametrize("licons", [1, 2])
def test_gate_contact_carries_no_current(tmp_path, licons):
    net = Net()
    contact(net.d, "poly", licons)
    passed, text = run(net, tmp_path, {"OUT": 0.63})
    assert passed, text
    assert "licon needs 2 cut(s), none; mcon needs 2 cut(s), fewest 2" in net_line(text, "OUT")


@pytest.mark.parametrize("layer", ["diff", "tap"])
@pytest.mark.parametrize("licons, passes", [(1, False), (2, True)])
def test_diffusion_contact_carries_the_current(tmp_path, layer, licons, passes):
    net = Net()
    contact(net.d, layer, licons)
    passed, text = run(net, tmp_path, {"OUT": 0.63})
    assert passed == passes, text
    assert f"licon needs 2 cut(s), fewest {licons}" in net_line(text, "OUT")


# nets across devices

def test_resistor_body_keeps_its_heads_apart(tmp_path):
    d = Drawing("res")
    d.rect("poly", 0, 0, 0.35, 5)
    d.rect("poly_res", 0, 1, 0.35, 4)
    for y, name in ((0.3, "OUT"), (4.5, "OUTB")):
        d.rect("licon", 0.09, y, 0.26, y + 0.17)
        d.rect("li1", 0, y - 0.1, 0.35, y + 0.27)
        d.rect("mcon", 0.09, y, 0.26, y + 0.17)
        d.rect("met1", -1, y - 0.1, 0.4, y + 0.27)
        d.pin(name, "met1", Box(-1, y - 0.1, -0.5, y + 0.27))
    path = str(tmp_path / "res.gds")
    d.layout.write(path)
    found = nets.extract(path)
    assert found.net("OUT").cluster_id != found.net("OUTB").cluster_id
    assert found.region(found.net("OUT"), "licon_poly").count() == 1
    assert found.region(found.net("OUT"), "licon_diff").is_empty()


def test_mim_top_plate_cut_is_not_on_the_bottom_plate(tmp_path):
    d = Drawing("mim")
    d.rect("met3", 0, 0, 5, 5)
    d.pin("OUT", "met3", Box(0.2, 0.2, 0.6, 0.6))
    d.rect("capm", 1, 1, 4, 4)
    d.rect("via3", 2, 2, 2.2, 2.2)
    d.rect("met4", 1.5, 1.5, 7, 3.5)
    d.rect("via3", 6.5, 2, 6.7, 2.2)
    d.rect("met3", 6, 1.5, 8, 3.5)
    d.pin("OUTB", "met3", Box(7.2, 2, 7.6, 2.4))
    path = str(tmp_path / "mim.gds")
    d.layout.write(path)
    found = nets.extract(path)
    top = found.net("OUTB")
    assert found.net("OUT").cluster_id != top.cluster_id
    assert found.region(top, "via3_capm").count() == 1 and found.region(top, "via3").count() == 1


# nets of the table

def test_missing_net_fails(tmp_path):
    passed, text = run(Net(), tmp_path, {"OUT": 0.63, "OUTB": 0.63})
    assert not passed
    assert "OUTB 0.63 mA: FAIL no met1, met2 or met3 label OUTB" in text
    assert text.splitlines()[-1] == "density: FAIL OUTB: no met1, met2 or met3 label OUTB"


def test_net_in_two_pieces_fails(tmp_path):
    net = Net()
    net.d.rect("met1", 0, 5, 3, 5.3)
    net.d.pin("OUT", "met1", Box(0.5, 5, 1, 5.1))
    passed, text = run(net, tmp_path, {"OUT": 0.63})
    assert not passed
    assert "label OUT is on 2 disconnected nets" in text


@pytest.mark.parametrize("currents, message", [
    ({}, "no net in the current table"),
    ({"OUT": 0}, "above 0"),
    ({"OUT": -0.63}, "above 0"),
    ({"OUT": "0.63"}, "above 0"),
    ({"OUT": True}, "above 0"),
    ({"OUT": float("nan")}, "above 0"),
    ([("OUT", 0.63)], "must be a dict"),
])
def test_bad_table_fails(tmp_path, currents, message):
    passed, lines = density.check(Net().write(tmp_path / "net.gds"), currents)
    assert not passed
    assert lines[-1].startswith("density: FAIL") and message in lines[-1]


# the command line

def test_cli_with_nets(tmp_path, capsys):
    path = Net().write(tmp_path / "net.gds")
    assert density.main([path, "--net", "OUT=0.63"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "density: PASS 1 nets"
    assert density.main([path, "--net", "OUT=0.63", "--net", "OUTB=0.1"]) == 1
    assert density.main([path, "--net", "OUT=2"]) == 1


@pytest.mark.parametrize("value", ["OUT", "OUT=", "=0.63", "OUT=abc", "OUT=0", "OUT=-0.63", "OUT=nan", "OUT=inf"])
def test_cli_bad_net_value(tmp_path, value):
    with pytest.raises(SystemExit) as stop:
        density.main([str(tmp_path / "net.gds"), "--net", value])
    assert stop.value.code == 2


def test_cli_needs_one_table(tmp_path):
    for argv in ([str(tmp_path / "net.gds")],
                 [str(tmp_path / "net.gds"), "--net", "OUT=1", "--block", "nokit_block"],
                 [str(tmp_path / "net.gds"), "--net", "OUT=1", "--net", "OUT=2"]):
        with pytest.raises(SystemExit) as stop:
            density.main(argv)
        assert stop.value.code == 2


@pytest.mark.parametrize("source, expected, code", [
    ("CURRENTS = {'OUT': 0.63}\n", "density: PASS 1 nets", 0),
    ("CURRENTS = {'OUT': 0.63, 'VCASC': 0.02}\n", "density: FAIL VCASC: no met1, met2 or met3 label VCASC", 1),
    ("TABLE = {'OUT': 0.63}\n", "density: FAIL {module} has no CURRENTS table", 1),
    ("CURRENTS = {'OUT': 'high'}\n", "density: FAIL OUT: the current must be a number of mA above 0, got 'high'", 1),
    ("CURRENTS = {'OUT':\n", "density: FAIL cannot import {module} (SyntaxError", 1),
])
def test_cli_with_a_block_module(tmp_path, monkeypatch, capsys, source, expected, code):
    module = f"block_currents_{hashlib.md5(source.encode()).hexdigest()[:8]}"
    (tmp_path / f"{module}.py").write_text(source)
    monkeypatch.syspath_prepend(str(tmp_path))
    path = Net().write(tmp_path / "net.gds")
    assert density.main([path, "--block", module]) == code
    assert capsys.readouterr().out.splitlines()[-1].startswith(expected.format(module=module))


def test_cli_block_not_importable(tmp_path, capsys):
    path = Net().write(tmp_path / "net.gds")
    assert density.main([path, "--block", "nokit_block"]) == 1
    assert capsys.readouterr().out.startswith("density: FAIL cannot import nokit_block")


def test_missing_gds_fails(tmp_path, capsys):
    assert density.main([str(tmp_path / "none.gds"), "--net", "OUT=0.63"]) == 1
    assert capsys.readouterr().out.strip() == f"density: FAIL {tmp_path / 'none.gds'}: no such file"


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))
    assert density.main([str(path), "--net", "OUT=0.63"]) == 1
    assert capsys.readouterr().out.startswith("density: FAIL")


def test_module_runs_from_the_command_line(tmp_path):
    path = Net().write(tmp_path / "net.gds")
    for current, code in (("0.63", 0), ("0.9", 1)):
        done = subprocess.run([sys.executable, "-m", "wakrim.checks.density", path, "--net", f"OUT={current}"],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == code, done.stdout + done.stderr

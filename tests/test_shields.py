import os
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from wakrim import tech
from wakrim.checks import shields
from wakrim.layout import Box, Drawing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = {"met1": 0.14, "met2": 0.14, "met3": 0.3}
ORDER = ("AVSS", "OUT", "AVSS", "OUTB", "AVSS", "VCASC", "AVSS")
LENGTH = 10.0
STEP = tech.GRID


def place(axis, a1, b1, a2, b2):
    """A box from coordinates along and across the wire's axis."""
    a1, a2 = sorted((round(a1, 4), round(a2, 4)))
    b1, b2 = sorted((round(b1, 4), round(b2, 4)))
    return Box(a1, b1, a2, b2) if axis == "x" else Box(b1, a1, b2, a2)


class Bus:
    """OUT, OUTB and VCASC on one layer, each between two AVSS lines that two AVSS spines tie together."""

    def __init__(self, layer="met1"):
        self.layer = layer
        self.axis = tech.DIRECTION[layer]
        self.pitch = tech.PITCH[layer]
        self.width = WIDTH[layer]
        self.shapes, self.pins, self.cuts, self.texts = [], [], [], []
        half = self.width / 2
        for track, name in enumerate(ORDER):
            if name == shields.SHIELD:
                self.line(track, -1, LENGTH + 1)
            else:
                self.line(track, 0, LENGTH)
                self.pins.append((name, layer, self.line_box(track, 1, 2)))
        top = self.centre(len(ORDER) - 1) + half
        for start in (-1, LENGTH + 1 - self.width):
            self.shapes.append((layer, self.box(start, -half, start + self.width, top)))
        self.pins.append(("AVSS", layer, self.box(-1, -half, -1 + self.width, half)))

    def box(self, a1, b1, a2, b2):
        return place(self.axis, a1, b1, a2, b2)

    def centre(self, track):
        return round(track * self.pitch, 4)

    def line_box(self, track, start, end):
        half = self.width / 2
        return self.box(start, self.centre(track) - half, end, self.centre(track) + half)

    def line(self, track, start, end):
        self.shapes.append((self.layer, self.line_box(track, start, end)))

    def unline(self, track):
        """Removes the line on `track`, a net's or a shield's."""
        start, end = (-1, LENGTH + 1) if ORDER[track] == shields.SHIELD else (0, LENGTH)
        self.shapes.remove((self.layer, self.line_box(track, start, end)))

    def gap(self, track, start, length):
        """Cuts the line on `track` across its width from `start` for `length` um."""
        centre = self.centre(track)
        self.cuts.append((self.layer, self.box(start, centre - self.width, start + length, centre + self.width)))

    def drop(self, name):
        self.unline(ORDER.index(name))
        self.unpin(name)

    def unpin(self, name):
        self.pins = [pin for pin in self.pins if pin[0] != name]

    def write(self, path):
        d = Drawing("bus")
        for layer, box in self.shapes:
            d.rect(layer, box.x1, box.y1, box.x2, box.y2)
        for name, layer, box in self.pins:
            d.pin(name, layer, box)
        for name, layer, x, y in self.texts:
            d.cell.shapes(d.index(layer)).insert(kdb.Text(name, kdb.Trans(round(x / tech.DBU), round(y / tech.DBU))))
        for layer, box in self.cuts:
            index = d.index(layer)
            hole = kdb.Region(kdb.Box(*(round(value / tech.DBU) for value in (box.x1, box.y1, box.x2, box.y2))))
            region = kdb.Region(d.cell.shapes(index)) - hole
            d.cell.shapes(index).clear()
            d.cell.shapes(index).insert(region)
        d.layout.write(str(path))
        return str(path)


def run(bus, tmp_path):
    passed, lines = shields.check(bus.write(tmp_path / "bus.gds"))
    return passed, "\n".join(lines)


def net_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name}: "))


# clean buses

@pytest.mark.parametrize("layer", ["met1", "met2", "met3"])
def test_shielded_bus_passes(tmp_path, layer):
    passed, text = run(Bus(layer), tmp_path)
    assert passed, text
    assert text.splitlines()[-1] == "shields: PASS 3 nets"
    assert net_line(text, "OUT") == "OUT: 1 segment(s), 10.000 um, no gap, pass"
    assert "shorter pieces (via landings, pin stubs, drain columns) are not" in text.splitlines()[0]


# gaps in the shield

@pytest.mark.parametrize("layer", ["met1", "met2", "met3"])
@pytest.mark.parametrize("track, side", [(0, "below"), (2, "above")])
def test_one_step_gap_fails(tmp_path, layer, track, side):
    bus = Bus(layer)
    bus.gap(track, 4, STEP)
    passed, text = run(bus, tmp_path)
    assert not passed
    if layer == "met2":
        side = {"below": "left", "above": "right"}[side]
    along = "y" if layer == "met2" else "x"
    assert f"OUT: 1 segment(s), 10.000 um, worst gap 0.005 um on {layer} {side} at {along} 4.000, FAIL" in text
    assert "uncovered from" in text and "to 4.005" in text
    # the line above OUT is also the line below OUTB
    reasons = ["OUT 1 gap(s), worst 0.005 um"] + ["OUTB 1 gap(s), worst 0.005 um"] * (track == 2)
    assert text.splitlines()[-1] == "shields: FAIL " + "; ".join(reasons)


@pytest.mark.parametrize("first, second", [(0.01, 0.05), (0.05, 0.01)])
def test_worst_of_two_gaps(tmp_path, first, second):
    bus = Bus()
    bus.gap(2, 2, first)
    bus.gap(0, 6, second)
    passed, text = run(bus, tmp_path)
    assert not passed
    side = "above" if first > second else "below"
    assert f"worst gap 0.050 um on met1 {side} at x {2 if first > second else 6}.000" in net_line(text, "OUT")
    assert "0.010 um uncovered" in text and "0.050 um uncovered" in text


@pytest.mark.parametrize("distance, passes", [(tech.PITCH["met1"] - STEP, True), (tech.PITCH["met1"], False)])
def test_shield_one_step_too_far_fails(tmp_path, distance, passes):
    bus = Bus()
    bus.unline(2)
    edge = bus.centre(1) + bus.width / 2 + distance
    bus.shapes.append(("met1", bus.box(-1, edge, LENGTH + 1, edge + bus.width)))
    passed, text = run(bus, tmp_path)
    assert passed == passes, text
    if not passes:
        assert "worst gap 10.000 um on met1 above" in net_line(text, "OUT")


# what is a segment

@pytest.mark.parametrize("length, passes", [(shields.SEGMENT - STEP, True), (shields.SEGMENT, False),
                                            (shields.SEGMENT + STEP, False)])
def test_unshielded_stub_is_a_segment_from_segment_length(tmp_path, length, passes):
    bus = Bus()
    x, y, half = 5.0, bus.centre(1), 0.13
    bus.shapes.append(("via", Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075)))
    bus.shapes.append(("met1", Box(x - half, y - half, x + half, y + half)))
    bus.shapes.append(("met2", Box(x - half, y - half, x + half, round(y - half + length, 4))))
    passed, text = run(bus, tmp_path)
    assert passed == passes, text
    if passes:
        assert net_line(text, "OUT") == "OUT: 1 segment(s), 10.000 um, no gap, pass"
    else:
        assert f"OUT: 2 segment(s), {10 + length:.3f} um, worst gap {length:.3f} um on met2" in text


# junctions of two runs of one net

def corner(inside=True):
    """OUT as an L on met1, a 6 um run along x and a 5 um run along y meeting at the origin, with AVSS at the
    least spacing round it; with `inside`, AVSS in the L's inner corner too, as near both runs as it may be."""
    d = Drawing("corner")
    d.rect("met1", 0, 0, 6, 0.3)
    d.rect("met1", 0, 0, 0.3, 5)
    space, width = tech.RULES["m1.2"], 0.24
    d.rect("met1", -space - width, -space - width, 6.5, -space)
    d.rect("met1", -space - width, -space - width, -space, 5.5)
    d.rect("met1", 6.5 - width, -space - width, 6.5, 5.5)
    d.rect("met1", -space - width, 5.5 - width, 6.5, 5.5)
    if inside:
        d.rect("met1", 0.3 + space, 0.3 + space, 6.5, 0.3 + space + width)
        d.rect("met1", 0.3 + space, 0.3 + space, 0.3 + space + width, 5.5)
    for name, box in (("OUT", Box(2, 0, 2.3, 0.3)), ("AVSS", Box(6.26, 0, 6.5, 0.3)),
                      ("OUTB", Box(10, 10, 10.3, 10.3)), ("VCASC", Box(12, 10, 12.3, 10.3))):
        d.pin(name, "met1", box)
    return d


def test_junction_needs_no_shield_within_a_spacing_of_the_other_run(tmp_path):
    # inside the corner each run has the other beside it, 0.3 um of OUT and 0.14 um that no AVSS may take
    path = str(tmp_path / "corner.gds")
    corner().layout.write(path)
    passed, lines = shields.check(path)
    text = "\n".join(lines)
    assert passed, text
    assert net_line(text, "OUT") == "OUT: 2 segment(s), 11.000 um, no gap, pass"
    assert "no shield is asked within a spacing of the net's own metal (a junction)" in lines[0]


def test_junction_leaves_the_rest_of_the_inner_side_checked(tmp_path):
    path = str(tmp_path / "corner.gds")
    corner(inside=False).layout.write(path)
    passed, lines = shields.check(path)
    text = "\n".join(lines)
    assert not passed
    assert "gap OUT met1 above the run at y 0.300: 5.560 um uncovered from x 0.440 to 6.000" in text
    assert "gap OUT met1 right of the run at x 0.300: 4.560 um uncovered from y 0.440 to 5.000" in text


def test_own_pad_beside_a_run_does_not_stand_for_the_shield(tmp_path):
    # a via landing 0.06 um wider than OUT on each side leaves the strip beyond it open, so a cut shield there fails
    bus = Bus()
    y = bus.centre(1)
    bus.shapes.append(("met1", Box(4.8, round(y - 0.13, 4), 5.2, round(y + 0.13, 4))))
    bus.gap(2, 4.8, 0.4)
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "OUT: 1 segment(s), 10.000 um, worst gap 0.400 um on met1 above at x 4.800, FAIL" in text


# the shield net

def test_shield_line_off_the_avss_net_does_not_count(tmp_path):
    bus = Bus()
    bus.unline(2)
    bus.line(2, -0.5, LENGTH + 0.5)
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "worst gap 10.000 um on met1 above" in net_line(text, "OUT")
    assert "worst gap 10.000 um on met1 below" in net_line(text, "OUTB")
    assert net_line(text, "VCASC").endswith("no gap, pass")


def test_avss_in_two_pieces_fails(tmp_path):
    bus = Bus()
    for start in (-1, LENGTH + 1 - bus.width):
        bus.cuts.append(("met1", bus.box(start, 1.15, start + bus.width, 1.25)))
    bus.pins.append(("AVSS", "met1", bus.box(-1, 1.97, -1 + bus.width, 2.11)))
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "shield AVSS: FAIL label AVSS is on 2 disconnected nets" in text
    assert text.splitlines()[-1].startswith("shields: FAIL shield AVSS: label AVSS is on 2 disconnected nets")


def test_avss_missing_fails(tmp_path):
    bus = Bus()
    bus.unpin("AVSS")
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "shield AVSS: FAIL no met1, met2 or met3 label AVSS" in text


def test_net_shorted_to_avss_fails(tmp_path):
    bus = Bus()
    bus.shapes.append(("met1", Box(5, 0, 5.14, 0.34)))
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "OUT: FAIL OUT is shorted to AVSS" in text


# the listed nets

@pytest.mark.parametrize("name", shields.SHIELDED)
def test_listed_net_removed_fails(tmp_path, name):
    bus = Bus()
    bus.drop(name)
    passed, text = run(bus, tmp_path)
    assert not passed
    assert f"{name}: FAIL no met1, met2 or met3 label {name}" in text
    assert text.splitlines()[-1] == f"shields: FAIL {name}: no met1, met2 or met3 label {name}"


def test_unlabelled_net_is_missing(tmp_path):
    bus = Bus()
    bus.unpin("VCASC")
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "VCASC: FAIL no met1, met2 or met3 label VCASC" in text


def test_label_off_the_metal_fails(tmp_path):
    bus = Bus()
    bus.unpin("OUTB")
    bus.texts.append(("OUTB", "met2_label", 1.5, bus.centre(3)))
    passed, text = run(bus, tmp_path)
    assert not passed
    assert "OUTB: FAIL label OUTB lies on no metal of its layer" in text


def test_listed_nets_are_fixed():
    assert shields.SHIELDED == ("OUT", "OUTB", "VCASC")
    assert shields.SHIELD == "AVSS"


# unreadable inputs and the command line

def test_cli_exit_codes(tmp_path, capsys):
    good = Bus().write(tmp_path / "good.gds")
    assert shields.main([good]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "shields: PASS 3 nets"
    bad = Bus()
    bad.gap(2, 4, STEP)
    assert shields.main([bad.write(tmp_path / "bad.gds")]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("shields: FAIL")
    with pytest.raises(SystemExit) as stop:
        shields.main([])
    assert stop.value.code == 2


def test_missing_gds_fails(tmp_path, capsys):
    assert shields.main([str(tmp_path / "none.gds")]) == 1
    assert capsys.readouterr().out.strip() == f"shields: FAIL {tmp_path / 'none.gds'}: no such file"


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert shields.main([str(path)]) == 1
    assert capsys.readouterr().out.startswith("shields: FAIL")


def test_truncated_gds_fails(tmp_path):
    whole = Bus().write(tmp_path / "bus.gds")
    path = tmp_path / "half.gds"
    with open(whole, "rb") as handle:
        content = handle.read()
    path.write_bytes(content[:len(content) // 2])
    passed, lines = shields.check(str(path))
    assert not passed
    assert len(lines) == 1 and lines[0].startswith(f"shields: FAIL {path}: not a readable layout")


def test_cell_choice(tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(Bus().write(tmp_path / "bus.gds"))
    layout.create_cell("other")
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert shields.main([path]) == 1
    assert "holds 2 top cells (bus, other); name one with --cell" in capsys.readouterr().out
    assert shields.main([path, "--cell", "bus"]) == 0
    assert shields.main([path, "--cell", "nokit_cell"]) == 1
    assert "holds no cell nokit_cell" in capsys.readouterr().out


def test_module_runs_from_the_command_line(tmp_path):
    good = Bus().write(tmp_path / "good.gds")
    bad = Bus()
    bad.gap(0, 4, STEP)
    for path, code in ((good, 0), (bad.write(tmp_path / "bad.gds"), 1)):
        done = subprocess.run([sys.executable, "-m", "wakrim.checks.shields", path], cwd=ROOT, capture_output=True,
                              text=True)
        assert done.returncode == code, done.stdout + done.stderr


# parts of a block, whose own wiring is left out

def stub_bus(length):
    """The clean met1 bus with an unshielded met2 stub of `length` um rising from OUT at x = 5."""
    bus = Bus()
    x, y, half = 5.0, bus.centre(1), 0.13
    bus.shapes.append(("via", Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075)))
    bus.shapes.append(("met1", Box(x - half, y - half, x + half, y + half)))
    bus.shapes.append(("met2", Box(x - half, y - half, x + half, round(y - half + length, 4))))
    return bus, x, y - half


@pytest.mark.parametrize("outside, passes", [(shields.SEGMENT - STEP, True), (shields.SEGMENT, False)])
def test_metal_inside_a_part_is_left_out_and_the_rest_checked(tmp_path, outside, passes):
    bus, x, y = stub_bus(4.0)
    # the part covers the stub's top, so that `outside` um of it stay in the routed wiring
    top = round(y + outside, 4)
    parts = [("bias", (x - 1.0, top, x + 1.0, y + 5.0))]
    passed, lines = shields.check(bus.write(tmp_path / "bus.gds"), parts=parts)
    text = "\n".join(lines)
    assert passed == passes, text
    assert "metal inside a part's own cell is not checked: bias" in text


def test_a_part_that_misses_the_stub_leaves_it_checked(tmp_path):
    bus, x, y = stub_bus(4.0)
    passed, lines = shields.check(bus.write(tmp_path / "bus.gds"), parts=[("bias", (x + 1.0, y, x + 3.0, y + 5.0))])
    assert not passed
    assert "worst gap 4.000 um on met2" in "\n".join(lines)


@pytest.mark.parametrize("text", ["bias", "bias=1,2,3", "bias=1,2,x,4", "=1,2,3,4", "bias=3,2,1,4", "bias=1,4,3,2"])
def test_garbled_part_is_refused(text):
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        shields.part_box(text)


def test_part_from_the_command_line(tmp_path, capsys):
    bus, x, y = stub_bus(4.0)
    path = bus.write(tmp_path / "bus.gds")
    assert shields.main([path]) == 1
    assert shields.main([path, "--part", f"bias={x - 1.0},{y},{x + 1.0},{y + 5.0}"]) == 0

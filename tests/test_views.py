"""Committed views: pin lists against subcircuit ports, and no m= on an instance of an own subcircuit."""
import glob
import os
import re

import pytest

from wakrim.views import pins as pinlist
from wakrim.views.spice import subckt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
DECKS = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp")))


def subcircuits(text):
    """Name and ports of every .subckt in a netlist."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"a .subckt line without a name: {line!r}")
            found[fields[1]] = fields[2:]
    return found


def multiplied(text, own):
    """Instances of an own subcircuit that carry m=, as (line number, line)."""
    hits = []
    own = {name.lower() for name in own}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if not plain or plain[-1].lower() not in own:
            continue
        if any(field.lower().startswith("m=") for field in fields[1:]):
            hits.append((number, line))
    return hits


def own_names():
    names = set()
    for path in CELLS:
        names.update(subcircuits(open(path).read()))
    return names


def test_every_cell_has_a_subcircuit_and_a_pin_list():
    assert CELLS, "no committed subcircuit under cells/"
    for path in CELLS:
        assert os.path.exists(path[:-len(".spice")] + ".pins"), f"{path} has no pin list"


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_committed_pin_list_against_ports(path):
    name = os.path.basename(path)[:-len(".spice")]
    found = subcircuits(open(path).read())
    # a cell built of other cells carries their subcircuits ahead of its own
    assert list(found)[-1] == name
    committed = {os.path.basename(other)[:-len(".spice")] for other in CELLS}
    assert set(list(found)[:-1]) <= committed - {name}
    with open(path[:-len(".spice")] + ".pins") as handle:
        pins = pinlist.read(handle.read())
    assert sorted({pin.name for pin in pins}) == sorted(found[name])


@pytest.mark.parametrize("path", CELLS + DECKS, ids=os.path.basename)
def test_no_m_on_an_own_subcircuit(path):
    assert multiplied(open(path).read(), own_names()) == []


def test_scan_finds_m_on_an_own_subcircuit():
    deck = "title\nXA out g 0 dac6_unit m=2\nXB d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n"
    assert multiplied(deck, {"dac6_unit"}) == [(2, "XA out g 0 dac6_unit m=2")]
    assert multiplied(deck.upper(), {"dac6_unit"}) == [(2, "XA OUT G 0 DAC6_UNIT M=2")]


def test_scan_of_a_garbled_subcircuit_line_fails():
    with pytest.raises(ValueError, match="without a name"):
        subcircuits(".subckt\n.ends\n")


def test_writer_refuses_m():
    with pytest.raises(ValueError, match="repeat the instance"):
        subckt("pair", ["A", "B"], [("XU1", ("A", "B"), "dac6_unit", {"m": 2})])

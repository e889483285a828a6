import dataclasses
import json
import math
import os
import re
from pathlib import Path

import pytest

from wakrim import spice
from wakrim.blocks import drivers
from wakrim.checks import rings as check
from wakrim.devices import rings
from wakrim.sizing import dac6
from wakrim.sizing import drivers as sizing
from wakrim.views import pins as pinlist

ROOT = Path(__file__).resolve().parents[1]
ROUTE = ROOT / "build" / "route" / "dac6_array.txt"
BENCH = ROOT / "benches" / "drivers.sp"
EPS0 = 8.854e-12


@pytest.fixture(scope="module")
def route_text():
    if not ROUTE.is_file():
        pytest.fail(f"{ROUTE} is missing: run make first")
    return ROUTE.read_text()


@pytest.fixture(scope="module")
def found(route_text):
    loads, bits, per_um, d = drivers.sized(route_text)
    return loads, bits, per_um, drivers.drivers(bits, d)


@pytest.fixture(scope="module")
def built(found, tmp_path_factory):
    path = tmp_path_factory.mktemp("drivers") / "dac6_drivers.gds"
    found[3].drawing.layout.write(str(path))
    return path


def instances(text):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            params = dict(field.split("=") for field in fields if "=" in field)
            nets = [field for field in fields[1:] if "=" not in field]
            rows.append((fields[0], nets[:4], nets[4], {key: float(value) for key, value in params.items()}))
    return rows


# schematic

def test_ports_exactly(found):
    first = found[3].spice.splitlines()[0].split()
    assert first[:2] == [".subckt", "dac6_drivers"]
    assert first[2:] == ([f"D{k}" for k in range(6)] + [f"SW{k}" for k in range(6)] + [f"SWB{k}" for k in range(6)]
                         + ["VF", "DVDD", "DVSS", "AVSS"])


def test_devices_and_nets(found):
    _, bits, _, primitive = found
    rows = instances(primitive.spice)
    assert all(params["l"] == pytest.approx(0.18 if "nfet" in model else 0.15) for _, _, model, params in rows)
    for bit in bits:
        k = bit.k
        for stage, gate, out, inverter in (("C", f"D{k}", f"SWB{k}", bit.complement), ("T", f"SWB{k}", f"SW{k}", bit.true)):
            for kind, model, rail, bulk, width in (("N", "nfet", "DVSS", "DVSS", inverter.wn),
                                                   ("P", "pfet", "VF", "DVDD", inverter.wp)):
                mine = [row for row in rows if re.fullmatch(rf"X{stage}{kind}{k}_\d+", row[0])]
                assert mine, f"no X{stage}{kind}{k} fingers"
                for _, nets, device, _ in mine:
                    assert device == f"sky130_fd_pr__{model}_01v8"
                    assert nets[1] == gate
                    assert sorted([nets[0], nets[2]]) == sorted([out, rail])
                    assert nets[3] == bulk
                assert sum(params["w"] for *_, params in mine) == pytest.approx(width, abs=1e-6)
            assert inverter.wp == pytest.approx(2 * inverter.wn)
    assert len(rows) == sum(3 * (bit.true.fingers + bit.complement.fingers) for bit in bits)


def test_committed_subcircuit_is_the_built_one(found):
    text = (ROOT / "cells" / "dac6_drivers.spice").read_text()
    assert text.split("\n", 1)[1] == found[3].spice


# sizing

def test_width_rises_with_the_load(found):
    _, bits, per_um, _ = found
    pairs = sorted([(bit.load_sw, bit.true) for bit in bits] + [(bit.load_swb, bit.complement) for bit in bits])
    widths = [inverter.wn for _, inverter in pairs]
    assert widths == sorted(widths)
    for load, inverter in pairs:
        # each finger is snapped to the grid and may step up twice past a crowded width
        assert inverter.wn == pytest.approx(load / per_um, abs=inverter.fingers * 0.0125)


def test_lightest_load_on_the_least_width(found):
    _, bits, per_um, _ = found
    lightest = min([bit.load_sw for bit in bits] + [bit.load_swb for bit in bits])
    assert lightest / per_um == pytest.approx(sizing.LIGHTEST_W)


def model_card(name, w, l, folder=None):
    """The bin of a kit model that holds w by l (um), as its parameters."""
    text = (spice.kit_folder(folder) / "continuous" / "models_fet.spice").read_text()
    for match in re.finditer(rf"^\.model ({name}\.\d+) \w+\n((?:\+.*\n)+)", text, re.M):
        card = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", match[2].replace("+", " ")))
        if float(card["lmin"]) <= l * 1e-6 < float(card["lmax"]) and float(card["wmin"]) <= w * 1e-6 < float(card["wmax"]):
            return card
    raise AssertionError(f"no bin of {name} holds {w} by {l} um")


def number(text):
    """A bin value: a number, or one over the kit's oxide ratio, which is 1 at the typical corner."""
    return float(re.match(r"[{']?([-+\d.eE]+)", text)[1])


def test_switch_gate_load_by_hand(found):
    # C = W L Cox (VDD - VS - VT0) / VDD + W (cgso + cgdo): the channel only while the gate is a threshold
    # above the switch's source and drain at the lowest OUT, the overlaps over the whole swing
    loads = found[0]
    unit = dac6.load()
    card = model_card("nshort_model", unit.sw_w / 2, unit.sw_l)
    cox = 3.9 * EPS0 / number(card["toxe"])
    vdd = 1.8
    channel = unit.sw_w * unit.sw_l * 1e-12 * cox * (vdd - unit.out_min - number(card["vth0"])) / vdd
    overlap = unit.sw_w * 1e-6 * (number(card["cgso"]) + number(card["cgdo"]))
    hand = (channel + overlap) * 1e15
    assert loads.c_switch == pytest.approx(hand, rel=0.15)


def test_wire_capacitance_by_hand():
    # 10 um of met1 0.14 um wide: 25.78 aF/um2 under it and 40.57 aF/um on each side
    per_layer = sizing.metal_caps()
    assert sizing.wire_cap(0.14, 10, *per_layer["met1"]) == pytest.approx((25.78 * 0.14 + 2 * 40.57) * 10e-3)


def test_coupling_by_hand():
    assert sizing.coupling_cap(10, 0.3, 50, 0.3) == pytest.approx(50 / 0.6 * 10e-3)
    with pytest.raises(sizing.SizingError):
        sizing.coupling_cap(10, 0, 50, 0.3)


def test_array_loads_from_the_route(found, route_text):
    loads, bits, _, _ = found
    lengths = sizing.route_lengths(route_text)
    for bit in bits:
        wire = sum(sizing.wire_cap(width, length, *loads.per_um[layer])
                   for layer, (length, width) in lengths[f"SW{bit.k}"].items())
        assert bit.wire_sw == pytest.approx(wire)
        assert bit.array_sw == pytest.approx(2**bit.k * loads.c_switch + wire)


def test_route_report_missing_a_line_fails(route_text):
    cut = re.sub(r"^net SWB3:.*?(?=^net )", "", route_text, flags=re.M | re.S)
    with pytest.raises(sizing.SizingError, match="SWB3"):
        sizing.route_lengths(cut)


def test_route_report_with_a_foreign_layer_fails(route_text):
    text = route_text.replace("net SW0: 0 mA\n", "net SW0: 0 mA\n  met5: 1.00 um of wire, 1.600 um wide\n", 1)
    with pytest.raises(sizing.SizingError, match="met5"):
        sizing.route_lengths(text)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.metal_caps(tmp_path / "nokit.tech")
    with pytest.raises(sizing.SizingError):
        sizing.sidewalls(tmp_path / "nokit.tech")


def test_tech_file_without_met2_fails(tmp_path):
    path = tmp_path / "cut.tech"
    path.write_text("defaultareacap allm1 metal1 25.78\ndefaultperimeter allm1 metal1 40.57\n")
    with pytest.raises(sizing.SizingError, match="met2"):
        sizing.metal_caps(path)


def test_crowded_finger_widths():
    assert sizing.crowded(1.57) and sizing.crowded(0.49)
    assert not sizing.crowded(1.5) and not sizing.crowded(1.6)
    assert not sizing.crowded(sizing.inverter_for(1.57).finger_w)


def table(sw, swb):
    return {(k, out, edge): values[k] for out, values in (("sw", sw), ("swb", swb)) for edge in ("rise", "fall")
            for k in range(6)}


def test_spread_takes_the_larger_output_in_both_orders():
    wide = [100, 101, 102, 103, 104, 110]
    narrow = [50, 50, 51, 51, 52, 52]
    assert sizing.worst_spread(table(wide, narrow), "rise") == pytest.approx(10)
    assert sizing.worst_spread(table(narrow, wide), "rise") == pytest.approx(10)


def test_skew_limit_is_twice_the_worst_corner_rounded_up():
    calm = table([100] * 6, [50] * 6)
    rough = table([100, 100, 100, 100, 100, 102.93], [50] * 6)
    assert sizing.skew_limit({"a": calm, "b": rough}) == pytest.approx(5.9)
    assert sizing.skew_limit({"a": rough, "b": calm}) == pytest.approx(5.9)


def test_skew_row_holds_the_sizing_limit():
    text = (ROOT / "build" / "sizing" / "drivers.json").read_text() if (ROOT / "build" / "sizing" / "drivers.json").is_file() else None
    if text is None:
        pytest.fail("build/sizing/drivers.json is missing: run python3 -m wakrim.sizing.drivers first")
    limit = json.loads(text)["skew_limit_ps"]
    rows = re.findall(r'name = "driver_skew_(?:rise|fall)"\nfigure = "[^"]+"\nmax = ([\d.]+)',
                      (ROOT / "signoff" / "primitives.toml").read_text())
    # the rows keep 5.8 ps from the sizing with 0.15 um nfets, tighter than twice today's spread (2.93 ps)
    assert rows and all(float(value) <= limit + 1e-9 for value in rows)


# the build's report of the drawn drivers
def drawn_file(folder, bits, edit=None):
    text = sizing.drawn_text(bits)
    path = folder / "dac6_drivers.txt"
    path.write_text(edit(text) if edit else text)
    return path


def test_drawn_report_gives_the_drawn_plan_back(found, tmp_path):
    loads, bits, per_um, _ = found
    drawn = sizing.read_drawn(drawn_file(tmp_path, bits))
    assert sizing.drawn_plan(loads, sizing.wire_loads(loads.lengths, loads.per_um), drawn) == (bits, per_um)


def test_build_report_holds_the_built_drivers(found):
    if not sizing.DRAWN.is_file():
        pytest.fail(f"{sizing.DRAWN} is missing: run make first")
    expected = {f"SW{bit.k}": (bit.cell_sw, bit.true) for bit in found[1]}
    expected.update({f"SWB{bit.k}": (bit.cell_swb, bit.complement) for bit in found[1]})
    assert sizing.read_drawn() == expected


def test_drawn_widths_other_than_the_plan_fail(found, tmp_path):
    loads, bits, _, _ = found
    wider = dataclasses.replace(bits[3].true, finger_w=round(bits[3].true.finger_w + 0.01, 4))
    moved = [dataclasses.replace(bit, true=wider) if bit.k == 3 else bit for bit in bits]
    drawn = sizing.read_drawn(drawn_file(tmp_path, moved))
    with pytest.raises(sizing.SizingError, match="SW3 is drawn as"):
        sizing.drawn_plan(loads, sizing.wire_loads(loads.lengths, loads.per_um), drawn)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^SWB2 .*\n", "", text, flags=re.M), "gives no SWB2"),
    (lambda text: re.sub(r"^(SW1 \S+) ", r"\1 x ", text, flags=re.M), "line 4"),
    (lambda text: re.sub(r"^(SW1) \S+", r"\1 -0.5", text, flags=re.M), "line 4"),
    (lambda text: re.sub(r"^(SW1 \S+) \d+", r"\1 0", text, flags=re.M), "line 4"),
    (lambda text: re.sub(r"^(SW1 \S+ \d+) \S+", r"\1 1.5um", text, flags=re.M), "line 4"),
    (lambda text: text + text.splitlines()[2] + "\n", "SW0 again"),
    (lambda text: text + "SW6 1.0 1 1.5\n", "SW6, which the drivers do not drive"),
])
def test_garbled_drawn_report_fails(found, tmp_path, edit, message):
    path = drawn_file(tmp_path, found[1], edit)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_drawn(path)


def test_missing_drawn_report_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="build dac6_drivers first"):
        sizing.read_drawn(tmp_path / "dac6_drivers.txt")


def test_bench_loads_are_the_sizing_loads(found):
    text = BENCH.read_text()
    caps = {name.lower(): float(value) for name, value in re.findall(r"^(C\w+) \w+ 0 ([\d.]+)f$", text, re.M)}
    for bit in found[1]:
        assert caps[f"csw{bit.k}"] == pytest.approx(bit.array_sw, abs=0.006)
        assert caps[f"cswb{bit.k}"] == pytest.approx(bit.array_swb, abs=0.006)


# layout

def test_pins_and_order(found):
    primitive = found[3]
    edge = primitive.drawing.bbox()
    pins = {}
    for pin in primitive.pins:
        pins.setdefault(pin.name, []).append(pin)
    assert set(pins) == set(drivers.PORTS)
    for k in range(6):
        (pin,) = pins[f"D{k}"]
        assert pin.layer in ("met2", "met3") and pin.box.x1 == pytest.approx(edge.x1)
    order = []
    for net in drivers.OUTPUTS:
        (pin,) = pins[net]
        assert pin.layer in ("met2", "met3") and pin.box.x2 == pytest.approx(edge.x2)
        order.append(pin.box.centre[1])
    assert order == sorted(order) and len(set(order)) == len(order)
    for net in ("VF", "DVDD", "DVSS"):
        upper = [pin for pin in pins[net] if pin.layer in ("met2", "met3")]
        assert upper, net
        assert any(math.isclose(pin.box.y2, edge.y2) or math.isclose(pin.box.y1, edge.y1) for pin in upper), net
    assert [pin.layer for pin in pins["AVSS"]] == ["met1"]


def test_committed_pin_list_is_the_built_one(found):
    committed = pinlist.read((ROOT / "cells" / "dac6_drivers.pins").read_text())
    assert [(pin.name, pin.layer) for pin in committed] == [(pin.name, pin.layer) for pin in found[3].pins]
    for mine, theirs in zip(committed, found[3].pins):
        for a, b in zip((mine.box.x1, mine.box.y1, mine.box.x2, mine.box.y2),
                        (theirs.box.x1, theirs.box.y1, theirs.box.x2, theirs.box.y2)):
            assert a == pytest.approx(b, abs=0.0005)


def test_rings_check_on_the_built_cell(built):
    passed, lines = check.check(str(built), rings.DECLARED["dac6_drivers"])
    assert passed, "\n".join(lines)
    assert any(line.startswith("ring DVDD:n: pass") for line in lines)
    assert any(line.startswith("ring AVSS:p: pass") for line in lines)


def test_rings_check_on_the_make_build():
    path = ROOT / "build" / "gds" / "dac6_drivers.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    passed, lines = check.check(str(path), rings.DECLARED["dac6_drivers"])
    assert passed, "\n".join(lines)


def test_declared_without_the_n_ring_fails(built):
    passed, lines = check.check(str(built), [("AVSS", "p")])
    assert not passed


def test_finger_counts_are_even_over_the_single_finger_width():
    assert sizing.inverter_for(1.5).fingers == 1
    assert sizing.inverter_for(2.5).fingers == 2
    assert sizing.inverter_for(7.0).fingers == 4
    assert sizing.inverter_for(7.0).wn == pytest.approx(7.0)


def test_groups_of_even_fingers():
    assert [device.params["fingers"] for device in drivers.groups("nfet", 10, 1.0)] == [4, 4, 2]
    assert [device.params["fingers"] for device in drivers.groups("pfet", 20, 1.0)] == [4] * 5
    assert [device.params["fingers"] for device in drivers.groups("nfet", 1, 1.5)] == [1]

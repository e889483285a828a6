import math

import pytest

from wakrim.analysis import gradient_bench as gb
from wakrim.analysis.linearity import CODES, VLSB

NETLIST = """* two units of a made-up array
.subckt dac6 OUT AVSS IREF
X1 net_10_5_20_25__a_2100_4050t0 IREF__label1xt1 AVSS__label0xt1 AVSS sky130_fd_pr__nfet_01v8 w=6 l=3
X2 AVSS__label0xt2 IREF__label1xt2 net_10_5_20_25 AVSS sky130_fd_pr__nfet_01v8 w=6 l=3
X3 xa_xd0_0_p__a_6100_4050t0 IREF AVSS__label0xt3 AVSS sky130_fd_pr__nfet_01v8 w=6 l=3
X4 AVSS IREF__label1xt4 xa_xd0_0_p AVSS sky130_fd_pr__nfet_01v8 w=6 l=3
X5 sw_a vcasc__label2xt1 net_10_5_20_25__a_2100_4050t1 AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X6 xa_xd0_0_p__a_6100_4050t1 vcasc sw_b AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=3
.ends dac6
"""
UNITS = [gb.Unit("REF", 12.0, 23.0), gb.Unit("D0", 32.0, 23.0)]
PITCH = (20.0, 10.0)


def fingers(text=NETLIST):
    return gb.sources(gb.logical_lines(text), (6.0, 3.0))


def test_points_read_every_split():
    assert gb.points("net_12_49_41_315") == [(12.49, 41.315)]
    assert gb.points("net_n52_835_42_605") == [(-52.835, 42.605)]
    assert sorted(gb.points("net_12_41_315")) == [(12.0, 41.315), (12.41, 315.0)]


@pytest.mark.parametrize("name", ["xa_xd0_0_p", "net_", "net_12", "net_a_b", "net_12_n41_3_5"])
def test_points_of_a_name_without_a_point_are_none(name):
    assert gb.points(name) == []


def test_magic_unit_from_pieces():
    assert gb.magic_unit(NETLIST) == pytest.approx(0.005)


def test_magic_unit_refuses_disagreeing_pieces():
    text = NETLIST + "R1 net_10_5_20_25__a_2100_4050t2 net_11_5_20_25__a_2000_4050t0 1\n"
    with pytest.raises(gb.BenchError, match="Magic's unit reads"):
        gb.magic_unit(text)


def test_magic_unit_refuses_a_netlist_without_pairs():
    with pytest.raises(gb.BenchError, match="unknown"):
        gb.magic_unit("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_sources_find_each_unit_by_its_cascode_node():
    found = fingers()
    assert sorted(f.name for f in found) == ["X1", "X2", "X3", "X4"]
    assert {f.node for f in found} == {"net_10_5_20_25", "xa_xd0_0_p"}


def test_sources_skip_a_finger_of_another_size():
    assert "X1" not in {f.name for f in fingers(NETLIST.replace("AVSS sky130_fd_pr__nfet_01v8 w=6 l=3\nX2",
                                                                  "AVSS sky130_fd_pr__nfet_01v8 w=5.9 l=3\nX2"))}


def test_sources_refuse_a_block_without_cascode():
    with pytest.raises(gb.BenchError, match="VCASC"):
        fingers(NETLIST.replace("vcasc", "vbias"))


def test_sources_refuse_two_gate_lines():
    with pytest.raises(gb.BenchError, match="more than one net"):
        fingers(NETLIST.replace("IREF__label1xt2", "G2"))


def test_sources_refuse_another_cell():
    with pytest.raises(gb.BenchError, match="no subcircuit dac6"):
        fingers(NETLIST.replace(".subckt dac6", ".subckt nokit_dac"))


def test_sources_refuse_a_garbled_size():
    with pytest.raises(gb.BenchError, match="w and l"):
        fingers(NETLIST.replace("w=6 l=3\nX2", "w=six l=3\nX2"))


def test_assign_places_named_and_unnamed_nodes():
    owner, by_node = gb.assign(fingers(), UNITS, PITCH, gb.magic_unit(NETLIST))
    assert owner == {0: "net_10_5_20_25", 1: "xa_xd0_0_p"}
    assert len(by_node["xa_xd0_0_p"]) == 2


def test_assign_refuses_a_unit_without_a_source():
    units = UNITS + [gb.Unit("D1", 52.0, 23.0)]
    with pytest.raises(gb.BenchError, match="1 units have no source nfet"):
        gb.assign(fingers(), units, PITCH, 0.005)


def test_assign_refuses_two_nodes_on_one_unit():
    text = NETLIST.replace("a_6100_4050", "a_2200_4050")
    with pytest.raises(gb.BenchError, match="both map"):
        gb.assign(fingers(text), UNITS, PITCH, 0.005)


def test_assign_refuses_a_node_between_two_units():
    units = [gb.Unit("REF", 12.0, 23.0), gb.Unit("D0", 9.0, 23.0)]
    with pytest.raises(gb.BenchError, match="of 2 units"):
        gb.assign(fingers(), units, PITCH, 0.005)


def test_assign_refuses_a_node_of_one_finger():
    found = [f for f in fingers() if f.name != "X4"]
    with pytest.raises(gb.BenchError, match="1 source fingers"):
        gb.assign(found, UNITS, PITCH, 0.005)


def test_assign_refuses_a_node_without_point():
    with pytest.raises(gb.BenchError, match="carries no point"):
        gb.assign(fingers(), UNITS, PITCH, None)


def test_shifted_lowers_each_gate_by_its_shift():
    text = gb.shifted(NETLIST, {"X1": 2e-3, "X4": -1e-3})
    assert "X1 net_10_5_20_25__a_2100_4050t0 gradient_x1 AVSS__label0xt1" in text
    assert "X4 AVSS gradient_x4 xa_xd0_0_p" in text
    assert "Vgradient0 IREF__label1xt1 gradient_x1 2.000000000e-03" in text
    assert "Vgradient1 IREF__label1xt4 gradient_x4 -1.000000000e-03" in text
    assert text.index("Vgradient1") < text.index(".ends dac6")


def test_shifted_refuses_a_missing_device():
    with pytest.raises(gb.BenchError, match="no device x9"):
        gb.shifted(NETLIST, {"X9": 1e-3})


def ramp(bow):
    return [VLSB * i + bow * VLSB * math.sin(math.pi * i / (CODES - 1)) for i in range(CODES)]


def test_inl_is_the_larger_of_endpoint_and_best_fit():
    # a bow: the endpoint line misses it whole, the least-squares line splits it
    bowed = gb.figures(ramp(0.6), 0.2e-3)
    assert bowed["inl_endpoint_lsb"] > bowed["inl_bestfit_lsb"]
    assert bowed["inl_lsb"] == bowed["inl_endpoint_lsb"] == pytest.approx(0.6, abs=0.02)

    # the lower half high and the upper half low, the ends on the line: the least-squares line tilts to follow
    # the halves and leaves the two ends far off it
    y = [VLSB * (i + (0 if i in (0, CODES - 1) else 0.4 if i < CODES // 2 else -0.4)) for i in range(CODES)]
    stepped = gb.figures(y, 0.2e-3)
    assert stepped["inl_bestfit_lsb"] > stepped["inl_endpoint_lsb"]
    assert stepped["inl_lsb"] == stepped["inl_bestfit_lsb"]


def test_inl_just_past_half_an_lsb():
    assert gb.figures(ramp(0.51), 0.2e-3)["inl_lsb"] > 0.5
    assert gb.figures(ramp(0.49), 0.2e-3)["inl_lsb"] < 0.5


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert gb.main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err


def test_main_fails_on_a_missing_gds(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert gb.main(["--gds", str(tmp_path / "none.gds")]) == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_deck_is_the_steps_bench_with_the_netlist_included():
    text = gb.deck("header.spice", "cells.spice")
    title, header, netlist, _ = text.split("\n", 3)
    assert title == gb.STEPS.read_text().split("\n", 1)[0]
    assert (header, netlist) == (".include header.spice", ".include cells.spice")
    assert "alter vcode = k" in text and "wrdata transfer.txt y" in text


def test_deck_takes_another_control_block():
    text = gb.deck("h", "c", "op\nprint v(out)")
    assert ".control\nop\nprint v(out)\n.endc" in text
    assert "alter vcode" not in text


def test_deck_refuses_a_steps_bench_without_control(monkeypatch, tmp_path):
    steps = tmp_path / "steps.sp"
    steps.write_text("title\nVcode code 0 0\n.end\n")
    monkeypatch.setattr(gb, "STEPS", steps)
    with pytest.raises(gb.BenchError, match="no .control block"):
        gb.deck("h", "c", "op")

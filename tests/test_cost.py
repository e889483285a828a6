import os
import re
from pathlib import Path

import numpy as np
import pytest

from wakrim import spice
from wakrim.analysis import cost
from wakrim.analysis.cost import CostError, Counts

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "cost_dac6.spice"
LOG = CASES / "cost_rusage.txt"
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
LABELS = [label for _, label, _ in cost.RUSAGE]

# the files of signoff's run deck at tt, build/signoff/dac.sim.supply/spec/supply/tt/run.sp, in its order
SIGNOFF_TT = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
              "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


# counts

def test_counts_of_the_case():
    # X0, X1, X2, X3 and x4 in dac6; X9 is pad's.
    # R0 to R6: seven. On AVSS at both ends: R0 (AVSS, AVSS__a), R1 (AVSS__d, AVSS__e) and r5 (avss__b, AVSS__B,
    # one node in two cases); not R2 (n1), R3 (DVSS pieces), R4 (AVSSX) or R6 (AVSS_c, one underscore).
    # C0, C1 and c2: three.
    # AVSS pieces at X nodes: AVSS and AVSS__a (X0), AVSS__b (X1's continuation, and x4 as avss__b); not AVSSX
    # (X2), AVSS_c (X3), or AVSS__d and AVSS__e, which touch only R and C lines: three.
    assert cost.read_counts(NETLIST) == Counts(devices=5, resistors=7, avss_resistors=3, capacitors=3,
                                               avss_pieces_at_devices=3)


@pytest.mark.parametrize("node, piece", [("AVSS", True), ("avss", True), ("AVSS__label0xt173", True),
                                         ("AVSSX", False), ("AVSS_c", False), ("DVSS__a", False),
                                         ("x1_AVSS", False), ("AVSS__", True)])
def test_avss_piece(node, piece):
    assert cost.avss_piece(node) is piece


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CostError, match="cannot read .*none.spice"):
        cost.read_counts(tmp_path / "none.spice")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("dac6", "dac7"), "no .subckt dac6"),
    (lambda text: "", "no .subckt dac6"),
    (lambda text: text + text[text.index(".subckt dac6"):], "defines .subckt dac6 2 times"),
    (lambda text: text.replace(".ends dac6\n", ""), "has no .ends"),
    (lambda text: re.sub(r"(?m)^[Xx]\d.*\n(\+.*\n)?", "", text.split(".ends pad\n")[1]), "holds no device"),
    (lambda text: text.replace("OUT AVSS DVSS G", "OUT VSS DVSS G"), "no port AVSS"),
    (lambda text: text.replace("R4 AVSSX AVSS 5", "R4 AVSSX 5"), "R4 is garbled"),
    (lambda text: text.replace("R4 AVSSX AVSS 5", "D4 AVSSX AVSS dio"), "a D line"),
    (lambda text: text.replace("sky130_fd_pr__res_high_po_0p35", "pad"), "instance of pad"),
])
def test_a_netlist_that_cannot_be_counted_fails(tmp_path, change, message):
    path = tmp_path / "dac6.spice"
    path.write_text(change(NETLIST.read_text()))
    with pytest.raises(CostError, match=re.escape(message)):
        cost.read_counts(path)


# ngspice's rusage

def test_rusage_of_the_case():
    # the Transient and AC lines and the elapsed time are other figures, with other values
    assert cost.rusage(LOG.read_text(), "case") == {
        "netlist_loading_s": 6.54216, "subckt_param_expansion_s": 2.35718, "netlist_parsing_s": 0.846512,
        "op_analysis_s": 1.95065, "op_matrix_factor_s": 1.02702, "op_iterations": 15}


@pytest.mark.parametrize("label", LABELS)
def test_a_missing_figure_fails(label):
    text = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith(label))
    with pytest.raises(CostError, match=f"has no {re.escape(label)}$"):
        cost.rusage(text, "case")


@pytest.mark.parametrize("label", LABELS)
@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-1", "1.5 2", "1.5s", ""])
def test_a_figure_that_is_no_number_fails(label, value):
    text = re.sub(rf"(?m)^({re.escape(label)}( \(seconds\))? =).*$", rf"\1 {value}", LOG.read_text())
    with pytest.raises(CostError, match=f"line \\d+: {re.escape(label)} is garbled"):
        cost.rusage(text, "case")


@pytest.mark.parametrize("line", ["Total iterations = 15.5", "Total iterations 15", "Total iterations == 15",
                                  "Total iterationsx = 15", "Matrix factor time: 1.0", "Netlist loading time = 1 = 2",
                                  "Total analysis time (minutes) = 1"])
def test_a_garbled_line_fails(line):
    label = next(label for label in LABELS if line.startswith(label))
    with pytest.raises(CostError, match=f"{re.escape(label)} is garbled"):
        cost.rusage(LOG.read_text() + line + "\n", "case")


@pytest.mark.parametrize("first, last", [(15, 30), (30, 15)])
def test_the_last_of_several_values_is_read(first, last):
    text = LOG.read_text()
    doubled = (text.replace("Total iterations = 15", f"Total iterations = {first}")
               .replace("Matrix factor time = 1.02702", f"Matrix factor time = {first / 10}")
               + text.replace("Total iterations = 15", f"Total iterations = {last}")
               .replace("Matrix factor time = 1.02702", f"Matrix factor time = {last / 10}"))
    found = cost.rusage(doubled, "case")
    assert found["op_iterations"] == last
    assert found["op_matrix_factor_s"] == last / 10


# the deck

def test_the_deck_wraps_the_bench_body():
    bench = (ROOT / "benches" / "supply.sp").read_text()
    text = cost.deck(bench, "/x/dac6.spice", TT, "rshunt=1e10", "benches/supply.sp")
    lines = text.splitlines()
    assert lines[0].startswith("* supply.sp on /x/dac6.spice at tt, written by wakrim.analysis.cost")
    assert ".option rshunt=1e10" in lines
    assert lines.index(".param vdd=1.8") < lines.index(".include /x/dac6.spice") < lines.index("op")
    assert "rusage all" in lines and ".control" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert bench.splitlines()[0] not in lines


@pytest.mark.parametrize("line", ["rusage all", "op"])
def test_a_bench_without_op_or_rusage_fails(line):
    bench = (ROOT / "benches" / "supply.sp").read_text().replace(f"\n{line}\n", "\n")
    with pytest.raises(CostError, match=re.escape(f"`{line}`")):
        cost.deck(bench, "/x/dac6.spice", TT, "", "supply.sp")


def test_the_header_loads_signoffs_files_at_tt():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    includes = [line.split(maxsplit=1)[1] for line in spice.model_header(TT).splitlines()
                if line.startswith(".include")]
    folder = str(spice.kit_folder()) + "/"
    assert [path.removeprefix(folder) for path in includes] == SIGNOFF_TT


def test_the_options_and_init_lines_are_dac_tomls():
    assert cost.spice_table() == ("rshunt=1e10", ["set skywaterpdk"])


def test_spice_keys_other_than_options_and_init_fail(tmp_path):
    path = tmp_path / "x.toml"
    path.write_text('[spice]\noptions = "reltol=1e-4"\ninclude = ["models.spice"]\n')
    with pytest.raises(CostError, match="sets include"):
        cost.spice_table(path)


@pytest.mark.parametrize("init", ['"set skywaterpdk"', '[1]'])
def test_init_that_is_not_a_list_of_lines_fails(tmp_path, init):
    path = tmp_path / "x.toml"
    path.write_text(f'[spice]\ninit = {init}\n')
    with pytest.raises(CostError, match="not a list of lines"):
        cost.spice_table(path)


def test_the_init_lines_reach_the_spiceinit(tmp_path):
    spice.run("* init lines\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, init=["set skywaterpdk"])
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-1] == "set skywaterpdk"


def test_one_thread():
    assert cost.threads() == "1"


def test_a_check_that_cannot_run_prints_no_figure(tmp_path, capsys):
    assert cost.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "cannot read" in err


# AMD's figures

def test_pattern_of_the_case():
    # nodes: OUT G AVSS__a AVSS AVSS__b DVSS AVSSX n1 AVSS_c AVSS__d AVSS__e DVSS__a, case folded, so r5's two ends
    # are one node; pairs: X0, X1 and X2 four nodes each (6 each, X2's DVSS twice among them), X3 and x4 two
    # nodes each before the model (1 each), R0 to R6 seven, C0 to c2 three; 18 + 2 + 7 + 3 = 30
    size, rows, cols = cost.pattern(NETLIST.read_text(), "case")
    assert size == 12
    assert len(rows) == len(cols) == 30


def test_pattern_of_another_cell_of_the_file():
    text = NETLIST.read_text()
    size, rows, _ = cost.pattern(text, "case", cell="pad")
    assert (size, len(rows)) == (3, 6 + 1 + 1)


def _pairs(edges):
    return np.array([a for a, _ in edges]), np.array([b for _, b in edges])


@pytest.mark.parametrize("edges, size, expected", [
    # a chain, each node eliminated with one neighbour left: one entry of L and one pair a step
    ([(0, 1), (1, 2), (2, 3), (3, 4)], 5, (4, 4)),
    # a star, the leaves first: the same
    ([(0, 1), (0, 2), (0, 3), (0, 4)], 5, (4, 4)),
    # a clique of four: L holds 3 + 2 + 1 entries, and the steps take 3^2 + 2^2 + 1^2 pairs
    ([(i, j) for i in range(4) for j in range(i + 1, 4)], 4, (6, 14)),
])
def test_ordering_of_patterns_worked_by_hand(edges, size, expected):
    assert cost.ordering(size, *_pairs(edges)) == expected


def test_a_denser_pattern_costs_more_either_way_round():
    chain = cost.ordering(4, *_pairs([(0, 1), (1, 2), (2, 3)]))
    clique = cost.ordering(4, *_pairs([(i, j) for i in range(4) for j in range(i + 1, 4)]))
    assert clique[1] > chain[1]
    assert cost.ordering(4, *_pairs([(3, 2), (2, 1), (1, 0)])) == chain


def test_an_empty_pattern_fails():
    with pytest.raises(CostError, match="holds no node"):
        cost.ordering(0, np.array([], dtype=int), np.array([], dtype=int))


def test_a_missing_amd_library_fails():
    with pytest.raises(CostError, match="cannot load nokit_amd.so"):
        cost.ordering(2, np.array([0]), np.array([1]), library="nokit_amd.so")


def test_the_array_reads_its_own_configuration_and_bench():
    assert cost.CELLS["dac6_array"] == ("signoff/primitives.toml", "benches/array_cost.sp")
    assert cost.spice_table(ROOT / "signoff" / "primitives.toml") == ("", ["set skywaterpdk"])
    bench = (ROOT / "benches" / "array_cost.sp").read_text()
    assert cost.deck(bench, "/x/dac6_array.spice", TT, "", "array_cost.sp").count(".include /x/dac6_array.spice") == 1


def test_a_missing_array_netlist_names_its_configuration(tmp_path, capsys):
    assert cost.main(["--cell", "dac6_array", "--netlist", str(tmp_path / "none.spice"),
                      "--out", str(tmp_path / "out")]) == 1
    assert "signoff extract signoff/primitives.toml dac6_array" in capsys.readouterr().err


def test_an_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        cost.main(["--cell", "nokit_cell", "--out", str(tmp_path / "out")])

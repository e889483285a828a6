import os
import re
from pathlib import Path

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

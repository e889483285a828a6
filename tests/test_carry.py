import dataclasses
import json
import math
import os
import shutil

import pytest

from wakrim.analysis import carry
from wakrim.analysis.carry import FIGURES, CarryError, Run, read_corner, read_csv, summarise
from wakrim.sizing import dac6 as dac6_sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "carry_tt.csv")
CORNERS = ("tt", "ss_hot_low", "ff_cold_high", "ss_cold_low", "ff_hot_low")
SAMPLES = 40
L = 15e-3
CHATTER = "\nNote: Compatibility modes selected: hs a\n\nCircuit: * run at tt, 1.8 v, 27 c\n\nNo. of Data Rows : 1\n"


def signs(n):
    """s alternates with the sample and t changes once, at sample 21; each sums to 0 and so does s t."""
    return (1 if n % 2 else -1), (1 if n <= SAMPLES // 2 else -1)


def clean(n):
    """Levels of sample n: y(000000) moves 0.2 mV with s, y(000111) 0.3 mV with t, y(011111) 0.6 mV with s, lsb_v
    0.1 mV with t; y(111110) and y(100000) follow from lsb_v, and the carry DNL is 0.01 + 0.05 s + 0.02 t."""
    s, t = signs(n)
    lsb = L + 0.1e-3 * t
    base = 2e-3 + 0.2e-3 * s
    mid = 2e-3 + 31 * L + 0.6e-3 * s
    dnl = 0.01 + 0.05 * s + 0.02 * t
    return {"y_000000": base, "y_000111": 2e-3 + 7 * L + 0.3e-3 * t, "y_111110": base + 62 * lsb,
            "y_011111": mid, "y_100000": mid + lsb * (1 + dnl), "lsb_v": lsb, "dnl_carry_lsb": dnl}


def log(values, extra=""):
    return CHATTER + "".join(f"{name} = {value:.10e}\n" for name, value in values.items()) + extra


def write_run(folder, corner, n, text=None):
    """The bench's levels in run.log and the post script's two figures in post.log; a given text goes to run.log
    whole, beside an empty post.log."""
    run = folder / f"{corner}_sample_{n}"
    run.mkdir(parents=True, exist_ok=True)
    values = clean(n)
    posted = {name: values.pop(name) for name in ("lsb_v", "dnl_carry_lsb")}
    (run / "run.log").write_text(log(values) if text is None else text)
    (run / "post.log").write_text("".join(f"{name} = {value:.6e}\n" for name, value in posted.items())
                                  if text is None else "")
    return run


def bench(folder, corners=CORNERS, samples=SAMPLES):
    for corner in corners:
        for n in range(1, samples + 1):
            write_run(folder, corner, n)
    return folder


def sizing_file(path, sigma_i_rel=0.00747):
    kinds = {float: 1.0, int: 1, str: "tt", dict: {}}
    document = {field.name: kinds[field.type] for field in dataclasses.fields(dac6_sizing.Sizing)}
    document["sigma_i_rel"] = sigma_i_rel
    path.write_text(json.dumps(document))
    return path


def run_main(capsys, *args):
    code = carry.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out, err


def runs_of(values):
    return [Run(n, dict(clean(n), dnl_carry_lsb=value)) for n, value in enumerate(values, 1)]


# the row
def test_corners_and_samples_come_from_b2():
    assert carry.row_limits() == (CORNERS, SAMPLES)


B2 = '[[spec]]\nname = "B2"\nsamples = 40\ncorners = ["tt"]\n'


@pytest.mark.parametrize("text, message", [
    (B2 + B2.replace("40", "20"), "2 rows named B2"),
    ('[[spec]]\nname = "B3"\nsamples = 40\ncorners = ["tt"]\n', "0 rows named B2"),
    (B2.replace('["tt"]', "[]"), "lists no corners"),
    (B2.replace("40", "1"), "not a count of two or more"),
    ("[[spec]\n", "cannot read B2"),
])
def test_b2_row_other_than_one_complete_row_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CarryError, match=message):
        carry.row_limits(path)


# a clean corner worked by hand
def test_clean_corner_by_hand(tmp_path):
    runs, extra = read_corner(bench(tmp_path, ("tt",)), "tt", SAMPLES)
    assert [run.sample for run in runs] == list(range(1, SAMPLES + 1)) and extra == []
    found = summarise("tt", runs)

    # a level c + k s or c + k t has a sample sigma of k sqrt(40/39); lsb_v averages to L
    n_1 = math.sqrt(SAMPLES / (SAMPLES - 1))
    assert found.vlsb == pytest.approx(L, rel=1e-9)
    assert found.sigma["000000"] == pytest.approx(0.2e-3 / L * n_1, rel=1e-6)
    assert found.sigma["000111"] == pytest.approx(0.3e-3 / L * n_1, rel=1e-6)
    assert found.sigma["111110"] == pytest.approx(math.hypot(0.2e-3, 62 * 0.1e-3) / L * n_1, rel=1e-6)
    assert found.sigma["011111"] == pytest.approx(0.6e-3 / L * n_1, rel=1e-6)

    # DNL takes 0.08, -0.02, 0.04 and -0.06 ten times each
    assert found.dnl_mean == pytest.approx(0.01, abs=1e-9)
    assert found.dnl_sigma == pytest.approx(math.hypot(0.05, 0.02) * n_1, rel=1e-6)
    assert found.dnl_worst == pytest.approx(0.08, abs=1e-9)
    assert found.estimate == pytest.approx(0.6e-3 * n_1 * math.sqrt(2) / L, rel=1e-6)


def test_corrected_estimate_by_hand():
    # (y(011111) - y(000000)) / lsb_v is 31.02 and 30.98 in turn, so its sample sigma is 0.02 sqrt(40/39)
    runs = []
    for n in range(1, SAMPLES + 1):
        s, t = signs(n)
        lsb = 15e-3 * (1 + 0.01 * t)
        values = dict(clean(n), y_000000=3e-3, lsb_v=lsb, y_011111=3e-3 + (31 + 0.02 * s) * lsb)
        runs.append(Run(n, values))
    found = summarise("tt", runs)
    assert found.corrected == pytest.approx(0.02 * math.sqrt(SAMPLES / (SAMPLES - 1)) * math.sqrt(2), rel=1e-9)


def test_estimate_is_sigma_of_011111_times_root_2_over_the_mean_lsb():
    # y(011111) 0.9 mV either side of its mean; lsb_v 14 mV in 30 samples and 18 mV in 10, so VLSB 15 mV
    runs = []
    for n in range(1, SAMPLES + 1):
        s, _ = signs(n)
        values = dict(clean(n), y_011111=0.47 + 0.9e-3 * s, lsb_v=14e-3 if n <= 30 else 18e-3)
        runs.append(Run(n, values))
    found = summarise("tt", runs)
    assert found.vlsb == pytest.approx(15e-3, rel=1e-12)
    assert found.estimate == pytest.approx(0.9e-3 * math.sqrt(SAMPLES / (SAMPLES - 1)) * math.sqrt(2) / 15e-3,
                                           rel=1e-9)


@pytest.mark.parametrize("early, late, expected", [(0.3, -0.2, 0.3), (-0.2, 0.3, 0.3), (-0.3, 0.2, -0.3),
                                                   (0.2, -0.3, -0.3)])
def test_worst_dnl_keeps_its_sign(early, late, expected):
    values = [0.01] * SAMPLES
    values[4], values[30] = early, late
    assert summarise("tt", runs_of(values)).dnl_worst == expected


def test_figure_printed_again_takes_the_last_value(tmp_path):
    write_run(tmp_path, "tt", 1, log(clean(1), "dnl_carry_lsb = 2.5000000000e-01\n"))
    for n in range(2, SAMPLES + 1):
        write_run(tmp_path, "tt", n)
    runs, _ = read_corner(tmp_path, "tt", SAMPLES)
    assert runs[0].figures["dnl_carry_lsb"] == 0.25


# the table
def test_table_of_every_corner(tmp_path, capsys):
    sizing = sizing_file(tmp_path / "dac6.json")
    code, out, err = run_main(capsys, bench(tmp_path / "carry"), "--sizing", sizing)
    assert code == 0, err
    lines = out.splitlines()
    body = [line.split() for line in lines if line.split() and line.split()[0] in CORNERS]
    assert [row[0] for row in body] == list(CORNERS)
    # the clean corner's figures above, rounded
    assert body[0] == ["tt", "15.0000", "0.0135", "0.0203", "0.4188", "0.0405", "+0.0100", "0.0545", "+0.0800",
                       "0.0573", "0.2985"]
    assert any("Pelgrom hand value at tt" in line and "0.0593 LSB" in line for line in lines)


def test_extra_sample_folder_is_noted_and_not_read(tmp_path, capsys):
    folder = bench(tmp_path / "carry")
    write_run(folder, "ff_cold_high", SAMPLES + 1, "garbage\n")
    code, out, err = run_main(capsys, folder, "--sizing", sizing_file(tmp_path / "dac6.json"))
    assert code == 0, err
    assert "note: ff_cold_high_sample_41 is not among the row's samples 1 to 40 and was not read" in out


# failures
def failed(capsys, folder, tmp_path):
    code, out, err = run_main(capsys, folder, "--sizing", sizing_file(tmp_path / "dac6.json"))
    assert code != 0
    assert "=====" not in out
    return err


def test_corner_with_39_samples_fails_naming_it(tmp_path, capsys):
    folder = bench(tmp_path / "carry")
    shutil.rmtree(folder / "ss_cold_low_sample_40")
    err = failed(capsys, folder, tmp_path)
    assert "carry: FAIL ss_cold_low: 39 of the row's 40 samples, no run folder for sample 40" in err
    assert err.count("FAIL") == 1


def test_missing_run_folder_fails_naming_the_sample(tmp_path, capsys):
    folder = bench(tmp_path / "carry")
    for n in (17, 18):
        shutil.rmtree(folder / f"ff_hot_low_sample_{n}")
    write_run(folder, "ff_hot_low", 41)
    write_run(folder, "ff_hot_low", 42)
    err = failed(capsys, folder, tmp_path)
    assert "ff_hot_low: 38 of the row's 40 samples, no run folder for sample 17-18" in err


def test_run_folder_without_its_log_fails(tmp_path, capsys):
    folder = bench(tmp_path / "carry")
    (folder / "tt_sample_12" / "run.log").unlink()
    err = failed(capsys, folder, tmp_path)
    assert "tt sample 12:" in err and "cannot read" in err


def test_run_folder_without_its_post_log_fails(tmp_path, capsys):
    folder = bench(tmp_path / "carry")
    (folder / "ss_hot_low_sample_3" / "post.log").unlink()
    err = failed(capsys, folder, tmp_path)
    assert "ss_hot_low sample 3:" in err and "post.log: cannot read" in err


def test_run_without_dnl_carry_lsb_fails(tmp_path, capsys):
    folder = bench(tmp_path / "carry")
    values = clean(9)
    del values["dnl_carry_lsb"]
    write_run(folder, "ss_hot_low", 9, log(values))
    err = failed(capsys, folder, tmp_path)
    assert "ss_hot_low sample 9:" in err and "no dnl_carry_lsb" in err


@pytest.mark.parametrize("printed", ["4.2665136722e-01x", "", "nan", "4.26e-01 4.27e-01"])
def test_garbled_number_fails(tmp_path, capsys, printed):
    folder = bench(tmp_path / "carry")
    # a garbled line fails even when a clean one follows it
    write_run(folder, "tt", 23, CHATTER + f"y_011111 = {printed}\n" + log(clean(23)))
    err = failed(capsys, folder, tmp_path)
    assert "tt sample 23:" in err and "y_011111 is garbled" in err


def test_lsb_that_is_not_positive_fails(tmp_path, capsys):
    # V(OUT) taken for y gives a negative lsb_v
    folder = bench(tmp_path / "carry")
    write_run(folder, "ff_cold_high", 3, log(dict(clean(3), lsb_v=-L)))
    err = failed(capsys, folder, tmp_path)
    assert "ff_cold_high sample 3:" in err and "not positive" in err


def test_missing_folder_fails(tmp_path, capsys):
    err = failed(capsys, tmp_path / "carry", tmp_path)
    assert "no folder" in err and all(corner in err for corner in CORNERS)


# the per-sample CSV
def test_csv_of_one_corner_reads_back(tmp_path, capsys):
    folder = bench(tmp_path / "carry", ("tt",))
    out = tmp_path / "carry_tt.csv"
    code, printed, err = run_main(capsys, folder, "--csv", "tt", out)
    assert code == 0, err
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m wakrim.analysis.carry ")
    assert "--csv tt" in lines[0]
    assert lines[1] == "sample," + ",".join(FIGURES)
    assert read_csv(out) == read_corner(folder, "tt", SAMPLES)[0]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "generator"),
    (lambda lines: lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:], "line 6"),
])
def test_broken_csv_is_refused(tmp_path, capsys, change, message):
    folder = bench(tmp_path / "carry", ("tt",))
    out = tmp_path / "carry_tt.csv"
    assert carry.main([str(folder), "--csv", "tt", str(out)]) == 0
    out.write_text("\n".join(change(out.read_text().splitlines())) + "\n")
    with pytest.raises(CarryError, match=message):
        read_csv(out)


# the committed tt runs against the sizing
def test_estimate_against_pelgrom(sized):
    if not os.path.exists(CASE):
        pytest.fail("tests/cases/carry_tt.csv is missing: write it from the carry bench's runs with "
                    "python3 -m wakrim.analysis.carry --csv tt tests/cases/carry_tt.csv")
    runs = read_csv(CASE)
    assert sorted(run.sample for run in runs) == list(range(1, SAMPLES + 1))
    estimate = summarise("tt", runs).corrected
    hand = carry.pelgrom(sized.sigma_i_rel)
    assert estimate == pytest.approx(hand, rel=0.3), f"estimate {estimate:.4f} LSB, Pelgrom {hand:.4f} LSB at tt"


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as wakrim:miss:carry_estimate_raw")
def test_raw_estimate_against_pelgrom(sized):
    # sigma(y) of one code carries the sample's full-scale variation (load resistor, reference unit, the bench's
    # mirror), which the carry DNL cancels; at tt it reads about 15 times the hand value
    runs = read_csv(CASE)
    estimate = summarise("tt", runs).estimate
    hand = carry.pelgrom(sized.sigma_i_rel)
    assert estimate == pytest.approx(hand, rel=0.3), f"estimate {estimate:.4f} LSB, Pelgrom {hand:.4f} LSB at tt"


# the post script's figures of one run
def levels_of(lsb, step, y0=5e-3, y31=0.5):
    return {"y_000000": y0, "y_000111": y0 + 7 * lsb, "y_111110": y0 + 62 * lsb, "y_011111": y31,
            "y_100000": y31 + step}


@pytest.mark.parametrize("step, expected", [(1.51, 0.51), (0.49, -0.51), (1.0, 0.0)])
def test_carry_dnl_either_side_of_b2(step, expected):
    lsb = carry.VLSB
    found = carry.carry_figures(levels_of(lsb, step * lsb))
    assert found["lsb_v"] == pytest.approx(lsb, rel=1e-12)
    assert found["dnl_carry_lsb"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("scale", [1.1, 0.9])
def test_carry_dnl_divides_by_the_smaller_lsb(scale):
    # by hand: a step of 1.2 endpoint LSB; the deviation 0.2 endpoint LSB is read in the smaller of the two LSBs
    lsb = carry.VLSB * scale
    found = carry.carry_figures(levels_of(lsb, 1.2 * lsb))
    assert found["dnl_carry_lsb"] == pytest.approx(0.2 * lsb / min(lsb, carry.VLSB), rel=1e-9)


def test_carry_dnl_refuses_a_rising_out():
    with pytest.raises(CarryError, match="not positive"):
        carry.carry_figures(levels_of(-carry.VLSB, 1.0))


def write_log(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_post_script_prints_both_figures(tmp_path, capsys):
    lsb = carry.VLSB
    folder = write_log(tmp_path / "run", CHATTER + "".join(f"{name} = {value:.10e}\n"
                                                            for name, value in levels_of(lsb, 1.25 * lsb).items()))
    code, out, err = run_main(capsys, "--run", folder)
    assert code == 0, err
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["dnl_carry_lsb"]) == pytest.approx(0.25, abs=1e-6)
    assert float(printed["lsb_v"]) == pytest.approx(lsb, rel=1e-6)


@pytest.mark.parametrize("text", ["", "y_011111 =\n", "y_000000 = 5.0e-03x\n"])
def test_post_script_fails_on_a_missing_or_garbled_level(tmp_path, capsys, text):
    values = levels_of(carry.VLSB, carry.VLSB)
    del values["y_011111"]
    body = "".join(f"{name} = {value:.10e}\n" for name, value in values.items())
    folder = write_log(tmp_path / "run", CHATTER + text + body)
    code, out, err = run_main(capsys, "--run", folder)
    assert code != 0 and out == ""
    assert "carry: FAIL" in err


def test_post_script_fails_without_its_log(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    code, out, err = run_main(capsys, "--run")
    assert code != 0 and "cannot read" in err

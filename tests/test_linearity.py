import math
import os
import re
import subprocess
import sys

import pytest

from wakrim import spice
from wakrim.analysis import linearity
from wakrim.analysis.linearity import FIGURES, VLSB, LinearityError, analyse, figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
AVDD = 1.8
FIGURE = re.compile(r"\s*\w+\s*=\s*[-+.\d]")


def ramp(step=VLSB, offset=0.0, errors=None):
    """y(i) = offset + i step, with errors[i] (volts) added at the planted codes."""
    errors = errors or {}
    return [offset + i * step + errors.get(i, 0.0) for i in range(64)]


def write(path, y, columns=2):
    lines = []
    for i, value in enumerate(y):
        words = [f"{i:.8e}", f"{value:.8e}"]
        if columns == 4:
            words += [f"{i:.8e}", f"{AVDD - value:.8e}"]
        lines.append(" " + "  ".join(words) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def command(*args, env=None):
    environment = dict(os.environ, **(env or {}))
    return subprocess.run([sys.executable, "-m", "wakrim.analysis.linearity", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def printed_figures(*texts):
    return [line for text in texts for line in text.splitlines() if FIGURE.match(line)]


# ideal and hand-worked transfers
def test_ideal_falling_transfer_reads_no_error_and_unit_steps():
    out = [AVDD - i * VLSB for i in range(64)]
    y = [AVDD - value for value in out]
    found = figures(y)
    for name in ("offset_lsb", "gain_error_lsb", "inl_endpoint_lsb", "inl_bestfit_lsb", "dnl_max_lsb",
                 "dnl_carry_lsb"):
        assert found[name] == pytest.approx(0, abs=1e-9), name
    assert found["min_step_lsb"] == pytest.approx(1, abs=1e-9)

    # V(OUT) itself falls, so taken as y it is refused rather than read as 113 and -126 LSB
    with pytest.raises(LinearityError, match="negative"):
        figures(out)


def test_hand_worked_transfer():
    # offset 2 LSB, real step E = 0.9 VLSB, so full scale 56.7 LSB and gain error -6.3 LSB; E < VLSB, so
    # deviations are in E. Planted in E: +0.3 at code 10, -0.1 at code 11, -0.2 at code 40.
    # endpoint INL: +0.3 at 10, -0.1 at 11, -0.2 at 40, so 0.3
    # DNL: +0.3, -0.4, +0.1 at steps 9, 10, 11 and -0.2, +0.2 at steps 39, 40, so 0.4 and a smallest step 0.6
    # best fit: the errors sum to 0 and their moment about 31.5 is -21.5 x 0.3 + 20.5 x 0.1 - 8.5 x 0.2 = -6.1,
    # over sum (i - 31.5)^2 = 64 x 4095 / 12 = 21840, so the residual at 10 is 0.3 - 21.5 x 6.1 / 21840
    E = 0.9 * VLSB
    y = ramp(E, 2 * VLSB, {10: 0.3 * E, 11: -0.1 * E, 40: -0.2 * E})
    found = figures(y)
    assert found["offset_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert found["gain_error_lsb"] == pytest.approx(-6.3, abs=1e-9)
    assert found["inl_endpoint_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["inl_bestfit_lsb"] == pytest.approx(0.3 - 21.5 * 6.1 / 21840, abs=1e-9)
    assert found["dnl_max_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert found["min_step_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert found["dnl_carry_lsb"] == pytest.approx(0, abs=1e-9)

    result = analyse(y)
    assert result.lsb == pytest.approx(E, rel=1e-12)
    assert result.inl_endpoint[10] == pytest.approx(0.3, abs=1e-9)
    assert result.inl_endpoint[40] == pytest.approx(-0.2, abs=1e-9)
    assert result.dnl[10] == pytest.approx(-0.4, abs=1e-9)
    assert result.inl_bestfit[40] == pytest.approx(-0.2 + 8.5 * 6.1 / 21840, abs=1e-9)


def test_gain_above_nominal_keeps_deviations_in_nominal_lsb():
    # full scale 75 LSB: the endpoint LSB is larger, so a 0.3 VLSB bump reads 0.3, not 0.3 x 63 / 75
    y = ramp(75 / 63 * VLSB, errors={20: 0.3 * VLSB})
    found = figures(y)
    assert found["gain_error_lsb"] == pytest.approx(12, abs=1e-9)
    assert found["inl_endpoint_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["min_step_lsb"] == pytest.approx(75 / 63 - 0.3, abs=1e-9)


# S1: a carry error at the low-resistor corner
def test_carry_error_at_minus_15_lsb_gain_reads_in_endpoint_lsb():
    # full scale 48 nominal LSB, so a real LSB E = 48/63 VLSB; the carry step is 1.6 E and the other 62
    # steps share the rest, so the measured gain error is exactly -15 LSB
    E = 48 / 63 * VLSB
    other = (63 - 1.6) / 62 * E
    y = [0.0]
    for i in range(63):
        y.append(y[-1] + (1.6 * E if i == 31 else other))
    found = figures(y)
    assert found["gain_error_lsb"] == pytest.approx(-15, abs=1e-9)
    assert found["dnl_carry_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert found["dnl_carry_lsb"] >= 0.59 and found["dnl_carry_lsb"] > 0.5
    assert found["dnl_max_lsb"] == pytest.approx(0.6, abs=1e-9)

    # the same step in nominal LSB would pass B2
    assert analyse(y).dnl[31] * E / VLSB == pytest.approx(0.6 * 48 / 63, abs=1e-9)
    assert analyse(y).dnl[31] * E / VLSB < 0.5


def test_carry_error_planted_on_a_minus_15_lsb_transfer_fails_b2():
    # every step 48/63 VLSB and the carry 0.6 of that too large: the full scale grows to 48.46 LSB, so the
    # endpoint LSB is 63.6/63 E and the carry reads 1.6 x 63 / 63.6 - 1 = 0.585, against 0.450 in nominal LSB
    E = 48 / 63 * VLSB
    y = ramp(E, errors={i: 0.6 * E for i in range(32, 64)})
    found = figures(y)
    assert found["gain_error_lsb"] == pytest.approx(63.6 * 48 / 63 - 63, abs=1e-9)
    assert found["dnl_carry_lsb"] == pytest.approx(1.6 * 63 / 63.6 - 1, abs=1e-9)
    assert found["dnl_carry_lsb"] > 0.5
    assert analyse(y).dnl[31] * analyse(y).lsb / VLSB == pytest.approx(0.45, abs=1e-3)


# R1: refusals
def test_flat_transfer_is_refused():
    for level in (0.0, 0.9):
        with pytest.raises(LinearityError, match="under half"):
            figures([level] * 64)


def test_rising_transfer_is_refused():
    with pytest.raises(LinearityError, match="negative"):
        figures(ramp(-VLSB, 1.0))


@pytest.mark.parametrize("full, accepted", [(0.5 - 1e-6, False), (0.5 + 1e-6, True)])
def test_full_scale_at_half_the_nominal(full, accepted):
    y = ramp(full / 63)
    if accepted:
        assert figures(y)["gain_error_lsb"] == pytest.approx(full * 63 - 63, abs=1e-9)
    else:
        with pytest.raises(LinearityError, match="under half"):
            figures(y)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value_is_refused(value):
    y = ramp()
    y[20] = value
    with pytest.raises(LinearityError, match="code 20"):
        figures(y)


@pytest.mark.parametrize("count", [0, 63, 65])
def test_wrong_number_of_codes_is_refused(count):
    with pytest.raises(LinearityError, match=f"{count} codes"):
        figures([i * VLSB for i in range(count)])


def test_unknown_figure_is_refused():
    with pytest.raises(LinearityError, match="inl_lsb"):
        figures(ramp(), names=("offset_lsb", "inl_lsb"))


def test_flat_transfer_prints_no_figure(tmp_path):
    path = write(tmp_path / "transfer.txt", [0.9] * 64)
    done = command(path)
    assert done.returncode != 0
    assert printed_figures(done.stdout, done.stderr) == []
    assert str(path) in done.stderr and "under half" in done.stderr


def test_rising_transfer_prints_no_figure(tmp_path):
    done = command(write(tmp_path / "transfer.txt", ramp(-VLSB, 1.0)))
    assert done.returncode != 0
    assert printed_figures(done.stdout, done.stderr) == []


# worst picks in either order
@pytest.mark.parametrize("early, late", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4)])
def test_endpoint_inl_takes_the_largest_magnitude(early, late):
    y = ramp(errors={10: early * VLSB, 40: late * VLSB})
    assert figures(y)["inl_endpoint_lsb"] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("outer, inner", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4)])
def test_bestfit_inl_takes_the_largest_magnitude(outer, inner):
    # errors symmetric about code 31.5 leave the slope alone; the fit moves by their mean
    y = ramp(errors={5: outer * VLSB, 58: outer * VLSB, 30: inner * VLSB, 33: inner * VLSB})
    mean = (2 * outer + 2 * inner) / 64
    expected = max(abs(outer - mean), abs(inner - mean))
    assert figures(y)["inl_bestfit_lsb"] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("early, late", [(0.45, -0.3), (-0.3, 0.45), (-0.45, 0.3), (0.3, -0.45)])
def test_dnl_takes_the_largest_magnitude(early, late):
    # a code moved by d makes steps of +d and -d on its two sides
    y = ramp(errors={10: early * VLSB, 40: late * VLSB})
    assert figures(y)["dnl_max_lsb"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("deep, shallow", [(1, 40), (40, 1), (62, 20), (31, 62)])
def test_smallest_step_is_found_wherever_it_sits(deep, shallow):
    # lowering code j shortens the step into it
    y = ramp(errors={deep: -0.35 * VLSB, shallow: -0.2 * VLSB})
    assert figures(y)["min_step_lsb"] == pytest.approx(0.65, abs=1e-9)


# the command line and its file
def test_wrdata_file_from_ngspice_reads_ideal(tmp_path):
    with open(os.path.join(CASES, "linearity_ideal.sp")) as handle:
        spice.run(handle.read(), tmp_path)
    y = linearity.transfer(tmp_path / "transfer.txt")
    assert y[63] == pytest.approx(1.0, abs=1e-7)

    done = command(env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES)
    values = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert values == pytest.approx({**dict.fromkeys(FIGURES, 0.0), "min_step_lsb": 1.0}, abs=1e-6)


def test_subset_of_figures_in_the_order_asked(tmp_path):
    path = write(tmp_path / "transfer.txt", ramp(errors={31: -0.25 * VLSB}), columns=4)
    done = command(path, "--figures", "min_step_lsb,dnl_carry_lsb")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["min_step_lsb = 0.750000", "dnl_carry_lsb = 0.250000"]


def test_missing_file_fails(tmp_path):
    done = command(tmp_path / "nothing.txt")
    assert done.returncode != 0
    assert printed_figures(done.stdout, done.stderr) == []
    assert "nothing.txt" in done.stderr


def test_no_file_and_no_signoff_dir_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "wakrim.analysis.linearity"], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0
    assert printed_figures(done.stdout, done.stderr) == []


def good_lines():
    return [f"{i:.8e}  {i * VLSB:.8e}" for i in range(64)]


def swapped(lines):
    lines[5], lines[6] = lines[6], lines[5]
    return lines


BROKEN = {
    "short": (lambda lines: lines[:40], "40 codes"),
    "long": (lambda lines: lines + [f"{64:.8e}  {64 * VLSB:.8e}"], "line 65"),
    "empty": (lambda lines: [], "0 codes"),
    "garbled": (lambda lines: lines[:12] + ["12 0.19x"] + lines[13:], "line 13"),
    "nan": (lambda lines: lines[:12] + ["12 nan"] + lines[13:], "line 13"),
    "out_of_order": (swapped, "line 6"),
    "duplicated": (lambda lines: lines[:8] + [lines[7]] + lines[9:], "line 9"),
    "fractional_code": (lambda lines: lines[:3] + ["3.5 0.05"] + lines[4:], "line 4"),
    "three_columns": (lambda lines: [line + " 1.0" for line in lines], "line 1"),
    "sweep_columns_differ": (lambda lines: [f"{line} 7 1.0" for line in lines], "line 1"),
    "mixed_columns": (lambda lines: lines[:20] + [lines[20] + " 20 1.0"] + lines[21:], "line 21"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_fails(case, tmp_path, capsys):
    change, message = BROKEN[case]
    path = tmp_path / "transfer.txt"
    path.write_text("\n".join(change(good_lines())) + "\n")
    assert linearity.main([str(path)]) != 0
    out, err = capsys.readouterr()
    assert printed_figures(out, err) == []
    assert str(path) in err and message in err


def test_short_file_fails_on_the_command_line(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("\n".join(good_lines()[:40]) + "\n")
    done = command(path)
    assert done.returncode != 0
    assert printed_figures(done.stdout, done.stderr) == []


# a second transfer of the same block
@pytest.mark.parametrize("early, late", [(0.03, -0.02), (-0.02, 0.03)])
def test_difference_takes_the_largest_magnitude(early, late):
    reference = ramp()
    y = ramp(errors={10: early * VLSB, 40: late * VLSB})
    largest, code = linearity.difference(y, reference)
    assert largest == pytest.approx(0.03, rel=1e-6)
    assert code == (10 if abs(early) > abs(late) else 40)


def test_difference_tie_names_the_earlier_code():
    largest, code = linearity.difference(ramp(errors={12: 0.02 * VLSB, 5: -0.02 * VLSB}), ramp())
    assert code == 5 and largest == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("error, passes", [(0.0499, True), (0.0501, False)])
def test_comparison_either_side_of_its_limit(tmp_path, error, passes):
    reference = write(tmp_path / "dc.txt", ramp())
    y = write(tmp_path / "ramp.txt", ramp(errors={33: error * VLSB}))
    done = command(y, "--against", reference, "--within", 0.05)
    assert (done.returncode == 0) == passes, done.stderr
    assert "largest_difference_lsb = " + f"{error:.6f}" in done.stdout


@pytest.mark.parametrize("args", [["--against", "{absent}", "--within", "0.05"], ["--against", "{dc}"],
                                  ["--within", "0.05"], ["--against", "{flat}", "--within", "0.05"]])
def test_comparison_without_a_usable_second_transfer_fails(tmp_path, args):
    paths = {"absent": tmp_path / "absent.txt", "dc": write(tmp_path / "dc.txt", ramp()),
             "flat": write(tmp_path / "flat.txt", [0.0] * 64)}
    y = write(tmp_path / "ramp.txt", ramp())
    done = command(y, *[arg.format(**paths) for arg in args])
    assert done.returncode != 0
    assert "linearity: FAIL" in done.stderr


def test_note_ahead_of_the_values_is_read_past(tmp_path):
    path = write(tmp_path / "t.txt", ramp())
    path.write_text("# generated by a command\n" + path.read_text())
    assert linearity.transfer(path) == pytest.approx(ramp(), abs=1e-9)


def test_note_among_the_values_is_refused(tmp_path):
    path = write(tmp_path / "t.txt", ramp())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + ["# a note"] + lines[10:]) + "\n")
    with pytest.raises(LinearityError, match="not a line of numbers"):
        linearity.transfer(path)

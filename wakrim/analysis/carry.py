import argparse
import csv
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from wakrim.analysis.linearity import VLSB
from wakrim.sizing import dac6 as dac6_sizing

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac.limits.toml"
DEFAULT_FOLDER = "build/signoff/dac/spec/carry"
ROW = "B2"
UNITS = 63
CODES = ("000000", "000111", "111110", "011111")
LEVELS = tuple(f"y_{code}" for code in CODES + ("100000",))
FIGURES = LEVELS + ("lsb_v", "dnl_carry_lsb")
COLUMNS = ("sample",) + FIGURES
LOG = "run.log"
POST_LOG = "post.log"
GENERATOR = "wakrim.analysis.carry"
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)$")


class CarryError(ValueError):
    def __init__(self, problems):
        self.problems = [problems] if isinstance(problems, str) else list(problems)
        super().__init__("\n".join(self.problems))


@dataclass(frozen=True)
class Run:
    sample: int
    figures: dict


@dataclass(frozen=True)
class Summary:
    """Every sigma, DNL and estimate in LSB of vlsb, the mean of the samples' lsb_v in volts."""
    corner: str
    samples: int
    vlsb: float
    sigma: dict
    dnl_mean: float
    dnl_sigma: float
    dnl_worst: float
    estimate: float
    corrected: float


def row_limits(path=LIMITS, row=ROW):
    """Corners and sample count of the row."""
    try:
        found = dac6_sizing.spec_row(path, row)
    except dac6_sizing.SizingError as error:
        raise CarryError(str(error)) from None
    corners, samples = found.get("corners"), found.get("samples")
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise CarryError(f"{path}: row {row} lists no corners")
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise CarryError(f"{path}: row {row} has samples = {samples!r}, not a count of two or more")
    return tuple(corners), samples


def levels(text, where):
    """The five y values that the bench printed in one run.log, in volts."""
    return printed(text, where, LEVELS)


def carry_figures(y, nominal=VLSB):
    """lsb_v, the run's endpoint LSB from 000000 and 111110, and the DNL of the 011111 to 100000 step.

    The DNL is divided by the smaller of the nominal and the endpoint LSB, as linearity.py divides its own."""
    lsb = (y["y_111110"] - y["y_000000"]) / 62
    if not lsb > 0:
        raise CarryError(f"the endpoint LSB (y_111110 - y_000000) / 62 = {lsb:g} V is not positive, so y is not "
                         "V(AVDD) - V(OUT) or the transfer is flat")
    step = y["y_100000"] - y["y_011111"]
    return {"lsb_v": lsb, "dnl_carry_lsb": (step - lsb) / min(nominal, lsb)}


def run_figures(folder):
    """Post script of the carry bench: the figures of the run in folder, from its run.log."""
    path = Path(folder) / LOG
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CarryError(f"{path}: cannot read ({error.strerror or error})") from None
    return carry_figures(levels(text, str(path)))


def printed(text, where, names):
    """The named figures of a log. A figure printed again takes its last value; a line with a figure's name but
    no finite number fails, even if a later line prints the figure again."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, words = match.group(1), match.group(2).split()
        value = None
        if len(words) == 1:
            try:
                value = float(words[0])
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise CarryError(f"{where}, line {number}: {name} is garbled: {line.strip()!r}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise CarryError(f"{where}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def parse_log(text, where):
    """The figures of one run, its run.log and post.log together."""
    found = printed(text, where, FIGURES)
    if found["lsb_v"] <= 0:
        raise CarryError(f"{where}: lsb_v = {found['lsb_v']:g} V is not positive, so y is not V(AVDD) - V(OUT) "
                         "or the transfer is flat")
    return found


def spans(numbers):
    """1, 2, 3, 7 as '1-3, 7'."""
    parts = []
    for n in sorted(numbers):
        if parts and n == parts[-1][1] + 1:
            parts[-1][1] = n
        else:
            parts.append([n, n])
    return ", ".join(str(a) if a == b else f"{a}-{b}" for a, b in parts)


def read_corner(folder, corner, samples):
    """The runs of samples 1 to samples of a corner, and the names of its other sample folders.

    Every problem of the corner is gathered before CarryError is raised, each naming the corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CarryError(f"{corner}: no folder {folder}")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    present = {entry.name for entry in folder.iterdir()
               if entry.is_dir() and pattern.fullmatch(entry.name)}
    expected = [f"{corner}_sample_{n}" for n in range(1, samples + 1)]
    extra = sorted(present - set(expected), key=lambda name: int(pattern.fullmatch(name).group(1)))

    missing = [n for n, name in enumerate(expected, 1) if name not in present]
    if missing:
        raise CarryError(f"{corner}: {samples - len(missing)} of the row's {samples} samples, no run folder "
                         f"for sample {spans(missing)} in {folder}")

    runs, problems = [], []
    for n, name in enumerate(expected, 1):
        texts = []
        for log in (LOG, POST_LOG):
            path = folder / name / log
            try:
                texts.append(path.read_text(errors="replace"))
            except OSError as error:
                problems.append(f"{corner} sample {n}: {path}: cannot read ({error.strerror or error})")
        if len(texts) < 2:
            continue
        text = "\n".join(texts)
        where = f"{corner} sample {n}: {folder / name}"
        try:
            runs.append(Run(n, parse_log(text, where)))
        except CarryError as error:
            problems += error.problems
    if problems:
        raise CarryError(problems)
    return runs, extra


def worst(values):
    """The signed value of largest magnitude; of two equal magnitudes, the first."""
    return max(values, key=abs)


def gain_corrected(figures):
    """y(011111) of one run in LSB after its own offset and gain correction, (y(011111) - y(000000)) / lsb_v."""
    return (figures["y_011111"] - figures["y_000000"]) / figures["lsb_v"]


def summarise(corner, runs):
    # statistics.stdev is the sample sigma, with n - 1
    vlsb = statistics.fmean(run.figures["lsb_v"] for run in runs)
    sigma = {code: statistics.stdev(run.figures[f"y_{code}"] for run in runs) / vlsb for code in CODES}
    dnl = [run.figures["dnl_carry_lsb"] for run in runs]
    return Summary(
        corner=corner,
        samples=len(runs),
        vlsb=vlsb,
        sigma=sigma,
        dnl_mean=statistics.fmean(dnl),
        dnl_sigma=statistics.stdev(dnl),
        dnl_worst=worst(dnl),
        estimate=sigma["011111"] * math.sqrt(2),
        corrected=statistics.stdev(gain_corrected(run.figures) for run in runs) * math.sqrt(2),
    )


def pelgrom(sigma_i_rel):
    """Carry DNL sigma in LSB from the unit's sigma(I)/I: 32 units against 31."""
    return sigma_i_rel * math.sqrt(UNITS)


def simple_table(head, rows):
    """A reStructuredText simple table under two-line column titles. A title's two lines start in one column,
    and the blank first cell of the second line makes it a continuation of the first."""
    widths = [max(len(text) for text in (*titles, *(row[i] for row in rows))) for i, titles in enumerate(head)]
    border = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) if i == 0 else cell.rjust(width)
                         for i, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    blocks = [[text.ljust(max(map(len, titles))) for text in titles] for titles in head]
    return [border, *(line(titles) for titles in zip(*blocks)), border, *(line(row) for row in rows), border]


def render(summaries, samples, folder, sigma_i_rel, typical, sizing_path):
    head = [("corner", ""), ("VLSB", "(mV)"), ("sigma y", "000000"), ("sigma y", "000111"),
            ("sigma y", "111110"), ("sigma y", "011111"), ("DNL", "mean"), ("DNL", "sigma"), ("DNL", "worst"),
            ("estimate", "raw"), ("estimate", "corrected")]
    rows = [[s.corner, f"{s.vlsb * 1e3:.4f}", *(f"{s.sigma[code]:.4f}" for code in CODES),
             f"{s.dnl_mean:+.4f}", f"{s.dnl_sigma:.4f}", f"{s.dnl_worst:+.4f}", f"{s.estimate:.4f}",
             f"{s.corrected:.4f}"]
            for s in summaries]
    return [f"carry DNL of the 011111 to 100000 step, {samples} samples at each corner, from {folder}",
            "every figure but VLSB in LSB of the corner's VLSB, the mean of its samples' lsb_v",
            "every sigma over the samples, with n - 1",
            "", *simple_table(head, rows), "",
            "estimate, raw: sigma(y(011111)) x sqrt(2) / VLSB, pessimistic because the levels are not independent",
            "and because sigma(y) carries each sample's own full-scale variation, which the DNL cancels",
            "estimate, corrected: the same of (y(011111) - y(000000)) / lsb_v, after each sample's own offset and gain",
            "correction",
            f"Pelgrom hand value at {typical}: sigma(I)/I of the unit {sigma_i_rel * 100:.3f} % x sqrt({UNITS}) = "
            f"{pelgrom(sigma_i_rel):.4f} LSB (sigma_i_rel of {sizing_path})"]


def write_csv(path, runs, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for run in runs:
            writer.writerow([run.sample] + [repr(run.figures[name]) for name in FIGURES])
    return path


def read_csv(path):
    """The runs of a CSV that write_csv made, refused unless every row is complete and finite."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CarryError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    if not lines or not lines[0].startswith("# generated by "):
        raise CarryError(f"{path}: the first line does not name its generator")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise CarryError(f"{path}: the columns are not {','.join(COLUMNS)}")

    runs = []
    for number, row in enumerate(rows[1:], 3):
        where = f"{path}, line {number}"
        if len(row) != len(COLUMNS):
            raise CarryError(f"{where}: {len(row)} fields, not {len(COLUMNS)}")
        try:
            sample = int(row[0])
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise CarryError(f"{where}: not a sample and {len(FIGURES)} numbers: {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CarryError(f"{where}: a value is not finite")
        if any(run.sample == sample for run in runs):
            raise CarryError(f"{where}: sample {sample} again")
        runs.append(Run(sample, dict(zip(FIGURES, values))))
    return runs


def shown(path):
    """A path inside the project as relative to its root, so that a generated note holds no checkout's path."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def fail(problems):
    for problem in problems:
        print(f"carry: FAIL {problem}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description=f"sigma and carry DNL table of the carry bench's {ROW} runs")
    parser.add_argument("folder", nargs="?",
                        help=f"the bench's folder of <corner>_sample_<n> runs (default: {DEFAULT_FOLDER})")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file holding the row's corners and samples")
    parser.add_argument("--sizing", default=str(dac6_sizing.OUTPUT))
    parser.add_argument("--csv", nargs=2, metavar=("CORNER", "OUT"),
                        help="write one corner's per-sample values to OUT instead of the table")
    parser.add_argument("--run", action="store_true",
                        help="post script of one run: lsb_v and dnl_carry_lsb from $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)

    if args.run:
        run_folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not run_folder:
            return fail(["no folder given and SIGNOFF_DIR is not set"])
        try:
            values = run_figures(run_folder)
        except CarryError as error:
            return fail(error.problems)
        print("\n".join(f"{name} = {value:.6e}" for name, value in values.items()))
        return 0

    folder = ROOT / DEFAULT_FOLDER if args.folder is None else Path(args.folder)
    try:
        corners, samples = row_limits(args.limits)
    except CarryError as error:
        return fail(error.problems)

    if args.csv:
        corner, out = args.csv
        if corner not in corners:
            return fail([f"{corner} is not a corner of {ROW} ({', '.join(corners)})"])
        try:
            runs, extra = read_corner(folder, corner, samples)
        except CarryError as error:
            return fail(error.problems)
        command = f"python3 -m {GENERATOR} {shown(folder)} --csv {corner} {shown(out)}"
        print(f"wrote {shown(write_csv(out, runs, command))}")
        for name in extra:
            print(f"note: {name} is not among the row's samples 1 to {samples} and was not read")
        return 0

    if not folder.is_dir():
        return fail([f"no folder {folder}, so no run of {', '.join(corners)}"])

    # every corner is read before the table is printed, so a failure prints no table
    summaries, extras, problems = [], [], []
    for corner in corners:
        try:
            runs, extra = read_corner(folder, corner, samples)
        except CarryError as error:
            problems += error.problems
            continue
        summaries.append(summarise(corner, runs))
        extras += extra
    try:
        sizing = dac6_sizing.load(args.sizing)
    except dac6_sizing.SizingError as error:
        problems.append(str(error))
    if problems:
        return fail(problems)

    print("\n".join(render(summaries, samples, shown(folder), sizing.sigma_i_rel, dac6_sizing.TYPICAL,
                           shown(args.sizing))))
    for name in extras:
        print(f"note: {name} is not among the row's samples 1 to {samples} and was not read")
    return 0


if __name__ == "__main__":
    sys.exit(main())

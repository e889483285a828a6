"""The deck's header is wakrim.spice.model_header, which at tt includes the same model files in the same order
as signoff's run decks; tests/test_cost.py holds that list. signoff's unused spare parameters are left out."""
import argparse
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wakrim import spice
from wakrim.sizing import dac6 as dac6_sizing

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "dac6.spice"
BENCH = ROOT / "benches" / "supply.sp"
CONFIG = ROOT / "signoff" / "dac.toml"
OUT = ROOT / "build" / "cost"
CELL = "dac6"
CORNER = "tt"
GROUND = "avss"
GENERATOR = "wakrim.analysis.cost"
ELEMENTS = {"x": "devices", "r": "resistors", "c": "capacitors"}

# (printed name, ngspice's label, kind); of several lines with one label the last is read
RUSAGE = (
    ("netlist_loading_s", "Netlist loading time", float),
    ("subckt_param_expansion_s", "Subckt and Param expansion time", float),
    ("netlist_parsing_s", "Netlist parsing time", float),
    ("op_analysis_s", "Total analysis time", float),
    ("op_matrix_factor_s", "Matrix factor time", float),
    ("op_iterations", "Total iterations", int),
)


class CostError(RuntimeError):
    pass


@dataclass(frozen=True)
class Counts:
    devices: int
    resistors: int
    avss_resistors: int
    capacitors: int
    avss_pieces_at_devices: int


def avss_piece(node):
    """True for the node AVSS and for every other piece of it, AVSS__...; ngspice folds case, and so does this."""
    node = node.lower()
    return node == GROUND or node.startswith(GROUND + "__")


def cards(text):
    """The netlist's lines with continuations joined, comment and blank lines left out, each with its line
    number."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise CostError(f"line {number} continues no line")
            found[-1] = (found[-1][0], found[-1][1] + " " + stripped[1:].strip())
        else:
            found.append((number, stripped))
    return found


def _cell(found, where):
    """The cards of the one .subckt dac6, its ports, and the names of every subcircuit that the file defines."""
    named = [(i, card.split()[1].lower()) for i, (_, card) in enumerate(found)
             if card.split()[0].lower() == ".subckt" and len(card.split()) > 1]
    defined = {name for _, name in named}
    heads = [i for i, name in named if name == CELL]
    if not heads:
        raise CostError(f"{where} holds no .subckt {CELL}")
    if len(heads) > 1:
        raise CostError(f"{where} defines .subckt {CELL} {len(heads)} times")
    start = heads[0]
    ports = [port.lower() for port in found[start][1].split()[2:] if "=" not in port]
    body = []
    for number, card in found[start + 1:]:
        word = card.split()[0].lower()
        if word == ".ends":
            return ports, body, defined
        if word == ".subckt":
            raise CostError(f"{where}, line {number}: a .subckt inside {CELL}, which is counted flat only")
        body.append((number, card))
    raise CostError(f"{where}: .subckt {CELL} has no .ends")


def count(text, where):
    """Counts of the flat .subckt dac6 of a netlist's text: X, R and C lines, the R lines with both terminals on
    AVSS pieces, and the distinct AVSS pieces among the X lines' nodes."""
    ports, body, defined = _cell(cards(text), where)
    if GROUND not in ports:
        raise CostError(f"{where}: .subckt {CELL} has no port AVSS, so its pieces cannot be told")
    tally = {kind: 0 for kind in ELEMENTS.values()}
    avss_resistors = 0
    pieces = set()
    for number, card in body:
        words = card.split()
        letter = words[0][0].lower()
        if letter == ".":
            continue
        if letter not in ELEMENTS:
            raise CostError(f"{where}, line {number}: a {words[0][0]} line, which this count does not know")
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3:
            raise CostError(f"{where}, line {number}: {words[0]} is garbled: {card[:80]!r}")
        tally[ELEMENTS[letter]] += 1
        if letter == "r":
            avss_resistors += avss_piece(positional[0]) and avss_piece(positional[1])
        elif letter == "x":
            nodes, model = positional[:-1], positional[-1]
            if model.lower() in defined:
                raise CostError(f"{where}, line {number}: {words[0]} is an instance of {model}, a subcircuit of the "
                                "same file, so the netlist is not flat")
            pieces.update(node.lower() for node in nodes if avss_piece(node))
    if not tally["devices"]:
        raise CostError(f"{where}: .subckt {CELL} holds no device")
    return Counts(tally["devices"], tally["resistors"], avss_resistors, tally["capacitors"], len(pieces))


def read_counts(path=NETLIST):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"cannot read {path}: {error.strerror or error}; run signoff extract signoff/dac.toml "
                        f"{CELL} first (make cost)") from None
    return count(text, str(path))


def rusage(text, where):
    """The figures of RUSAGE from an ngspice log, each from the last line with its label. A line that starts with
    a label but is not `label [(seconds)] = number` fails, as does a missing label, a value that is not finite
    and not positive or zero, and iterations that are not a whole number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        for name, label, kind in RUSAGE:
            if not stripped.startswith(label):
                continue
            match = re.fullmatch(rf"{re.escape(label)}(?: \(seconds\))?\s*=\s*(\S+)", stripped)
            value = None
            if match and kind is int and re.fullmatch(r"\d+", match[1]):
                value = int(match[1])
            elif match and kind is float and re.fullmatch(spice.NUMBER, match[1]):
                value = float(match[1])
            if value is None or not math.isfinite(value) or value < 0:
                raise CostError(f"{where}, line {number}: {label} is garbled: {stripped[:80]!r}")
            found[name] = value
    missing = [label for name, label, _ in RUSAGE if name not in found]
    if missing:
        raise CostError(f"{where} has no {', '.join(missing)}")
    return {name: found[name] for name, _, _ in RUSAGE}


def spice_table(path=CONFIG):
    """The options and the .spiceinit lines of the configuration's [spice] table, which signoff adds to every
    run."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle).get("spice", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CostError(f"cannot read {path}: {error}") from None
    other = sorted(set(table) - {"options", "init"})
    if other:
        raise CostError(f"{path}: [spice] sets {', '.join(other)}, which this deck does not carry")
    init = table.get("init", [])
    if not isinstance(init, list) or not all(isinstance(line, str) for line in init):
        raise CostError(f"{path}: [spice] init is not a list of lines")
    return table.get("options", ""), init


def deck(bench_text, netlist, corner, options, where):
    """The bench's body, without its title line and .end, under the kit's models at the corner and the netlist."""
    lines = bench_text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    body = lines[1:ends[0]] if ends else lines[1:]
    words = [line.split() for line in body]
    if ["rusage", "all"] not in words:
        raise CostError(f"{where} has no `rusage all` line, so ngspice would print no cost")
    if ["op"] not in words:
        raise CostError(f"{where} runs no operating point (`op`)")
    header = spice.model_header(corner).rstrip().split("\n")
    if options:
        header.append(f".option {options}")
    title = f"* {Path(where).name} on {netlist} at {corner['name']}, written by {GENERATOR}"
    return "\n".join([title, *header, f".include {netlist}", *body, ".end", ""])


def threads():
    found = [line.split("=", 1)[1] for line in spice.INIT if line.replace(" ", "").startswith("setnum_threads=")]
    if len(found) != 1:
        raise CostError("wakrim.spice.INIT sets num_threads not once")
    return found[0].strip()


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Devices, resistors and capacitors of the extracted dac6, and "
                                     "ngspice's cost of one operating point of benches/supply.sp on it.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--corner", default=CORNER, help="a corner of signoff/dac.limits.toml")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    netlist, bench, out = Path(args.netlist).resolve(), Path(args.bench), Path(args.out)
    name = f"{bench.stem}_{args.corner}"
    try:
        counts = read_counts(netlist)
        corners = dac6_sizing.load_corners()
        if args.corner not in corners:
            raise CostError(f"{dac6_sizing.LIMITS} has no corner {args.corner}")
        try:
            bench_text = bench.read_text()
        except OSError as error:
            raise CostError(f"cannot read {bench}: {error.strerror or error}") from None
        options, init = spice_table()
        text = deck(bench_text, netlist, corners[args.corner], options, str(bench))
        count_threads = threads()
        print(f"netlist = {relative(netlist)}")
        print(f"devices = {counts.devices}")
        print(f"resistors = {counts.resistors}")
        print(f"resistors_on_avss = {counts.avss_resistors}")
        print(f"capacitors = {counts.capacitors}")
        print(f"avss_pieces_at_devices = {counts.avss_pieces_at_devices}", flush=True)
        start = time.monotonic()
        spice.run(text, out, name=name, init=init)
        wall = time.monotonic() - start
        log = out / f"{name}.log"
        figures = rusage(log.read_text(errors="replace"), str(log))
    except (CostError, spice.SpiceError, spice.ModelError, dac6_sizing.SizingError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(f"deck = {relative(out / f'{name}.sp')}")
    print(f"corner = {args.corner}")
    print(f"ngspice_threads = {count_threads}")
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"ngspice_wall_s = {wall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The deck's header is wakrim.spice.model_header, which at tt includes the same model files in the same order
as signoff's run decks; tests/test_cost.py holds that list. signoff's unused spare parameters are left out."""
import argparse
import ctypes
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.sparse as sparse

from wakrim import spice
from wakrim.sizing import dac6 as dac6_sizing

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "cost"
CELL = "dac6"
# the extracted cell, the configuration whose [spice] table its runs carry, and the bench of one operating point
CELLS = {
    "dac6": ("signoff/dac.toml", "benches/supply.sp"),
    "dac6_array": ("signoff/primitives.toml", "benches/array_cost.sp"),
}
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
BENCH = ROOT / CELLS[CELL][1]
CONFIG = ROOT / CELLS[CELL][0]
AMD = "libamd.so.3"
AMD_LNZ, AMD_NMULTSUBS_LU = 9, 12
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


def _cell(found, where, cell=CELL):
    """The cards of the one .subckt of the cell, its ports, and the names of every subcircuit that the file
    defines."""
    named = [(i, card.split()[1].lower()) for i, (_, card) in enumerate(found)
             if card.split()[0].lower() == ".subckt" and len(card.split()) > 1]
    defined = {name for _, name in named}
    heads = [i for i, name in named if name == cell]
    if not heads:
        raise CostError(f"{where} holds no .subckt {cell}")
    if len(heads) > 1:
        raise CostError(f"{where} defines .subckt {cell} {len(heads)} times")
    start = heads[0]
    ports = [port.lower() for port in found[start][1].split()[2:] if "=" not in port]
    body = []
    for number, card in found[start + 1:]:
        word = card.split()[0].lower()
        if word == ".ends":
            return ports, body, defined
        if word == ".subckt":
            raise CostError(f"{where}, line {number}: a .subckt inside {cell}, which is counted flat only")
        body.append((number, card))
    raise CostError(f"{where}: .subckt {cell} has no .ends")


def count(text, where, cell=CELL):
    """Counts of the flat .subckt of the cell in a netlist's text: X, R and C lines, the R lines with both
    terminals on AVSS pieces, and the distinct AVSS pieces among the X lines' nodes."""
    ports, body, defined = _cell(cards(text), where, cell)
    if GROUND not in ports:
        raise CostError(f"{where}: .subckt {cell} has no port AVSS, so its pieces cannot be told")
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
        raise CostError(f"{where}: .subckt {cell} holds no device")
    return Counts(tally["devices"], tally["resistors"], avss_resistors, tally["capacitors"], len(pieces))


def read_netlist(path=NETLIST, cell=CELL):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"cannot read {path}: {error.strerror or error}; run signoff extract {CELLS[cell][0]} "
                        f"{cell} first (make cost)") from None


def read_counts(path=NETLIST, cell=CELL):
    return count(read_netlist(path, cell), str(path), cell)


def pattern(text, where, cell=CELL):
    """The node-to-node pattern of the cell's nodal matrix: both ends of every R and C line, and every pair of
    an X line's nodes; returns the node count and the pairs as index arrays (ordering adds the diagonal)."""
    _, body, _ = _cell(cards(text), where, cell)
    index = {}
    rows, cols = [], []
    for _, card in body:
        words = card.split()
        if words[0][0].lower() not in ELEMENTS:
            continue
        positional = [word for word in words[1:] if "=" not in word]
        nodes = positional[:2] if words[0][0].lower() in "rc" else positional[:-1]
        found = [index.setdefault(node.lower(), len(index)) for node in nodes]
        for i, a in enumerate(found):
            for b in found[i + 1:]:
                rows.append(a)
                cols.append(b)
    return len(index), np.array(rows, dtype=np.int64), np.array(cols, dtype=np.int64)


def ordering(size, rows, cols, library=AMD):
    """AMD's own figures for the pattern, the ordering that KLU takes: the nonzeros of L below the diagonal and
    the multiply-subtract pairs of an LU factorization without pivoting. The matrix's values play no part, so
    the figures of a drawing do not change with the load of the machine that times it."""
    if not size:
        raise CostError("the pattern holds no node")
    try:
        amd = ctypes.CDLL(library)
    except OSError as error:
        raise CostError(f"cannot load {library} (SuiteSparse's AMD): {error}") from None
    ones = np.ones(len(rows))
    matrix = sparse.coo_matrix((ones, (rows, cols)), shape=(size, size))
    matrix = (matrix + matrix.T + sparse.identity(size)).tocsc()
    matrix.sort_indices()
    starts = matrix.indptr.astype(np.int32)
    indices = matrix.indices.astype(np.int32)
    order = np.zeros(size, dtype=np.int32)
    info = (ctypes.c_double * 20)()
    status = amd.amd_order(ctypes.c_int(size), starts.ctypes.data_as(ctypes.c_void_p),
                           indices.ctypes.data_as(ctypes.c_void_p), order.ctypes.data_as(ctypes.c_void_p), None,
                           info)
    if status != 0:
        raise CostError(f"AMD returned status {status} on a pattern of {size} nodes")
    return int(info[AMD_LNZ]), int(info[AMD_NMULTSUBS_LU])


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
    parser = argparse.ArgumentParser(description="Devices, resistors and capacitors of an extracted cell, AMD's "
                                     "fill of its nodal matrix, and ngspice's cost of one operating point on it.")
    parser.add_argument("--cell", default=CELL, choices=sorted(CELLS))
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--bench", help="default: the cell's own operating-point bench")
    parser.add_argument("--corner", default=CORNER, help="a corner of signoff/dac.limits.toml")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    config, bench_path = CELLS[args.cell]
    netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice").resolve()
    bench = Path(args.bench or ROOT / bench_path)
    out = Path(args.out)
    name = f"{bench.stem}_{args.corner}"
    try:
        text = read_netlist(netlist, args.cell)
        counts = count(text, str(netlist), args.cell)
        size, rows, cols = pattern(text, str(netlist), args.cell)
        nonzeros, pairs = ordering(size, rows, cols)
        corners = dac6_sizing.load_corners()
        if args.corner not in corners:
            raise CostError(f"{dac6_sizing.LIMITS} has no corner {args.corner}")
        try:
            bench_text = bench.read_text()
        except OSError as error:
            raise CostError(f"cannot read {bench}: {error.strerror or error}") from None
        options, init = spice_table(ROOT / config)
        deck_text = deck(bench_text, netlist, corners[args.corner], options, str(bench))
        count_threads = threads()
        print(f"netlist = {relative(netlist)}")
        print(f"devices = {counts.devices}")
        print(f"resistors = {counts.resistors}")
        print(f"resistors_on_avss = {counts.avss_resistors}")
        print(f"capacitors = {counts.capacitors}")
        print(f"avss_pieces_at_devices = {counts.avss_pieces_at_devices}")
        print(f"matrix_nodes = {size}")
        print(f"amd_l_nonzeros = {nonzeros}")
        print(f"amd_lu_mflop = {2e-6 * pairs:.1f}", flush=True)
        start = time.monotonic()
        spice.run(deck_text, out, name=name, init=init)
        wall = time.monotonic() - start
        log = out / f"{name}.log"
        figures = rusage(log.read_text(errors="replace"), str(log))
        if not figures["op_iterations"]:
            raise CostError(f"{log} counts no iteration, so no factorization was timed")
    except (CostError, spice.SpiceError, spice.ModelError, dac6_sizing.SizingError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(f"deck = {relative(out / f'{name}.sp')}")
    print(f"corner = {args.corner}")
    print(f"ngspice_threads = {count_threads}")
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"op_factor_ms_per_iteration = {1e3 * figures['op_matrix_factor_s'] / figures['op_iterations']:.1f}")
    print(f"ngspice_wall_s = {wall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

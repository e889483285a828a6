"""Spread of the source potential of the 64 active units' source nfets over the extracted dac6 unit array at
code 111111: each M1 finger's AVSS terminal, as the rc extraction names it, against the AVSS port."""
import os
import re
import subprocess
import sys
from pathlib import Path

FINGERS = 128
VALUE = re.compile(r"[-+]?\d\.\d+e[-+]\d+")
DECK = """avss spread of the unit array at code 111111
.include {header}
.include {netlist}
.option klu
.param iunit = 10u
.param vout = 0.9
Vdd vdd 0 {{vdd}}
Iref vdd g {{iunit}}
Ib vdd vcasc {{iunit}}
XMB vcasc vcasc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=3.7
Vout out 0 {{vout}}
Voutb outb 0 {{vout}}
Von on 0 {{vdd}}
XA out outb on on on on on on 0 0 0 0 0 0 on 0 vcasc g 0 dac6_array
.nodeset v(g)=0.7 v(vcasc)=0.95
.control
set filetype=ascii
op
write avss.raw
.endc
.end
"""


def sources(netlist, w=6, l=3):
    """AVSS-side terminal nets of the M1 fingers whose gate is on G, lower case, from the dac6_array
    subcircuit; a finger with no terminal on an AVSS piece is an error."""
    found = []
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "dac6_array"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            size = (float(params.get("w", "nan")), float(params.get("l", "nan")))
        except ValueError:
            raise RuntimeError(f"unreadable device line: {line}") from None
        gate = words[2]
        if size != (w, l) or not re.match(r"g(__\w+)?$", gate, re.I):
            continue
        side = [net for net in (words[1], words[3]) if re.match(r"avss(__\w+)?$", net, re.I)]
        if len(side) != 1:
            raise RuntimeError(f"{words[0]} has {len(side)} terminals on AVSS: {line}")
        found.append(side[0].lower())
    return found


def voltages(raw):
    """Node voltages of an ascii raw file of one operating point, by lower-case name."""
    text = Path(raw).read_text()
    if not text.endswith("\n"):
        raise RuntimeError(f"{raw} ends inside a line, so its last value may be cut short")
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("Variables:"))
    stop = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    names = [line.split()[1].lower() for line in lines[start + 1:stop]]
    values = []
    for line in lines[stop + 1:]:
        words = line.split()
        if words:
            if not VALUE.fullmatch(words[-1]):
                raise RuntimeError(f"{raw}: {words[-1]!r} is not a value as ngspice writes one")
            values.append(float(words[-1]))
    if len(values) != len(names):
        raise RuntimeError(f"{raw}: {len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    terminals = sources(netlist)
    if len(terminals) != FINGERS:
        print(f"avss_drop: {len(terminals)} source nfet fingers on G in {netlist}, not {FINGERS}", file=sys.stderr)
        return 1
    deck = folder / "avss.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "avss.log").write_text(run.stdout + run.stderr)
    if run.returncode or not (folder / "avss.raw").exists():
        print(f"avss_drop: ngspice failed, see {folder / 'avss.log'}", file=sys.stderr)
        return 1
    found = voltages(folder / "avss.raw")
    levels = []
    for name in terminals:
        if name == "avss":
            levels.append(0.0)
        elif f"v(xa.{name})" in found:
            levels.append(found[f"v(xa.{name})"])
        else:
            print(f"avss_drop: the run holds no voltage of {name}", file=sys.stderr)
            return 1
    print(f"source_spread_uv = {1e6 * (max(levels) - min(levels)):.3f}")
    print(f"source_mean_uv = {1e6 * sum(levels) / len(levels):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

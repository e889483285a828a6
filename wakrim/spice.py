import ast
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open input file|"
    r"could not find a valid modelname|unknown subckt|^Too (few|many) parameters for subcircuit|"
    r"iteration limit reached", re.I)
_VALUE = re.compile(rf"^\s*(?:[a-z]+\d*\.)?([A-Za-z_][\w.]*)\s*=\s*({NUMBER}|nan|-?inf)\s*$", re.I)


class SpiceError(RuntimeError):
    pass


class ModelError(RuntimeError):
    pass


def kit_folder(folder=None):
    if folder is not None:
        return Path(folder)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the sky130A model files cannot be found")
    return Path(root, KIT, "libs.tech", "combined")


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the model file {path}: {error.strerror}") from None


def _cards(text):
    cards = []
    for line in text.split("\n"):
        line = re.split(r"\s;|\s\$ ", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", _read(path), re.S | re.M)
    if not match:
        raise ModelError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _passives(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res not in PASSIVES or cap not in PASSIVES:
        raise ValueError(f"corner {corner.get('name', '?')}: res and cap are one of {', '.join(PASSIVES)}")
    if (res == "typ") != (cap == "typ"):
        raise ValueError(f"corner {corner.get('name', '?')}: sky130 moves res and cap together")
    return res, cap


def model_lines(corner, folder=None):
    process = corner["process"]
    if process not in PROCESSES:
        raise ValueError(f"corner {corner.get('name', '?')}: process is one of {', '.join(PROCESSES)}")
    res, cap = _passives(corner)
    text = "\n".join(_section(kit_folder(folder) / "sky130.lib.spice", process))
    # The kit's process sections load typical passives only; signoff swaps the res and cap files in.
    if res != "typ":
        if "res_nom" not in text:
            raise ModelError(f"section {process} of sky130.lib.spice names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def model_header(corner, folder=None):
    lines = model_lines(corner, folder)
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def values(text):
    found = {}
    for line in text.split("\n"):
        match = _VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def errors(text):
    return [line.strip()[:200] for line in text.split("\n") if _ERROR.search(line)]


def run(deck_text, workdir, figures=(), name="run", init=()):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join([*INIT, *init]) + "\n")
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    found = errors(done.stdout)
    if found:
        raise SpiceError(f"ngspice error in {deck}: {'; '.join(found[:3])}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    result = values(done.stdout)
    missing = [figure for figure in figures if not math.isfinite(result.get(figure.lower(), math.nan))]
    if missing:
        raise SpiceError(f"{deck} printed no value for {', '.join(missing[:5])}; see {log}")
    return result


def _assignments(card):
    return {name: value.strip("{}'") for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", card)}


def _parameters(path):
    table = {}
    depth = 0
    for card in _cards(_read(path)):
        word = card.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            body = card[len(".param"):]
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}(?:\s*[-+][^=]*?(?=\s+\w+\s*=|$))?|[^\s=]+)", body):
                table[name] = value.replace("{", "").replace("}", "").strip()
    return table


def _subckt(path, name):
    text = _read(path)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.S | re.M)
    if not match:
        raise ModelError(f"{path} has no subcircuit {name}")
    return _cards(match[0])


class Scope:
    FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "floor": math.floor, "exp": math.exp,
                 "agauss": lambda nominal, spread, sigmas: nominal, "gauss": lambda nominal, spread, sigmas: nominal}

    def __init__(self, expressions, where):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.where = where
        self.cache = {}

    def with_values(self, **given):
        scope = Scope({}, self.where)
        scope.expressions = dict(self.expressions)
        scope.expressions.update({name.lower(): repr(float(value)) for name, value in given.items()})
        return scope

    def __getitem__(self, name):
        name = name.lower()
        if name not in self.cache:
            if name not in self.expressions:
                raise ModelError(f"{self.where}: parameter {name} is not defined")
            self.cache[name] = None
            self.cache[name] = self.evaluate(self.expressions[name])
        if self.cache[name] is None:
            raise ModelError(f"{self.where}: parameter {name} refers to itself")
        return self.cache[name]

    def evaluate(self, text):
        try:
            tree = ast.parse(text.strip(), mode="eval")
        except SyntaxError:
            raise ModelError(f"{self.where}: cannot read the expression {text!r}") from None
        try:
            return self._node(tree.body, text)
        except (ArithmeticError, TypeError, ValueError) as error:
            raise ModelError(f"{self.where}: cannot evaluate {text!r} ({error})") from None

    def _node(self, node, text):
        operators = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__, ast.Div: float.__truediv__}
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand, text)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](self._node(node.left, text), self._node(node.right, text))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in self.FUNCTIONS:
            return float(self.FUNCTIONS[node.func.id.lower()](*(self._node(part, text) for part in node.args)))
        raise ModelError(f"{self.where}: cannot evaluate {text!r}")


def corner_scope(corner, folder=None):
    lines = model_lines(corner, folder)
    expressions = {}
    for line in lines:
        if line.startswith(".param"):
            expressions.update(_assignments(line[len(".param"):]))
    for line in lines:
        path = line.split(maxsplit=1)[1] if line.startswith(".include") else ""
        if re.search(r"/(parameters_\w+|models_global|models_resistors)\.spice$", path):
            expressions.update(_parameters(path))
    return Scope(expressions, f"sky130 models at {corner.get('name', corner['process'])}")


@dataclass(frozen=True)
class MismatchModel:
    avt_mv_um: float
    geometry: str

    def geometry_factor(self, w, l):
        return Scope({"w": repr(w), "l": repr(l), "swx_vth": "1"}, "delvto").evaluate(self.geometry)


def nfet_01v8_mismatch(folder=None):
    folder = kit_folder(folder)
    device = "sky130_fd_pr__nfet_01v8"
    coefficient = f"sw_mm_vth0_{device}"
    cards = _subckt(folder / "continuous" / "models_fet.spice", device)
    assignments = {}
    for card in cards:
        assignments.update(_assignments(card))
    scaling = assignments.get("swx_vth", "").replace(" ", "")
    if f"{coefficient}*" not in scaling or "/sqrt(l*w*mult)" not in scaling:
        raise ModelError(f"{device} in models_fet.spice does not scale {coefficient} by 1/sqrt(l*w*mult)")
    if "delvto" not in assignments:
        raise ModelError(f"{device} in models_fet.spice has no delvto")
    return MismatchModel(_avt(folder, device), assignments["delvto"])


def _avt(folder, device):
    coefficient = f"sw_mm_vth0_{device}"
    table = _parameters(folder / "continuous" / "models_global.spice")
    if coefficient not in table:
        raise ModelError(f"models_global.spice defines no {coefficient}")
    if not re.fullmatch(NUMBER, table[coefficient]):
        raise ModelError(f"models_global.spice gives {coefficient} as {table[coefficient]!r}, not a number")
    avt = float(table[coefficient]) * 1e3
    if not 0.1 < avt < 100:
        raise ModelError(f"models_global.spice gives {coefficient} = {avt:g} mV um, out of any plausible range")
    return avt


def pfet_01v8_mismatch(folder=None):
    """The pfet's threshold mismatch: unlike the nfet's, the kit adds it to delvto after the geometry factors,
    so it scales with 1/sqrt(l*w*mult) alone."""
    folder = kit_folder(folder)
    device = "sky130_fd_pr__pfet_01v8"
    coefficient = f"sw_mm_vth0_{device}"
    cards = _subckt(folder / "continuous" / "models_fet.spice", device)
    assignments = {}
    for card in cards:
        assignments.update(_assignments(card))
    if "delvto" not in assignments:
        raise ModelError(f"{device} in models_fet.spice has no delvto")
    delvto = assignments["delvto"].replace(" ", "")
    term = re.search(rf"\)\+{coefficient}\*[\w*(),.]*?/sqrt\(l\*w\*mult\)$", delvto, re.I)
    if not term:
        raise ModelError(f"{device} in models_fet.spice does not add {coefficient}/sqrt(l*w*mult) to delvto "
                         "outside its geometry factors")
    return MismatchModel(_avt(folder, device), "1")


def avt_nfet_01v8(folder=None):
    return nfet_01v8_mismatch(folder).avt_mv_um


@dataclass(frozen=True)
class ResHighPo:
    corner: str
    head_sheet: float
    sheet: float
    tc1: float
    tc2: float
    tnom: float
    scope: Scope
    weff_expression: str
    leff_expression: str
    head_width_expression: str
    head_length_expression: str

    def _geometry(self, w, l=1.0):
        scope = self.scope.with_values(w=w, l=l)
        return scope, scope.evaluate(self.weff_expression)

    def weff(self, w):
        return self._geometry(w)[1]

    def head(self, w):
        scope, weff = self._geometry(w)
        local = scope.with_values(weff=weff)
        return self.head_sheet * local.evaluate(self.head_length_expression) / local.evaluate(self.head_width_expression)

    def body(self, w, l, temp):
        scope, weff = self._geometry(w, l)
        return self.sheet * self.temperature_factor(temp) * scope.evaluate(self.leff_expression) / weff

    def temperature_factor(self, temp):
        return 1 + self.tc1 * (temp - self.tnom) + self.tc2 * (temp - self.tnom) ** 2

    def resistance(self, w, l, temp):
        return self.head(w) + self.body(w, l, temp)

    def length(self, w, resistance, temp):
        low, high = 0.0, 1e4
        if self.resistance(w, low, temp) > resistance:
            raise ValueError(f"{resistance:g} ohm is under the heads of a {w} um res_high_po")
        for _ in range(80):
            middle = (low + high) / 2
            low, high = (middle, high) if self.resistance(w, middle, temp) < resistance else (low, middle)
        return (low + high) / 2


def res_high_po(corner, folder=None):
    folder = kit_folder(folder)
    device = "sky130_fd_pr__res_high_po"
    cards = _subckt(folder / "continuous" / "models_resistors.spice", device)
    local, models, elements = {}, {}, {}
    for card in cards:
        words = card.split()
        if words[0].lower() == ".param":
            local.update(_assignments(card[len(".param"):]))
        elif words[0].lower() == ".model":
            models[words[1].lower()] = _assignments(" ".join(words[3:]))
        elif words[0][0].lower() == "r":
            elements[words[0].lower()] = (words[3].lower(), _assignments(" ".join(words[4:])))
    where = f"{device} in models_resistors.spice"
    try:
        head_model, head = elements["rhead"]
        body_model, body = elements["rbody"]
        head_rsh, body_model_card = models[head_model]["rsh"], models[body_model]
        body_rsh, tc1, tc2 = body_model_card["rsh"], body_model_card["tc1"], body_model_card["tc2"]
        tnom = body_model_card["tnom"]
        weff, leff = local["weff"], local["leff"]
    except KeyError as error:
        raise ModelError(f"{where} lacks {error.args[0]}") from None
    if body["w"] != "weff" or body["l"] != "leff":
        raise ModelError(f"{where}: the body is not drawn as weff by leff")
    scope = corner_scope(corner, folder)
    scope.expressions.update({name.lower(): text for name, text in local.items()})
    scope.expressions.update({"mult": "1", "mc_mm_switch": "0"})
    inner = scope.with_values(w=1.0, l=1.0)
    return ResHighPo(
        corner=corner.get("name", corner["process"]),
        head_sheet=inner.evaluate(head_rsh),
        sheet=inner.evaluate(body_rsh),
        tc1=inner.evaluate(tc1),
        tc2=inner.evaluate(tc2),
        tnom=inner.evaluate(tnom),
        scope=scope,
        weff_expression=weff,
        leff_expression=leff,
        head_width_expression=head["w"],
        head_length_expression=head["l"],
    )

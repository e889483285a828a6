import dataclasses
import json
import math
import os
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from wakrim import spice, tech
from wakrim.layout import fit

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac.limits.toml"
OUTPUT = ROOT / "build" / "sizing" / "dac6.json"

GRID = 0.005
BITS = 6
UNITS = 2**BITS - 1
IUNIT = 10e-6
SWING = 1.0
NFET = "sky130_fd_pr__nfet_01v8"
LOAD = "sky130_fd_pr__res_high_po"

HEADROOM_MARGIN = 0.05
CASCODE_MARGIN = 0.05
SWITCH_DROP_MAX = 0.03
CARRY_SIGMAS = 3
CARRY_LIMIT_LSB = 0.25

TYPICAL = "tt"
OVERDRIVE_CORNERS = ("ss_hot_low", "ff_hot_low")
M1_START_W = 6.0
M1_STEP_W = 2.0
M1_MAX_W = 24.0
M1_L = 3.0
M1_FINGERS = 2
M2_W = 4.0
M2_L = 0.5
SWITCH_L = 0.15
SWITCH_WIDTHS = (0.84, 1.0, 1.2, 1.4, 1.6, 2.0)
SWITCH_FINGERS = 2
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
MB_WIDTHS = (0.5, 1.0, 2.0)
MB_RATIOS = tuple(range(140, 205, 5))
REPLICA_SIGMAS = 2
MB_FINGERS = 1
LOAD_W = 1.41


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizing:
    iunit: float
    units: int
    ifs: float
    r_load: float
    r_load_max: float
    out_min: float
    worst_headroom_corner: str
    m1_w: float
    m1_l: float
    m1_fingers: int
    m2_w: float
    m2_l: float
    sw_w: float
    sw_l: float
    mb_w: float
    mb_l: float
    mb_fingers: int
    load_w: float
    load_l: float
    avt_mv_um: float
    gm_over_i: float
    sigma_i_rel: float
    carry_sigma_lsb: float
    overdrive_sum: float
    overdrive_target: float
    switch_drop: float
    cascode_margin: float
    r_load_by_corner: dict
    out_min_by_corner: dict
    vcasc: dict
    vds_m1: dict
    vdsat_m1: dict
    vds_m2: dict
    vdsat_m2: dict


@dataclass(frozen=True)
class Step:
    name: str
    rule: str
    result: list


def on_grid(value):
    snapped = round(round(value / GRID) * GRID, 3)
    if snapped <= 0:
        raise SizingError(f"{value} um is under the {GRID} um grid")
    return snapped


def load_corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the corners from {path}: {error}") from None
    found = table.get("corner", [])
    if not found or any({"name", "process", "vdd", "temp"} - set(corner) for corner in found):
        raise SizingError(f"{path} lists no complete [[corner]] entries")
    return {corner["name"]: corner for corner in found}


def worst(table):
    if not table:
        raise SizingError("no corners to choose from")
    return min(table, key=table.get)


def lowest_out(corners, load_l, ifs, load_w=LOAD_W):
    resistance, out = {}, {}
    for name, corner in corners.items():
        resistance[name] = spice.res_high_po(corner).resistance(load_w, load_l, corner["temp"])
        out[name] = corner["vdd"] - ifs * resistance[name]
    return resistance, out


def probe(instance, parameter):
    return f"@m.{instance}.m{NFET}[{parameter}]"


def nfet(instance, drain, gate, source, w, l, fingers=1, bulk="0"):
    return f"{instance} {drain} {gate} {source} {bulk} {NFET} w={w:g} l={l:g} nf={fingers}"


def deck(title, corner, body, control):
    return "\n".join([f"* {title}", spice.model_header(corner).rstrip(), *body, ".control", *control, ".endc", ".end", ""])


def contact_ohm(path=None):
    """Resistance of one n-diffusion licon, from the contact lines of the kit's Magic extraction rules."""
    path = Path(path) if path is not None else Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", MAGIC_TECH)
    if not path.is_file():
        raise SizingError(f"{path}: no such file, so the contact resistance of ndc is unknown")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "contact" and "ndc" in words[1].split(","):
            try:
                return float(words[2]) / 1000
            except ValueError:
                raise SizingError(f"{path}: the ndc contact resistance {words[2]!r} is not a number") from None
    raise SizingError(f"{path} has no contact line for ndc")


def switch_contacts(w, fingers=SWITCH_FINGERS):
    """licons in one source or drain region of a switch finger, as the device code places them."""
    enclosure = tech.RULES["licon.5c"]
    return len(fit(enclosure, w / fingers - enclosure, tech.RULES["licon.1"], tech.RULES["licon.2"]))


def switch_series(w, contact, fingers=SWITCH_FINGERS):
    """Contact resistance in series with an on switch of two fingers: the shared drain region, then the two
    outer source regions in parallel."""
    count = switch_contacts(w, fingers)
    if count < 1:
        raise SizingError(f"a {w:g} um switch in {fingers} fingers has no room for a contact")
    return contact / count + contact / (2 * count)


def switch(instance, drain, gate, source, w, contact):
    """A switch as the steering pair draws it: two fingers of w/2 behind the resistance of their contacts."""
    inner = f"{instance}_c"
    return [f"r{instance[1:]} {drain} {inner} {switch_series(w, contact):.3f}",
            *(nfet(f"{instance}_{f}", inner, gate, source, round(w / SWITCH_FINGERS, 4), SWITCH_L)
              for f in range(SWITCH_FINGERS))]


def device_deck(corner, m1_widths, switch_widths, out_min, dvdd_min, contact):
    body, first, second, figures = [f"vgate gate 0 {dvdd_min:g}"], ["op"], ["op"], []
    for k, w in enumerate(switch_widths):
        body += [f"vsw{k} ssw{k} 0 {out_min:.6f}", f"isw{k} 0 dsw{k} {IUNIT:g}",
                 *switch(f"xsw{k}", f"dsw{k}", "gate", f"ssw{k}", w, contact)]
        second += [f"let sw{k}_drop = v(dsw{k}) - v(ssw{k})", f"print sw{k}_drop"]
        figures.append(f"sw{k}_drop")
    for k, w in enumerate(m1_widths):
        body += [f"iref{k} 0 g{k} {IUNIT:g}", nfet(f"xref{k}", f"g{k}", f"g{k}", "0", w, M1_L, M1_FINGERS),
                 nfet(f"xm1_{k}", f"d{k}", f"g{k}", "0", w, M1_L, M1_FINGERS), f"vd{k} d{k} 0 0.25",
                 f"ic{k} 0 x{k} {IUNIT:g}", nfet(f"xm2_{k}", f"x{k}", f"x{k}", f"s{k}", M2_W, M2_L), f"vs{k} s{k} 0 0.25"]
        first += [f"let start{k} = {probe(f'xm1_{k}', 'vdsat')} + {CASCODE_MARGIN}", f"alter vd{k} dc = start{k}", f"alter vs{k} dc = start{k}"]
        second += [f"let m{k}_vdsat1 = {probe(f'xm1_{k}', 'vdsat')}", f"let m{k}_gmi = {probe(f'xm1_{k}', 'gm')} / {probe(f'xm1_{k}', 'id')}",
                   f"let m{k}_id = -i(vd{k})", f"let m{k}_vdsat2 = {probe(f'xm2_{k}', 'vdsat')}",
                   f"print m{k}_vdsat1 m{k}_gmi m{k}_id m{k}_vdsat2"]
        figures += [f"m{k}_vdsat1", f"m{k}_gmi", f"m{k}_id", f"m{k}_vdsat2"]
    return deck(f"dac6 sizing devices at {corner['name']}", corner, body, first + second), figures


def stack_deck(corner, m1_w, sw_w, out_min, candidates, contact):
    body, control, figures = [f"vdvdd dvdd 0 {corner['vdd']:g}", f"vavdd avdd 0 {corner['vdd']:g}"], ["op"], []
    for k, (w, l) in enumerate(candidates):
        body += [
            f"iref{k} avdd g{k} {IUNIT:g}",
            nfet(f"xr1_{k}", f"r{k}", f"g{k}", "0", m1_w, M1_L, M1_FINGERS),
            nfet(f"xr2_{k}", f"g{k}", f"vc{k}", f"r{k}", M2_W, M2_L),
            f"ib{k} avdd vc{k} {IUNIT:g}",
            nfet(f"xmb{k}", f"vc{k}", f"vc{k}", "0", w, l, MB_FINGERS),
            nfet(f"xm1_{k}", f"s{k}", f"g{k}", "0", m1_w, M1_L, M1_FINGERS),
            nfet(f"xm2_{k}", f"x{k}", f"vc{k}", f"s{k}", M2_W, M2_L),
            *switch(f"xm3_{k}", f"out{k}", "dvdd", f"x{k}", sw_w, contact),
            *switch(f"xm4_{k}", "avdd", "0", f"x{k}", sw_w, contact),
            f"vout{k} out{k} 0 {out_min:.6f}",
        ]
        control += [f"let c{k}_vcasc = v(vc{k})", f"let c{k}_vds1 = v(s{k})", f"let c{k}_vdsat1 = {probe(f'xm1_{k}', 'vdsat')}",
                    f"let c{k}_vds2 = v(x{k}) - v(s{k})", f"let c{k}_vdsat2 = {probe(f'xm2_{k}', 'vdsat')}",
                    f"let c{k}_iout = i(vout{k})", f"print c{k}_vcasc c{k}_vds1 c{k}_vdsat1 c{k}_vds2 c{k}_vdsat2 c{k}_iout"]
        figures += [f"c{k}_{name}" for name in ("vcasc", "vds1", "vdsat1", "vds2", "vdsat2", "iout")]
    return deck(f"dac6 sizing cascode bias at {corner['name']}", corner, body, control), figures


def _run(text, figures, scratch, name):
    return spice.run(text, Path(scratch) / name, figures)


def _full_scale():
    ifs = UNITS * IUNIT
    r_load = SWING / ifs
    step = Step("full scale", f"IFS = {UNITS} x {IUNIT * 1e6:g} uA, R = {SWING:g} V / IFS",
                [f"IFS = {ifs * 1e6:.1f} uA, R = {r_load:.1f} ohm"])
    return ifs, r_load, step


def _load(corners, r_load):
    typical = corners[TYPICAL]
    model = spice.res_high_po(typical)
    load_l = on_grid(model.length(LOAD_W, r_load, typical["temp"]))
    got = model.resistance(LOAD_W, load_l, typical["temp"])
    step = Step("load", f"{LOAD} {LOAD_W:g} um wide, R = head + Rsheet x (l + 0.247)/weff x (1 + tc1 dT + tc2 dT^2), "
                f"l for {r_load:.1f} ohm at {TYPICAL} ({typical['temp']:g} C)",
                [f"head {model.head(LOAD_W):.1f} ohm, Rsheet {model.sheet:g} ohm/sq, weff {model.weff(LOAD_W):.4f} um, "
                 f"tc1 {model.tc1:g}/K, tc2 {model.tc2:g}/K2, tnom {model.tnom:g} C",
                 f"one segment {LOAD_W:g} x {load_l:g} um, {got:.1f} ohm at {TYPICAL}"])
    return load_l, step


def _headroom(corners, load_l, ifs):
    resistance, out = lowest_out(corners, load_l, ifs)
    name = worst(out)
    corner = corners[name]
    rows = [f"{corner_name:<13} R = {resistance[corner_name]:7.1f} ohm  lowest OUT = {corner['vdd']:g} - "
            f"{ifs * resistance[corner_name]:.3f} = {out[corner_name]:.3f} V" for corner_name, corner in corners.items()]
    rows.append(f"worst {name}: R_max = {resistance[name]:.1f} ohm at {corner['temp']:g} C, lowest OUT = {out[name]:.3f} V")
    step = Step("headroom", "lowest OUT = AVDD_min - IFS x R_max, R from the res_high_po model at each corner", rows)
    return resistance, out, name, step


def _switch(results, out_min, dvdd_min, contact):
    drops = {width: max(result[f"sw{k}_drop"] for result in results.values()) for k, width in enumerate(SWITCH_WIDTHS)}
    fits = [width for width in SWITCH_WIDTHS if drops[width] < SWITCH_DROP_MAX]
    if not fits:
        raise SizingError(f"no switch up to {SWITCH_WIDTHS[-1]} um keeps Ron x 10 uA under {SWITCH_DROP_MAX * 1e3:g} mV")
    width = fits[0]
    rows = [f"W = {w:g} um in {SWITCH_FINGERS} fingers, {switch_contacts(w)} licon a region, "
            f"{switch_series(w, contact):.0f} ohm of contacts: {drops[w] * 1e3:.1f} mV" for w in SWITCH_WIDTHS if w <= width]
    rows.append(f"chosen {width:g}/{SWITCH_L:g} um, drop {drops[width] * 1e3:.1f} mV")
    step = Step("switches", f"Ron x {IUNIT * 1e6:g} uA < {SWITCH_DROP_MAX * 1e3:g} mV with the gate at DVDD_min ({dvdd_min:g} V) "
                f"and the source at the lowest OUT ({out_min:.3f} V), L = {SWITCH_L:g} um, worst of every corner; "
                f"ndc contact {contact:g} ohm from the kit's Magic extraction rules", rows)
    return width, drops[width], step


def _overdrive(results, m1_widths, switch_drop, out_min):
    target = out_min - HEADROOM_MARGIN
    sums = {}
    for k, width in enumerate(m1_widths):
        vdsat1 = max(result[f"m{k}_vdsat1"] for result in results.values())
        vdsat2 = max(result[f"m{k}_vdsat2"] for result in results.values())
        sums[width] = (vdsat1, vdsat2, vdsat1 + vdsat2 + switch_drop)
    fits = [width for width in m1_widths if sums[width][2] < target]
    if not fits:
        raise SizingError(f"no M1 up to {m1_widths[-1]:g} um closes the stack under {target:.3f} V")
    return sums, fits, target


def _overdrive_step(sums, fits, target, switch_drop, m1_w, corners):
    rows = [f"M1 {width:g}/{M1_L:g}: {vdsat1 * 1e3:.0f} + {vdsat2 * 1e3:.0f} + {switch_drop * 1e3:.0f} = {total * 1e3:.0f} mV"
            for width, (vdsat1, vdsat2, total) in sums.items() if width <= m1_w]
    if m1_w != fits[0]:
        rows.append(f"the sum is under the target from {fits[0]:g}/{M1_L:g}; the cascode step needs {m1_w:g}/{M1_L:g}")
    rows.append(f"chosen M1 {m1_w:g}/{M1_L:g} um in {M1_FINGERS} fingers, sum {sums[m1_w][2]:.3f} V < {target:.3f} V")
    return Step("overdrive", f"Vdsat(M1) + Vdsat(M2) + switch drop, worst of {', '.join(corners)}, at most lowest OUT - "
                f"{HEADROOM_MARGIN * 1e3:g} mV; M1 widened from {M1_START_W:g}/{M1_L:g} in {M1_STEP_W:g} um steps", rows)


def _unit_area(result, k, m1_w, mismatch):
    avt = mismatch.avt_mv_um
    gm_over_i = result[f"m{k}_gmi"]
    finger_w = m1_w / M1_FINGERS
    factor = mismatch.geometry_factor(finger_w, M1_L)
    sigma = gm_over_i * avt * factor * 1e-3 / math.sqrt(m1_w * M1_L)
    carry = CARRY_SIGMAS * math.sqrt(UNITS) * sigma
    if carry >= CARRY_LIMIT_LSB:
        raise SizingError(f"M1 {m1_w:g}/{M1_L:g} gives {carry:.3f} LSB at the major carry, over {CARRY_LIMIT_LSB} LSB")
    area = (CARRY_SIGMAS * math.sqrt(UNITS) * gm_over_i * avt * factor * 1e-3 / CARRY_LIMIT_LSB) ** 2
    step = Step("unit area", f"sigma(I)/I = (gm/I) x AVT / sqrt(W L), gm/I of M1 at {TYPICAL}; "
                f"{CARRY_SIGMAS} x sqrt({UNITS}) x sigma(I)/I < {CARRY_LIMIT_LSB} LSB",
                [f"AVT {avt:.3f} mV um (sw_mm_vth0 of {NFET}), gm/I {gm_over_i:.2f} /V; each finger draws its own "
                 f"threshold, scaled by the model's geometry factor {factor:.3f} at {finger_w:g}/{M1_L:g}",
                 f"M1 {m1_w:g}/{M1_L:g} um: sigma(I)/I = {sigma * 100:.3f} %, carry {carry:.3f} LSB, "
                 f"W L {m1_w * M1_L:g} um2 against at least {area:.1f} um2"])
    return gm_over_i, sigma, carry, step


def weight_sigma(sigma_unit, k):
    """sigma(I)/I of weight k of a mirror array whose gate line is set by one reference unit.

    The weight averages 2**k units, and the reference unit's own error reaches every weight through
    the gate line, so the two add in power.
    """
    return sigma_unit * math.sqrt(1 + 2.0 ** -k)


def mb_candidates():
    return [(w, on_grid(w * ratio / 100)) for w in MB_WIDTHS for ratio in MB_RATIOS]


def _margins(results, k):
    found = {}
    for name, result in results.items():
        source = result[f"c{k}_vds1"] - result[f"c{k}_vdsat1"] - CASCODE_MARGIN
        cascode = result[f"c{k}_vds2"] - result[f"c{k}_vdsat2"]
        found[name] = min(source, cascode)
    return found


def _cascode(results, avt):
    candidates = mb_candidates()
    scored = []
    for k, (w, l) in enumerate(candidates):
        margin = min(_margins(results, k).values())
        # MB's own threshold error moves VCASC one for one, so both margins must cover it.
        needed = REPLICA_SIGMAS * avt * 1e-3 / math.sqrt(w * l * MB_FINGERS)
        if margin >= needed:
            scored.append((margin, k))
    if not scored:
        return None
    margin, k = max(scored)
    picked = {name: {key: result[f"c{k}_{key}"] for key in ("vcasc", "vds1", "vdsat1", "vds2", "vdsat2", "iout")}
              for name, result in results.items()}
    return candidates[k], margin, picked


def _cascode_step(mb, margin, picked, out, avt, rejected):
    sigma = avt * 1e-3 / math.sqrt(mb[0] * mb[1] * MB_FINGERS)
    rows = [f"M1 {width:g}/{M1_L:g}: no MB in the grid holds both margins at every corner" for width in rejected]
    rows.append(f"chosen MB {mb[0]:g}/{mb[1]:g} um, {MB_FINGERS} finger, M2 {M2_W:g}/{M2_L:g} um; worst margin "
                f"{margin * 1e3:.1f} mV against {REPLICA_SIGMAS} x {sigma * 1e3:.1f} mV")
    for name, values in picked.items():
        rows.append(f"{name:<13} VCASC {values['vcasc']:.3f}  Vds(M1) {values['vds1']:.3f}  Vdsat(M1) {values['vdsat1']:.3f}  "
                    f"Vds(M2) {values['vds2']:.3f}  Vdsat(M2) {values['vdsat2']:.3f}  OUT {out[name]:.3f} V")
    widths = ", ".join(f"{w:g}" for w in MB_WIDTHS)
    return Step("cascode", f"VCASC = gate of a diode-connected MB at {IUNIT * 1e6:g} uA; with OUT at each corner's lowest OUT, "
                f"Vds(M1) - Vdsat(M1) - {CASCODE_MARGIN * 1e3:g} mV and Vds(M2) - Vdsat(M2) at least {REPLICA_SIGMAS} sigma "
                f"of MB's threshold; MB W in {widths} um, L/W {MB_RATIOS[0] / 100:g} to {MB_RATIOS[-1] / 100:g}, "
                "largest worst margin", rows)


def _each_corner(job, names):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(names, pool.map(job, names)))


def size(verbose=False, scratch=None):
    corners = load_corners()
    for name in (TYPICAL, *OVERDRIVE_CORNERS):
        if name not in corners:
            raise SizingError(f"{LIMITS} has no corner {name}")
    with tempfile.TemporaryDirectory(prefix="dac6_sizing_", dir=scratch) as folder:
        return _size(corners, folder, verbose)


def _size(corners, scratch, verbose):
    ifs, r_load, full_scale = _full_scale()
    load_l, load = _load(corners, r_load)
    resistance, out, worst_name, headroom = _headroom(corners, load_l, ifs)
    out_min = out[worst_name]
    mismatch = spice.nfet_01v8_mismatch()
    avt = mismatch.avt_mv_um

    m1_widths = [M1_START_W + M1_STEP_W * k for k in range(int(round((M1_MAX_W - M1_START_W) / M1_STEP_W)) + 1)]
    dvdd_min = min(corner["vdd"] for corner in corners.values())
    contact = contact_ohm()

    def devices_at(name):
        text, figures = device_deck(corners[name], m1_widths, SWITCH_WIDTHS, out_min, dvdd_min, contact)
        return _run(text, figures, scratch, f"devices_{name}")

    devices = _each_corner(devices_at, list(corners))
    overdrive_results = {name: devices[name] for name in OVERDRIVE_CORNERS}
    sw_w, switch_drop, switches = _switch(devices, out_min, dvdd_min, contact)
    sums, fits, target = _overdrive(overdrive_results, m1_widths, switch_drop, out_min)

    def stack_at(m1_w, name):
        text, figures = stack_deck(corners[name], m1_w, sw_w, out[name], mb_candidates(), contact)
        return _run(text, figures, scratch, f"stack_{name}_m1_{m1_w:g}")

    rejected, found = [], None
    for m1_w in fits:
        found = _cascode(_each_corner(partial(stack_at, m1_w), list(corners)), avt)
        if found:
            break
        rejected.append(m1_w)
    if not found:
        raise SizingError(f"no M1 up to {fits[-1]:g} um and no MB in the grid hold the cascode margins at every corner")
    mb, margin, bias = found
    overdrive = _overdrive_step(sums, fits, target, switch_drop, m1_w, OVERDRIVE_CORNERS)
    cascode = _cascode_step(mb, margin, bias, out, avt, rejected)
    gm_over_i, sigma, carry, unit_area = _unit_area(devices[TYPICAL], m1_widths.index(m1_w), m1_w, mismatch)

    if verbose:
        for step in (full_scale, headroom, overdrive, unit_area, cascode, switches, load):
            print(f"{step.name}: {step.rule}")
            for row in step.result:
                print(f"    {row}")
            print()

    return Sizing(
        iunit=IUNIT, units=UNITS, ifs=ifs, r_load=r_load, r_load_max=resistance[worst_name], out_min=out_min,
        worst_headroom_corner=worst_name, m1_w=on_grid(m1_w), m1_l=on_grid(M1_L), m1_fingers=M1_FINGERS,
        m2_w=on_grid(M2_W), m2_l=on_grid(M2_L), sw_w=on_grid(sw_w), sw_l=on_grid(SWITCH_L),
        mb_w=on_grid(mb[0]), mb_l=on_grid(mb[1]), mb_fingers=MB_FINGERS, load_w=on_grid(LOAD_W), load_l=load_l,
        avt_mv_um=avt, gm_over_i=gm_over_i, sigma_i_rel=sigma, carry_sigma_lsb=carry,
        overdrive_sum=sums[m1_w][2], overdrive_target=target, switch_drop=switch_drop, cascode_margin=margin,
        r_load_by_corner=resistance, out_min_by_corner=out,
        vcasc={name: values["vcasc"] for name, values in bias.items()},
        vds_m1={name: values["vds1"] for name, values in bias.items()},
        vdsat_m1={name: values["vdsat1"] for name, values in bias.items()},
        vds_m2={name: values["vds2"] for name, values in bias.items()},
        vdsat_m2={name: values["vdsat2"] for name, values in bias.items()},
    )


def save(sizing, path=OUTPUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    document = {"generator": "wakrim.sizing.dac6", **dataclasses.asdict(sizing)}
    path.write_text(json.dumps(document, indent=2) + "\n")
    return path


def load(path=OUTPUT):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path} is missing; run python3 -m wakrim.sizing.dac6 first") from None
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    names = {field.name: field.type for field in dataclasses.fields(Sizing)}
    if not isinstance(document, dict) or set(names) - set(document):
        raise SizingError(f"{path} lacks sizing values; rerun python3 -m wakrim.sizing.dac6")
    kinds = {float: (int, float), int: int, str: str, dict: dict}
    for name, kind in names.items():
        value = document[name]
        if not isinstance(value, kinds[kind]) or isinstance(value, bool):
            raise SizingError(f"{path}: {name} = {value!r} is not a {kind.__name__}")
    return Sizing(**{name: document[name] for name in names})


def main():
    try:
        sizing = size(verbose=True)
    except (SizingError, spice.SpiceError, spice.ModelError) as error:
        print(f"dac6 sizing failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {save(sizing).relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
PFET = "sky130_fd_pr__pfet_01v8"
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
MP_SIZES = ((8.0, 2.0), (12.0, 3.0), (16.0, 4.0))
# an operating point of 39 branches in one deck takes ngspice 2 s and one of 156 over a minute, so the
# stack runs in decks of 13
CHUNK = 13
MP_FINGER_W = 4.0
DECAP_W = 8.0
DECAP_L = 4.0
DECAP_LEAST = 1e-12
DECAP_FREQUENCY = 1e6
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
    mp_w: float
    mp_l: float
    mp_fingers: int
    cap_g_w: float
    cap_g_l: float
    cap_g_fingers: int
    cap_vcasc_w: float
    cap_vcasc_l: float
    cap_vcasc_fingers: int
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
    cascode_margin_needed: float
    avt_pfet_mv_um: float
    r_load_by_corner: dict
    out_min_by_corner: dict
    vcasc: dict
    vds_m1: dict
    vdsat_m1: dict
    vds_m2: dict
    vdsat_m2: dict
    vg: dict
    i_bias: dict
    vds_mn: dict
    vdsat_mn: dict
    gm_over_i_mb: dict
    gm_over_i_mp: dict
    cap_g: dict
    cap_vcasc: dict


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


def limits_table(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {what} from {path}: {error}") from None


def spec_row(path, name):
    """The one [[spec]] row of the limits file that carries `name`."""
    rows = [row for row in limits_table(path, name).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise SizingError(f"{path} holds {len(rows)} rows named {name}, expected one")
    return rows[0]


def load_corners(path=LIMITS):
    found = limits_table(path, "the corners").get("corner", [])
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


def magic_lines(keywords, what, path=None):
    """The kit's Magic tech file and the words of each of its lines that begins with one of `keywords`, in the
    file's order, so that the first extraction style comes first; `what` names the figure that a missing file
    leaves unknown."""
    path = Path(path) if path is not None else Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", MAGIC_TECH)
    try:
        text = path.read_text()
    except OSError as error:
        reason = "no such file" if not path.exists() else error.strerror
        raise SizingError(f"{path}: {reason}, so {what} is unknown") from None
    return path, [words for words in (line.split() for line in text.splitlines()) if words and words[0] in keywords]


def contact_ohm(path=None):
    """Resistance of one n-diffusion licon, from the contact lines of the kit's Magic extraction rules."""
    path, lines = magic_lines(("contact",), "the contact resistance of ndc", path)
    for words in lines:
        if len(words) == 3 and "ndc" in words[1].split(","):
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


def pprobe(instance, parameter):
    return f"@m.{instance}.m{PFET}[{parameter}]"


def pfet(instance, drain, gate, source, w, l, fingers=1, bulk="avdd"):
    return f"{instance} {drain} {gate} {source} {bulk} {PFET} w={w:g} l={l:g} nf={fingers}"


def mp_fingers(w):
    return max(1, int(round(w / MP_FINGER_W)))


def bias_branch(k, gate, vcasc, m1_w, mb, mp):
    """MN copies the unit's M1 from the gate line, MP1 and MP2 mirror its current into the diode MB."""
    return [
        nfet(f"xmn{k}", f"a{k}", gate, "0", m1_w, M1_L, M1_FINGERS),
        pfet(f"xmp1_{k}", f"a{k}", f"a{k}", "avdd", mp[0], mp[1], mp_fingers(mp[0])),
        pfet(f"xmp2_{k}", f"b{k}", f"a{k}", "avdd", mp[0], mp[1], mp_fingers(mp[0])),
        f"vib{k} b{k} {vcasc} 0",
        nfet(f"xmb{k}", vcasc, vcasc, "0", mb[0], mb[1], MB_FINGERS),
    ]


STACK_FIGURES = ("vcasc", "vds1", "vdsat1", "vds2", "vdsat2", "iout", "vg", "ib", "vdsn", "vdsatn", "gmib", "gmip")


def stack_deck(corner, m1_w, sw_w, out_min, candidates, contact, start=0):
    body, control, figures = [f"vdvdd dvdd 0 {corner['vdd']:g}", f"vavdd avdd 0 {corner['vdd']:g}"], ["op"], []
    for k, (mb, mp) in enumerate(candidates, start):
        body += [
            f"iref{k} avdd g{k} {IUNIT:g}",
            nfet(f"xr1_{k}", f"r{k}", f"g{k}", "0", m1_w, M1_L, M1_FINGERS),
            nfet(f"xr2_{k}", f"g{k}", f"vc{k}", f"r{k}", M2_W, M2_L),
            *bias_branch(k, f"g{k}", f"vc{k}", m1_w, mb, mp),
            nfet(f"xm1_{k}", f"s{k}", f"g{k}", "0", m1_w, M1_L, M1_FINGERS),
            nfet(f"xm2_{k}", f"x{k}", f"vc{k}", f"s{k}", M2_W, M2_L),
            *switch(f"xm3_{k}", f"out{k}", "dvdd", f"x{k}", sw_w, contact),
            *switch(f"xm4_{k}", "avdd", "0", f"x{k}", sw_w, contact),
            f"vout{k} out{k} 0 {out_min:.6f}",
        ]
        control += [f"let c{k}_vcasc = v(vc{k})", f"let c{k}_vds1 = v(s{k})", f"let c{k}_vdsat1 = {probe(f'xm1_{k}', 'vdsat')}",
                    f"let c{k}_vds2 = v(x{k}) - v(s{k})", f"let c{k}_vdsat2 = {probe(f'xm2_{k}', 'vdsat')}",
                    f"let c{k}_iout = i(vout{k})", f"let c{k}_vg = v(g{k})", f"let c{k}_ib = i(vib{k})",
                    f"let c{k}_vdsn = v(a{k})", f"let c{k}_vdsatn = {probe(f'xmn{k}', 'vdsat')}",
                    f"let c{k}_gmib = {probe(f'xmb{k}', 'gm')} / {probe(f'xmb{k}', 'id')}",
                    f"let c{k}_gmip = abs({pprobe(f'xmp1_{k}', 'gm')} / {pprobe(f'xmp1_{k}', 'id')})",
                    "print " + " ".join(f"c{k}_{name}" for name in STACK_FIGURES)]
        figures += [f"c{k}_{name}" for name in STACK_FIGURES]
    return deck(f"dac6 sizing cascode bias at {corner['name']}", corner, body, control), figures


def decap_deck(corner, bias):
    """One decap finger of DECAP_W/DECAP_L on AVSS, its gate at each net's bias; C from the gate's admittance."""
    body, control, figures = [], ["ac lin 1 {0:g} {0:g}".format(DECAP_FREQUENCY)], []
    for net, volts in bias.items():
        body += [f"v{net} {net} 0 dc {volts:.6f} ac 1", nfet(f"xc{net}", "0", net, "0", DECAP_W, DECAP_L)]
        control += [f"let cap_{net} = -imag(i(v{net})) / (2 * pi * {DECAP_FREQUENCY:g})", f"print cap_{net}"]
        figures.append(f"cap_{net}")
    return deck(f"dac6 sizing decap at {corner['name']}", corner, body, control), figures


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
    sigma = unit_sigma(gm_over_i, m1_w, mismatch)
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


def candidates(mp):
    return [(mb, mp) for mb in mb_candidates()]


def _margins(results, k):
    found = {}
    for name, result in results.items():
        source = result[f"c{k}_vds1"] - result[f"c{k}_vdsat1"] - CASCODE_MARGIN
        cascode = result[f"c{k}_vds2"] - result[f"c{k}_vdsat2"]
        found[name] = min(source, cascode)
    return found


def branch_sigma(sigma_unit, avt_pfet, mp, gm_over_i_pfet):
    """sigma(I)/I of MB's current: MN's own error, as one unit's, and MP1 against MP2."""
    pfet = gm_over_i_pfet * avt_pfet * 1e-3 / math.sqrt(mp[0] * mp[1])
    return math.sqrt(sigma_unit**2 + 2 * pfet**2)


def needed_margin(avt, mb, sigma_current, gm_over_i_mb):
    """MB's threshold error moves VCASC one for one, and its current error by sigma(I)/I over its gm/I, so
    both margins must cover the two together."""
    threshold = avt * 1e-3 / math.sqrt(mb[0] * mb[1] * MB_FINGERS)
    return REPLICA_SIGMAS * math.sqrt(threshold**2 + (sigma_current / gm_over_i_mb) ** 2)


def _needed(results, k, mb, mp, avt, avt_pfet, sigma_unit):
    return max(needed_margin(avt, mb, branch_sigma(sigma_unit, avt_pfet, mp, result[f"c{k}_gmip"]), result[f"c{k}_gmib"])
               for result in results.values())


def _saturated(results, k):
    return all(result[f"c{k}_vdsn"] - result[f"c{k}_vdsatn"] >= CASCODE_MARGIN for result in results.values())


def choose(scored):
    """Among (pfet area, margin, needed, k), the smallest pfet for which some MB holds its needed margin,
    then the MB with the largest worst margin."""
    holding = [row for row in scored if row[1] >= row[2]]
    if not holding:
        return None
    area = min(row[0] for row in holding)
    return max((row for row in holding if row[0] == area), key=lambda row: row[1])


def _cascode(results, found, avt, avt_pfet, sigma_unit):
    scored = []
    for k, (mb, mp) in enumerate(found):
        if not _saturated(results, k):
            continue
        margin = min(_margins(results, k).values())
        scored.append((mp[0] * mp[1], margin, _needed(results, k, mb, mp, avt, avt_pfet, sigma_unit), k))
    best = choose(scored)
    if best is None:
        return None
    _, margin, needed, k = best
    picked = {name: {key: result[f"c{k}_{key}"] for key in STACK_FIGURES} for name, result in results.items()}
    return found[k], margin, needed, picked


def _cascode_step(mb, mp, margin, needed, picked, out, avt, avt_pfet, sigma_unit, rejected, smaller):
    threshold = avt * 1e-3 / math.sqrt(mb[0] * mb[1] * MB_FINGERS)
    rows = [f"M1 {width:g}/{M1_L:g}: no MB and pfet in the grid hold both margins at every corner" for width in rejected]
    rows += [f"pfets {w:g}/{l:g}: no MB in the grid holds its needed margin at every corner" for w, l in smaller]
    rows.append(f"chosen MB {mb[0]:g}/{mb[1]:g} um, {MB_FINGERS} finger, M2 {M2_W:g}/{M2_L:g} um; MP1 and MP2 "
                f"{mp[0]:g}/{mp[1]:g} um in {mp_fingers(mp[0])} fingers (AVT {avt_pfet:.3f} mV um)")
    for name, values in picked.items():
        current = branch_sigma(sigma_unit, avt_pfet, mp, values["gmip"])
        rows.append(f"{name:<13} I(MB) {values['ib'] * 1e6:6.3f} uA  Vds(MN) {values['vdsn']:.3f}  Vdsat(MN) "
                    f"{values['vdsatn']:.3f}  gm/I MB {values['gmib']:.2f} MP {values['gmip']:.2f} /V  sigma(I)/I "
                    f"{current * 100:.3f} %  needed {needed_margin(avt, mb, current, values['gmib']) * 1e3:.1f} mV")
    rows.append(f"worst margin {margin * 1e3:.1f} mV against {REPLICA_SIGMAS} x sqrt(sigma_Vt(MB)^2 + (sigma(I)/I / "
                f"(gm/I)_MB)^2) = {needed * 1e3:.1f} mV, sigma_Vt(MB) {threshold * 1e3:.2f} mV, MN's sigma(I)/I "
                f"{sigma_unit * 100:.3f} %")
    for name, values in picked.items():
        rows.append(f"{name:<13} VCASC {values['vcasc']:.3f}  Vds(M1) {values['vds1']:.3f}  Vdsat(M1) {values['vdsat1']:.3f}  "
                    f"Vds(M2) {values['vds2']:.3f}  Vdsat(M2) {values['vdsat2']:.3f}  OUT {out[name]:.3f} V")
    widths = ", ".join(f"{w:g}" for w in MB_WIDTHS)
    pfets = ", ".join(f"{w:g}/{l:g}" for w, l in MP_SIZES)
    return Step("cascode", f"VCASC = gate of a diode-connected MB fed by MN, a copy of M1 on the gate line, through the "
                f"pfet mirror MP1 and MP2; with OUT at each corner's lowest OUT, Vds(M1) - Vdsat(M1) - "
                f"{CASCODE_MARGIN * 1e3:g} mV and Vds(M2) - Vdsat(M2) at least {REPLICA_SIGMAS} sigma of VCASC from "
                f"MB's threshold and the branch's current error, and Vds(MN) - Vdsat(MN) at least "
                f"{CASCODE_MARGIN * 1e3:g} mV; MB W in {widths} um, L/W {MB_RATIOS[0] / 100:g} to "
                f"{MB_RATIOS[-1] / 100:g}, pfets {pfets} um tried from the smallest; the first pfet that holds, then the largest worst margin",
                rows)


def unit_sigma(gm_over_i, m1_w, mismatch):
    factor = mismatch.geometry_factor(m1_w / M1_FINGERS, M1_L)
    return gm_over_i * mismatch.avt_mv_um * factor * 1e-3 / math.sqrt(m1_w * M1_L)


def decap_fingers(per_finger):
    """Fingers of DECAP_W/DECAP_L for at least DECAP_LEAST at the corner of the least capacitance."""
    least = min(per_finger.values())
    if least <= 0:
        raise SizingError(f"a decap finger reads {least:g} F")
    return int(math.ceil(DECAP_LEAST / least - 1e-9))


def _decaps(results):
    fingers = {net: decap_fingers({name: result[f"cap_{net}"] for name, result in results.items()})
               for net in ("g", "vcasc")}
    totals = {net: {name: fingers[net] * result[f"cap_{net}"] for name, result in results.items()} for net in fingers}
    return fingers, totals


def _decap_step(fingers, totals, picked, results):
    rows = []
    for name, result in results.items():
        rows.append(f"{name:<13} G at {picked[name]['vg']:.3f} V: {result['cap_g'] * 1e15:6.1f} fF a finger, "
                    f"{totals['g'][name] * 1e12:.3f} pF;  VCASC at {picked[name]['vcasc']:.3f} V: "
                    f"{result['cap_vcasc'] * 1e15:6.1f} fF a finger, {totals['vcasc'][name] * 1e12:.3f} pF")
    for net, label in (("g", "G"), ("vcasc", "VCASC")):
        worst_name = min(totals[net], key=totals[net].get)
        rows.append(f"{label}: {fingers[net]} fingers of {DECAP_W:g}/{DECAP_L:g} um, least {totals[net][worst_name] * 1e12:.3f} pF "
                    f"at {worst_name}")
    return Step("decaps", f"nfet MOS capacitors from G and VCASC to AVSS, gate capacitance of the kit model at "
                f"{DECAP_FREQUENCY / 1e6:g} MHz with the gate at the net's bias of each corner, at least "
                f"{DECAP_LEAST * 1e12:g} pF at every corner", rows)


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
    avt_pfet = spice.pfet_01v8_mismatch().avt_mv_um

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

    def stack(m1_w, found):
        chunks = [(name, start) for name in corners for start in range(0, len(found), CHUNK)]

        def job(chunk):
            name, start = chunk
            text, figures = stack_deck(corners[name], m1_w, sw_w, out[name], found[start:start + CHUNK], contact, start)
            return _run(text, figures, scratch, f"stack_{name}_m1_{m1_w:g}_{found[0][1][0]:g}_{start}")

        results = {name: {} for name in corners}
        for (name, _), values in _each_corner(job, chunks).items():
            results[name].update(values)
        return results

    rejected, found, smaller = [], None, []
    for m1_w in fits:
        sigma_unit = unit_sigma(devices[TYPICAL][f"m{m1_widths.index(m1_w)}_gmi"], m1_w, mismatch)
        smaller = []
        for mp in sorted(MP_SIZES, key=lambda size: size[0] * size[1]):
            tried = candidates(mp)
            found = _cascode(stack(m1_w, tried), tried, avt, avt_pfet, sigma_unit)
            if found:
                break
            smaller.append(mp)
        if found:
            break
        rejected.append(m1_w)
    if not found:
        raise SizingError(f"no M1 up to {fits[-1]:g} um and no MB and pfet in the grid hold the cascode margins at "
                          "every corner")
    (mb, mp), margin, needed, bias = found
    overdrive = _overdrive_step(sums, fits, target, switch_drop, m1_w, OVERDRIVE_CORNERS)
    gm_over_i, sigma, carry, unit_area = _unit_area(devices[TYPICAL], m1_widths.index(m1_w), m1_w, mismatch)
    cascode = _cascode_step(mb, mp, margin, needed, bias, out, avt, avt_pfet, sigma, rejected, smaller)

    def decaps_at(name):
        text, figures = decap_deck(corners[name], {"g": bias[name]["vg"], "vcasc": bias[name]["vcasc"]})
        return _run(text, figures, scratch, f"decap_{name}")

    decap_results = _each_corner(decaps_at, list(corners))
    cap_fingers, cap_totals = _decaps(decap_results)
    decaps = _decap_step(cap_fingers, cap_totals, bias, decap_results)

    if verbose:
        for step in (full_scale, headroom, overdrive, unit_area, cascode, decaps, switches, load):
            print(f"{step.name}: {step.rule}")
            for row in step.result:
                print(f"    {row}")
            print()

    def by_corner(key):
        return {name: values[key] for name, values in bias.items()}

    return Sizing(
        iunit=IUNIT, units=UNITS, ifs=ifs, r_load=r_load, r_load_max=resistance[worst_name], out_min=out_min,
        worst_headroom_corner=worst_name, m1_w=on_grid(m1_w), m1_l=on_grid(M1_L), m1_fingers=M1_FINGERS,
        m2_w=on_grid(M2_W), m2_l=on_grid(M2_L), sw_w=on_grid(sw_w), sw_l=on_grid(SWITCH_L),
        mb_w=on_grid(mb[0]), mb_l=on_grid(mb[1]), mb_fingers=MB_FINGERS,
        mp_w=on_grid(mp[0]), mp_l=on_grid(mp[1]), mp_fingers=mp_fingers(mp[0]),
        cap_g_w=on_grid(DECAP_W), cap_g_l=on_grid(DECAP_L), cap_g_fingers=cap_fingers["g"],
        cap_vcasc_w=on_grid(DECAP_W), cap_vcasc_l=on_grid(DECAP_L), cap_vcasc_fingers=cap_fingers["vcasc"],
        load_w=on_grid(LOAD_W), load_l=load_l,
        avt_mv_um=avt, gm_over_i=gm_over_i, sigma_i_rel=sigma, carry_sigma_lsb=carry,
        overdrive_sum=sums[m1_w][2], overdrive_target=target, switch_drop=switch_drop, cascode_margin=margin,
        cascode_margin_needed=needed, avt_pfet_mv_um=avt_pfet,
        r_load_by_corner=resistance, out_min_by_corner=out,
        vcasc=by_corner("vcasc"), vds_m1=by_corner("vds1"), vdsat_m1=by_corner("vdsat1"),
        vds_m2=by_corner("vds2"), vdsat_m2=by_corner("vdsat2"), vg=by_corner("vg"),
        i_bias=by_corner("ib"), vds_mn=by_corner("vdsn"), vdsat_mn=by_corner("vdsatn"), gm_over_i_mb=by_corner("gmib"),
        gm_over_i_mp=by_corner("gmip"),
        cap_g=cap_totals["g"], cap_vcasc=cap_totals["vcasc"],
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

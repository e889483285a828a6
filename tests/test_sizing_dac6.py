import dataclasses
import json
import math

import pytest

from wakrim import spice
from wakrim.sizing import dac6

CORNER = "ff_hot_low"


@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    return dac6.size(scratch=tmp_path_factory.mktemp("sizing"))


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


# hand numbers
def test_full_scale(sizing):
    assert sizing.ifs == pytest.approx(630e-6, rel=1e-9)
    assert sizing.r_load == pytest.approx(1587.3, abs=0.05)
    assert sizing.units == 63 and sizing.iunit == pytest.approx(10e-6)


def test_headroom_against_the_architecture(sizing):
    # 1918 ohm and 0.411 V were taken with a 5.7 um load; the 5 nm grid gives 5.685 um, 4 ohm and 3 mV apart
    assert sizing.worst_headroom_corner == CORNER
    assert sizing.r_load_max == pytest.approx(1918, abs=10)
    assert sizing.out_min == pytest.approx(0.411, abs=0.005)
    assert sizing.out_min == pytest.approx(1.62 - sizing.ifs * sizing.r_load_max, abs=1e-9)


def test_headroom_by_hand(sizing):
    weff = 1.41 - 0.001 - 2e6 * 5.5e-9
    head = 345.8312 * 1.125 / (weff + 0.1558)
    body = 370 * (sizing.load_l + 0.247) / weff * (1 + 0.514e-3 * 95 + 0.122e-5 * 95**2)
    assert sizing.r_load_max == pytest.approx(head + body, abs=0.5)


def test_load_length(sizing):
    assert sizing.load_w == 1.41
    assert sizing.load_l == pytest.approx(5.7, abs=0.05)
    typical = dac6.load_corners()["tt"]
    model = spice.res_high_po(typical)
    assert model.resistance(1.41, sizing.load_l, 27) == pytest.approx(1587.3, abs=2.0)


def test_avt(sizing):
    assert sizing.avt_mv_um == pytest.approx(3.356, abs=1e-9)


def test_unit_matching(sizing):
    # hand calculation of the model's geometry factor at one 6/3 finger:
    # (0.008 x 8/3 + 0.992) (0.035 x 7/6 + 0.965) (0.056/18 + 0.999) = 1.0133 x 1.0058 x 1.0021 = 1.0214
    assert (sizing.m1_w, sizing.m1_l, sizing.m1_fingers) == (12, 3, 2)
    expected = sizing.gm_over_i * 3.356e-3 * 1.0214 / math.sqrt(sizing.m1_w * sizing.m1_l)
    assert sizing.sigma_i_rel == pytest.approx(expected, rel=1e-4)
    assert 3 * math.sqrt(63) * sizing.sigma_i_rel < 0.25


def test_sizes(sizing):
    assert (sizing.m1_w, sizing.m1_l, sizing.m1_fingers) == (12.0, 3.0, 2)
    assert (sizing.m2_w, sizing.m2_l) == (4.0, 0.5)
    assert (sizing.sw_w, sizing.sw_l) == (1.2, 0.15)
    for name in ("m1_w", "m1_l", "m2_w", "m2_l", "sw_w", "sw_l", "mb_w", "mb_l", "mp_w", "mp_l", "cap_g_w", "cap_g_l",
                 "cap_vcasc_w", "cap_vcasc_l", "load_w", "load_l"):
        assert on_grid(getattr(sizing, name)), name
    assert sizing.overdrive_sum < sizing.out_min - 0.05
    assert sizing.switch_drop < 0.03


def test_cascode_margins_at_every_corner(sizing):
    assert set(sizing.vcasc) == set(dac6.load_corners())
    for name in sizing.vcasc:
        assert sizing.vds_m1[name] >= sizing.vdsat_m1[name] + 0.05, name
        assert sizing.vds_m2[name] >= sizing.vdsat_m2[name], name
        assert 0.8 < sizing.vcasc[name] < 1.2, name


# worst-corner pick
def test_worst_pick_in_both_orders():
    assert dac6.worst({"ss_hot_low": 0.432, "ff_hot_low": 0.414}) == "ff_hot_low"
    assert dac6.worst({"ff_hot_low": 0.414, "ss_hot_low": 0.432}) == "ff_hot_low"
    assert dac6.worst({"ss_hot_low": 0.414, "ff_hot_low": 0.432}) == "ss_hot_low"
    assert dac6.worst({"ff_hot_low": 0.432, "ss_hot_low": 0.414}) == "ss_hot_low"
    with pytest.raises(dac6.SizingError):
        dac6.worst({})


def test_worst_pick_from_the_kit_in_both_orders():
    hot = {"name": "hot", "process": "ff", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high"}
    cold = {"name": "cold", "process": "ff", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}
    for table in ({"hot": hot, "cold": cold}, {"cold": cold, "hot": hot}):
        resistance, out = dac6.lowest_out(table, 5.685, 630e-6)
        assert resistance["hot"] > resistance["cold"]
        assert dac6.worst(out) == "hot"
    low_supply = dict(cold, name="low", vdd=1.5)
    resistance, out = dac6.lowest_out({"hot": hot, "low": low_supply}, 5.685, 630e-6)
    assert dac6.worst(out) == "low"


# sizing file
def test_saved_values_round_trip(sizing, tmp_path):
    path = dac6.save(sizing, tmp_path / "dac6.json")
    assert dac6.load(path) == sizing


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(dac6.SizingError, match="missing"):
        dac6.load(tmp_path / "dac6.json")


def test_load_fails_on_a_garbled_file(sizing, tmp_path):
    path = tmp_path / "dac6.json"
    path.write_text('{"m1_w": 12.0,')
    with pytest.raises(dac6.SizingError):
        dac6.load(path)
    document = dataclasses.asdict(sizing)
    del document["vcasc"]
    path.write_text(json.dumps(document))
    with pytest.raises(dac6.SizingError):
        dac6.load(path)
    document = dict(dataclasses.asdict(sizing), m1_w="12")
    path.write_text(json.dumps(document))
    with pytest.raises(dac6.SizingError, match="m1_w"):
        dac6.load(path)


# unit schematic against the sizing operating point
def unit_schematic(sizing, vdd):
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8"
    others = (sizing.units - 1) * sizing.iunit
    return [
        f"vavdd avdd 0 {vdd}",
        f"vdvdd dvdd 0 {vdd}",
        f"iref avdd g {sizing.iunit}",
        f"xr1 r g 0 0 {nfet} w={sizing.m1_w} l={sizing.m1_l} nf={sizing.m1_fingers}",
        f"xr2 g vcasc r 0 {nfet} w={sizing.m2_w} l={sizing.m2_l}",
        f"xmn pg g 0 0 {nfet} w={sizing.m1_w} l={sizing.m1_l} nf={sizing.m1_fingers}",
        f"xmp1 pg pg avdd avdd {pfet} w={sizing.mp_w} l={sizing.mp_l} nf={sizing.mp_fingers}",
        f"xmp2 vcasc pg avdd avdd {pfet} w={sizing.mp_w} l={sizing.mp_l} nf={sizing.mp_fingers}",
        f"xmb vcasc vcasc 0 0 {nfet} w={sizing.mb_w} l={sizing.mb_l} nf={sizing.mb_fingers}",
        f"xm1 s g 0 0 {nfet} w={sizing.m1_w} l={sizing.m1_l} nf={sizing.m1_fingers}",
        f"xm2 x vcasc s 0 {nfet} w={sizing.m2_w} l={sizing.m2_l}",
        f"xm3 outunit dvdd x 0 {nfet} w={sizing.sw_w} l={sizing.sw_l}",
        f"xm4 outb 0 x 0 {nfet} w={sizing.sw_w} l={sizing.sw_l}",
        "vunit out outunit 0",
        f"iothers out 0 {others}",
        f"xload avdd out 0 sky130_fd_pr__res_high_po w={sizing.load_w} l={sizing.load_l}",
        f"xloadb avdd outb 0 sky130_fd_pr__res_high_po w={sizing.load_w} l={sizing.load_l}",
    ]


def test_unit_operating_point_at_ff_hot_low(sizing, tmp_path):
    corner = dac6.load_corners()[CORNER]
    probe = "@m.{}.msky130_fd_pr__nfet_01v8[{}]"
    control = [
        "op",
        "let out_v = v(out)", "let vcasc_v = v(vcasc)", "let vds1 = v(s)", "let vds2 = v(x) - v(s)",
        "let drop = v(out) - v(x)", "let iunit = i(vunit)", "let vg_v = v(g)",
        f"let vdsat1 = {probe.format('xm1', 'vdsat')}", f"let vdsat2 = {probe.format('xm2', 'vdsat')}",
        "print out_v vcasc_v vds1 vds2 drop iunit vdsat1 vdsat2 vg_v",
    ]
    deck = "\n".join(["* dac6 unit at ff_hot_low", spice.model_header(corner).rstrip(), *unit_schematic(sizing, corner["vdd"]),
                      ".control", *control, ".endc", ".end", ""])
    point = spice.run(deck, tmp_path, ["out_v", "vcasc_v", "vds1", "vds2", "drop", "iunit", "vdsat1", "vdsat2"])

    assert point["out_v"] == pytest.approx(sizing.out_min, abs=0.003)
    assert point["iunit"] == pytest.approx(sizing.iunit, rel=0.02)
    assert point["vcasc_v"] == pytest.approx(sizing.vcasc[CORNER], abs=0.002)
    assert point["vg_v"] == pytest.approx(sizing.vg[CORNER], abs=0.002)
    assert point["vds1"] == pytest.approx(sizing.vds_m1[CORNER], abs=0.002)
    assert point["vdsat1"] == pytest.approx(sizing.vdsat_m1[CORNER], abs=0.002)
    assert point["vds2"] == pytest.approx(sizing.vds_m2[CORNER], abs=0.005)
    assert point["drop"] <= sizing.switch_drop + 0.001
    assert point["vds1"] >= point["vdsat1"] + 0.05
    assert point["vds2"] >= point["vdsat2"]
    assert point["vdsat1"] + point["vdsat2"] + point["drop"] <= point["out_v"] - 0.05


def test_contact_resistance_read_from_the_kit():
    assert dac6.contact_ohm() == pytest.approx(185.0)


@pytest.mark.parametrize("text, message", [
    ("extract\n  contact pdc,psc 585000\nend\n", "no contact line for ndc"),
    ("extract\n  contact ndc,nsc 185k\nend\n", "is not a number"),
])
def test_contact_line_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "nokit.tech"
    path.write_text(text)
    with pytest.raises(dac6.SizingError, match=message):
        dac6.contact_ohm(path)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(dac6.SizingError, match="no such file"):
        dac6.contact_ohm(tmp_path / "nokit.tech")


def test_tech_lines_by_keyword_in_the_file_order(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text("extract\n style one\n  contact ndc 185000\n  cap x\n style two\n  contact ndc 200000\nend\n")
    assert dac6.magic_lines(("contact",), "the test", path) == (path, [["contact", "ndc", "185000"],
                                                                       ["contact", "ndc", "200000"]])
    assert dac6.contact_ohm(path) == pytest.approx(185.0)


def test_tech_file_that_is_a_folder_fails(tmp_path):
    with pytest.raises(dac6.SizingError, match="the test is unknown"):
        dac6.magic_lines(("contact",), "the test", tmp_path)


# rows of the limits file
def test_spec_row_of_the_locked_limits():
    assert dac6.spec_row(dac6.LIMITS, "B5")["min"] == 40


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "B4"\nmax = 50\n', "0 rows named B5"),
    ('[[spec]]\nname = "B5"\nmin = 40\n[[spec]]\nname = "B5"\nmin = 30\n', "2 rows named B5"),
    ('[[spec]\nname = "B5"\n', "cannot read B5"),
])
def test_spec_row_other_than_one_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(dac6.SizingError, match=message):
        dac6.spec_row(path, "B5")


def test_spec_row_of_a_missing_file_fails(tmp_path):
    with pytest.raises(dac6.SizingError, match="cannot read B5"):
        dac6.spec_row(tmp_path / "absent.toml", "B5")


def test_corners_of_a_garbled_file_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(dac6.SizingError, match="cannot read the corners"):
        dac6.load_corners(path)


@pytest.mark.parametrize("w, count", [(0.57, 0), (0.58, 1), (1.25, 1), (1.26, 2)])
def test_contacts_a_region_just_past_each_step(w, count):
    # a finger of w/2 takes one licon from 0.29 um and two from 0.63 um (0.06 + 0.17 + 0.17 + 0.17 + 0.06)
    assert dac6.switch_contacts(w) == count


def test_series_contacts_by_hand():
    # shared drain region with one licon, then two source regions in parallel
    assert dac6.switch_series(1.2, 185.0) == pytest.approx(185.0 + 92.5)
    assert dac6.switch_series(1.4, 185.0) == pytest.approx(92.5 + 46.25)
    with pytest.raises(dac6.SizingError, match="no room for a contact"):
        dac6.switch_series(0.5, 185.0)


# cascode bias branch
def test_pfet_avt():
    pfet = spice.pfet_01v8_mismatch()
    assert pfet.avt_mv_um == pytest.approx(5.856, abs=1e-9)
    assert pfet.geometry_factor(4, 3) == 1


def nokit(folder, delvto, coefficient="5.856e-03"):
    continuous = folder / "continuous"
    continuous.mkdir()
    (continuous / "models_fet.spice").write_text(
        ".subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1\n"
        f".param  l = 1 w = 1 nf = 1\nMsky130_fd_pr__pfet_01v8 d g s b pshort_model l = {{l}} w = {{w}}\n"
        f"+ delvto = {{{delvto}}}\n.ends\n")
    (continuous / "models_global.spice").write_text(
        f".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = {coefficient} ;  Pmos VT\n")
    return folder


KIT_DELVTO = ("(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)+"
              "sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")


def test_pfet_reader_on_a_copy_of_the_kit_s_form(tmp_path):
    assert spice.pfet_01v8_mismatch(nokit(tmp_path, KIT_DELVTO)).avt_mv_um == pytest.approx(5.856)


@pytest.mark.parametrize("delvto, coefficient, message", [
    # the term inside the geometry factors would scale with them, which the reader does not model
    ("(sw_vth0_sky130_fd_pr__pfet_01v8+sw_mm_vth0_sky130_fd_pr__pfet_01v8*AGAUSS(0,1.0,1)/sqrt(l*w*mult))*(0.0230*8/l+0.9770)",
     "5.856e-03", "outside its geometry factors"),
    ("(sw_vth0_sky130_fd_pr__pfet_01v8)*(0.0230*8/l+0.9770)", "5.856e-03", "outside its geometry factors"),
    (KIT_DELVTO, "5.856e-3x", "not a number"),
    (KIT_DELVTO, "5.856e+03", "plausible"),
])
def test_pfet_reader_refuses_another_form(tmp_path, delvto, coefficient, message):
    with pytest.raises(spice.ModelError, match=message):
        spice.pfet_01v8_mismatch(nokit(tmp_path, delvto, coefficient))


def test_pfet_reader_without_a_model_file_fails(tmp_path):
    with pytest.raises(spice.ModelError):
        spice.pfet_01v8_mismatch(tmp_path)


def test_branch_sigma_by_hand():
    # MN as one unit, 0.747 %; each pfet 5.93 /V x 5.856 mV um / sqrt(12 x 3 um2) = 0.5788 %, two of them
    assert dac6.branch_sigma(0.00747, 5.856, (12, 3), 5.93) == pytest.approx(
        math.sqrt(0.00747**2 + 2 * 0.005788**2), rel=1e-3)
    assert dac6.branch_sigma(0.00747, 5.856, (12, 3), 5.93) == pytest.approx(0.011081, rel=1e-3)


def test_needed_margin_by_hand():
    # MB 2/3.7: 3.356 mV um / sqrt(7.4 um2) = 1.2337 mV; 1.1081 % over 3.58 /V = 3.0952 mV;
    # 2 x sqrt(1.2337^2 + 3.0952^2) mV = 6.664 mV
    assert dac6.needed_margin(3.356, (2, 3.7), 0.011081, 3.58) == pytest.approx(6.664e-3, rel=1e-3)
    # without the branch's error only MB's threshold is left, as in the rule before the branch
    assert dac6.needed_margin(3.356, (2, 3.7), 0.0, 3.58) == pytest.approx(2 * 1.2337e-3, rel=1e-3)


def test_margin_just_short_is_rejected():
    needed = 6.664e-3
    assert dac6.choose([(36, needed - 1e-6, needed, 0)]) is None
    assert dac6.choose([(36, needed, needed, 0)]) == (36, needed, needed, 0)


def test_choice_takes_the_smallest_pfet_then_the_largest_margin_in_both_orders():
    small_low, small_high, large = (16, 0.007, 0.006, 0), (16, 0.008, 0.006, 1), (36, 0.012, 0.005, 2)
    short = (9, 0.005, 0.006, 3)
    for rows in ([small_low, small_high, large, short], [short, large, small_high, small_low]):
        assert dac6.choose(rows) == small_high
    assert dac6.choose([large, short]) == large
    assert dac6.choose([short]) is None


def test_branch_holds_the_margins_at_every_corner(sizing):
    assert sizing.cascode_margin >= sizing.cascode_margin_needed
    threshold = sizing.avt_mv_um * 1e-3 / math.sqrt(sizing.mb_w * sizing.mb_l * sizing.mb_fingers)
    assert sizing.cascode_margin_needed > 2 * threshold
    for name in dac6.load_corners():
        assert sizing.vds_mn[name] >= sizing.vdsat_mn[name] + 0.05, name
        # MN sits at a higher Vds than the reference's M1, so the branch runs a little above 10 uA
        assert 10e-6 < sizing.i_bias[name] < 10.6e-6, name


def test_needed_margin_from_the_sizing_s_figures(sizing):
    needed = {name: dac6.needed_margin(sizing.avt_mv_um, (sizing.mb_w, sizing.mb_l), dac6.branch_sigma(
        sizing.sigma_i_rel, sizing.avt_pfet_mv_um, (sizing.mp_w, sizing.mp_l), sizing.gm_over_i_mp[name]),
        sizing.gm_over_i_mb[name]) for name in dac6.load_corners()}
    assert sizing.cascode_margin_needed == pytest.approx(max(needed.values()), rel=1e-9)
    # MB's gm/I is least at the hot corners, where VCASC moves most for a current error
    assert max(needed, key=needed.get) in ("ss_hot_low", "ff_hot_low")


def test_decaps_hold_a_picofarad_at_every_corner(sizing):
    for name in dac6.load_corners():
        for total, fingers, w, l in ((sizing.cap_g[name], sizing.cap_g_fingers, sizing.cap_g_w, sizing.cap_g_l),
                                     (sizing.cap_vcasc[name], sizing.cap_vcasc_fingers, sizing.cap_vcasc_w,
                                      sizing.cap_vcasc_l)):
            assert total >= 1e-12, name
            # against the oxide alone, 3.9 x 8.854e-12 F/m / 4.15 nm = 8.3 fF/um2
            assert 0.6 * 8.3e-15 < total / (fingers * w * l) < 8.3e-15, name


def test_decap_fingers_round_up_in_both_orders():
    assert dac6.decap_fingers({"a": 0.2e-12, "b": 0.25e-12}) == 5
    assert dac6.decap_fingers({"b": 0.25e-12, "a": 0.2e-12}) == 5
    assert dac6.decap_fingers({"a": 0.1999e-12}) == 6
    with pytest.raises(dac6.SizingError):
        dac6.decap_fingers({"a": 0.0})

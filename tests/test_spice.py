import os
import tomllib
from pathlib import Path

import pytest

from wakrim import spice

ROOT = Path(__file__).resolve().parents[1]
KIT = spice.kit_folder()


def corners():
    with open(ROOT / "signoff" / "dac.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def copy_of_kit(folder, replaced):
    combined = folder / "combined"
    (combined / "continuous").mkdir(parents=True)
    for name in ("sky130.lib.spice", "corners", "rescap"):
        (combined / name).symlink_to(KIT / name)
    for path in (KIT / "continuous").iterdir():
        if path.name in replaced:
            if replaced[path.name] is not None:
                (combined / "continuous" / path.name).write_text(replaced[path.name])
        else:
            (combined / "continuous" / path.name).symlink_to(path)
    return combined


# model header
def test_header_matches_signoff_at_ss_hot_low():
    combined = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined"
    expected = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_ss.spice",
        f".include {combined}/continuous/parameters_res_high.spice",
        f".include {combined}/continuous/parameters_cap_high.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_fet.spice",
        f".include {combined}/continuous/models_bjt.spice",
        f".include {combined}/continuous/models_diodes.spice",
        f".include {combined}/continuous/models_resistors.spice",
        f".include {combined}/continuous/models_capacitors.spice",
        f".include {combined}/corners/ss.spice",
        f".include {combined}/corners/ss/specialized_cells.spice",
        f".include {combined}/rescap/res_high__cap_high.spice",
        f".include {combined}/rescap/res_high__cap_high__lin.spice",
        ".option seed=1",
        ".temp 125",
        ".param vdd=1.62",
    ]
    assert spice.model_header(corners()["ss_hot_low"]).split("\n")[:-1] == expected


def test_header_keeps_typical_passives_at_tt():
    text = spice.model_header(corners()["tt"])
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text
    assert "parameters_fet_tt.spice" in text and ".temp 27" in text


def test_header_refuses_bad_corners():
    with pytest.raises(ValueError):
        spice.model_header({"name": "x", "process": "nokit", "vdd": 1.8, "temp": 27})
    with pytest.raises(ValueError):
        spice.model_header({"name": "x", "process": "tt", "vdd": 1.8, "temp": 27, "res": "high"})


# ngspice runs
def divider(lines="print half"):
    return f"* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\n{lines}\n.endc\n.end\n"


def test_run_reads_a_figure(tmp_path):
    assert spice.run(divider(), tmp_path, ["half"])["half"] == pytest.approx(0.5, abs=1e-9)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_fails_on_an_error_line(tmp_path):
    deck = "* broken\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_run_fails_on_a_figure_not_printed(tmp_path):
    with pytest.raises(spice.SpiceError, match="whole"):
        spice.run(divider(), tmp_path, ["half", "whole"])


def test_run_fails_on_a_nan_figure(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(divider("echo half = nan"), tmp_path, ["half"])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(divider(), tmp_path, ["half"])


def test_values_parser():
    text = "half = 5.0000000000e-01\nNote: x = y\nconst.vdd = 1.8\nlast = 2\nlast = -3e-3\nsize = 12 bytes.\n"
    assert spice.values(text) == {"half": 0.5, "vdd": 1.8, "last": -0.003}


# kit parameters
def test_avt_of_nfet_01v8():
    assert spice.avt_nfet_01v8() == pytest.approx(3.356, abs=1e-9)


def test_res_high_po_parameters():
    table = corners()
    nominal = spice.res_high_po(table["tt"])
    high = spice.res_high_po(table["ff_hot_low"])
    low = spice.res_high_po(table["ff_cold_high"])
    assert (nominal.sheet, high.sheet, low.sheet) == pytest.approx((325.0, 370.0, 277.0))
    assert (nominal.head_sheet, high.head_sheet) == pytest.approx((345.8312, 345.8312 * 1.125))
    assert nominal.tc1 == pytest.approx(0.514e-3) and nominal.tnom == 30
    assert high.weff(1.41) == pytest.approx(1.41 - 0.001 - 0.011, abs=1e-6)


def test_res_high_po_matches_ngspice(tmp_path):
    corner = corners()["ff_hot_low"]
    length = 5.685
    deck = (f"* load\n{spice.model_header(corner)}vdd a 0 1\n"
            f"xr a 0 0 sky130_fd_pr__res_high_po w=1.41 l={length}\n"
            ".control\nop\nlet r_load = -1 / i(vdd)\nprint r_load\n.endc\n.end\n")
    simulated = spice.run(deck, tmp_path, ["r_load"])["r_load"]
    assert spice.res_high_po(corner).resistance(1.41, length, corner["temp"]) == pytest.approx(simulated, rel=1e-4)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.ModelError, match="PDK_ROOT"):
        spice.avt_nfet_01v8()


def test_missing_model_files(tmp_path):
    folder = copy_of_kit(tmp_path, {"models_global.spice": None, "models_resistors.spice": None})
    with pytest.raises(spice.ModelError, match="models_global"):
        spice.avt_nfet_01v8(folder)
    with pytest.raises(spice.ModelError, match="models_resistors"):
        spice.res_high_po(corners()["ff_hot_low"], folder)


def test_garbled_model_files(tmp_path):
    text = (KIT / "continuous" / "models_global.spice").read_text()
    garbled_global = text.replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3.5")
    assert garbled_global != text
    text = (KIT / "continuous" / "models_resistors.spice").read_text()
    garbled_resistors = text.replace("+ leff = {l+0.247}", "+ leff = {l+}")
    assert garbled_resistors != text
    folder = copy_of_kit(tmp_path, {"models_global.spice": garbled_global, "models_resistors.spice": garbled_resistors})
    with pytest.raises(spice.ModelError, match="sw_mm_vth0"):
        spice.avt_nfet_01v8(folder)
    with pytest.raises(spice.ModelError, match="l\\+"):
        spice.res_high_po(corners()["ff_hot_low"], folder).resistance(1.41, 5.685, 125)


def test_truncated_model_file(tmp_path):
    text = (KIT / "continuous" / "models_resistors.spice").read_text()
    cut = text[:text.index(".model rbody_model")]
    folder = copy_of_kit(tmp_path, {"models_resistors.spice": cut})
    with pytest.raises(spice.ModelError):
        spice.res_high_po(corners()["ff_hot_low"], folder)

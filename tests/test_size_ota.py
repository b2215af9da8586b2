# =============================================================================
# test_size_ota.py   checks of the OTA sizing tool
# =============================================================================

import json
import math
import os
import re
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import size_ota  # noqa: E402

FITS = os.path.join(ROOT, "fits")
FIT_FILES = ("pfet_01v8_lvt.json", "nfet_01v8_lvt.json", "pfet_01v8.json", "passives.json")
CASES = os.path.join(ROOT, "tests", "cases")
PROJECT_SPEC = os.path.join(CASES, "ota_spec.json")
COMMITTED_SIZES = os.path.join(ROOT, "sizing", "ota_sizes.json")


# -----------------------------------------------------------------------------
# Closed forms
# -----------------------------------------------------------------------------

def test_pole_ratio_of_three_gives_71_6_degrees():
    assert size_ota.phase_margin_deg(3.0) == pytest.approx(71.565, abs=0.01)
    assert size_ota.phase_margin_deg(1.5) == pytest.approx(56.31, abs=0.01)


def test_closed_form_cc_puts_second_pole_at_the_ratio():
    # gm1 0.2 mS, gm2 2 mS, C1 1 pF, C2 10 pF: Cc = 1.65 pF (1 + sqrt(1 + 4 Cs / 3.3 pF))
    cc = size_ota.compensation_capacitance(2e-4, 2e-3, 1e-12, 10e-12, 3.0)
    assert cc == pytest.approx(4.0422e-12, rel=1e-3)
    for gm1, gm2 in ((2e-4, 2e-3), (5e-4, 1e-3)):
        for ratio in (2.0, 3.0, 4.5):
            cc = size_ota.compensation_capacitance(gm1, gm2, 1.5e-12, 10.1e-12, ratio)
            assert size_ota.pole_ratio_of(gm1, gm2, 1.5e-12, 10.1e-12, cc) == pytest.approx(ratio, rel=1e-9)


def test_thermal_noise_term_scales_as_inverse_gm():
    single = size_ota.thermal_psd(1e-4, 300.0, 0.7)
    double = size_ota.thermal_psd(2e-4, 300.0, 0.7)
    assert single / double == pytest.approx(2.0, rel=1e-12)
    assert single == pytest.approx(4.0 * 1.380649e-23 * 300.0 * 0.7 / 1e-4, rel=1e-12)


def test_mirror_flicker_has_a_known_answer():
    # Nf 1e-10 V^2 um^2 at 100 kHz, 10/2 um, exponent 1.2, gm3/gm1 = 0.5, at 10 Hz:
    # 2 x 1e-10 / (20 x 1e5) x 1e4^1.2 x 0.25 = 1.5774e-12 V^2/Hz, 1.256 uV/rtHz
    psd = size_ota.mirror_flicker_psd(1e-10, 1.2, 1e5, 10.0, 10.0, 2.0, 0.5)
    assert psd == pytest.approx(1.5774e-12, rel=1e-4)
    assert math.sqrt(psd) == pytest.approx(1.256e-6, rel=1e-3)

    # a 1/f law would give 1e4 / 1e4^1.2 = 0.158 of it
    assert size_ota.mirror_flicker_psd(1e-10, 1.0, 1e5, 10.0, 10.0, 2.0, 0.5) / psd == \
        pytest.approx(10.0 ** -0.8, rel=1e-9)


def test_mirror_flicker_falls_as_the_square_of_l3_at_fixed_overdrive():
    # At a fixed overdrive and current W3 follows L3 and gm3 stays, so the term
    # goes as Nf(L3) / L3^2, with the fitted Nf rising as L3^n3.
    fit = size_ota.load_fits(FITS)["nfet_01v8_lvt"]
    n3 = fit.nf_coefficients[3]
    assert 0.1 < n3 < 0.5

    def term(length):
        width = 6.0 * length
        return size_ota.mirror_flicker_psd(fit.flicker_constant(0.17, length), fit.flicker_exponent,
                                           fit.noise_frequency, 10.0, width, length, 0.66)

    assert term(4.0) / term(2.0) == pytest.approx(2.0 ** (n3 - 2.0), rel=1e-9)
    assert 0.25 < term(4.0) / term(2.0) < 0.4
    assert fit.flicker_exponent == pytest.approx(1.2, abs=0.01)


def test_mirror_flicker_of_the_committed_sizes():
    # the drawn mirror at tt, recomputed from the committed operating point
    record = json.loads(open(COMMITTED_SIZES).read())
    fit = size_ota.load_fits(FITS)["nfet_01v8_lvt"]
    figures = record["figures"]
    m3 = record["sizes"]["m3"]
    ratio = figures["gm3_s"]["tt"] / figures["gm1_s"]["tt"]
    psd = size_ota.mirror_flicker_psd(fit.flicker_constant(figures["vov_v"]["tt"]["m3"], m3["l_um"]),
                                      fit.flicker_exponent, fit.noise_frequency, 10.0,
                                      m3["w_um"], m3["l_um"], ratio)
    assert math.sqrt(psd) == pytest.approx(figures["mirror_flicker_v_rthz"]["tt"], rel=1e-9)
    assert 0.7e-6 < math.sqrt(psd) <= 0.78e-6


def test_cc_is_set_by_the_corner_that_needs_most_in_either_order():
    # the largest gm1 and the smallest gm6 sit at different corners
    gm1 = {"tt": 3e-4, "ss_cold": 2e-4, "ff_hot": 4e-4}
    gm6 = {"tt": 2e-3, "ss_cold": 1e-3, "ff_hot": 2.5e-3}
    needed = {c: size_ota.compensation_capacitance(gm1[c], gm6[c], 2e-12, 10e-12, 3.0) for c in gm1}
    cc, corner = size_ota.compensation_corner(gm1, gm6, 2e-12, 10e-12, 3.0)
    assert corner == "ss_cold" and cc == needed["ss_cold"]
    for c in gm1:
        assert size_ota.pole_ratio_of(gm1[c], gm6[c], 2e-12, 10e-12, cc) >= 3.0 - 1e-9
    reversed_gm1 = dict(reversed(list(gm1.items())))
    reversed_gm6 = dict(reversed(list(gm6.items())))
    assert size_ota.compensation_corner(reversed_gm1, reversed_gm6, 2e-12, 10e-12, 3.0) == (cc, "ss_cold")

    # a plate that gives 20 % less capacitance at ff_hot moves the choice there
    def drawn(corner, value):
        return value / 0.8 if corner == "ff_hot" else value

    for first, second in ((gm1, gm6), (reversed_gm1, reversed_gm6)):
        cc, corner = size_ota.compensation_corner(first, second, 2e-12, 10e-12, 3.0, drawn)
        assert corner == "ff_hot" and cc == pytest.approx(needed["ff_hot"] / 0.8, rel=1e-12)


def test_pair_saturation_takes_the_half_nearer_to_triode_in_either_order():
    # VSD1 = 0.5 + 0.45 - 0.63 = 0.32 V, VSD2 = 0.5 + 0.45 - 0.61 = 0.34 V, Vdsat 0.1 V
    assert size_ota.pair_saturation(0.5, 0.45, 0.63, 0.61, 0.1) == pytest.approx(0.22, abs=1e-12)
    assert size_ota.pair_saturation(0.5, 0.45, 0.61, 0.63, 0.1) == pytest.approx(0.22, abs=1e-12)


def square_law_pair(gamma):
    record = {
        "temperature_c": 27.0,
        "vt": {"coefficients": [0.4]},
        "body_effect": {"gamma": [gamma], "phi": 0.44},
        "mucox": {"coefficients": [[[1e-4]], [[0.0]], [[0.0]], [[0.0]], [[0.0]]]},
        "current_factor": {"coefficients": [[[1.0]], [[0.0]]]},
        "vdsat": {"coefficients": [[[0.0]], [[1.0]]]},
        "lambda": {"vds0": 0.0, "l0": 1e9, "k": [[10.0, 0.0, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]},
    }
    model = size_ota.CornerModel(record, "square law", body=True)
    model.vov_range = (0.01, 1.0)
    model.vsb_range = (0.0, 1.2)
    return model


def test_pair_body_at_vdd_solves_vsb_with_a_known_answer():
    # Vt(0.5 V) = 0.4 + 0.5 (sqrt(0.94) - sqrt(0.44)) = 0.55310 V, so with VDD 1.8 V and
    # VCM 0.5 V the overdrive is 0.24690 V and W/L = 10 carries 30.480 uA
    model = square_law_pair(0.5)
    vt = 0.4 + 0.5 * (math.sqrt(0.94) - math.sqrt(0.44))
    vov = 1.8 - 0.5 - 0.5 - vt
    current = 1e-4 * 10.0 * vov ** 2 / 2.0
    vsb, fitted_vt, overdrive = size_ota.pair_bias(model, 1.0, 1.8, 0.5, width=10.0, current=current)
    assert vsb == pytest.approx(0.5, abs=1e-9)
    assert fitted_vt == pytest.approx(vt, abs=1e-9)
    assert overdrive == pytest.approx(vov, abs=1e-9)
    assert size_ota.pair_bias(model, 1.0, 1.8, 0.5, vov=vov)[0] == pytest.approx(0.5, abs=1e-9)

    # without a body effect the source sits lower by the body term, so VSB is larger by it
    flat, _, _ = size_ota.pair_bias(square_law_pair(0.0), 1.0, 1.8, 0.5, width=10.0, current=current)
    assert flat == pytest.approx(0.5 + 0.5 * (math.sqrt(0.94) - math.sqrt(0.44)), abs=1e-9)


def test_gain_limit_becomes_one_row_per_listed_corner():
    spec = size_ota.load_spec(PROJECT_SPEC)
    names = [name for name, *_ in size_ota.constraint_list(spec)]
    assert [n for n in names if n.startswith("dc_gain")] == \
        ["dc_gain_" + c for c in spec["limits"]["dc_gain_corners"]]
    assert spec["limits"]["dc_gain_corners"] == ["ss_cold", "ss_hot", "ff_hot"]
    assert "pair_saturation" in names and "dc_gain" not in names


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

def run_tool(spec, fits_dir, output):
    return size_ota.main([spec, "-o", str(output), "--fits-dir", str(fits_dir)])


def copy_fits(directory):
    for name in FIT_FILES:
        shutil.copy(os.path.join(FITS, name), directory / name)


@pytest.mark.parametrize("missing", FIT_FILES)
def test_missing_fit_is_refused(tmp_path, capsys, missing):
    copy_fits(tmp_path)
    (tmp_path / missing).unlink()
    assert run_tool(PROJECT_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert f"{missing}: fit file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def drop_lambda(record):
    del record["lambda"]


def text_constant(record):
    record["kdw"] = "large"


def not_finite(record):
    record["mucox"]["coefficients"][1][0][0] = float("nan")


def wrong_shape(record):
    record["lambda"]["k"] = record["lambda"]["k"][:2]


def drop_cold_corner(record):
    del record["corners"]["ss_cold"]


def drop_fast_corner(record):
    del record["corners"]["ff_hot"]


def corner_not_number(record):
    record["corners"]["ss_hot"]["vt"]["coefficients"][0] = None


def drop_body_effect(record):
    del record["corners"]["ff_hot"]["body_effect"]


def ragged_surface(record):
    record["current_factor"]["coefficients"][2][1] = [1.0]


@pytest.mark.parametrize("garble, message", [
    (drop_lambda, "missing key 'lambda.vds0'"),
    (text_constant, "'kdw' is not a number"),
    (not_finite, "'mucox.coefficients' is not finite"),
    (wrong_shape, "'lambda.k' has shape (2, 3)"),
    (drop_cold_corner, "missing key 'corners.ss_cold'"),
    (drop_fast_corner, "missing key 'corners.ff_hot'"),
    (corner_not_number, "'vt.coefficients' is not a number"),
    (drop_body_effect, "missing key 'body_effect.gamma'"),
    (ragged_surface, "'current_factor.coefficients' is not a rectangular table"),
])
def test_garbled_fit_is_refused(tmp_path, capsys, garble, message):
    copy_fits(tmp_path)
    path = tmp_path / "pfet_01v8_lvt.json"
    record = json.loads(path.read_text())
    garble(record)
    path.write_text(json.dumps(record))
    assert run_tool(PROJECT_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("name", FIT_FILES)
def test_unreadable_fit_is_refused(tmp_path, capsys, name):
    copy_fits(tmp_path)
    text = (tmp_path / name).read_text()
    (tmp_path / name).write_text(text[: len(text) // 2])
    assert run_tool(PROJECT_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert "not a readable JSON fit file" in capsys.readouterr().err


def test_fit_of_the_wrong_device_is_refused(tmp_path, capsys):
    copy_fits(tmp_path)
    shutil.copy(tmp_path / "nfet_01v8_lvt.json", tmp_path / "pfet_01v8_lvt.json")
    assert run_tool(PROJECT_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert "expected 'sky130_fd_pr__pfet_01v8_lvt'" in capsys.readouterr().err


def test_fit_without_a_flicker_exponent_is_refused(tmp_path, capsys):
    copy_fits(tmp_path)
    path = tmp_path / "nfet_01v8_lvt.json"
    record = json.loads(path.read_text())
    del record["nf_fit"]["flicker_exponent_mean"]
    path.write_text(json.dumps(record))
    assert run_tool(PROJECT_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert "missing key 'nf_fit.flicker_exponent_mean'" in capsys.readouterr().err


def test_specification_without_the_mirror_flicker_limit_is_refused(tmp_path, capsys):
    spec = json.loads(open(PROJECT_SPEC).read())
    del spec["limits"]["mirror_flicker_max"]
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(spec))
    assert run_tool(str(path), FITS, tmp_path / "out.json") == 2
    assert "missing key 'limits.mirror_flicker_max'" in capsys.readouterr().err


def test_specification_without_a_limit_is_refused(tmp_path, capsys):
    spec = json.loads(open(PROJECT_SPEC).read())
    del spec["limits"]["offset_sigma_max"]
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(spec))
    assert run_tool(str(path), FITS, tmp_path / "out.json") == 2
    assert "missing key 'limits.offset_sigma_max'" in capsys.readouterr().err


def test_corner_at_another_temperature_than_its_fit_is_refused(tmp_path, capsys):
    spec = json.loads(open(PROJECT_SPEC).read())
    spec["corners"]["ff_hot"]["temperature_c"] = 85
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(spec))
    assert run_tool(str(path), FITS, tmp_path / "out.json") == 2
    assert "ff_hot is at 85 C" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Whole runs
# -----------------------------------------------------------------------------

def on_grid(value, grid=0.01):
    return abs(value / grid - round(value / grid)) < 1e-6


def test_feasible_specification_meets_every_constraint(tmp_path, capsys):
    output = tmp_path / "sizes.json"
    assert run_tool(PROJECT_SPEC, FITS, output) == 0
    printed = capsys.readouterr().out
    record = json.loads(output.read_text())
    spec = size_ota.load_spec(PROJECT_SPEC)

    assert record["converged"] and record["feasible"]
    assert record["solver"]["phase"] == 2
    assert record["tail_law_residual"] < 1e-6
    assert record["extrapolation_warnings"] == []
    rows = size_ota.constraint_list(spec)
    for table in ("constraints_raw", "constraints"):
        assert [row["name"] for row in record[table]] == [name for name, *_ in rows]
        for row in record[table]:
            assert row["met"] and row["slack"] >= 0, row
    for (_, label, *_), row in zip(rows, record["constraints"]):
        line = next(line for line in printed.splitlines() if line.startswith(label + " "))
        assert f"{row['slack']:+.3f}" in line and "met" in line

    # the mirror's 10 Hz flicker is held, and its slack is printed in uV/rtHz
    mirror = next(row for row in record["constraints"] if row["name"] == "mirror_flicker")
    assert mirror["kind"] == "max" and mirror["unit"] == "uV/rtHz"
    assert mirror["bound"] == pytest.approx(spec["limits"]["mirror_flicker_max"] * 1e6, rel=1e-12)
    assert 0 <= mirror["slack"] < 0.1 * mirror["bound"]
    assert mirror["value"] == pytest.approx(record["figures"]["mirror_flicker_v_rthz"]["tt"] * 1e6, rel=1e-9)
    line = next(line for line in printed.splitlines() if line.startswith("mirror flicker at f_mirror"))
    assert f"{mirror['slack']:+.3f}" in line and line.rstrip().endswith("met")

    sizes = record["sizes"]
    for device in size_ota.DEVICES:
        assert on_grid(sizes[device]["w_um"]) and on_grid(sizes[device]["l_um"])
    assert sizes["m2"] == sizes["m1"] and sizes["m4"] == sizes["m3"]
    assert sizes["m7"]["l_um"] == sizes["m5"]["l_um"] == record["mpo"]["l_um"]
    assert sizes["m6"]["l_um"] == sizes["m3"]["l_um"]
    assert sizes["m5"]["w_um"] == pytest.approx(4 * record["mpo"]["w_um"], abs=1e-9)
    assert sizes["m5"]["nf"] == 4
    assert record["device_types"] == {"m1": "pfet_01v8_lvt", "m2": "pfet_01v8_lvt",
                                      "m3": "nfet_01v8_lvt", "m4": "nfet_01v8_lvt",
                                      "m5": "pfet_01v8", "m6": "nfet_01v8_lvt", "m7": "pfet_01v8"}

    raw = record["sizes_raw"]
    figures = record["figures_raw"]
    assert raw["m3"]["w_um"] / raw["m6"]["w_um"] == pytest.approx(figures["i1_a"] / figures["i6_a"], rel=1e-9)
    assert raw["m7"]["w_um"] / raw["m5"]["w_um"] == pytest.approx(figures["i7_a"] / figures["i5_a"], rel=1e-9)
    assert figures["i7_a"] == pytest.approx(312e-6, rel=1e-9)
    assert figures["i6_a"] == pytest.approx(192e-6, rel=1e-9)
    assert figures["vov_v"]["tt"]["m6"] == pytest.approx(figures["vov_v"]["tt"]["m5"], rel=1e-9)

    drawn = record["figures"]
    assert record["rc_ohm"] == pytest.approx(1.0 / drawn["gm6_s"]["tt"], rel=1e-9)
    assert record["rc"]["ohm"] == pytest.approx(record["rc_ohm"], abs=0.6)
    for corner in size_ota.CORNERS:
        assert drawn["pole_ratio"][corner] >= 3.0 - 1e-9
        assert drawn["vsb1_v"][corner] == pytest.approx(
            size_ota.corner_setting(spec, corner)["vdd"] - spec["input_common_mode"]
            - drawn["vsg1_v"][corner],
            abs=1e-9)
    assert drawn["vsb1_v"]["ff_hot"] > drawn["vsb1_v"]["ss_cold"]
    assert math.isclose(drawn["i6_ss_cold_a"], 0.64 * 312e-6 - 20e-6 - 90e-6, rel_tol=1e-9)


# The optimiser's last digits differ from machine to machine, so only what
# is drawn (grid sizes, finger counts) and the met flags must be equal, and
# every computed value agrees within CONSTRAINT_TOLERANCE.
CONSTRAINT_TOLERANCE = dict(rel=1e-6, abs=1e-9)


def test_project_specification_meets_every_constraint(tmp_path):
    output = tmp_path / "sizes.json"
    assert run_tool(PROJECT_SPEC, FITS, output) == 0
    record = json.loads(output.read_text())
    committed = json.loads(open(COMMITTED_SIZES).read())

    assert record["sizes"] == committed["sizes"]
    assert record["mpo"] == committed["mpo"]
    for key, drawn, computed in (("rc", ("w_um", "l_um"), "ohm"), ("cc", ("w_um", "l_um"), "f")):
        assert {name: record[key][name] for name in drawn} == \
               {name: committed[key][name] for name in drawn}, key
        assert record[key][computed] == pytest.approx(committed[key][computed], **CONSTRAINT_TOLERANCE), key

    rows = record["constraints"]
    assert [row["name"] for row in rows] == [row["name"] for row in committed["constraints"]]
    for row, expected in zip(rows, committed["constraints"]):
        for name in ("label", "unit", "kind", "bound", "met"):
            assert row[name] == expected[name], (row["name"], name)
        for name in ("value", "slack"):
            assert row[name] == pytest.approx(expected[name], **CONSTRAINT_TOLERANCE), (row["name"], name)


def test_unreachable_mirror_flicker_exits_non_zero(tmp_path, capsys):
    # with the tail held at the MPO's overdrive, the mirror cannot reach 0.5 uV/rtHz
    spec = json.loads(open(PROJECT_SPEC).read())
    spec["limits"]["mirror_flicker_max"] = 0.5e-6
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(spec))
    output = tmp_path / "sizes.json"
    assert run_tool(str(path), FITS, output) == 1
    assert "no design meets every constraint" in capsys.readouterr().err
    assert not json.loads(output.read_text())["feasible"]


def test_infeasible_specification_exits_non_zero(tmp_path, capsys):
    spec = json.loads(open(PROJECT_SPEC).read())
    spec["limits"]["area_max_um2"] = 3000
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(spec))
    output = tmp_path / "sizes.json"
    assert run_tool(str(path), FITS, output) == 1
    assert "no design meets every constraint" in capsys.readouterr().err
    record = json.loads(output.read_text())
    assert not record["feasible"]
    assert any(not row["met"] for row in record["constraints"])


# -----------------------------------------------------------------------------
# Schematics against the committed sizing
# -----------------------------------------------------------------------------

def schematic_devices(name):
    text = open(os.path.join(ROOT, "xschem", name)).read()
    devices = {}
    for match in re.finditer(r"\{name=(\w+)\nW=([\d.]+)\nL=([\d.]+)\nnf=(\d+)\n", text):
        devices[match.group(1)] = (float(match.group(2)), float(match.group(3)), int(match.group(4)))
    return text, devices


def test_schematics_carry_the_tool_sizes():
    record = json.loads(open(COMMITTED_SIZES).read())
    sizes = record["sizes"]
    text, ota = schematic_devices("cicro_ota.sch")
    for device in size_ota.DEVICES:
        expected = sizes[device]
        assert ota[device.upper()] == (expected["w_um"], expected["l_um"], expected["nf"]), device
    rc = re.search(r"\{name=R1\nW=([\d.]+)\nL=([\d.]+)\n", text)
    assert (float(rc.group(1)), float(rc.group(2))) == (record["rc"]["w_um"], record["rc"]["l_um"])

    # Cc is drawn as an array of MIM units, so its total is held to the tool's plate
    units = re.findall(r"\{name=C\d+ model=cap_mim_m3_1 W=([\d.]+) L=([\d.]+) ", text)
    assert len(units) > 1
    fit = json.loads(open(os.path.join(ROOT, "fits", "passives.json")).read())
    nominal = fit["cap_mim_m3_1"]["corners"]["nominal"]
    total = sum(nominal["ca"] * (float(w) + nominal["dw"]) * (float(l) + nominal["dw"]) for w, l in units)
    assert total == pytest.approx(record["cc"]["f"], rel=0.005)

    _, bias = schematic_devices("cicro_bias.sch")
    assert bias["MPO"] == (record["mpo"]["w_um"], record["mpo"]["l_um"], record["mpo"]["nf"])

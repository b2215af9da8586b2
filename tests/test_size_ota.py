# =============================================================================
# test_size_ota.py   checks of the OTA sizing tool
# =============================================================================

import json
import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import size_ota  # noqa: E402

FITS = os.path.join(ROOT, "fits")
CASES = os.path.join(ROOT, "tests", "cases")
PROJECT_SPEC = os.path.join(CASES, "ota_spec.json")
RELAXED_SPEC = os.path.join(CASES, "ota_spec_relaxed.json")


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


def test_cc_takes_largest_gm1_and_smallest_gm6_in_either_order():
    gm1 = {"tt": 3e-4, "ss_cold": 2e-4}
    gm6 = {"tt": 2e-3, "ss_cold": 1e-3}
    assert size_ota.worst_transconductances(gm1, gm6) == (3e-4, "tt", 1e-3, "ss_cold")
    gm1 = {"ss_cold": 2e-4, "tt": 3e-4}
    gm6 = {"ss_cold": 2e-3, "tt": 1e-3}
    assert size_ota.worst_transconductances(gm1, gm6) == (3e-4, "tt", 1e-3, "tt")


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

def run_tool(spec, fits_dir, output):
    return size_ota.main([spec, "-o", str(output), "--fits-dir", str(fits_dir)])


def copy_fits(directory):
    for name in ("pfet_01v8_lvt.json", "nfet_01v8.json"):
        shutil.copy(os.path.join(FITS, name), directory / name)


def test_missing_fit_is_refused(tmp_path, capsys):
    shutil.copy(os.path.join(FITS, "nfet_01v8.json"), tmp_path / "nfet_01v8.json")
    assert run_tool(RELAXED_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert "pfet_01v8_lvt.json: fit file not found" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def drop_lambda(record):
    del record["lambda"]


def text_constant(record):
    record["kdw"] = "large"


def not_finite(record):
    record["mucox"]["coefficients"][1][0] = float("nan")


def wrong_shape(record):
    record["lambda"]["k"] = record["lambda"]["k"][:2]


def drop_cold_corner(record):
    del record["corners"]["ss_cold"]


def corner_not_number(record):
    record["corners"]["ss_hot"]["vt"]["coefficients"][0] = None


@pytest.mark.parametrize("garble, message", [
    (drop_lambda, "missing key 'lambda.vds0'"),
    (text_constant, "'kdw' is not a number"),
    (not_finite, "'mucox.coefficients' is not finite"),
    (wrong_shape, "'lambda.k' has shape (2, 3)"),
    (drop_cold_corner, "missing key 'corners.ss_cold'"),
    (corner_not_number, "'vt.coefficients' is not a number"),
])
def test_garbled_fit_is_refused(tmp_path, capsys, garble, message):
    copy_fits(tmp_path)
    path = tmp_path / "pfet_01v8_lvt.json"
    record = json.loads(path.read_text())
    garble(record)
    path.write_text(json.dumps(record))
    assert run_tool(RELAXED_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert message in capsys.readouterr().err


def test_unreadable_fit_is_refused(tmp_path, capsys):
    copy_fits(tmp_path)
    text = (tmp_path / "nfet_01v8.json").read_text()
    (tmp_path / "nfet_01v8.json").write_text(text[: len(text) // 2])
    assert run_tool(RELAXED_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert "not a readable JSON fit file" in capsys.readouterr().err


def test_fit_of_the_wrong_device_is_refused(tmp_path, capsys):
    copy_fits(tmp_path)
    shutil.copy(tmp_path / "nfet_01v8.json", tmp_path / "pfet_01v8_lvt.json")
    assert run_tool(RELAXED_SPEC, tmp_path, tmp_path / "out.json") == 2
    assert "expected 'sky130_fd_pr__pfet_01v8_lvt'" in capsys.readouterr().err


def test_specification_without_a_limit_is_refused(tmp_path, capsys):
    spec = json.loads(open(RELAXED_SPEC).read())
    del spec["limits"]["offset_sigma_max"]
    path = tmp_path / "spec.json"
    path.write_text(json.dumps(spec))
    assert run_tool(str(path), FITS, tmp_path / "out.json") == 2
    assert "missing key 'limits.offset_sigma_max'" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Whole runs
# -----------------------------------------------------------------------------

def on_grid(value, grid=0.01):
    return abs(value / grid - round(value / grid)) < 1e-6


def test_feasible_specification_meets_every_constraint(tmp_path, capsys):
    output = tmp_path / "sizes.json"
    assert run_tool(RELAXED_SPEC, FITS, output) == 0
    printed = capsys.readouterr().out
    record = json.loads(output.read_text())

    assert record["converged"] and record["feasible"]
    assert record["solver"]["phase"] == 2
    assert record["tail_law_residual"] < 1e-6
    for table in ("constraints_raw", "constraints"):
        assert [row["name"] for row in record[table]] == [name for name, *_ in size_ota.CONSTRAINTS]
        for row in record[table]:
            assert row["met"] and row["slack"] >= 0, row
    for _, label, *_ in size_ota.CONSTRAINTS:
        assert label in printed

    sizes = record["sizes"]
    for device in size_ota.DEVICES:
        assert on_grid(sizes[device]["w_um"]) and on_grid(sizes[device]["l_um"])
    assert sizes["m2"] == sizes["m1"] and sizes["m4"] == sizes["m3"]
    assert sizes["m7"]["l_um"] == sizes["m5"]["l_um"]
    assert sizes["m6"]["l_um"] == sizes["m3"]["l_um"]

    raw = record["sizes_raw"]
    figures = record["figures_raw"]
    assert raw["m3"]["w_um"] / raw["m6"]["w_um"] == pytest.approx(figures["i1_a"] / figures["i6_a"], rel=1e-9)
    assert raw["m7"]["w_um"] / raw["m5"]["w_um"] == pytest.approx(figures["i7_a"] / figures["i5_a"], rel=1e-9)
    assert figures["i7_a"] == pytest.approx(312e-6, rel=1e-9)
    assert figures["i6_a"] == pytest.approx(192e-6, rel=1e-9)
    assert figures["vov_v"]["tt"]["m6"] == pytest.approx(figures["vov_v"]["tt"]["m5"], rel=1e-9)
    assert record["rc_ohm"] == pytest.approx(1.0 / record["figures"]["gm6_s"]["tt"], rel=1e-9)
    assert record["figures"]["pole_ratio"]["ss_cold"] >= 3.0 - 1e-6
    assert math.isclose(record["figures"]["i6_ss_cold_a"], 0.7 * 312e-6 - 20e-6 - 90e-6, rel_tol=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: with the kit's nfet_01v8 flicker and thermal noise "
                                       "the flicker, A0 and area limits cannot be met together")
def test_project_specification_meets_every_constraint(tmp_path):
    assert run_tool(PROJECT_SPEC, FITS, tmp_path / "sizes.json") == 0

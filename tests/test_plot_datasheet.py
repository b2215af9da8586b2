# ============================================================================
# test_plot_datasheet.py   Datasheet curves from small run folders
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet  # noqa: E402


def error_run(folder, values, corner="tt"):
    for number, value in enumerate(values, 1):
        sample = folder / "spec" / "error" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"i_ref_ua = 1.0e+01\nvout_err_mv = {value:.6e}\n")
    return folder


# ----------------------------------------------------------------------------
# Output error
# ----------------------------------------------------------------------------

def test_error_histogram_is_drawn(tmp_path):
    run = error_run(tmp_path / "run", np.linspace(-3.0, 3.0, 12))
    picture = tmp_path / "error.png"
    assert plot_datasheet.main(["error", str(run), "5f12bda", str(picture)]) == 0
    assert picture.stat().st_size > 1000


@pytest.mark.parametrize("text", ["vout_err_mv = 1.0\nvout_err_mv = 2.0\n", "vout_err_mv = oops\n", "no figure\n"])
def test_garbled_error_log_fails(tmp_path, text):
    run = error_run(tmp_path / "run", np.linspace(-3.0, 3.0, 12))
    (run / "spec" / "error" / "tt_sample_3" / "run.log").write_text(text)
    assert plot_datasheet.main(["error", str(run), "5f12bda", str(tmp_path / "error.png")]) == 1
    assert not (tmp_path / "error.png").exists()


def test_mixed_corners_and_few_samples_fail(tmp_path):
    mixed = error_run(tmp_path / "mixed", np.linspace(-3.0, 3.0, 12))
    error_run(tmp_path / "other", [1.0])
    (mixed / "spec" / "error" / "ff_hot_sample_1").mkdir()
    (mixed / "spec" / "error" / "ff_hot_sample_1" / "run.log").write_text("vout_err_mv = 1.0\n")
    assert plot_datasheet.main(["error", str(mixed), "5f12bda", str(tmp_path / "a.png")]) == 1
    assert plot_datasheet.main(["error", str(tmp_path / "other"), "5f12bda", str(tmp_path / "b.png")]) == 1


def trim_run(folder, count=3, codes=128):
    for number in range(1, count + 1):
        sample = folder / "spec" / "trim" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        code = np.arange(codes)
        error = 0.34 * (code - 64) + 0.1 * number
        (sample / "trim_sweep.txt").write_text("".join(f" {c:.8e}  {e:.8e}\n" for c, e in zip(code, error)))
    return folder


# ----------------------------------------------------------------------------
# Trim sweep
# ----------------------------------------------------------------------------

def test_trim_sweep_is_drawn(tmp_path):
    run = trim_run(tmp_path / "run")
    picture = tmp_path / "trim.png"
    assert plot_datasheet.main(["trim", str(run), "5f12bda", str(picture)]) == 0
    assert picture.stat().st_size > 1000


def test_short_or_missing_trim_sweep_fails(tmp_path):
    short = trim_run(tmp_path / "short", codes=100)
    assert plot_datasheet.main(["trim", str(short), "5f12bda", str(tmp_path / "a.png")]) == 1
    missing = trim_run(tmp_path / "missing")
    (missing / "spec" / "trim" / "tt_sample_2" / "trim_sweep.txt").unlink()
    assert plot_datasheet.main(["trim", str(missing), "5f12bda", str(tmp_path / "b.png")]) == 1


# ----------------------------------------------------------------------------
# Missing runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["noise", "loop", "psrr", "wake", "wake_pd", "brownout", "supply_step", "trim"])
def test_missing_run_fails(tmp_path, kind):
    assert plot_datasheet.main([kind, str(tmp_path / "none"), "5f12bda", str(tmp_path / "x.png")]) == 1


def test_missing_data_file_fails(tmp_path):
    (tmp_path / "run" / "spec" / "noise" / "tt").mkdir(parents=True)
    assert plot_datasheet.main(["noise", str(tmp_path / "run"), "5f12bda", str(tmp_path / "x.png")]) == 1


def test_bad_revision_fails(tmp_path):
    run = error_run(tmp_path / "run", np.linspace(-3.0, 3.0, 12))
    assert plot_datasheet.main(["error", str(run), "HEAD", str(tmp_path / "x.png")]) == 1

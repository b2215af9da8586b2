#!/usr/bin/env python3
# ============================================================================
# run_model.py   Model bench: block runs, model and buffer reference
# ============================================================================

import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cicro_model as model  # noqa: E402

ROOT  = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
# Each deck takes a few seconds. A deck that has lost its .control line
# leaves ngspice spinning rather than failing, so the limit is short.
TIMEOUT_S          = 120
LEAST_REFERENCE_UA = 1.0
SERVO_HELD_MV      = 0.1
NOISE_AT_HZ        = 1e5
LOOP_CLOAD         = 2e-12
LOOP_RLOAD         = 50e3
NOISE_CLOAD        = 10e-12
NOISE_RLOAD        = 50e3

AC_COLUMNS      = ["v(inn)", "v(out)", "i(vsense_inn)", "i(vsense_out)"]
DIVIDER_COLUMNS = ["i(vtop_port)", "i(vmid_port)"]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Environment and ngspice
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name}: no such file {os.environ[name]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR: no such folder {folder}")
    return folder


def simulate(folder, name):
    """Writes the deck into the run folder and runs it. ngspice exits with 0
    after many errors in a control block, so the log is read as well."""
    text = (DECKS / f"{name}.sp").read_text()
    text = (text.replace("@HEADER@", os.environ["SIGNOFF_HEADER"])
                .replace("@NETLIST@", os.environ["SIGNOFF_NETLIST"])
                .replace("@ROOT@", str(ROOT)))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out after {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    failures = [line for line in (result.stdout + result.stderr).splitlines()
                if line.lower().lstrip().startswith("error") or "fatal" in line.lower()
                or "singular matrix" in line.lower() or "timestep too small" in line.lower()]
    if failures:
        raise BenchError(f"{name}: {failures[0].strip()[:100]} (see {log})")


def checked_reference(values, where):
    current = values["i_ref_ua"]
    if current < LEAST_REFERENCE_UA:
        raise BenchError(f"{where}: reference current {current:.3g} uA, the bias found its zero-current state")
    return current


def checked_servo(values):
    """The servo leaves the output an offset over its gain of 100 from
    1.000 V. A false operating point leaves it far off."""
    away = values["ota_vout_mv"]
    if abs(away) > SERVO_HELD_MV:
        raise BenchError(f"blocks: the servo left OUT {away:.3g} mV from 1.000 V")
    return away


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def read_blocks(folder):
    """Two-ports, noise and operating point of the blocks from blocks.sp."""
    op = model.read_values(folder / "op_blocks.txt", ["i_ref_ua", "ota_vout_mv", "ota_vd_uv", "divider_ratio"])
    checked_reference(op, "blocks")
    checked_servo(op)
    run_inn = model.read_table(folder / "ac_inn.txt", AC_COLUMNS + DIVIDER_COLUMNS)
    run_ref = model.read_table(folder / "ac_ref.txt", AC_COLUMNS + DIVIDER_COLUMNS)
    run_out = model.read_table(folder / "ac_out.txt", AC_COLUMNS)
    ota = model.ota_port(run_inn, run_ref, run_out)
    divider = model.divider_port(run_inn, run_ref)
    ota_noise = model.read_table(folder / "noise_ota.txt", ["inoise_spectrum"])
    divider_noise = model.read_table(folder / "noise_divider.txt", ["onoise_spectrum"])
    trim_law = model.read_trim_law(folder / "trim_law.txt")

    # Loaded DC gain of the OTA with the buffer's load, from the INN run
    dc_gain = float(-(run_inn["v(out)"][0] / run_inn["v(inn)"][0]).real)
    offset = model.input_offset(1.0 + op["ota_vout_mv"] * 1e-3, op["ota_vd_uv"] * 1e-6, dc_gain)
    return {
        "op": op,
        "ota": ota,
        "divider": divider,
        "ota_noise": ota_noise,
        "divider_noise": divider_noise,
        "dc_gain": dc_gain,
        "offset_v": offset,
        "ratio": op["divider_ratio"],
        "trim_law": trim_law,
    }


def sliced(port, keep):
    return replace(port, **{field.name: getattr(port, field.name)[keep] for field in fields(port)})


def noise_band(blocks):
    """The two-ports cut to the noise runs' span, and the divider's tap
    noise moved onto their grid, log-log."""
    table = blocks["divider_noise"]
    source = table["frequency"]
    frequency = blocks["ota"].frequency
    keep = (frequency >= source[0] * (1 - 1e-9)) & (frequency <= source[-1] * (1 + 1e-9))
    grid = frequency[keep]
    density = np.exp(np.interp(np.log(grid), np.log(source), np.log(table["onoise_spectrum"])))
    return sliced(blocks["ota"], keep), sliced(blocks["divider"], keep), density


# ----------------------------------------------------------------------------
# Model against the buffer
# ----------------------------------------------------------------------------

def compare(folder, blocks, temperature_c):
    ota, divider = blocks["ota"], blocks["divider"]

    # Output noise
    fit = model.fit_input_noise(blocks["ota_noise"]["frequency"], blocks["ota_noise"]["inoise_spectrum"])
    ota_band, divider_band, divider_density = noise_band(blocks)
    grid = ota_band.frequency
    terms = model.output_noise(ota_band, divider_band, fit, divider_density, temperature_c,
                               NOISE_CLOAD, NOISE_RLOAD)
    buffer_op = model.read_values(folder / "op_buffer.txt", ["i_ref_ua", "vout_err_mv"])
    checked_reference(buffer_op, "buffer noise")
    buffer_noise = model.read_table(folder / "noise_buffer.txt", ["onoise_spectrum"])
    noise_model = model.value_at(grid, terms["total"], NOISE_AT_HZ)
    noise_ngspice = model.value_at(buffer_noise["frequency"], buffer_noise["onoise_spectrum"], NOISE_AT_HZ)

    # Phase margin at 2 pF and 50 kOhm
    loop = model.loop_gain(ota, divider, LOOP_CLOAD, LOOP_RLOAD)
    pm_model, fc_model, _ = model.phase_margin(ota.frequency, loop)
    checked_reference(model.read_values(folder / "op_loop.txt", ["i_ref_ua"]), "buffer loop")
    injections = model.read_table(folder / "loop_buffer.txt", ["tv", "iy", "ix"])
    loop_buffer = model.middlebrook(injections["tv"], injections["iy"], injections["ix"])
    pm_ngspice, fc_ngspice, _ = model.phase_margin(injections["frequency"], loop_buffer)

    # Output error at the nominal point, and the trim's steps and range
    error_model = float(model.output_error(blocks["offset_v"], blocks["ratio"], blocks["dc_gain"])) * 1e3
    code_errors = model.code_errors(blocks["offset_v"], blocks["ratio"], blocks["trim_law"], blocks["dc_gain"]) * 1e3
    steps = np.diff(code_errors)
    zero = model.CODE_ZERO

    figures = {
        "noise_err_pct": 100 * abs(noise_model - noise_ngspice) / noise_ngspice,
        "load_pm_err_deg": abs(pm_model - pm_ngspice),
        "noise_model_nv": noise_model * 1e9,
        "noise_ngspice_nv": noise_ngspice * 1e9,
        "pm_model_deg": pm_model,
        "pm_ngspice_deg": pm_ngspice,
        "fc_model_mhz": fc_model / 1e6,
        "fc_ngspice_mhz": fc_ngspice / 1e6,
        "ota_noise_100k_nv": math.sqrt(float(fit.density(NOISE_AT_HZ))) * 1e9,
        "vout_err_model_mv": error_model,
        "vout_err_ngspice_mv": buffer_op["vout_err_mv"],
        "trim_step_max_model_mv": float(steps.max()),
        "trim_step_min_model_mv": float(steps.min()),
        "trim_range_low_model_mv": float(code_errors[0] - code_errors[zero]),
        "trim_range_high_model_mv": float(code_errors[-1] - code_errors[zero]),
        "i_ref_buffer_ua": buffer_op["i_ref_ua"],
    }
    record = {
        "fit": fit,
        "noise_frequency": grid,
        "noise_terms": terms,
        "buffer_noise_frequency": buffer_noise["frequency"],
        "buffer_noise": buffer_noise["onoise_spectrum"],
        "loop_buffer": loop_buffer,
    }
    return figures, record


# ----------------------------------------------------------------------------
# Record for the sweeps
# ----------------------------------------------------------------------------

def save(folder, blocks, temperature_c, record=None):
    ota, divider = blocks["ota"], blocks["divider"]
    arrays = {
        "frequency": ota.frequency,
        "g21": ota.g21, "g21_ref": ota.g21_ref, "g22": ota.g22, "z_in": ota.z_in,
        "z11": divider.z11, "z12": divider.z12, "z21": divider.z21, "z22": divider.z22,
        "ota_noise_frequency": blocks["ota_noise"]["frequency"],
        "ota_noise": blocks["ota_noise"]["inoise_spectrum"],
        "divider_noise_frequency": blocks["divider_noise"]["frequency"],
        "divider_noise": blocks["divider_noise"]["onoise_spectrum"],
    }
    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "seed": os.environ.get("SIGNOFF_SEED") or None,
        "temperature_c": temperature_c,
        "dc_gain": blocks["dc_gain"],
        "offset_v": blocks["offset_v"],
        "ratio": blocks["ratio"],
        "trim_ratio": [float(value) for value in blocks["trim_law"]],
        "i_ref_ua": blocks["op"]["i_ref_ua"],
    }
    if record is not None:
        fit = record["fit"]
        arrays.update({
            "noise_frequency": record["noise_frequency"],
            "buffer_noise_frequency": record["buffer_noise_frequency"],
            "buffer_noise": record["buffer_noise"],
            "loop_buffer": record["loop_buffer"],
        })
        summary["fit"] = {"white": fit.white, "flicker": fit.flicker, "exponent": fit.exponent, "rise": fit.rise}
    np.savez_compressed(folder / "model_blocks.npz", **arrays)
    (folder / "model_blocks.json").write_text(json.dumps(summary, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="CICRO model bench")
    parser.add_argument("--blocks", action="store_true", help="block runs only, for mismatch samples")
    arguments = parser.parse_args()

    try:
        folder = environment()
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        simulate(folder, "blocks")
        simulate(folder, "trim_law")
        blocks = read_blocks(folder)
        figures = {
            "i_ref_ua": blocks["op"]["i_ref_ua"],
            "ota_offset_mv": blocks["offset_v"] * 1e3,
            "divider_ratio": blocks["ratio"],
            "ota_dc_gain_db": 20 * math.log10(blocks["dc_gain"]),
        }
        if arguments.blocks:
            save(folder, blocks, temperature_c)
        else:
            simulate(folder, "buffer_noise")
            simulate(folder, "buffer_loop")
            compared, record = compare(folder, blocks, temperature_c)
            figures.update(compared)
            save(folder, blocks, temperature_c, record)
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

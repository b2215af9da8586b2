#!/usr/bin/env python3
# ============================================================================
# sweeps.py   Model sweeps over corners, mismatch and load
# ============================================================================

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cicro_model as model  # noqa: E402

CORNERS     = ["tt", "ss_cold", "ss_hot", "ff_hot"]
DRAWS       = 2000
SEED        = 1
CLOADS      = np.logspace(math.log10(0.5e-12), math.log10(50e-12), 21)
RLOADS      = [5e3, 10e3, 50e3, 500e3, None]
NOISE_CLOAD = 10e-12
NOISE_RLOAD = 50e3


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def nominal_record(folder, corner):
    paths = sorted((folder / f"model_{corner}").glob("spec/model/*/model_blocks.npz"))
    if len(paths) != 1:
        raise SweepError(f"expected one model run at {corner} under {folder}, found {len(paths)}")
    arrays = dict(np.load(paths[0]))
    summary = json.loads(paths[0].with_suffix(".json").read_text())
    ota = model.OtaPort(arrays["frequency"], arrays["g21"], arrays["g21_ref"], arrays["g22"], arrays["z_in"])
    divider = model.DividerPort(arrays["frequency"], arrays["z11"], arrays["z12"], arrays["z21"], arrays["z22"])
    if "fit" not in summary:
        raise SweepError(f"{paths[0]}: no noise fit, not a whole model run")
    fit = model.NoiseFit(**summary["fit"])
    return {"ota": ota, "divider": divider, "fit": fit, "arrays": arrays, "summary": summary, "path": paths[0]}


def block_samples(folder, corner):
    paths = sorted((folder / f"blocks_{corner}").glob(f"spec/model_blocks/{corner}_sample_*/model_blocks.json"))
    if len(paths) < 10:
        raise SweepError(f"only {len(paths)} block samples at {corner} under {folder}")
    samples = [json.loads(path.read_text()) for path in paths]
    for path, sample in zip(paths, samples):
        if not sample.get("seed"):
            raise SweepError(f"{path}: not a mismatch sample")
        for name in ["offset_v", "ratio", "dc_gain"]:
            if not math.isfinite(sample.get(name, float("nan"))):
                raise SweepError(f"{path}: {name} missing or not finite")
        if "trim_ratio" not in sample:
            raise SweepError(f"{path}: no trim_ratio, a block run without the trim's law")
        model.checked_law(sample["trim_ratio"], path)
    return samples


def bench_samples(folder, corner, bench, names):
    """Printed figures of each mismatch sample of a bench, from its run.log."""
    logs = sorted((folder / f"{bench}_{corner}").glob(f"spec/{bench}/{corner}_sample_*/run.log"))
    if len(logs) < 10:
        raise SweepError(f"only {len(logs)} samples of the {bench} bench at {corner} under {folder}")
    values = {name: [] for name in names}
    for log in logs:
        text = log.read_text()
        for name in names:
            found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise SweepError(f"{log}: expected one {name} line, found {len(found)}")
            values[name].append(float(found[0]))
    values = {name: np.array(column) for name, column in values.items()}
    for name, column in values.items():
        if not np.all(np.isfinite(column)):
            raise SweepError(f"{bench} bench at {corner}: {name} is not finite in every sample")
    return values


def error_samples(folder, corner):
    return bench_samples(folder, corner, "error", ["vout_err_mv"])["vout_err_mv"]


def trim_samples(folder, corner):
    return bench_samples(folder, corner, "trim", ["untrimmed_err_mv", "trimmed_err_mv", "trim_code"])


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def noise_spectrum(record):
    arrays = record["arrays"]
    ota, divider = record["ota"], record["divider"]
    source = arrays["divider_noise_frequency"]
    keep = (ota.frequency >= source[0] * (1 - 1e-9)) & (ota.frequency <= source[-1] * (1 + 1e-9))
    grid = ota.frequency[keep]
    band = model.OtaPort(grid, ota.g21[keep], ota.g21_ref[keep], ota.g22[keep], ota.z_in[keep])
    divider_band = model.DividerPort(grid, divider.z11[keep], divider.z12[keep], divider.z21[keep], divider.z22[keep])
    density = np.exp(np.interp(np.log(grid), np.log(source), np.log(arrays["divider_noise"])))
    terms = model.output_noise(band, divider_band, record["fit"], density, record["summary"]["temperature_c"],
                               NOISE_CLOAD, NOISE_RLOAD)
    return grid, terms, arrays["buffer_noise_frequency"], arrays["buffer_noise"]


def margin_over_load(record):
    rows = []
    for rload in RLOADS:
        for cload in CLOADS:
            loop = model.loop_gain(record["ota"], record["divider"], cload, rload)
            margin, crossover, _ = model.phase_margin(record["ota"].frequency, loop)
            rows.append((rload, cload, margin, crossover))
    return rows


def error_distribution(samples):
    """Output errors before and after trim, in mV, from the same draws. The
    trim's law is the mean of the samples' own."""
    offsets = np.array([sample["offset_v"] for sample in samples])
    ratios = np.array([sample["ratio"] for sample in samples])
    dc_gain = float(np.mean([sample["dc_gain"] for sample in samples]))
    law = np.mean([sample["trim_ratio"] for sample in samples], axis=0)
    draws = model.error_draws(offsets, ratios, dc_gain, draws=DRAWS, seed=SEED) * 1e3
    trimmed = model.trimmed_error_draws(offsets, ratios, law, dc_gain, draws=DRAWS, seed=SEED) * 1e3
    return draws, trimmed, offsets, ratios, dc_gain, law


def seed_check(trim, law, dc_gain):
    """The model's search on each seed of the trim bench, from that seed's
    own error before trim, at the law's ratio at code 0. Returns the errors
    after trim in mV and the codes. Where both find the same code other than
    0, the difference is the part of the step that the law misses."""
    ratio = law[model.CODE_ZERO]
    offset = model.offset_for_error(trim["untrimmed_err_mv"] * 1e-3, ratio, dc_gain)
    error, code = model.trimmed_error(offset, ratio, law, dc_gain)
    return error * 1e3, code


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_noise(spectra, run_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for (corner, (grid, terms, buffer_frequency, buffer_noise)), color in zip(spectra.items(), ["C0", "C1", "C2", "C3"]):
        axes.loglog(grid, terms["total"] * 1e9, color=color, label=f"model {corner}")
        axes.loglog(buffer_frequency, buffer_noise * 1e9, color=color, linestyle="none", marker=".",
                    markersize=4, label=f"ngspice {corner}")
    axes.axvline(1e5, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Output noise, model (lines) against extracted-OTA .noise (dots)\n{run_name}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_error(distributions, bench_name, limit, bins, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), dpi=90, sharex=True)
    for axis, (corner, (draws, bench)) in zip(axes.flat, distributions.items()):
        axis.hist(draws, bins=bins, density=True, color="C0", alpha=0.6, label=f"model, {len(draws)} draws")
        axis.hist(bench, bins=bins, density=True, histtype="step", color="C3",
                  label=f"{bench_name} bench, {len(bench)} seeds")
        for edge in (-limit, limit):
            axis.axvline(edge, color="grey", linewidth=0.6)
        axis.set_title(corner, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[1, 0].set_xlabel("output error (mV)", fontsize=8)
    axes[1, 1].set_xlabel("output error (mV)", fontsize=8)
    axes[0, 0].legend(fontsize=6)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_margin(margins, run_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), dpi=90, sharex=True, sharey=True)
    for axis, (corner, rows) in zip(axes.flat, margins.items()):
        for rload in RLOADS:
            picked = [(cload, margin) for r, cload, margin, _ in rows if r == rload]
            label = "open" if rload is None else f"{rload / 1e3:g} kOhm"
            axis.semilogx([c * 1e12 for c, _ in picked], [m for _, m in picked], label=label)
        axis.axhline(55, color="grey", linewidth=0.6)
        axis.set_title(corner, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[1, 0].set_xlabel("load capacitance (pF)", fontsize=8)
    axes[1, 1].set_xlabel("load capacitance (pF)", fontsize=8)
    axes[0, 0].set_ylabel("phase margin (deg)", fontsize=8)
    axes[1, 0].set_ylabel("phase margin (deg)", fontsize=8)
    axes[0, 0].legend(fontsize=6, title="RL", title_fontsize=6)
    figure.suptitle(f"Phase margin over RC load, model from extracted-OTA block runs\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="CICRO model sweeps")
    parser.add_argument("folder", type=Path, help="folder of the signoff sim runs")
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--run-name", default="make model-sweeps")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, at most four")
    arguments = parser.parse_args()
    folder = arguments.folder
    corners = arguments.corners.split(",")
    if not 1 <= len(corners) <= 4 or not set(corners) <= set(CORNERS):
        print(f"model sweeps: corners must be some of {', '.join(CORNERS)}", file=sys.stderr)
        return 1

    spectra, distributions, trimmed_distributions, margins = {}, {}, {}, {}
    summary_rows, margin_rows, noise_rows = [], [], []
    try:
        for corner in corners:
            record = nominal_record(folder, corner)
            grid, terms, buffer_frequency, buffer_noise = noise_spectrum(record)
            spectra[corner] = (grid, terms, buffer_frequency, buffer_noise)
            for frequency, value in zip(buffer_frequency, buffer_noise):
                noise_rows.append([corner, f"{frequency:.6g}", f"{model.value_at(grid, terms['total'], frequency) * 1e9:.4f}",
                                   f"{value * 1e9:.4f}"])

            margins[corner] = margin_over_load(record)
            for rload, cload, margin, crossover in margins[corner]:
                margin_rows.append([corner, "open" if rload is None else f"{rload:g}", f"{cload * 1e12:.4g}",
                                    f"{margin:.3f}", f"{crossover / 1e6:.4f}"])

            draws, trimmed, offsets, ratios, dc_gain, law = error_distribution(block_samples(folder, corner))
            bench = error_samples(folder, corner)
            trim = trim_samples(folder, corner)
            bench_trimmed = trim["trimmed_err_mv"]
            seed_errors, seed_codes = seed_check(trim, law, dc_gain)
            matched = seed_codes == trim["trim_code"]
            moved = matched & (seed_codes != 0)
            if not np.any(moved):
                raise SweepError(f"no seed of the trim bench at {corner} where the model finds the same code, other than 0")
            distributions[corner] = (draws, bench)
            trimmed_distributions[corner] = (trimmed, bench_trimmed)
            summary_rows.append({
                "corner": corner,
                "noise_100k_model_nv": model.value_at(grid, terms["total"], 1e5) * 1e9,
                "noise_100k_ngspice_nv": model.value_at(buffer_frequency, buffer_noise, 1e5) * 1e9,
                "pm_min_deg": min(row[2] for row in margins[corner]),
                "block_samples": len(offsets),
                "ota_offset_sigma_mv": offsets.std(ddof=1) * 1e3,
                "ratio_sigma_pct": ratios.std(ddof=1) / ratios.mean() * 100,
                "dc_gain_db": 20 * math.log10(dc_gain),
                "model_error_mean_mv": float(draws.mean()),
                "model_error_sigma_mv": float(draws.std(ddof=1)),
                "bench_seeds": len(bench),
                "bench_error_mean_mv": float(bench.mean()),
                "bench_error_sigma_mv": float(bench.std(ddof=1)),
                "model_trimmed_mean_mv": float(trimmed.mean()),
                "model_trimmed_sigma_mv": float(trimmed.std(ddof=1)),
                "trim_seeds": len(bench_trimmed),
                "bench_trimmed_mean_mv": float(bench_trimmed.mean()),
                "bench_trimmed_sigma_mv": float(bench_trimmed.std(ddof=1)),
                "seed_codes_matched": int(np.sum(matched)),
                "seed_trimmed_diff_mv": float(np.mean(bench_trimmed[moved] - seed_errors[moved])),
            })
    except (SweepError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        return 1

    # Tables
    with open(folder / "noise_spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "frequency_hz", "model_nv", "ngspice_nv"])
        writer.writerows(noise_rows)
    with open(folder / "pm_load.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "rload_ohm", "cload_pf", "pm_deg", "crossover_mhz"])
        writer.writerows(margin_rows)
    with open(folder / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(summary_rows[0]))
        writer.writeheader()
        for row in summary_rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    for row in summary_rows:
        print(", ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in row.items()))

    # Plots
    arguments.plots.mkdir(parents=True, exist_ok=True)
    plot_noise(spectra, arguments.run_name, arguments.plots / "model_noise_spectrum.png")
    plot_error(distributions, "error", 15, np.linspace(-16, 16, 65),
               f"Output error before trim, model from block mismatch runs\n{arguments.run_name}",
               arguments.plots / "model_output_error.png")
    plot_error(trimmed_distributions, "trim", 1, np.linspace(-1.1, 1.1, 89),
               f"Output error after trim, model from block mismatch runs\n{arguments.run_name}",
               arguments.plots / "model_trimmed_error.png")
    plot_margin(margins, arguments.run_name, arguments.plots / "model_pm_load.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py   Datasheet curves from signoff sim runs
# ============================================================================
"""Usage: plot_datasheet.py KIND RUN REVISION PICTURE.png

KIND is noise, loop, wake, psrr, error, wake_pd, brownout, supply_step or trim. RUN is the
--out folder of the `signoff sim` run of that bench, and REVISION the commit
it was made on, which the picture names."""

import argparse
import re
import textwrap
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
EXTRACTED = "Every analog block extracted"


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def bench_folders(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no runs of bench {bench}")
    found = sorted(p for p in folder.iterdir() if p.is_dir())
    if not found:
        raise PlotError(f"{folder}: empty")
    return found


def corner_files(run, bench, name):
    files = {}
    for folder in bench_folders(run, bench):
        if folder.name in CORNERS:
            path = folder / name
            if not path.is_file():
                raise PlotError(f"{path}: missing")
            files[folder.name] = path
    if not files:
        raise PlotError(f"{run}: no corner of {bench} wrote {name}")
    return {corner: files[corner] for corner in CORNERS if corner in files}


def columns(path, count):
    try:
        return measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def printed(path, name):
    """Every value printed as 'name = number' in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError:
                raise PlotError(f"{path}: {name} = {match.group(1)} is not a number") from None
    return found


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def figure(rows=1, height=3.0):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, height), sharex=True, squeeze=False)
    return fig, axes[:, 0]


def finish(fig, picture, source):
    source = textwrap.fill(f"Drawn by tools/plot_datasheet.py. {source}", 120)
    fig.text(0.01, 0.005, source, fontsize=6.5, color="dimgray", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03 + 0.03 * source.count("\n"), 1, 1))
    picture.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(picture, dpi=100)
    plt.close(fig)


def run_name(run, bench, revision, extra=""):
    return f"{EXTRACTED}. signoff sim {bench}{extra} --out {Path(run).as_posix()}, revision {revision}"


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def plot_noise(run, revision, picture):
    fig, (axis,) = figure()
    files = corner_files(run, "noise", "noise.txt")
    for corner, path in files.items():
        frequency, density = columns(path, 2)
        axis.loglog(frequency, density * 1e9, color=COLOURS[corner], label=corner)
    axis.axhline(45, color="gray", linestyle="--", linewidth=0.8)
    axis.text(12, 48, "45 nV/rtHz at 100 kHz", fontsize=7, color="gray")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(fig, picture, run_name(run, "noise", revision, " --corner " + ",".join(files)))


def plot_loop(run, revision, picture):
    fig, (gain, phase) = figure(2, 4.2)
    found = {}
    for folder in bench_folders(run, "loop"):
        match = re.fullmatch(r"(\w+?)_cload_(\w+)", folder.name)
        if match and match.group(1) in CORNERS:
            found[(match.group(1), match.group(2))] = folder / "loop.txt"
    if not found:
        raise PlotError(f"{run}: no loop runs with a cload")
    styles = iter(["-", "--", ":", "-."])
    for (corner, cload), path in sorted(found.items(), key=lambda item: item[0][1]):
        frequency, real, imaginary = columns(path, 3)
        loop_gain = real + 1j * imaginary
        margin, crossover, _ = measure.phase_margin(frequency, loop_gain)
        style = next(styles)
        label = f"{cload}F, {corner}: PM {margin:.1f} deg at {crossover / 1e6:.2f} MHz"
        gain.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), style, color="black", label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), style, color="black")
    gain.axhline(0, color="gray", linewidth=0.6)
    phase.axhline(-180, color="gray", linewidth=0.6)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_ylim(-60, 70)
    phase.set_ylim(-270, 10)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=7)
    corners = sorted({corner for corner, _ in found}, key=CORNERS.index)
    finish(fig, picture, run_name(run, "loop", revision, f" --corner {','.join(corners)} --at cload=2p,10p"))


def plot_psrr(run, revision, picture):
    bench = "psrr_wide" if (Path(run) / "spec" / "psrr_wide").is_dir() else "psrr"
    files = corner_files(run, bench, f"{bench}.txt")
    fig, (axis,) = figure()
    for corner, path in files.items():
        frequency, real, imaginary = columns(path, 3)
        axis.semilogx(frequency, -20 * np.log10(np.hypot(real, imaginary)), color=COLOURS[corner],
                      label=corner)
    axis.plot([1e5], [26], "v", color="gray")
    axis.text(1.3e5, 29, "26 dB at 100 kHz (stretch)", fontsize=7, color="gray")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(fig, picture, run_name(run, bench, revision, " --corner " + ",".join(files)))


def plot_wake(run, revision, picture):
    path = corner_files(run, "wake", "wake.txt")
    if len(path) != 1:
        raise PlotError(f"{run}: plot one corner of wake at a time")
    corner, path = next(iter(path.items()))
    data = columns(path, 10)
    time, vout, ready, pd, vdd = data[0] * 1e6, data[1], data[3], data[5], float(np.max(data[7]))
    figures = measure.wake_figures(data[0], vout, ready, pd, vdd)
    final = float(np.mean(vout[time >= time[-1] - 0.2]))
    fig, (levels, error) = figure(2, 4.2)
    levels.plot(time, pd, color="gray", label="PD")
    levels.plot(time, vout, color="black", label="VOUT")
    levels.plot(time, ready, color="tab:green", label="READY")
    levels.set_ylabel("Voltage (V)")
    levels.legend(fontsize=7, loc="center right")
    error.plot(time, (vout - final) * 1e3, color="black")
    error.axhspan(-1, 1, color="tab:green", alpha=0.15)
    error.set_ylim(-5, 5)
    error.set_ylabel("VOUT from final (mV)")
    error.set_xlabel("Time (us)")
    release = measure.crossing(data[0], pd, vdd / 2, rising=False) * 1e6
    error.axvline(release + figures["t_wake_us"], color="tab:blue", linewidth=0.8)
    error.axvline(release + figures["t_ready_us"], color="tab:green", linewidth=0.8)
    error.text(release + figures["t_wake_us"] + 0.05, 3.2,
               f"within 1 mV {figures['t_wake_us']:.2f} us after PD", fontsize=7)
    error.text(release + figures["t_ready_us"] + 0.05, -4,
               f"READY {figures['t_ready_us']:.2f} us after PD", fontsize=7)
    for axis in (levels, error):
        axis.grid(True, linewidth=0.3)
    finish(fig, picture, run_name(run, "wake", revision, f" --corner {corner}"))


def plot_error(run, revision, picture):
    samples = []
    for folder in bench_folders(run, "error"):
        found = printed(folder / "run.log", "vout_err_mv")
        if len(found) != 1:
            raise PlotError(f"{folder}/run.log: {len(found)} vout_err_mv figures, expected one")
        samples.append(found[0])
    if len(samples) < 10:
        raise PlotError(f"{run}: {len(samples)} samples of error, too few for a distribution")
    samples = np.array(samples)
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    fig, (axis,) = figure()
    axis.hist(samples, bins=np.arange(-16, 16.5, 1.0), color="tab:blue", edgecolor="white")
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    for edge in (-15, 15):
        axis.axvline(edge, color="tab:red", linewidth=0.8)
    axis.set_title(f"{len(samples)} seeds: mean {mean:.2f} mV, sigma {sigma:.2f} mV, "
                   f"mean and 3 sigma {mean - 3 * sigma:.2f} to {mean + 3 * sigma:.2f} mV", fontsize=8)
    axis.set_xlabel("VOUT less 1.000 V (mV)")
    axis.set_ylabel("Seeds")
    axis.grid(True, linewidth=0.3)
    corners = sorted({folder.name.split("_sample_")[0] for folder in bench_folders(run, "error")})
    if len(corners) != 1:
        raise PlotError(f"{run}: plot one corner of error at a time, found {', '.join(corners)}")
    finish(fig, picture, run_name(run, "error", revision, f" --corner {corners[0]} --samples {len(samples)}"))


def plot_wake_pd(run, revision, picture):
    path = corner_files(run, "wake_pd", "wake_pd.txt")
    corner, path = next(iter(path.items()))
    data = columns(path, 10)
    time = data[0] * 1e6
    fig, (logic, output) = figure(2, 4.2)
    for column, name, colour in ((5, "PD", "gray"), (7, "EN", "tab:blue"), (9, "FAST", "tab:orange"),
                                 (3, "READY", "tab:green")):
        logic.plot(time, data[column], color=colour, label=name)
    logic.set_ylabel("Voltage (V)")
    logic.legend(fontsize=7, loc="center right", ncol=2)
    output.plot(time, data[1], color="black")
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("Time (us)")
    for axis in (logic, output):
        axis.grid(True, linewidth=0.3)
    source = (f"{EXTRACTED}. signoff sim of a wake bench copy, PD high 1.4 to 2.4 us, "
              f"--corner {corner} --out {Path(run).as_posix()}, revision {revision}")
    finish(fig, picture, source)


def plot_brownout(run, revision, picture):
    path = corner_files(run, "brownout", "brownout.txt")
    corner, path = next(iter(path.items()))
    data = columns(path, 8)
    time = data[0] * 1e6
    fig, (levels, output) = figure(2, 4.2)
    levels.plot(time, data[5], color="gray", label="VDD")
    levels.plot(time, data[7], color="tab:purple", label="VREF")
    levels.plot(time, data[3], color="tab:green", label="READY")
    levels.set_ylabel("Voltage (V)")
    levels.legend(fontsize=7, loc="lower left", ncol=3)
    output.plot(time, data[1], color="black")
    output.set_ylabel("VOUT (V)")
    output.set_xlabel("Time (us)")
    for axis in (levels, output):
        axis.grid(True, linewidth=0.3)
    finish(fig, picture, run_name(run, "brownout", revision, f" --corner {corner}"))


def plot_supply_step(run, revision, picture):
    path = corner_files(run, "supply_step", "supply_step.txt")
    corner, path = next(iter(path.items()))
    data = columns(path, 8)
    time = data[0] * 1e6
    shown = time >= 3.0
    fig, (levels, output) = figure(2, 4.2)
    levels.plot(time[shown], data[5][shown], color="gray", label="VDD")
    levels.plot(time[shown], data[3][shown], color="tab:green", linestyle="--", label="READY")
    levels.set_ylabel("Voltage (V)")
    levels.set_ylim(1.5, 2.05)
    levels.legend(fontsize=7, loc="lower left", ncol=2)
    final = float(np.interp(3.5e-6, data[0], data[1]))
    output.plot(time[shown], (data[1][shown] - final) * 1e3, color="black")
    output.axhspan(-1, 1, color="tab:green", alpha=0.15)
    output.set_ylabel("VOUT from 3.5 us value (mV)")
    output.set_xlabel("Time (us)")
    for axis in (levels, output):
        axis.grid(True, linewidth=0.3)
    source = (f"{EXTRACTED}. signoff sim of a wake bench copy with supply steps of 100 ns after READY, "
              f"--corner {corner} --out {Path(run).as_posix()}, revision {revision}")
    finish(fig, picture, source)


def plot_trim(run, revision, picture):
    folders = bench_folders(run, "trim")
    samples = [folder for folder in folders if "_sample_" in folder.name]
    folders = samples or folders
    corners = sorted({folder.name.split("_sample_")[0] for folder in folders})
    if len(corners) != 1:
        raise PlotError(f"{run}: plot one corner of trim at a time, found {', '.join(corners)}")
    sweeps = []
    for folder in folders:
        code, error = columns(folder / "trim_sweep.txt", 2)
        if len(code) != 128 or not np.allclose(code, np.arange(128), atol=1e-6):
            raise PlotError(f"{folder}/trim_sweep.txt: expected the 128 codes in order")
        sweeps.append(error)
    signed = np.arange(128) - 64
    fig, (top, bottom) = figure(rows=2, height=4.6)
    for error in sweeps:
        top.plot(signed, error, color="tab:blue", linewidth=0.5, alpha=0.6)
        bottom.plot(signed[:-1] + 0.5, np.diff(error), ".", color="tab:blue", markersize=1.5)
    steps = np.concatenate([np.diff(error) for error in sweeps])
    top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel("VOUT less 1.000 V (mV)")
    top.set_title(f"{len(sweeps)} seeds at {corners[0]}: steps {steps.min():.3f} to {steps.max():.3f} mV",
                  fontsize=8)
    bottom.axhline(0.5, color="tab:red", linewidth=0.8)
    bottom.axhline(0, color="tab:red", linewidth=0.8)
    bottom.set_ylim(-0.05, 0.55)
    bottom.set_ylabel("Step (mV)")
    bottom.set_xlabel("Trim code, signed")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    extra = f" --corner {corners[0]}" + (f" --samples {len(sweeps)}" if len(sweeps) > 1 else "")
    finish(fig, picture, run_name(run, "trim", revision, extra))


PLOTS = {
    "noise": plot_noise,
    "loop": plot_loop,
    "psrr": plot_psrr,
    "wake": plot_wake,
    "error": plot_error,
    "wake_pd": plot_wake_pd,
    "brownout": plot_brownout,
    "supply_step": plot_supply_step,
    "trim": plot_trim,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("run", type=Path)
    parser.add_argument("revision")
    parser.add_argument("picture", type=Path)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.revision):
        print(f"plot_datasheet: revision {args.revision!r} is not a commit hash", file=sys.stderr)
        return 1
    try:
        PLOTS[args.kind](args.run, args.revision, args.picture)
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

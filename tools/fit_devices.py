#!/usr/bin/env python3
# =============================================================================
# fit_devices.py   SKY130 device fits for the OTA sizing tool
# =============================================================================

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

# -----------------------------------------------------------------------------
# Sweep plan
# -----------------------------------------------------------------------------

# The input pair's bodies sit at VDD, so the lvt PMOS is also swept against its
# source-body voltage and fitted with VSB as a third variable. The other devices
# have their sources on their bodies.
#
# The pair runs in weak inversion, below the kit's vth. Its fitted Vt is the
# kit's vth less vt_offset, so that its overdrive stays positive there and the
# muCox form gm = muCox (W/L) Vov still applies. Its lambda is fitted over the
# 0.25 to 0.7 V of VSD that it sees between ff_hot and ss_cold, and its noise
# and capacitances at the VSB that it sees at tt and ss_hot.
DEVICES = {
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0],
                      "body_biases": [0.0, 0.3, 0.6, 0.9, 1.2], "operating_body_bias": 0.6,
                      "vt_offset": 0.15, "lambda_vds": [0.2, 0.8], "lambda_margin": 0.15},
    "nfet_01v8_lvt": {"polarity": +1, "lengths": [0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0],
                      "body_biases": [0.0], "operating_body_bias": 0.0, "vt_offset": 0.0,
                      "lambda_vds": [0.3, 1.2], "lambda_margin": 0.25},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0],
                      "body_biases": [0.0], "operating_body_bias": 0.0, "vt_offset": 0.0,
                      "lambda_vds": [0.3, 1.2], "lambda_margin": 0.25},
}

# name: (library section, temperature in C)
CORNERS = {
    "tt":      ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ss_hot":  ("ss", 125.0),
    "ff_hot":  ("ff", 125.0),
}

SWEEP_WIDTH = 10.0            # um
DIFFUSION_LENGTH = 0.29       # um, source and drain extension of a one-finger device
VGS_STEP = 0.005
VDS_START, VDS_STOP, VDS_STEP = 0.1, 1.4, 0.05
VDS_REFERENCE = 0.6           # |VDS| at which Vt, muCox and the current factor are taken

VOV_FIT_MIN, VOV_FIT_MAX = 0.04, 0.5
# Lambda is fitted where the OTA's devices sit, because equation (14) of "A
# Computationally Efficient Technique for the Optimization of Two Stage CMOS
# Operational Amplifiers" (Section 2) misses the steep rise of 1/lambda just
# above vdsat.
VOV_LAMBDA = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
LAMBDA_L_MIN = 0.5

MUCOX_VOV_DEGREE = 4
MUCOX_LN_L_DEGREE = 3
VT_LN_L_DEGREE = 4
GAMMA_LN_L_DEGREE = 2
VDSAT_VOV_DEGREE = 2
VDSAT_LN_L_DEGREE = 1
VSB_DEGREE = 2
BODY_PHI_GRID = np.arange(0.30, 1.601, 0.01)

CAP_WIDTHS = [2.0, 5.0, 10.0, 20.0]
CAP_LENGTHS = [0.5, 1.0, 2.0, 4.0]
CAP_VOV = 0.15
CAP_FREQUENCY = 1e7

NOISE_WIDTH = 10.0
NOISE_LENGTHS = [0.5, 1.0, 2.0, 4.0]
NOISE_VOV = [0.05, 0.1, 0.2, 0.3]
NOISE_FREQUENCY = 1e5

MISMATCH_SEED = 20240
MISMATCH_COUNT = 100
MISMATCH_WIDTH = 2.0
MISMATCH_LENGTH = 2.0
MISMATCH_VOV = 0.15

RC_WIDTH = 5.73
RC_LENGTHS = [2.0, 4.0, 8.0, 16.0, 32.0]
CC_SIDES = [10.0, 20.0, 40.0, 70.0]
CC_FREQUENCY = 1e6
# capacitor corner: library section with that corner and typical devices
CAP_CORNERS = {"nominal": "tt", "high": "hh", "low": "ll"}

BOLTZMANN = 1.380649e-23
PARALLEL_RUNS = 2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def library_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    return os.path.join(root, kit, "libs.tech", "combined", "sky130.lib.spice")


def model_name(device):
    return "sky130_fd_pr__" + device


def body_voltage(device, vsb):
    return -DEVICES[device]["polarity"] * vsb


def junctions(width):
    area = width * DIFFUSION_LENGTH
    perimeter = 2.0 * (width + DIFFUSION_LENGTH)
    return f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def op_vector(index, device, parameter):
    return f"@m.xm{index}.m{model_name(device)}[{parameter}]"


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

def run_ngspice(deck, files):
    with tempfile.TemporaryDirectory(prefix="fit_devices_") as work:
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(os.path.join(work, "deck.cir"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work,
                                capture_output=True, text=True, timeout=600)
        outputs = {}
        for name in files:
            path = os.path.join(work, name)
            if not os.path.exists(path):
                tail = "\n".join((result.stdout + result.stderr).splitlines()[-30:])
                raise RuntimeError(f"ngspice wrote no {name}:\n{tail}")
            with open(path) as handle:
                outputs[name] = handle.read()
        return result.stdout, outputs


def read_columns(text):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    table = np.array(rows, dtype=float)
    return table[:, 1::2], table[:, 0]


def printed_values(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


# -----------------------------------------------------------------------------
# DC sweep: Vt, muCox, current factor, vdsat and lambda
# -----------------------------------------------------------------------------

SWEEP_PARAMETERS = ["id", "gm", "gds", "vth", "vdsat"]


def sweep_deck(device, corner):
    polarity = DEVICES[device]["polarity"]
    lengths = DEVICES[device]["lengths"]
    section, temperature = CORNERS[corner]
    lines = [f"* {device} sweep at {corner}",
             f".lib {library_path()} {section}",
             f".temp {temperature}",
             "Vg g 0 0", "Vd d 0 0"]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"XM{index} d g 0 0 {model_name(device)} w={SWEEP_WIDTH} l={length} nf=1 "
                     + junctions(SWEEP_WIDTH))
        vectors += [op_vector(index, device, p) for p in SWEEP_PARAMETERS]
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc Vg 0 {polarity * 1.8} {polarity * VGS_STEP} "
              f"Vd {polarity * VDS_START} {polarity * VDS_STOP} {polarity * VDS_STEP}",
              "wrdata sweep.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def length_blocks(device, values, outer, vgs_count):
    """Columns of a sweep, per device length and parameter, as outer x VGS arrays."""
    blocks = {}
    for index, length in enumerate(DEVICES[device]["lengths"]):
        blocks[length] = {}
        for k, parameter in enumerate(SWEEP_PARAMETERS):
            column = values[:, index * len(SWEEP_PARAMETERS) + k]
            blocks[length][parameter] = np.abs(column.reshape(outer, vgs_count))
    return blocks


def run_sweep(device, corner):
    _, files = run_ngspice(sweep_deck(device, corner), ["sweep.txt"])
    values, _ = read_columns(files["sweep.txt"])
    vgs_count = int(round(1.8 / VGS_STEP)) + 1
    vds = np.round(np.arange(VDS_START, VDS_STOP + 1e-9, VDS_STEP), 6)
    if values.shape[0] != vgs_count * len(vds):
        raise RuntimeError(f"{device} {corner}: sweep has {values.shape[0]} rows")
    vgs = np.linspace(0.0, 1.8, vgs_count)
    return {"vgs": vgs, "vds": vds, "length": length_blocks(device, values, len(vds), vgs_count)}


def body_deck(device, corner):
    polarity = DEVICES[device]["polarity"]
    biases = DEVICES[device]["body_biases"]
    step = biases[1] - biases[0]
    section, temperature = CORNERS[corner]
    lines = [f"* {device} body sweep at {corner}",
             f".lib {library_path()} {section}",
             f".temp {temperature}",
             "Vg g 0 0", f"Vd d 0 {polarity * VDS_REFERENCE}", "Vb b 0 0"]
    vectors = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        lines.append(f"XM{index} d g 0 b {model_name(device)} w={SWEEP_WIDTH} l={length} nf=1 "
                     + junctions(SWEEP_WIDTH))
        vectors += [op_vector(index, device, p) for p in SWEEP_PARAMETERS]
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc Vg 0 {polarity * 1.8} {polarity * VGS_STEP} "
              f"Vb {body_voltage(device, biases[0])} {body_voltage(device, biases[-1])} "
              f"{body_voltage(device, step)}",
              "wrdata body.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_body_sweep(device, corner):
    """Data at the reference VDS over VSB, None for a device with its source on its body."""
    biases = DEVICES[device]["body_biases"]
    if len(biases) == 1:
        return None
    vgs_count = int(round(1.8 / VGS_STEP)) + 1
    _, files = run_ngspice(body_deck(device, corner), ["body.txt"])
    values, _ = read_columns(files["body.txt"])
    if values.shape[0] != vgs_count * len(biases):
        raise RuntimeError(f"{device} {corner}: body sweep has {values.shape[0]} rows")
    return {"vsb": np.array(biases), "length": length_blocks(device, values, len(biases), vgs_count)}


def run_corner(device, corner):
    return run_sweep(device, corner), run_body_sweep(device, corner)


def ln_l_basis(lengths, degree):
    logs = np.log(np.asarray(lengths, dtype=float))
    return np.stack([logs ** j for j in range(degree + 1)], axis=-1)


def surface_basis(vov, lengths, vsb, vov_degree, ln_l_degree, vsb_degree):
    vov = np.asarray(vov, dtype=float)
    logs = np.log(np.asarray(lengths, dtype=float))
    vsb = np.asarray(vsb, dtype=float)
    columns = [vov ** i * logs ** j * vsb ** k for i in range(vov_degree + 1)
               for j in range(ln_l_degree + 1) for k in range(vsb_degree + 1)]
    return np.stack(columns, axis=-1)


def fit_surface(vov, lengths, vsb, target, vov_degree, ln_l_degree, vsb_degree):
    basis = surface_basis(vov, lengths, vsb, vov_degree, ln_l_degree, vsb_degree)
    weights = 1.0 / np.abs(target)
    solution, *_ = np.linalg.lstsq(basis * weights[:, None], target * weights, rcond=None)
    model = basis @ solution
    relative = model / target - 1.0
    table = solution.reshape(vov_degree + 1, ln_l_degree + 1, vsb_degree + 1)
    return table, relative


def body_term(vsb, phi):
    return np.sqrt(phi + np.asarray(vsb, dtype=float)) - math.sqrt(phi)


def vt_basis(lengths, vsb, phi):
    logs = np.log(np.asarray(lengths, dtype=float))
    term = body_term(vsb, phi)
    columns = ([logs ** j for j in range(VT_LN_L_DEGREE + 1)]
               + [term * logs ** j for j in range(GAMMA_LN_L_DEGREE + 1)])
    return np.stack(columns, axis=-1)


def fit_threshold(lengths, vsb, measured):
    """Vt(L, VSB) = sum a_j ln(L)^j + sum g_j ln(L)^j (sqrt(phi + VSB) - sqrt(phi))."""
    best = None
    for phi in BODY_PHI_GRID:
        basis = vt_basis(lengths, vsb, phi)
        solution, *_ = np.linalg.lstsq(basis, measured, rcond=None)
        error = float(np.max(np.abs(basis @ solution - measured)))
        if best is None or error < best[0]:
            best = (error, float(phi), solution)
    return best


def fit_lambda(points, vds_range, margin):
    vds, length, vov, early = (np.array(column) for column in zip(*points))
    log_early = np.log(early)

    def k_lambda(params):
        a = params[2:].reshape(3, 3)
        k = [a[i, 0] + a[i, 1] * vov + a[i, 2] * vov ** 2 for i in range(3)]
        return k[0] + k[1] * length + k[2] * length ** 2

    def residual(params):
        vds0, inverse_l0 = params[0], params[1]
        k = k_lambda(params)
        return (-(length * inverse_l0) * np.log(vds - vds0)
                + np.log(np.maximum(k, 1e-6)) - log_early)

    basis = np.stack([vov ** j * length ** i for i in range(3) for j in range(3)], axis=-1)
    linear, *_ = np.linalg.lstsq(basis / early[:, None], np.ones_like(early), rcond=None)
    start = np.concatenate([[-0.5, 0.0], linear])
    lower = np.full(11, -np.inf)
    upper = np.full(11, np.inf)
    upper[0] = vds.min() - 0.02
    result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=20000)
    params = result.x
    if np.any(k_lambda(params) <= 1e-6):
        raise RuntimeError("lambda fit went negative inside its own data")
    relative = np.exp(residual(params)) - 1.0
    inverse_l0 = params[1]
    l0 = 1.0 / inverse_l0 if abs(inverse_l0) > 1e-12 else 1e12
    return {
        "form": "1/lambda = (|VDS| - vds0)^(-L/l0) * (k0 + k1 L + k2 L^2), ki = ki0 + ki1 Vov + ki2 Vov^2",
        "units": "V, um; 1/lambda in V (output resistance = 1/(lambda Id))",
        "vds0": float(params[0]),
        "l0": float(l0),
        "k": params[2:].reshape(3, 3).tolist(),
        "rms_relative_error": float(np.sqrt(np.mean(relative ** 2))),
        "max_relative_error": float(np.max(np.abs(relative))),
        "points": int(len(early)),
        "domain": {"l_um": [LAMBDA_L_MIN, float(length.max())],
                   "vds": list(vds_range),
                   "vov": [min(VOV_LAMBDA), max(VOV_LAMBDA)],
                   "vds_above_vdsat": margin},
    }


def measured_threshold(vth, vgs):
    estimate = float(np.median(vth))
    window = (vgs >= estimate) & (vgs <= estimate + VOV_FIT_MAX)
    return float(np.mean(vth[window]))


def fit_sweep(device, corner, data, body):
    lengths = DEVICES[device]["lengths"]
    biases = DEVICES[device]["body_biases"]
    offset = DEVICES[device]["vt_offset"]
    vgs = data["vgs"]
    reference_row = int(np.argmin(np.abs(data["vds"] - VDS_REFERENCE)))

    # reference-VDS rows over VSB
    def reference(length, parameter):
        if body is None:
            return data["length"][length][parameter][reference_row][None, :]
        return body["length"][length][parameter]

    # Vt over length and VSB
    grid_l, grid_vsb, measured = [], [], []
    for length in lengths:
        vth = reference(length, "vth")
        for k, vsb in enumerate(biases):
            grid_l.append(length)
            grid_vsb.append(vsb)
            measured.append(measured_threshold(vth[k], vgs) - offset)
    grid_l, grid_vsb, measured = (np.array(v) for v in (grid_l, grid_vsb, measured))
    if len(biases) > 1:
        vt_error, phi, solution = fit_threshold(grid_l, grid_vsb, measured)
        vt_coefficients = solution[:VT_LN_L_DEGREE + 1]
        gamma = solution[VT_LN_L_DEGREE + 1:]
        vt_fit = vt_basis(grid_l, grid_vsb, phi) @ solution
    else:
        basis = ln_l_basis(grid_l, VT_LN_L_DEGREE)
        vt_coefficients, *_ = np.linalg.lstsq(basis, measured, rcond=None)
        vt_fit = basis @ vt_coefficients
        vt_error = float(np.max(np.abs(vt_fit - measured)))
    vt_table = {(l, v): t for l, v, t in zip(grid_l, grid_vsb, vt_fit)}

    # muCox, current factor and vdsat against Vov, L and VSB
    vov_points, l_points, vsb_points = [], [], []
    mucox_points, factor_points, vdsat_points = [], [], []
    for length in lengths:
        gm_rows, id_rows, vdsat_rows = (reference(length, p) for p in ("gm", "id", "vdsat"))
        for k, vsb in enumerate(biases):
            vov = vgs - vt_table[(length, vsb)]
            selected = (vov >= VOV_FIT_MIN) & (vov <= VOV_FIT_MAX)
            gm = gm_rows[k][selected]
            drain = id_rows[k][selected]
            chosen = vov[selected]
            vov_points += list(chosen)
            l_points += [length] * len(chosen)
            vsb_points += [vsb] * len(chosen)
            mucox_points += list(gm * length / (SWEEP_WIDTH * chosen))
            factor_points += list(gm * chosen / (2.0 * drain))
            vdsat_points += list(vdsat_rows[k][selected])

    # lambda at VSB = 0 from the VDS sweep
    vds_range, margin = DEVICES[device]["lambda_vds"], DEVICES[device]["lambda_margin"]
    lambda_points = []
    for length in lengths:
        if length < LAMBDA_L_MIN:
            continue
        row = data["length"][length]
        vov = vgs - vt_table[(length, 0.0)]
        for target in VOV_LAMBDA:
            column = int(np.argmin(np.abs(vov - target)))
            for vds_index, vds in enumerate(data["vds"]):
                saturation = row["vdsat"][vds_index][column]
                conductance = row["gds"][vds_index][column]
                if not vds_range[0] - 1e-9 <= vds <= vds_range[1] + 1e-9:
                    continue
                if vds < saturation + margin or conductance <= 0:
                    continue
                early = row["id"][vds_index][column] / conductance
                lambda_points.append((vds, length, vov[column], early))

    vsb_degree = min(VSB_DEGREE, len(biases) - 1)
    mucox, mucox_error = fit_surface(vov_points, l_points, vsb_points, np.array(mucox_points),
                                     MUCOX_VOV_DEGREE, MUCOX_LN_L_DEGREE, vsb_degree)
    factor, factor_error = fit_surface(vov_points, l_points, vsb_points, np.array(factor_points),
                                       MUCOX_VOV_DEGREE, MUCOX_LN_L_DEGREE, vsb_degree)
    vdsat, vdsat_error = fit_surface(vov_points, l_points, vsb_points, np.array(vdsat_points),
                                     VDSAT_VOV_DEGREE, VDSAT_LN_L_DEGREE, vsb_degree)
    section, temperature = CORNERS[corner]
    surface_form = "sum c[i][j][k] Vov^i ln(L/um)^j VSB^k"
    record = {
        "library_section": section,
        "temperature_c": temperature,
        "vt": {
            "method": ("BSIM4 operating-point vth at |VDS| = %.2f V, averaged over |VGS| from vth "
                       "to vth + %.2f V at each swept length, less offset_v, then fitted as a "
                       "polynomial in ln(L/um); these coefficients give Vt at VSB = 0"
                       % (VDS_REFERENCE, VOV_FIT_MAX)),
            "offset_v": offset,
            "coefficients": np.asarray(vt_coefficients).tolist(),
            "measured": {f"{length:g}": value for length, vsb, value
                         in zip(grid_l, grid_vsb, measured) if vsb == 0.0},
            "max_error_v": float(vt_error),
        },
        "mucox": {
            "form": "gm = mucox * (W/L) * Vov, mucox = " + surface_form,
            "units": "A/V^2",
            "coefficients": mucox.tolist(),
            "rms_relative_error": float(np.sqrt(np.mean(mucox_error ** 2))),
            "max_relative_error": float(np.max(np.abs(mucox_error))),
        },
        "current_factor": {
            "form": ("Id = mucox * (W/L) * Vov^2 / (2 f), f = gm Vov / (2 Id) = " + surface_form
                     + " (f = 1 for a square-law device)"),
            "coefficients": factor.tolist(),
            "rms_relative_error": float(np.sqrt(np.mean(factor_error ** 2))),
            "max_relative_error": float(np.max(np.abs(factor_error))),
        },
        "vdsat": {
            "form": "BSIM4 vdsat = " + surface_form,
            "units": "V",
            "coefficients": vdsat.tolist(),
            "rms_relative_error": float(np.sqrt(np.mean(vdsat_error ** 2))),
            "max_relative_error": float(np.max(np.abs(vdsat_error))),
        },
        "lambda": fit_lambda(lambda_points, vds_range, margin),
    }
    if len(biases) > 1:
        record["body_effect"] = {
            "form": "Vt(L, VSB) = Vt(L, 0) + sum g[j] ln(L/um)^j (sqrt(phi + VSB) - sqrt(phi))",
            "gamma": np.asarray(gamma).tolist(),
            "phi": phi,
            "vsb_range": [min(biases), max(biases)],
            "measured": {f"{length:g}": {f"{vsb:g}": value for l, vsb, value
                                         in zip(grid_l, grid_vsb, measured) if l == length}
                         for length in lengths},
            "max_error_v": float(vt_error),
        }
    return record


def vt_at(fit, length, vsb=0.0):
    vt = float(ln_l_basis([length], VT_LN_L_DEGREE)[0] @ np.array(fit["vt"]["coefficients"]))
    if vsb and "body_effect" in fit:
        body = fit["body_effect"]
        gamma = sum(g * math.log(length) ** j for j, g in enumerate(body["gamma"]))
        vt += gamma * float(body_term(vsb, body["phi"]))
    return vt


# -----------------------------------------------------------------------------
# AC run: kdw, kgw and kgg
# -----------------------------------------------------------------------------

def capacitance_deck(device, typical):
    polarity = DEVICES[device]["polarity"]
    vsb = DEVICES[device]["operating_body_bias"]
    lines = [f"* {device} capacitances", f".lib {library_path()} tt", ".temp 27",
             f"Vb b 0 {body_voltage(device, vsb)}"]
    control = [".control", "set num_threads=1",
               f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    index = 0
    cases = []
    for width in CAP_WIDTHS:
        for length in CAP_LENGTHS:
            gate = polarity * (vt_at(typical, length, vsb) + CAP_VOV)
            drain = polarity * VDS_REFERENCE
            for node in ("d", "g"):
                drain_ac = " ac 1" if node == "d" else ""
                gate_ac = " ac 1" if node == "g" else ""
                lines += [f"Vg{index} g{index} 0 dc {gate:.4f}{gate_ac}",
                          f"Vd{index} d{index} 0 dc {drain:.4f}{drain_ac}",
                          f"XM{index} d{index} g{index} 0 b {model_name(device)} w={width} l={length} "
                          f"nf=1 " + junctions(width)]
                source = f"v{node}{index}"
                control += [f"let cap{index} = abs(imag(i({source})))/(2*pi*{CAP_FREQUENCY:g})",
                            f"print cap{index}"]
                cases.append((node, width, length, index))
                index += 1
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", cases


def fit_capacitances(device, typical):
    deck, cases = capacitance_deck(device, typical)
    stdout, _ = run_ngspice(deck, [])
    values = printed_values(stdout)
    drain_rows, gate_rows = [], []
    for node, width, length, index in cases:
        key = f"cap{index}"
        if key not in values:
            raise RuntimeError(f"{device}: capacitance {key} missing from the AC run")
        (drain_rows if node == "d" else gate_rows).append((width, length, values[key]))
    drain = np.array(drain_rows)
    gate = np.array(gate_rows)
    kdw = float(np.sum(drain[:, 0] * drain[:, 2]) / np.sum(drain[:, 0] ** 2))
    basis = np.stack([gate[:, 0], gate[:, 0] * gate[:, 1]], axis=-1)
    weights = 1.0 / gate[:, 2]
    (kgw, kgg), *_ = np.linalg.lstsq(basis * weights[:, None], gate[:, 2] * weights, rcond=None)
    drain_error = kdw * drain[:, 0] / drain[:, 2] - 1.0
    gate_error = basis @ np.array([kgw, kgg]) / gate[:, 2] - 1.0
    return {
        "kdw": kdw,
        "kgw": float(kgw),
        "kgg": float(kgg),
        "capacitance_fit": {
            "form": "Cdd = kdw W, Cgg = kgw W + kgg W L (F/um, F/um, F/um^2)",
            "method": ("imaginary part of the drain and gate admittances at %.0f MHz, tt, 27 C, "
                       "|VDS| = %.2f V, Vov = %.2f V, VSB = %.2f V, junctions of a one-finger device "
                       "(ad = %.2f W, pd = 2 (W + %.2f))"
                       % (CAP_FREQUENCY / 1e6, VDS_REFERENCE, CAP_VOV,
                          DEVICES[device]["operating_body_bias"], DIFFUSION_LENGTH, DIFFUSION_LENGTH)),
            "cdd_max_relative_error": float(np.max(np.abs(drain_error))),
            "cgg_max_relative_error": float(np.max(np.abs(gate_error))),
        },
    }


# -----------------------------------------------------------------------------
# Noise run: Nf at 100 kHz and the thermal-noise factor
# -----------------------------------------------------------------------------

def noise_deck(device, typical):
    polarity = DEVICES[device]["polarity"]
    vsb = DEVICES[device]["operating_body_bias"]
    lines = [f"* {device} noise", f".lib {library_path()} tt", ".temp 27",
             f"Vb b 0 {body_voltage(device, vsb)}"]
    control = [".control", "set num_threads=1", "op"]
    cases = []
    index = 0
    for length in NOISE_LENGTHS:
        for vov in NOISE_VOV:
            gate = polarity * (vt_at(typical, length, vsb) + vov)
            lines += [f"Vg{index} g{index} 0 dc {gate:.4f} ac 1",
                      f"Vd{index} d{index} 0 dc {polarity * VDS_REFERENCE:.4f}",
                      f"XM{index} d{index} g{index} 0 b {model_name(device)} w={NOISE_WIDTH} "
                      f"l={length} nf=1 " + junctions(NOISE_WIDTH),
                      f"H{index} o{index} 0 Vd{index} 1"]
            control.append(f"print {op_vector(index, device, 'gm')}")
            cases.append((length, vov, index))
            index += 1
    for length, vov, index in cases:
        instance = f"m.xm{index}.m{model_name(device)}"
        control += [f"noise v(o{index}) Vg{index} dec 10 {NOISE_FREQUENCY / 10:g} "
                    f"{NOISE_FREQUENCY * 10:g} 1",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata noise{index}.txt inoise_spectrum onoise_spectrum onoise.{instance}.1overf"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", cases


def fit_noise(device, typical):
    deck, cases = noise_deck(device, typical)
    stdout, files = run_ngspice(deck, [f"noise{index}.txt" for _, _, index in cases])
    values = printed_values(stdout)
    temperature = 27.0 + 273.15
    table = []
    for length, vov, index in cases:
        columns, frequency = read_columns(files[f"noise{index}.txt"])
        gain = columns[:, 1] / columns[:, 0]
        flicker = (columns[:, 2] / gain) ** 2
        thermal = (columns[:, 1] ** 2 - columns[:, 2] ** 2) / gain ** 2
        at = int(np.argmin(np.abs(np.log(frequency / NOISE_FREQUENCY))))
        slope = np.polyfit(np.log(frequency), np.log(flicker), 1)[0]
        gm = values[op_vector(index, device, "gm").lower()]
        table.append({
            "l_um": length,
            "vov": vov,
            "gm": gm,
            "nf": float(flicker[at] * frequency[at] * NOISE_WIDTH * length),
            "flicker_exponent": float(-slope),
            "gamma": float(thermal[at] * gm / (4.0 * BOLTZMANN * temperature)),
        })
    vov = np.array([row["vov"] for row in table])
    logs = np.log([row["l_um"] for row in table])
    basis = np.stack([np.ones_like(vov), vov, logs], axis=-1)
    target = np.array([row["gamma"] for row in table])
    weights = 1.0 / target
    gamma, *_ = np.linalg.lstsq(basis * weights[:, None], target * weights, rcond=None)
    gamma_error = float(np.max(np.abs(basis @ gamma / target - 1.0)))

    # The NMOS flicker constant grows about tenfold from Vov = 0.05 to 0.3 V, so
    # Nf is fitted in its logarithm.
    log_basis = np.stack([np.ones_like(vov), vov, vov ** 2, logs], axis=-1)
    log_nf = np.log([row["nf"] for row in table])
    flicker, *_ = np.linalg.lstsq(log_basis, log_nf, rcond=None)
    flicker_error = float(np.max(np.abs(np.exp(log_basis @ flicker - log_nf) - 1.0)))
    nf_mean = float(np.exp(np.mean(log_nf)))
    return {
        "nf": nf_mean,
        "nf_fit": {
            "form": ("gate-referred flicker PSD S(f) = Nf / (W L f) at f = 100 kHz, "
                     "ln(Nf) = n0 + n1 Vov + n2 Vov^2 + n3 ln(L/um) (Nf in V^2 um^2); "
                     "'nf' above is the geometric mean"),
            "coefficients": flicker.tolist(),
            "max_relative_error": flicker_error,
            "frequency_hz": NOISE_FREQUENCY,
            "flicker_exponent_mean": float(np.mean([row["flicker_exponent"] for row in table])),
            "vov_range": [min(NOISE_VOV), max(NOISE_VOV)],
        },
        "gamma": float(np.mean([row["gamma"] for row in table])),
        "gamma_fit": {
            "form": ("gate-referred thermal PSD = 4 k T gamma / gm, gamma = g0 + g1 Vov + g2 ln(L/um); "
                     "all non-flicker sources of the device at 100 kHz"),
            "coefficients": gamma.tolist(),
            "max_relative_error": gamma_error,
        },
        "noise_method": ("ngspice .noise of one device at tt, 27 C, |VDS| = %.2f V, VSB = %.2f V, "
                         "W = %.0f um, drain current read by a CCVS; per-source output vectors "
                         "referred to the gate by the analysis' own gain"
                         % (VDS_REFERENCE, DEVICES[device]["operating_body_bias"], NOISE_WIDTH)),
        "operating_body_bias": DEVICES[device]["operating_body_bias"],
        "noise_table": table,
    }


# -----------------------------------------------------------------------------
# Mismatch: model-file constants and a fixed-seed tt_mm check
# -----------------------------------------------------------------------------

def model_file_mismatch(device):
    path = os.path.join(os.path.dirname(library_path()), "continuous", "models_global.spice")
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"sw_mm_vth0_%s\s*=\s*([-+0-9.eE]+)" % re.escape(model_name(device)), text)
    if not match:
        raise RuntimeError(f"no vth0 mismatch constant for {device} in {path}")
    return float(match.group(1))


def mismatch_deck(device, typical):
    polarity = DEVICES[device]["polarity"]
    gate = polarity * (vt_at(typical, MISMATCH_LENGTH) + MISMATCH_VOV)
    lines = [f"* {device} mismatch", f".lib {library_path()} tt_mm", ".temp 27",
             f".option seed={MISMATCH_SEED}",
             f"Vg g 0 {gate:.4f}", f"Vd d 0 {polarity * VDS_REFERENCE:.4f}"]
    control = [".control", "set num_threads=1", "op"]
    for index in range(MISMATCH_COUNT):
        lines.append(f"XM{index} d g 0 0 {model_name(device)} w={MISMATCH_WIDTH} "
                     f"l={MISMATCH_LENGTH} nf=1 " + junctions(MISMATCH_WIDTH))
        for parameter in ("vth", "id", "gm"):
            control.append(f"print {op_vector(index, device, parameter)}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def fit_mismatch(device, typical):
    stdout, _ = run_ngspice(mismatch_deck(device, typical), [])
    values = printed_values(stdout)
    table = {}
    for parameter in ("vth", "id", "gm"):
        table[parameter] = np.abs([values[op_vector(i, device, parameter).lower()]
                                   for i in range(MISMATCH_COUNT)])
    area_root = math.sqrt(MISMATCH_WIDTH * MISMATCH_LENGTH)
    vth = table["vth"] - table["vth"].mean()
    current = table["id"]
    relative_current = (current - current.mean()) / current.mean()
    slope = float(np.polyfit(vth, relative_current, 1)[0])
    unexplained = relative_current - slope * vth
    gm_over_id = float(np.mean(table["gm"] / current))
    kit_constant = model_file_mismatch(device)
    return {
        "cvt": kit_constant,
        "cbeta": 0.0,
        "mismatch_source": ("kit model file: sigma(Vt) of one device = sw_mm_vth0 / sqrt(W L mult) "
                            "(models_global.spice of the combined library); the continuous models of "
                            "this device carry no mobility or oxide mismatch term (mulu0 and deltox "
                            "lines are commented out), so Cbeta = 0"),
        "mismatch_units": "cvt in V um, cbeta in um; sigma of one device, a pair difference is sqrt(2) larger",
        "mismatch_check": {
            "method": ("tt_mm section, .option seed=%d, %d devices of W/L = %g/%g um at Vov = %.2f V, "
                       "|VDS| = %.2f V" % (MISMATCH_SEED, MISMATCH_COUNT, MISMATCH_WIDTH,
                                            MISMATCH_LENGTH, MISMATCH_VOV, VDS_REFERENCE)),
            "cvt_reported_vth": float(np.std(vth, ddof=1) * area_root),
            "cvt_current_equivalent": float(np.std(relative_current, ddof=1) / gm_over_id * area_root),
            "cbeta_unexplained_by_vth": float(np.std(unexplained, ddof=1) * area_root),
            "note": ("current-equivalent Cvt is sigma(dId/Id) / (gm/Id); it differs from the reported "
                     "vth spread where vth also enters the mobility expression of the model"),
        },
    }


# -----------------------------------------------------------------------------
# Passives: Rc and Cc
# -----------------------------------------------------------------------------

def passives_deck(section):
    lines = [f"* Rc and Cc constants, {section}", f".lib {library_path()} {section}", ".temp 27"]
    control = [".control", "set num_threads=1", "op"]
    for index, length in enumerate(RC_LENGTHS):
        lines += [f"Vr{index} r{index} 0 1",
                  f"XR{index} 0 r{index} 0 sky130_fd_pr__res_high_po w={RC_WIDTH} l={length}"]
        control.append(f"print i(Vr{index})")
    control.append(f"ac lin 1 {CC_FREQUENCY:g} {CC_FREQUENCY:g}")
    for index, side in enumerate(CC_SIDES):
        lines += [f"Vc{index} c{index} 0 dc 0 ac 1",
                  f"XC{index} c{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"]
        control += [f"let cap{index} = abs(imag(i(Vc{index})))/(2*pi*{CC_FREQUENCY:g})",
                    f"print cap{index}"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def passive_values(section):
    stdout, _ = run_ngspice(passives_deck(section), [])
    values = printed_values(stdout)
    resistance, capacitance = [], []
    for index in range(len(RC_LENGTHS)):
        key = f"i(vr{index})"
        if key not in values:
            raise RuntimeError(f"res_high_po: current {key} missing from the {section} run")
        resistance.append(1.0 / abs(values[key]))
    for index in range(len(CC_SIDES)):
        key = f"cap{index}"
        if key not in values:
            raise RuntimeError(f"cap_mim_m3_1: {key} missing from the {section} run")
        capacitance.append(values[key])
    return np.array(resistance), np.array(capacitance)


def fit_passives():
    """res_high_po at typical, and cap_mim_m3_1 at its typical, high and low corners."""
    resistance, _ = passive_values("tt")
    slope, intercept = np.polyfit(RC_LENGTHS, resistance, 1)
    r_error = np.polyval([slope, intercept], RC_LENGTHS) / resistance - 1.0

    # C = ca (side + dw)^2, so sqrt(C) is linear in the side
    sides = np.array(CC_SIDES)
    cap_corners = {}
    for corner, section in CAP_CORNERS.items():
        _, capacitance = passive_values(section)
        root_slope, root_intercept = np.polyfit(sides, np.sqrt(capacitance), 1)
        area_density = root_slope ** 2
        side_offset = root_intercept / root_slope
        error = area_density * (sides + side_offset) ** 2 / capacitance - 1.0
        cap_corners[corner] = {"library_section": section, "ca": float(area_density),
                               "dw": float(side_offset),
                               "max_relative_error": float(np.max(np.abs(error)))}
    return {
        "generator": "tools/fit_devices.py",
        "res_high_po": {
            "device": "sky130_fd_pr__res_high_po",
            "form": "R = r_per_um L + r_ends at W = %.2f um, tt, 27 C" % RC_WIDTH,
            "width_um": RC_WIDTH,
            "r_per_um": float(slope),
            "r_ends": float(intercept),
            "max_relative_error": float(np.max(np.abs(r_error))),
            "lengths_um": RC_LENGTHS,
        },
        "cap_mim_m3_1": {
            "device": "sky130_fd_pr__cap_mim_m3_1",
            "form": "C = ca (W + dw) (L + dw), square plates, 27 C, tt devices",
            "corners": cap_corners,
            "sides_um": CC_SIDES,
        },
    }


# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------

def simulator_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    return match.group(0) if match else "unknown"


def main():
    parser = argparse.ArgumentParser(description="Fit SKY130 device constants for tools/size_ota.py.")
    parser.add_argument("-o", "--out-dir", default="fits")
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    arguments = parser.parse_args()
    command = " ".join(["python3", "tools/fit_devices.py"] + [shlex.quote(a) for a in sys.argv[1:]])

    if not os.path.exists(library_path()):
        sys.exit(f"fit_devices: no model library at {library_path()}")
    os.makedirs(arguments.out_dir, exist_ok=True)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        sweeps = {(device, corner): pool.submit(run_corner, device, corner)
                  for device in arguments.devices for corner in CORNERS}
        corner_fits = {key: fit_sweep(key[0], key[1], *job.result()) for key, job in sweeps.items()}

        jobs = {}
        passives = pool.submit(fit_passives)
        for device in arguments.devices:
            typical = corner_fits[(device, "tt")]
            jobs[device] = [pool.submit(fit_capacitances, device, typical),
                            pool.submit(fit_noise, device, typical),
                            pool.submit(fit_mismatch, device, typical)]

        for device in arguments.devices:
            typical = corner_fits[(device, "tt")]
            record = {
                "device": model_name(device),
                "generator": "tools/fit_devices.py",
                "command": command,
                "simulator": simulator_version(),
                "library": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
                "polarity": "pmos" if DEVICES[device]["polarity"] < 0 else "nmos",
                "units": "W and L in um, voltages in V, currents in A, capacitances in F",
                "vov_definition": ("Vov = |VGS| - Vt(L, VSB), Vt from the 'vt' and 'body_effect' "
                                   "entries of the same corner"),
                "fit_range": {"l_um": [min(DEVICES[device]["lengths"]), max(DEVICES[device]["lengths"])],
                              "vov": [VOV_FIT_MIN, VOV_FIT_MAX],
                              "vds": [VDS_START, VDS_STOP],
                              "vsb": [min(DEVICES[device]["body_biases"]),
                                      max(DEVICES[device]["body_biases"])]},
                "vds_reference": VDS_REFERENCE,
            }
            for key in ("library_section", "temperature_c", "vt", "body_effect", "mucox",
                        "current_factor", "vdsat", "lambda"):
                if key in typical:
                    record[key] = typical[key]
            for job in jobs[device]:
                record.update(job.result())
            record["corners"] = {corner: corner_fits[(device, corner)]
                                 for corner in CORNERS if corner != "tt"}
            path = os.path.join(arguments.out_dir, device + ".json")
            with open(path, "w") as handle:
                json.dump(record, handle, indent=1)
                handle.write("\n")
            print(f"{path}: mucox rms {record['mucox']['rms_relative_error']:.3f}, "
                  f"current factor rms {record['current_factor']['rms_relative_error']:.3f}, "
                  f"lambda rms {record['lambda']['rms_relative_error']:.3f}, "
                  f"kdw {record['kdw']:.3e} kgw {record['kgw']:.3e} kgg {record['kgg']:.3e}, "
                  f"Nf {record['nf']:.3e}, gamma {record['gamma']:.2f}, cvt {record['cvt']:.3e}")

        record = passives.result()
        record["command"] = command
        record["simulator"] = simulator_version()
        path = os.path.join(arguments.out_dir, "passives.json")
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")
        caps = record["cap_mim_m3_1"]["corners"]
        print(f"{path}: res_high_po {record['res_high_po']['r_per_um']:.2f} Ohm/um + "
              f"{record['res_high_po']['r_ends']:.1f} Ohm, cap_mim_m3_1 "
              + ", ".join(f"{name} {c['ca'] * 1e15:.3f} fF/um2 dw {c['dw']:.3f} um"
                          for name, c in caps.items()))


if __name__ == "__main__":
    main()

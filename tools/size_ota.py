#!/usr/bin/env python3
# =============================================================================
# size_ota.py   SQP sizing of the CICRO two-stage Miller OTA
# =============================================================================

import argparse
import hashlib
import json
import math
import os
import shlex
import sys

import numpy as np
from scipy.optimize import brentq, minimize

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8"
CORNERS = ("tt", "ss_cold", "ss_hot")
VARIABLES = ("w1", "l1", "w5", "l5", "l6", "vov1", "vov5")
DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7")


class FitError(Exception):
    pass


class SpecError(Exception):
    pass


# -----------------------------------------------------------------------------
# Fit files
# -----------------------------------------------------------------------------

def _lookup(record, path, where):
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise FitError(f"{where}: missing key '{path}'")
        value = value[key]
    return value


def _number(value, path, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{where}: '{path}' is not a number ({value!r})")
    if not math.isfinite(value):
        raise FitError(f"{where}: '{path}' is not finite ({value!r})")
    return float(value)


def _array(record, path, where, shape=None):
    value = _lookup(record, path, where)
    if not isinstance(value, list) or not value:
        raise FitError(f"{where}: '{path}' is not a list of numbers")
    rows = value if isinstance(value[0], list) else [value]
    width = len(rows[0])
    for row in rows:
        if not isinstance(row, list) or len(row) != width:
            raise FitError(f"{where}: '{path}' is not a rectangular table")
        for entry in row:
            _number(entry, path, where)
    array = np.array(value, dtype=float)
    if shape is not None and array.shape != shape:
        raise FitError(f"{where}: '{path}' has shape {array.shape}, expected {shape}")
    return array


def _scalar(record, path, where, positive=False, non_negative=False):
    value = _number(_lookup(record, path, where), path, where)
    if positive and value <= 0:
        raise FitError(f"{where}: '{path}' must be positive ({value})")
    if non_negative and value < 0:
        raise FitError(f"{where}: '{path}' must not be negative ({value})")
    return value


class CornerModel:
    """Fitted large-signal model of one device type at one corner."""

    def __init__(self, record, where):
        self.vt_coefficients = _array(record, "vt.coefficients", where)
        if self.vt_coefficients.ndim != 1:
            raise FitError(f"{where}: 'vt.coefficients' must be one list")
        self.mucox_table = _array(record, "mucox.coefficients", where)
        if self.mucox_table.ndim != 2 or self.mucox_table.shape[0] != 5:
            raise FitError(f"{where}: 'mucox.coefficients' needs 5 rows (4th degree in Vov)")
        self.factor_table = _array(record, "current_factor.coefficients", where)
        if self.factor_table.ndim != 2 or self.factor_table.shape[0] < 2:
            raise FitError(f"{where}: 'current_factor.coefficients' is too short")
        self.vdsat_table = _array(record, "vdsat.coefficients", where)
        if self.vdsat_table.ndim != 2:
            raise FitError(f"{where}: 'vdsat.coefficients' must be a table")
        self.vds0 = _scalar(record, "lambda.vds0", where)
        self.l0 = _scalar(record, "lambda.l0", where)
        if self.l0 == 0:
            raise FitError(f"{where}: 'lambda.l0' is zero")
        self.k_lambda = _array(record, "lambda.k", where, shape=(3, 3))
        self.temperature = _scalar(record, "temperature_c", where) + KELVIN
        self.vov_range = (0.0, math.inf)
        self.extrapolated = []

    @staticmethod
    def _surface(table, vov, length):
        logs = math.log(length)
        total = 0.0
        for i, row in enumerate(table):
            power = vov ** i
            for j, coefficient in enumerate(row):
                total += coefficient * power * logs ** j
        return total

    def vt(self, length):
        logs = math.log(length)
        return float(sum(c * logs ** k for k, c in enumerate(self.vt_coefficients)))

    def mucox(self, vov, length):
        return self._surface(self.mucox_table, vov, length)

    def current_factor(self, vov, length):
        return self._surface(self.factor_table, vov, length)

    def gm(self, width, length, vov):
        return self.mucox(vov, length) * width / length * vov

    def current(self, width, length, vov):
        return self.mucox(vov, length) * width / length * vov ** 2 / (2.0 * self.current_factor(vov, length))

    def width(self, current, length, vov):
        return 2.0 * current * length * self.current_factor(vov, length) / (self.mucox(vov, length) * vov ** 2)

    def vdsat(self, vov, length):
        return self._surface(self.vdsat_table, vov, length)

    def early_voltage(self, vds, length, vov):
        k = [row[0] + row[1] * vov + row[2] * vov ** 2 for row in self.k_lambda]
        scale = k[0] + k[1] * length + k[2] * length ** 2
        return max(vds - self.vds0, 1e-3) ** (-length / self.l0) * max(scale, 1e-3)

    def vov_for_current(self, width, length, current, low=0.02, high=0.6):
        def excess(vov):
            return self.current(width, length, vov) - current

        if excess(low) > 0:
            vov = low
        elif excess(high) < 0:
            vov = high
        else:
            vov = brentq(excess, low, high, xtol=1e-13, rtol=1e-13)
        if not self.vov_range[0] <= vov <= self.vov_range[1]:
            self.extrapolated.append(f"Vov {vov:.3f} V outside the fitted "
                                     f"{self.vov_range[0]:g} to {self.vov_range[1]:g} V")
        return vov


class DeviceFit:
    """Fit file of one device type: corner models plus tt-only constants."""

    REQUIRED_CORNERS = ("ss_cold", "ss_hot")

    def __init__(self, path, device):
        where = os.path.relpath(path) if os.path.isabs(path) else path
        if not os.path.isfile(path):
            raise FitError(f"{where}: fit file not found (run 'make fits')")
        try:
            with open(path) as handle:
                record = json.load(handle)
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise FitError(f"{where}: not a readable JSON fit file ({error})")
        if not isinstance(record, dict):
            raise FitError(f"{where}: top level is not an object")
        expected = "sky130_fd_pr__" + device
        name = _lookup(record, "device", where)
        if name != expected:
            raise FitError(f"{where}: fit is for '{name}', expected '{expected}'")
        for key in ("generator", "command"):
            if not isinstance(_lookup(record, key, where), str):
                raise FitError(f"{where}: '{key}' is not a string")

        self.path = path
        self.device = device
        self.record = record
        self.models = {"tt": CornerModel(record, where)}
        corners = _lookup(record, "corners", where)
        for corner in self.REQUIRED_CORNERS:
            if not isinstance(corners, dict) or corner not in corners:
                raise FitError(f"{where}: missing key 'corners.{corner}'")
            self.models[corner] = CornerModel(corners[corner], f"{where} corners.{corner}")
        self.kdw = _scalar(record, "kdw", where, positive=True)
        self.kgw = _scalar(record, "kgw", where, non_negative=True)
        self.kgg = _scalar(record, "kgg", where, positive=True)
        self.nf_coefficients = _array(record, "nf_fit.coefficients", where, shape=(3,))
        self.nf_reference = _scalar(record, "nf", where, positive=True)
        self.gamma_coefficients = _array(record, "gamma_fit.coefficients", where, shape=(3,))
        self.cvt = _scalar(record, "cvt", where, positive=True)
        self.cbeta = _scalar(record, "cbeta", where, non_negative=True)
        self.length_range = _array(record, "fit_range.l_um", where, shape=(2,))
        self.vov_range = _array(record, "fit_range.vov", where, shape=(2,))
        for model in self.models.values():
            model.vov_range = tuple(self.vov_range)

    def clear_warnings(self):
        for model in self.models.values():
            model.extrapolated = []

    def warnings(self):
        return sorted({f"{self.device} {corner}: {text}"
                       for corner, model in self.models.items() for text in model.extrapolated})

    def flicker_constant(self, vov, length):
        n0, n1, n2 = self.nf_coefficients
        return max(n0 + n1 * vov + n2 * math.log(length), 0.1 * self.nf_reference)

    def gamma(self, vov, length):
        g0, g1, g2 = self.gamma_coefficients
        return max(g0 + g1 * vov + g2 * math.log(length), 0.1)

    def digest(self):
        with open(self.path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()


def load_fits(directory):
    return {device: DeviceFit(os.path.join(directory, device + ".json"), device)
            for device in (PFET, NFET)}


def check_ranges(spec, fits, path):
    """Lengths and overdrives of the search must stay where the fits hold."""
    owners = {"l1": (PFET,), "l5": (PFET,), "l6": (NFET,), "vov1": (PFET,), "vov5": (PFET, NFET)}
    for variable, devices in owners.items():
        for device in devices:
            fit = fits[device]
            allowed = fit.length_range if variable.startswith("l") else fit.vov_range
            low, high = spec["bounds"][variable]
            if low < allowed[0] - 1e-9 or high > allowed[1] + 1e-9:
                raise SpecError(f"{path}: 'bounds.{variable}' [{low:g}, {high:g}] leaves the "
                                f"{device} fit range [{allowed[0]:g}, {allowed[1]:g}]")


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------

SPEC_NUMBERS = [
    "vdd", "input_common_mode", "output_voltage", "tail_current", "tail_current_tolerance",
    "load_current", "divider_current", "output_current_factor", "load_resistance",
    "divider_resistance", "load_capacitance", "divider_capacitance", "feedback_factor",
    "feedback_source_resistance", "pole_ratio", "noise_frequency",
    "limits.flicker_noise_max", "limits.offset_sigma_max", "limits.dc_gain_min_db",
    "limits.gbw_min", "limits.slew_rate_min", "limits.area_max_um2", "limits.headroom_margin",
    "limits.l5_max", "limits.m6_current_min_cold", "limits.feedback_pole_ratio_min",
    "technology.mim_density", "technology.contact_length", "technology.grid",
    "technology.finger_width_max", "technology.rounding_margin",
]
SPEC_CORNER_NUMBERS = ["vdd", "temperature_c", "bias_ratio", "divider_current_ratio"]


def load_spec(path):
    try:
        with open(path) as handle:
            spec = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SpecError(f"{path}: not a readable JSON specification ({error})")
    if not isinstance(spec, dict):
        raise SpecError(f"{path}: top level is not an object")

    def number(where, key):
        value = where
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise SpecError(f"{path}: missing key '{key}'")
            value = value[part]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{path}: '{key}' is not a finite number")
        return value

    for key in SPEC_NUMBERS:
        number(spec, key)
    for corner in ("ss_cold", "ss_hot"):
        for key in SPEC_CORNER_NUMBERS:
            number(spec, f"corners.{corner}.{key}")
    gain_corners = spec["limits"].get("dc_gain_corners")
    if (not isinstance(gain_corners, list) or not gain_corners
            or not all(corner in CORNERS for corner in gain_corners)):
        raise SpecError(f"{path}: 'limits.dc_gain_corners' must list corners out of {', '.join(CORNERS)}")
    for variable in VARIABLES:
        bounds = spec.get("bounds", {}).get(variable)
        if (not isinstance(bounds, list) or len(bounds) != 2
                or not all(isinstance(b, (int, float)) and not isinstance(b, bool) for b in bounds)
                or not bounds[0] < bounds[1]):
            raise SpecError(f"{path}: 'bounds.{variable}' must be [low, high] with low < high")
        start = number(spec, f"start.{variable}")
        if not bounds[0] <= start <= bounds[1]:
            raise SpecError(f"{path}: 'start.{variable}' lies outside its bounds")
    return spec


# -----------------------------------------------------------------------------
# Closed forms
# -----------------------------------------------------------------------------

def phase_margin_deg(pole_ratio):
    """Two-pole phase margin with the zero cancelled and crossover at GBW."""
    return math.degrees(math.atan(pole_ratio))


def compensation_capacitance(gm1, gm2, c1, c2, pole_ratio):
    """Cc placing the second pole at pole_ratio times the unity-gain frequency."""
    total = c1 + c2
    series = c1 * c2 / total
    return (pole_ratio / 2.0 * gm1 / gm2 * total
            * (1.0 + math.sqrt(1.0 + 4.0 / pole_ratio * gm2 / gm1 * series / total)))


def pole_ratio_of(gm1, gm2, c1, c2, cc):
    total = c1 + c2
    series = c1 * c2 / total
    second_pole = gm2 / total / (1.0 + series / cc)
    return second_pole / (gm1 / cc)


def worst_transconductances(gm1_by_corner, gm6_by_corner):
    """Largest gm1 and smallest gm6 over the corners, with the corners that gave them."""
    gm1_corner = max(gm1_by_corner, key=gm1_by_corner.get)
    gm6_corner = min(gm6_by_corner, key=gm6_by_corner.get)
    return gm1_by_corner[gm1_corner], gm1_corner, gm6_by_corner[gm6_corner], gm6_corner


def thermal_psd(gm, temperature_k, gamma):
    """Gate-referred channel thermal noise of one device, V^2/Hz."""
    return 4.0 * BOLTZMANN * temperature_k * gamma / gm


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


# -----------------------------------------------------------------------------
# Sizing equations
# -----------------------------------------------------------------------------

def size_from_variables(x, fits, spec):
    w1, l1, w5, l5, l6, vov1, vov5 = x
    pmos = fits[PFET].models["tt"]
    nmos = fits[NFET].models["tt"]
    i7 = spec["output_current_factor"] * (spec["load_current"] + spec["divider_current"])
    i6 = i7 - spec["load_current"] - spec["divider_current"]
    i5 = pmos.current(w5, l5, vov5)
    i1 = pmos.current(w1, l1, vov1)
    w6 = nmos.width(i6, l6, vov5)
    sizes = {
        "m1": (w1, l1), "m2": (w1, l1),
        "m3": (w6 * i1 / i6, l6), "m4": (w6 * i1 / i6, l6),
        "m5": (w5, l5),
        "m6": (w6, l6),
        "m7": (w5 * i7 / i5, l5),
    }
    currents = {"i1": i1, "i5": i5, "i6": i6, "i7": i7}
    vov = {"m1": vov1, "m3": vov5, "m5": vov5, "m6": vov5, "m7": vov5}
    return sizes, currents, vov


def corner_currents(currents, spec, corner):
    if corner == "tt":
        return dict(currents)
    setting = spec["corners"][corner]
    ratio = setting["bias_ratio"]
    i5 = ratio * currents["i5"]
    i7 = ratio * currents["i7"]
    load = spec["output_voltage"] / spec["load_resistance"]
    divider = setting["divider_current_ratio"] * spec["divider_current"]
    return {"i1": i5 / 2.0, "i5": i5, "i6": i7 - load - divider, "i7": i7}


def corner_operating_point(fits, spec, sizes, currents, corner, vov_tt=None):
    pmos = fits[PFET].models[corner]
    nmos = fits[NFET].models[corner]
    flow = corner_currents(currents, spec, corner)
    drain = {"m1": flow["i1"], "m3": flow["i1"], "m5": flow["i5"], "m6": flow["i6"], "m7": flow["i7"]}
    model = {"m1": pmos, "m3": nmos, "m5": pmos, "m6": nmos, "m7": pmos}
    point = {"currents": flow, "vov": {}, "gm": {}}
    for device in ("m1", "m3", "m5", "m6", "m7"):
        width, length = sizes[device]
        if vov_tt is not None and corner == "tt":
            vov = vov_tt[device]
        else:
            vov = model[device].vov_for_current(width, length, drain[device])
        point["vov"][device] = vov
        point["gm"][device] = model[device].gm(width, length, vov)

    vdd = spec["vdd"] if corner == "tt" else spec["corners"][corner]["vdd"]
    vsg1 = pmos.vt(sizes["m1"][1]) + point["vov"]["m1"]
    vgs3 = nmos.vt(sizes["m3"][1]) + point["vov"]["m3"]
    vsd2 = spec["input_common_mode"] + vsg1 - vgs3
    vsd7 = vdd - spec["output_voltage"]
    ro2 = pmos.early_voltage(vsd2, sizes["m1"][1], point["vov"]["m1"]) / flow["i1"]
    ro4 = nmos.early_voltage(vgs3, sizes["m3"][1], point["vov"]["m3"]) / flow["i1"]
    ro6 = nmos.early_voltage(spec["output_voltage"], sizes["m6"][1], point["vov"]["m6"]) / flow["i6"]
    ro7 = pmos.early_voltage(vsd7, sizes["m7"][1], point["vov"]["m7"]) / flow["i7"]
    divider_ratio = 1.0 if corner == "tt" else spec["corners"][corner]["divider_current_ratio"]
    load = parallel(spec["load_resistance"], spec["divider_resistance"] / divider_ratio)
    point.update({
        "vdd": vdd,
        "vsg1": vsg1, "vgs3": vgs3, "vsd2": vsd2,
        "vdsat1": pmos.vdsat(point["vov"]["m1"], sizes["m1"][1]),
        "vdsat5": pmos.vdsat(point["vov"]["m5"], sizes["m5"][1]),
        "r1": parallel(ro2, ro4),
        "r2": parallel(ro6, ro7, load),
        "temperature_k": pmos.temperature,
    })
    point["a1"] = point["gm"]["m1"] * point["r1"]
    point["a2"] = point["gm"]["m6"] * point["r2"]
    point["a0_db"] = 20.0 * math.log10(point["a1"] * point["a2"])
    point["headroom"] = vdd - spec["input_common_mode"] - vsg1 - point["vdsat5"]
    return point


def evaluate(fits, spec, sizes, currents, vov_tt=None):
    pfet, nfet = fits[PFET], fits[NFET]
    points = {corner: corner_operating_point(fits, spec, sizes, currents, corner, vov_tt)
              for corner in CORNERS}
    typical = points["tt"]
    cold = points["ss_cold"]
    hot = points["ss_hot"]
    (w1, l1), (w3, l3), (w5, l5) = sizes["m1"], sizes["m3"], sizes["m5"]
    (w6, l6), (w7, l7) = sizes["m6"], sizes["m7"]

    # N1 and output capacitances
    c1 = pfet.kdw * w1 + nfet.kdw * w3 + nfet.kgw * w6 + nfet.kgg * w6 * l6
    c2 = nfet.kdw * w6 + pfet.kdw * w7 + spec["load_capacitance"] + spec["divider_capacitance"]

    # compensation for the weakest gm6
    gm1_max, gm1_corner, gm6_min, gm6_corner = worst_transconductances(
        {c: points[c]["gm"]["m1"] for c in CORNERS}, {c: points[c]["gm"]["m6"] for c in CORNERS})
    cc = compensation_capacitance(gm1_max, gm6_min, c1, c2, spec["pole_ratio"])
    rc = 1.0 / typical["gm"]["m6"]
    gbw = {c: points[c]["gm"]["m1"] / (2.0 * math.pi * cc) for c in CORNERS}
    sigma = {c: pole_ratio_of(points[c]["gm"]["m1"], points[c]["gm"]["m6"], c1, c2, cc)
             for c in CORNERS}

    # thermal noise at the noise corner
    frequency = spec["noise_frequency"]
    temperature = hot["temperature_k"]
    gm1h, gm3h, gm6h, gm7h = (hot["gm"][d] for d in ("m1", "m3", "m6", "m7"))
    first_stage = 2.0 * (thermal_psd(gm1h, temperature, pfet.gamma(hot["vov"]["m1"], l1))
                         + thermal_psd(gm3h, temperature, nfet.gamma(hot["vov"]["m3"], l3))
                         * (gm3h / gm1h) ** 2)
    output_stage_gate = (thermal_psd(gm6h, temperature, nfet.gamma(hot["vov"]["m6"], l6))
                         + thermal_psd(gm7h, temperature, pfet.gamma(hot["vov"]["m7"], l7))
                         * (gm7h / gm6h) ** 2)
    first_stage_gain = gm1h / math.hypot(1.0 / hot["r1"], 2.0 * math.pi * frequency * cc)
    second_stage = output_stage_gate / first_stage_gain ** 2
    thermal = math.sqrt(first_stage + second_stage)

    # flicker noise at the noise frequency, worse of tt and the noise corner
    flicker = 0.0
    for point in (typical, hot):
        ratio = point["gm"]["m3"] / point["gm"]["m1"]
        density = 2.0 * (pfet.flicker_constant(typical["vov"]["m1"], l1) / (w1 * l1 * frequency)
                         + nfet.flicker_constant(typical["vov"]["m3"], l3) / (w3 * l3 * frequency)
                         * ratio ** 2)
        flicker = max(flicker, math.sqrt(density))

    # offset, pair and mirror
    ratio = typical["gm"]["m3"] / typical["gm"]["m1"]
    overdrive_term = currents["i1"] / typical["gm"]["m1"]
    offset = math.sqrt(2.0 * (pfet.cvt ** 2 / (w1 * l1))
                       + 2.0 * (nfet.cvt ** 2 / (w3 * l3)) * ratio ** 2
                       + overdrive_term ** 2 * 2.0 * (pfet.cbeta ** 2 / (w1 * l1)
                                                      + nfet.cbeta ** 2 / (w3 * l3)))

    # area of the devices, their diffusions and Cc
    technology = spec["technology"]
    count = {"m1": 2, "m3": 2, "m5": 1, "m6": 1, "m7": 1}
    gate_area = sum(n * sizes[d][0] * sizes[d][1] for d, n in count.items())
    diffusion_area = 2.0 * technology["contact_length"] * sum(n * sizes[d][0] for d, n in count.items())
    cc_area = cc / technology["mim_density"]
    area = gate_area + diffusion_area + cc_area

    # feedback pole at the inverting input
    input_capacitance = pfet.kgw * w1 + pfet.kgg * w1 * l1
    feedback_pole = 1.0 / (2.0 * math.pi * spec["feedback_source_resistance"] * input_capacitance)
    crossover = spec["feedback_factor"] * max(gbw.values())

    return {
        "points": points,
        "c1": c1, "c2": c2, "cc": cc, "rc": rc,
        "gm1_for_cc": gm1_max, "gm1_for_cc_corner": gm1_corner,
        "gm6_for_cc": gm6_min, "gm6_for_cc_corner": gm6_corner,
        "gbw": gbw, "pole_ratio": sigma,
        "slew_rate": currents["i5"] / cc,
        "thermal_noise": thermal,
        "thermal_first_stage": math.sqrt(first_stage),
        "thermal_second_stage": math.sqrt(second_stage),
        "flicker_noise": flicker,
        "offset_sigma": offset,
        "area": area, "area_gates": gate_area, "area_diffusion": diffusion_area, "area_cc": cc_area,
        "feedback_pole": feedback_pole, "crossover": crossover,
    }


# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------

# name, label, unit, display scale
CONSTRAINTS = [
    ("tail_current_max",   "tail current I5 at budget (max)",       "uA",      1e6),
    ("tail_current_min",   "tail current I5 at budget (min)",       "uA",      1e6),
    ("flicker_noise",      "flicker noise at f_noise, input",       "nV/rtHz", 1e9),
    ("offset_sigma",       "offset sigma, input (pair, mirror)",    "mV",      1e3),
    ("dc_gain",            "A0, loaded, worst listed corner",       "dB",      1.0),
    ("gbw",                "GBW at tt",                             "MHz",     1e-6),
    ("slew_rate",          "slew rate I5/Cc at tt",                 "V/us",    1e-6),
    ("area",               "area, devices + diffusions + Cc",       "um2",     1.0),
    ("headroom_cold",      "tail headroom at ss_cold",              "mV",      1e3),
    ("l5",                 "L5 (PBIAS settling)",                   "um",      1.0),
    ("feedback_pole",      "feedback pole / loop crossover",        "ratio",   1.0),
]


# Budgets and rules that the feasibility phase never trades against the others
HARD_CONSTRAINTS = ("tail_current_max", "tail_current_min", "headroom_cold", "l5")


def constraint_values(result, sizes, currents, spec):
    limits = spec["limits"]
    budget = spec["tail_current"]
    cold = result["points"]["ss_cold"]
    return {
        "tail_current_max":  (currents["i5"], "max", budget),
        "tail_current_min":  (currents["i5"], "min", budget * (1.0 - spec["tail_current_tolerance"])),
        "flicker_noise":     (result["flicker_noise"], "max", limits["flicker_noise_max"]),
        "offset_sigma":      (result["offset_sigma"], "max", limits["offset_sigma_max"]),
        "dc_gain":           (min(result["points"][c]["a0_db"] for c in limits["dc_gain_corners"]),
                              "min", limits["dc_gain_min_db"]),
        "gbw":               (result["gbw"]["tt"], "min", limits["gbw_min"]),
        "slew_rate":         (result["slew_rate"], "min", limits["slew_rate_min"]),
        "area":              (result["area"], "max", limits["area_max_um2"]),
        "headroom_cold":     (cold["headroom"], "min", limits["headroom_margin"]),
        "l5":                (sizes["m5"][1], "max", limits["l5_max"]),
        "feedback_pole":     (result["feedback_pole"] / result["crossover"], "min",
                              limits["feedback_pole_ratio_min"]),
    }


def slack(value, kind, bound):
    return bound - value if kind == "max" else value - bound


def normalised_slack(value, kind, bound):
    return slack(value, kind, bound) / max(abs(bound), 1e-30)


# -----------------------------------------------------------------------------
# Optimisation
# -----------------------------------------------------------------------------

class Problem:
    """Sizing problem in the logarithms of the seven variables."""

    def __init__(self, fits, spec):
        self.fits = fits
        self.spec = spec
        self.cache_key = None
        self.cache = None
        self.evaluations = 0

    def analyse(self, z):
        key = tuple(np.asarray(z, dtype=float))
        if key != self.cache_key:
            x = np.exp(np.asarray(z, dtype=float))
            sizes, currents, vov = size_from_variables(x, self.fits, self.spec)
            result = evaluate(self.fits, self.spec, sizes, currents, vov_tt=vov)
            values = constraint_values(result, sizes, currents, self.spec)
            self.cache_key, self.cache = key, (sizes, currents, result, values)
            self.evaluations += 1
        return self.cache

    def objective(self, z):
        return self.analyse(z)[2]["thermal_noise"] * 1e9

    def inequalities(self, z):
        values = self.analyse(z)[3]
        margin = self.spec["technology"]["rounding_margin"]
        return np.array([normalised_slack(*values[name]) - margin for name, *_ in CONSTRAINTS])

    def equalities(self, z):
        currents = self.analyse(z)[1]
        return np.array([(currents["i1"] - currents["i5"] / 2.0) / self.spec["tail_current"]])


class Outcome:
    def __init__(self, z, success, message, iterations, phase, violation):
        self.x = z
        self.success = success
        self.message = message
        self.nit = iterations
        self.phase = phase
        self.violation = violation


FEASIBILITY_TOLERANCE = 1e-6


def optimise(fits, spec):
    """Feasibility phase on an elastic margin, then the noise objective from there."""
    problem = Problem(fits, spec)
    start = np.log([spec["start"][v] for v in VARIABLES])
    bounds = [tuple(np.log(spec["bounds"][v])) for v in VARIABLES]

    # phase 1: largest common margin t on the performance limits, budgets held
    soft = np.array([name not in HARD_CONSTRAINTS for name, *_ in CONSTRAINTS])

    def margin(y):
        return -y[-1]

    def elastic(y):
        return problem.inequalities(y[:-1]) - soft * y[-1]

    initial = max(0.0, -float(np.min(problem.inequalities(start)))) + 0.01
    phase1 = minimize(margin, np.append(start, -initial), method="SLSQP",
                      bounds=bounds + [(-10.0, 1.0)],
                      constraints=[{"type": "ineq", "fun": elastic},
                                   {"type": "eq", "fun": lambda y: problem.equalities(y[:-1])}],
                      options={"maxiter": 400, "ftol": 1e-10})
    feasible_start = phase1.x[:-1]
    worst = float(np.min(problem.inequalities(feasible_start)))
    equality = float(abs(problem.equalities(feasible_start)[0]))
    if worst < -FEASIBILITY_TOLERANCE or equality > FEASIBILITY_TOLERANCE:
        return problem, Outcome(feasible_start, False,
                                f"no feasible point: worst normalised slack {worst:+.4f} "
                                f"after phase 1 ({phase1.message})", phase1.nit, 1, -worst)

    # phase 2: minimum thermal noise
    phase2 = minimize(problem.objective, feasible_start, method="SLSQP", bounds=bounds,
                      constraints=[{"type": "ineq", "fun": problem.inequalities},
                                   {"type": "eq", "fun": problem.equalities}],
                      options={"maxiter": 400, "ftol": 1e-10})
    worst = float(np.min(problem.inequalities(phase2.x)))
    equality = float(abs(problem.equalities(phase2.x)[0]))
    success = bool(phase2.success) and worst >= -FEASIBILITY_TOLERANCE and equality <= FEASIBILITY_TOLERANCE
    return problem, Outcome(phase2.x, success, f"{phase2.message}",
                            phase1.nit + phase2.nit, 2, max(0.0, -worst))


# -----------------------------------------------------------------------------
# Rounding and reporting
# -----------------------------------------------------------------------------

def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def rounded_design(fits, spec, sizes, currents):
    grid = spec["technology"]["grid"]
    snapped = {d: (snap(w, grid), snap(l, grid)) for d, (w, l) in sizes.items()}
    snapped["m2"] = snapped["m1"]
    snapped["m4"] = snapped["m3"]
    flow = dict(currents)
    flow["i1"] = flow["i5"] / 2.0
    result = evaluate(fits, spec, snapped, flow)
    return snapped, flow, result


def finger_plan(width, limit, grid):
    fingers = max(1, math.ceil(width / limit - 1e-9))
    if fingers > 1 and fingers % 2:
        fingers += 1
    return fingers, snap(width / fingers, grid)


def constraint_table(values):
    rows = []
    for name, label, unit, scale in CONSTRAINTS:
        value, kind, bound = values[name]
        rows.append({
            "name": name, "label": label, "unit": unit, "kind": kind,
            "value": value * scale, "bound": bound * scale,
            "slack": slack(value, kind, bound) * scale,
            "met": bool(slack(value, kind, bound) >= -1e-9 * max(abs(bound), 1e-30)),
        })
    return rows


def format_table(title, rows, columns):
    widths = [max(len(str(header)), *(len(row[i]) for row in rows)) for i, (header, _) in enumerate(columns)]
    lines = [title, "-" * (sum(widths) + 3 * (len(widths) - 1))]
    lines.append("   ".join(str(h).rjust(w) if align == ">" else str(h).ljust(w)
                            for (h, align), w in zip(columns, widths)))
    for row in rows:
        lines.append("   ".join(cell.rjust(w) if align == ">" else cell.ljust(w)
                                for cell, (_, align), w in zip(row, columns, widths)))
    return "\n".join(lines)


def figures(result, currents):
    typical, cold, hot = (result["points"][c] for c in CORNERS)
    return {
        "i5_a": currents["i5"], "i1_a": currents["i1"], "i6_a": currents["i6"], "i7_a": currents["i7"],
        "i6_ss_cold_a": cold["currents"]["i6"],
        "gm1_s": {c: result["points"][c]["gm"]["m1"] for c in CORNERS},
        "gm3_s": {c: result["points"][c]["gm"]["m3"] for c in CORNERS},
        "gm6_s": {c: result["points"][c]["gm"]["m6"] for c in CORNERS},
        "gm7_s": {c: result["points"][c]["gm"]["m7"] for c in CORNERS},
        "vov_v": {c: result["points"][c]["vov"] for c in CORNERS},
        "gbw_hz": result["gbw"],
        "pole_ratio": result["pole_ratio"],
        "phase_margin_two_pole_deg": {c: phase_margin_deg(s) for c, s in result["pole_ratio"].items()},
        "a0_db": {c: result["points"][c]["a0_db"] for c in CORNERS},
        "a1": {c: result["points"][c]["a1"] for c in CORNERS},
        "a2": {c: result["points"][c]["a2"] for c in CORNERS},
        "r1_ohm": {c: result["points"][c]["r1"] for c in CORNERS},
        "r2_ohm": {c: result["points"][c]["r2"] for c in CORNERS},
        "thermal_noise_v_rthz": result["thermal_noise"],
        "thermal_noise_first_stage_v_rthz": result["thermal_first_stage"],
        "thermal_noise_second_stage_v_rthz": result["thermal_second_stage"],
        "flicker_noise_v_rthz": result["flicker_noise"],
        "offset_sigma_v": result["offset_sigma"],
        "slew_rate_v_per_s": result["slew_rate"],
        "area_um2": result["area"],
        "area_parts_um2": {"gates": result["area_gates"], "diffusions": result["area_diffusion"],
                           "cc": result["area_cc"]},
        "c1_f": result["c1"], "c2_f": result["c2"],
        "cc_f": result["cc"], "rc_ohm": result["rc"],
        "cc_sized_with": {"gm1_s": result["gm1_for_cc"], "gm1_corner": result["gm1_for_cc_corner"],
                          "gm6_s": result["gm6_for_cc"], "gm6_corner": result["gm6_for_cc_corner"]},
        "gm6_derating_ss_cold": cold["gm"]["m6"] / typical["gm"]["m6"],
        "i6_derating_ss_cold": cold["currents"]["i6"] / typical["currents"]["i6"],
        "headroom_ss_cold_v": cold["headroom"],
        "vsg1_ss_cold_v": cold["vsg1"],
        "vdsat5_ss_cold_v": cold["vdsat5"],
        "pair_drain_margin_ss_cold_v": cold["vsd2"] - cold["vdsat1"],
        "feedback_pole_hz": result["feedback_pole"],
        "loop_crossover_hz": result["crossover"],
    }


def size_table(sizes, spec):
    grid = spec["technology"]["grid"]
    limit = spec["technology"]["finger_width_max"]
    table = {}
    for device in DEVICES:
        width, length = sizes[device]
        fingers, finger_width = finger_plan(width, limit, grid)
        table[device] = {"w_um": width, "l_um": length, "nf": fingers, "finger_w_um": finger_width}
    return table


def report(problem, outcome, raw, rounded, spec):
    sizes, currents, result, values = raw
    snapped, flow, rounded_result, rounded_values = rounded
    lines = []
    size_rows = []
    plan = size_table(snapped, spec)
    for device in DEVICES:
        size_rows.append([device.upper(), f"{sizes[device][0]:.3f}", f"{sizes[device][1]:.3f}",
                          f"{snapped[device][0]:.2f}", f"{snapped[device][1]:.2f}",
                          str(plan[device]["nf"]), f"{plan[device]['finger_w_um']:.2f}"])
    lines.append(format_table("Device sizes (um)", size_rows,
                              [("device", "<"), ("W raw", ">"), ("L raw", ">"), ("W", ">"),
                               ("L", ">"), ("nf", ">"), ("W/nf", ">")]))
    lines.append("")
    rows = []
    raw_table = constraint_table(values)
    round_table = constraint_table(rounded_values)
    for first, second in zip(raw_table, round_table):
        relation = "<=" if first["kind"] == "max" else ">="
        rows.append([first["label"], f"{first['value']:.3f}", f"{second['value']:.3f}", relation,
                     f"{first['bound']:.3f}", f"{second['slack']:+.3f}", first["unit"],
                     "met" if first["met"] and second["met"] else "MISSED"])
    lines.append(format_table("Constraints (raw design, rounded design; slack of the rounded design)", rows,
                              [("constraint", "<"), ("raw", ">"), ("rounded", ">"), ("", "<"),
                               ("bound", ">"), ("slack", ">"), ("unit", "<"), ("", "<")]))
    lines.append("")
    cold = rounded_result["points"]["ss_cold"]
    m6_min = spec["limits"]["m6_current_min_cold"]
    figures_rows = [
        ["objective: thermal noise at f_noise, ss_hot", f"{rounded_result['thermal_noise'] * 1e9:.3f}",
         "nV/rtHz"],
        ["  first stage", f"{rounded_result['thermal_first_stage'] * 1e9:.3f}", "nV/rtHz"],
        ["  second stage (M6, M7)", f"{rounded_result['thermal_second_stage'] * 1e9:.3f}", "nV/rtHz"],
        ["gm1 at tt", f"{rounded_result['points']['tt']['gm']['m1'] * 1e6:.1f}", "uS"],
        ["gm6 at tt / ss_cold", f"{rounded_result['points']['tt']['gm']['m6'] * 1e6:.1f} / "
                                f"{cold['gm']['m6'] * 1e6:.1f}", "uS"],
        ["M6 current at ss_cold (at least %.0f uA)" % (m6_min * 1e6),
         f"{cold['currents']['i6'] * 1e6:.1f}", "uA"],
        ["Cc", f"{rounded_result['cc'] * 1e12:.3f}", "pF"],
        ["Rc = 1/gm6 at tt", f"{rounded_result['rc']:.1f}", "Ohm"],
        ["C1 (N1) / C2 (OUT)", f"{rounded_result['c1'] * 1e12:.3f} / {rounded_result['c2'] * 1e12:.3f}",
         "pF"],
        ["pole ratio tt / ss_cold / ss_hot",
         " / ".join(f"{rounded_result['pole_ratio'][c]:.2f}" for c in CORNERS), ""],
        ["A0 tt / ss_cold / ss_hot",
         " / ".join(f"{rounded_result['points'][c]['a0_db']:.1f}" for c in CORNERS), "dB"],
        ["GBW tt / ss_cold / ss_hot",
         " / ".join(f"{rounded_result['gbw'][c] / 1e6:.2f}" for c in CORNERS), "MHz"],
    ]
    lines.append(format_table("Predicted figures (rounded design)", figures_rows,
                              [("figure", "<"), ("value", ">"), ("unit", "<")]))
    lines.append("")
    lines.append(f"SLSQP phase {outcome.phase}: {outcome.message} ({outcome.nit} iterations, "
                 f"{problem.evaluations} evaluations)")
    return "\n".join(lines), raw_table, round_table


MODEL_NOTES = [
    "thermal noise 4 k T gamma / gm per device, gamma from the kit's .noise at tt",
    "second stage referred to the input through gm1 / |1/R1 + j 2 pi f Cc|",
    "Cc by the closed form for the pole ratio with the largest gm1 and the smallest gm6 "
    "over tt, ss_cold and ss_hot",
    "corner currents: tail and M7 scale with the bias ratio of the corner, the divider "
    "current with its own ratio, the load current is VOUT / R_load",
    "flicker from Nf at tt with the gm ratio of tt or ss_hot, whichever is worse",
    "offset from the kit's Vt mismatch constants (model file), pair and mirror",
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the CICRO OTA by SLSQP on the device fits.")
    parser.add_argument("spec", help="specification JSON")
    parser.add_argument("-o", "--output", default=os.path.join("sizing", "ota_sizes.json"))
    parser.add_argument("--fits-dir", default=os.path.join(REPOSITORY, "fits"))
    arguments = parser.parse_args(argv)
    command = " ".join(["python3", "tools/size_ota.py"]
                       + [shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:])])

    try:
        spec = load_spec(arguments.spec)
        fits = load_fits(arguments.fits_dir)
        check_ranges(spec, fits, arguments.spec)
    except (SpecError, FitError) as error:
        print(f"size_ota: refused: {error}", file=sys.stderr)
        return 2

    problem, outcome = optimise(fits, spec)

    # final evaluation, raw and on the grid
    for fit in fits.values():
        fit.clear_warnings()
    problem.cache_key = None
    raw = problem.analyse(outcome.x)
    sizes, currents, result, values = raw
    rounded = rounded_design(fits, spec, sizes, currents)
    rounded_values = constraint_values(rounded[2], rounded[0], rounded[1], spec)
    text, raw_table, round_table = report(problem, outcome, raw, rounded + (rounded_values,), spec)
    warnings = [w for fit in fits.values() for w in fit.warnings()]
    print(text)
    for warning in warnings:
        print(f"warning: {warning}")

    equality = abs(problem.equalities(outcome.x)[0])
    met = all(row["met"] for row in raw_table + round_table) and equality <= FEASIBILITY_TOLERANCE
    m6_cold = rounded[2]["points"]["ss_cold"]["currents"]["i6"]
    m6_met = m6_cold >= spec["limits"]["m6_current_min_cold"]

    record = {
        "generator": "tools/size_ota.py",
        "command": command,
        "spec": arguments.spec,
        "fits": {device: {"path": os.path.relpath(fit.path, REPOSITORY), "sha256": fit.digest(),
                          "command": fit.record["command"]} for device, fit in fits.items()},
        "converged": bool(outcome.success),
        "feasible": bool(outcome.success and met and m6_met),
        "solver": {"method": "SLSQP", "phase": outcome.phase, "message": str(outcome.message),
                   "iterations": int(outcome.nit), "evaluations": problem.evaluations,
                   "worst_normalised_violation": outcome.violation},
        "variables_raw": {v: float(x) for v, x in zip(VARIABLES, np.exp(outcome.x))},
        "tail_law_residual": float(equality),
        "sizes_raw": {d: {"w_um": w, "l_um": l} for d, (w, l) in sizes.items()},
        "sizes": size_table(rounded[0], spec),
        "cc_f": rounded[2]["cc"],
        "rc_ohm": rounded[2]["rc"],
        "figures_raw": figures(result, currents),
        "figures": figures(rounded[2], rounded[1]),
        "constraints_raw": raw_table,
        "constraints": round_table,
        "m6_current_ss_cold": {"value_a": m6_cold, "min_a": spec["limits"]["m6_current_min_cold"],
                               "met": bool(m6_met)},
        "extrapolation_warnings": warnings,
        "model_notes": MODEL_NOTES,
    }
    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.output, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")

    if not outcome.success or not met:
        print("size_ota: no design meets every constraint of the specification; "
              "the sizes written are the least-violating point", file=sys.stderr)
        return 1
    if not m6_met:
        print("size_ota: M6 current at ss_cold is below its minimum", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

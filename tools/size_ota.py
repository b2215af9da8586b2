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

PAIR = "pfet_01v8_lvt"
MIRROR = "nfet_01v8_lvt"
SOURCE = "pfet_01v8"
FIT_DEVICES = (PAIR, MIRROR, SOURCE)
PASSIVES = "passives"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CAP_CORNERS = ("nominal", "high", "low")
VARIABLES = ("w1", "l1", "w5", "l5", "l6", "vov1", "vov5")
DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6", "m7")
DEVICE_TYPE = {"m1": PAIR, "m2": PAIR, "m3": MIRROR, "m4": MIRROR,
               "m5": SOURCE, "m6": MIRROR, "m7": SOURCE}

# M5 is four PBIAS units and the unit is the bias block's MPO diode
TAIL_UNITS = 4

# Each pair device is drawn as four common-centroid units of equal fingers
PAIR_UNITS = 4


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


def _table_shape(value, path, where):
    if not isinstance(value, list) or not value:
        raise FitError(f"{where}: '{path}' is not a list of numbers")
    if not isinstance(value[0], list):
        for entry in value:
            _number(entry, path, where)
        return (len(value),)
    shapes = {_table_shape(row, path, where) for row in value}
    if len(shapes) != 1:
        raise FitError(f"{where}: '{path}' is not a rectangular table")
    return (len(value),) + shapes.pop()


def _array(record, path, where, shape=None, dimensions=None):
    value = _lookup(record, path, where)
    found = _table_shape(value, path, where)
    array = np.array(value, dtype=float)
    if array.shape != found:
        raise FitError(f"{where}: '{path}' is not a rectangular table")
    if shape is not None and array.shape != shape:
        raise FitError(f"{where}: '{path}' has shape {array.shape}, expected {shape}")
    if dimensions is not None and array.ndim != dimensions:
        raise FitError(f"{where}: '{path}' must be a table of {dimensions} dimensions")
    return array


def _scalar(record, path, where, positive=False, non_negative=False):
    value = _number(_lookup(record, path, where), path, where)
    if positive and value <= 0:
        raise FitError(f"{where}: '{path}' must be positive ({value})")
    if non_negative and value < 0:
        raise FitError(f"{where}: '{path}' must not be negative ({value})")
    return value


def _json_object(path, where, failure, what):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise failure(f"{where}: not a readable JSON {what} ({error})")
    if not isinstance(record, dict):
        raise failure(f"{where}: top level is not an object")
    return record


def _read_json(path):
    where = os.path.relpath(path) if os.path.isabs(path) else path
    if not os.path.isfile(path):
        raise FitError(f"{where}: fit file not found (run 'make fits')")
    record = _json_object(path, where, FitError, "fit file")
    for key in ("generator", "command"):
        if not isinstance(_lookup(record, key, where), str):
            raise FitError(f"{where}: '{key}' is not a string")
    return where, record


class CornerModel:
    """Fitted large-signal model of one device type at one corner."""

    def __init__(self, record, where, body=False):
        self.vt_coefficients = _array(record, "vt.coefficients", where, dimensions=1)
        self.mucox_table = _array(record, "mucox.coefficients", where, dimensions=3)
        if self.mucox_table.shape[0] != 5:
            raise FitError(f"{where}: 'mucox.coefficients' needs 5 rows (4th degree in Vov)")
        self.factor_table = _array(record, "current_factor.coefficients", where, dimensions=3)
        if self.factor_table.shape[0] < 2:
            raise FitError(f"{where}: 'current_factor.coefficients' is too short")
        self.vdsat_table = _array(record, "vdsat.coefficients", where, dimensions=3)
        self.vds0 = _scalar(record, "lambda.vds0", where)
        self.l0 = _scalar(record, "lambda.l0", where)
        if self.l0 == 0:
            raise FitError(f"{where}: 'lambda.l0' is zero")
        self.k_lambda = _array(record, "lambda.k", where, shape=(3, 3))
        self.temperature = _scalar(record, "temperature_c", where) + KELVIN
        self.gamma = None
        self.phi = None
        if body:
            self.gamma = _array(record, "body_effect.gamma", where, dimensions=1)
            self.phi = _scalar(record, "body_effect.phi", where, positive=True)
        self.vov_range = (0.0, math.inf)
        self.vsb_range = (0.0, 0.0)
        self.extrapolated = []
        self._collapsed = {}

    def _surface(self, name, table, vov, length, vsb):
        # Collapsed to a polynomial in Vov for each length and VSB, because the
        # root searches vary Vov alone.
        key = (name, length, vsb)
        coefficients = self._collapsed.get(key)
        if coefficients is None:
            if len(self._collapsed) > 20000:
                self._collapsed.clear()
            logs = np.log(length) ** np.arange(table.shape[1])
            bodies = vsb ** np.arange(table.shape[2])
            coefficients = table @ bodies @ logs
            self._collapsed[key] = coefficients
        total = 0.0
        for coefficient in coefficients[::-1]:
            total = total * vov + coefficient
        return float(total)

    def vt(self, length, vsb=0.0):
        logs = math.log(length)
        value = float(sum(c * logs ** k for k, c in enumerate(self.vt_coefficients)))
        if self.gamma is not None:
            body = math.sqrt(self.phi + max(vsb, 0.0)) - math.sqrt(self.phi)
            value += float(sum(g * logs ** j for j, g in enumerate(self.gamma))) * body
        return value

    def mucox(self, vov, length, vsb=0.0):
        return self._surface("mucox", self.mucox_table, vov, length, vsb)

    def current_factor(self, vov, length, vsb=0.0):
        return self._surface("factor", self.factor_table, vov, length, vsb)

    def gm(self, width, length, vov, vsb=0.0):
        return self.mucox(vov, length, vsb) * width / length * vov

    def current(self, width, length, vov, vsb=0.0):
        return (self.mucox(vov, length, vsb) * width / length * vov ** 2
                / (2.0 * self.current_factor(vov, length, vsb)))

    def width(self, current, length, vov, vsb=0.0):
        return (2.0 * current * length * self.current_factor(vov, length, vsb)
                / (self.mucox(vov, length, vsb) * vov ** 2))

    def vdsat(self, vov, length, vsb=0.0):
        return self._surface("vdsat", self.vdsat_table, vov, length, vsb)

    def early_voltage(self, vds, length, vov):
        k = [row[0] + row[1] * vov + row[2] * vov ** 2 for row in self.k_lambda]
        scale = k[0] + k[1] * length + k[2] * length ** 2
        return max(vds - self.vds0, 1e-3) ** (-length / self.l0) * max(scale, 1e-3)

    def vov_for_current(self, width, length, current, vsb=0.0, low=0.02, high=0.6, record=True):
        def excess(vov):
            return self.current(width, length, vov, vsb) - current

        if excess(low) > 0:
            vov = low
        elif excess(high) < 0:
            vov = high
        else:
            vov = brentq(excess, low, high, xtol=1e-13, rtol=1e-13)
        if record and not self.vov_range[0] <= vov <= self.vov_range[1]:
            self.extrapolated.append(f"Vov {vov:.3f} V outside the fitted "
                                     f"{self.vov_range[0]:g} to {self.vov_range[1]:g} V")
        return vov

    def check_body(self, vsb):
        if not self.vsb_range[0] - 1e-9 <= vsb <= self.vsb_range[1] + 1e-9:
            self.extrapolated.append(f"VSB {vsb:.3f} V outside the fitted "
                                     f"{self.vsb_range[0]:g} to {self.vsb_range[1]:g} V")


class DeviceFit:
    """Fit file of one device type: corner models plus tt-only constants."""

    REQUIRED_CORNERS = ("ss_cold", "ss_hot", "ff_hot")

    def __init__(self, path, device, body=False):
        where, record = _read_json(path)
        expected = "sky130_fd_pr__" + device
        name = _lookup(record, "device", where)
        if name != expected:
            raise FitError(f"{where}: fit is for '{name}', expected '{expected}'")

        self.path = path
        self.device = device
        self.record = record
        self.models = {"tt": CornerModel(record, where, body)}
        corners = _lookup(record, "corners", where)
        for corner in self.REQUIRED_CORNERS:
            if not isinstance(corners, dict) or corner not in corners:
                raise FitError(f"{where}: missing key 'corners.{corner}'")
            self.models[corner] = CornerModel(corners[corner], f"{where} corners.{corner}", body)
        self.kdw = _scalar(record, "kdw", where, positive=True)
        self.kgw = _scalar(record, "kgw", where, non_negative=True)
        self.kgg = _scalar(record, "kgg", where, positive=True)
        self.nf_coefficients = _array(record, "nf_fit.coefficients", where, shape=(4,))
        self.noise_frequency = _scalar(record, "nf_fit.frequency_hz", where, positive=True)
        self.flicker_exponent = _scalar(record, "nf_fit.flicker_exponent_mean", where, positive=True)
        self.gamma_coefficients = _array(record, "gamma_fit.coefficients", where, shape=(3,))
        self.cvt = _scalar(record, "cvt", where, positive=True)
        self.cbeta = _scalar(record, "cbeta", where, non_negative=True)
        self.length_range = _array(record, "fit_range.l_um", where, shape=(2,))
        self.vov_range = _array(record, "fit_range.vov", where, shape=(2,))
        self.vsb_range = _array(record, "fit_range.vsb", where, shape=(2,))
        for model in self.models.values():
            model.vov_range = tuple(self.vov_range)
            model.vsb_range = tuple(self.vsb_range)

    def clear_warnings(self):
        for model in self.models.values():
            model.extrapolated = []

    def warnings(self):
        return sorted({f"{self.device} {corner}: {text}"
                       for corner, model in self.models.items() for text in model.extrapolated})

    def flicker_constant(self, vov, length):
        n0, n1, n2, n3 = self.nf_coefficients
        return math.exp(n0 + n1 * vov + n2 * vov ** 2 + n3 * math.log(length))

    def gamma(self, vov, length):
        g0, g1, g2 = self.gamma_coefficients
        return max(g0 + g1 * vov + g2 * math.log(length), 0.1)

    def digest(self):
        with open(self.path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()


class PassiveFit:
    """res_high_po at the Rc width and cap_mim_m3_1, tt and 27 C."""

    def __init__(self, path):
        where, record = _read_json(path)
        self.path = path
        self.record = record
        self.rc_width = _scalar(record, "res_high_po.width_um", where, positive=True)
        self.r_per_um = _scalar(record, "res_high_po.r_per_um", where, positive=True)
        self.r_ends = _scalar(record, "res_high_po.r_ends", where, non_negative=True)
        self.ca = {}
        self.dw = {}
        for corner in CAP_CORNERS:
            self.ca[corner] = _scalar(record, f"cap_mim_m3_1.corners.{corner}.ca", where, positive=True)
            self.dw[corner] = _scalar(record, f"cap_mim_m3_1.corners.{corner}.dw", where)

    def rc_length(self, resistance):
        return (resistance - self.r_ends) / self.r_per_um

    def resistance(self, length):
        return self.r_per_um * length + self.r_ends

    def cc_side(self, capacitance, corner="nominal"):
        return math.sqrt(capacitance / self.ca[corner]) - self.dw[corner]

    def capacitance(self, side, corner="nominal"):
        return self.ca[corner] * (side + self.dw[corner]) ** 2

    def digest(self):
        with open(self.path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()


def load_fits(directory):
    fits = {device: DeviceFit(os.path.join(directory, device + ".json"), device, body=device == PAIR)
            for device in FIT_DEVICES}
    fits[PASSIVES] = PassiveFit(os.path.join(directory, PASSIVES + ".json"))
    return fits


def device_fits(fits):
    return [fits[device] for device in FIT_DEVICES]


def check_ranges(spec, fits, path):
    """Lengths and overdrives of the search must stay where the fits hold."""
    owners = {"l1": (PAIR,), "l5": (SOURCE,), "l6": (MIRROR,), "vov1": (PAIR,),
              "vov5": (SOURCE, MIRROR)}
    for variable, devices in owners.items():
        for device in devices:
            fit = fits[device]
            allowed = fit.length_range if variable.startswith("l") else fit.vov_range
            low, high = spec["bounds"][variable]
            if low < allowed[0] - 1e-9 or high > allowed[1] + 1e-9:
                raise SpecError(f"{path}: 'bounds.{variable}' [{low:g}, {high:g}] leaves the "
                                f"{device} fit range [{allowed[0]:g}, {allowed[1]:g}]")
    for device in FIT_DEVICES:
        if abs(fits[device].noise_frequency - spec["noise_frequency"]) > 1e-6 * spec["noise_frequency"]:
            raise SpecError(f"{path}: 'noise_frequency' {spec['noise_frequency']:g} Hz differs from "
                            f"the {device} flicker fit at {fits[device].noise_frequency:g} Hz")
    for corner in CORNERS:
        wanted = corner_setting(spec, corner)["temperature_c"]
        for device in FIT_DEVICES:
            fitted = fits[device].models[corner].temperature - KELVIN
            if abs(fitted - wanted) > 1e-6:
                raise SpecError(f"{path}: {corner} is at {wanted:g} C, but the {device} fit of that "
                                f"corner is at {fitted:g} C")
    if abs(fits[PASSIVES].rc_width - spec["rc_width"]) > 1e-9:
        raise SpecError(f"{path}: 'rc_width' {spec['rc_width']:g} um differs from the res_high_po "
                        f"fit at {fits[PASSIVES].rc_width:g} um")


# -----------------------------------------------------------------------------
# Specification
# -----------------------------------------------------------------------------

SPEC_NUMBERS = [
    "vdd", "temperature_c", "input_common_mode", "output_voltage", "tail_current",
    "tail_current_tolerance", "load_current", "divider_current", "output_current_factor",
    "load_resistance", "divider_resistance", "load_capacitance", "divider_capacitance",
    "feedback_factor", "feedback_source_resistance", "pole_ratio", "noise_frequency", "rc_width",
    "limits.flicker_noise_max", "limits.offset_sigma_max", "limits.dc_gain_min_db",
    "limits.gbw_min", "limits.slew_rate_min", "limits.area_max_um2", "limits.headroom_margin",
    "limits.pair_saturation_margin", "limits.l5_max", "limits.m6_current_min_cold",
    "limits.feedback_pole_ratio_min", "limits.input_noise_expected",
    "limits.mirror_flicker_max", "limits.mirror_flicker_frequency",
    "technology.contact_length", "technology.grid", "technology.finger_width_max",
    "technology.rounding_margin",
]
SPEC_CORNER_NUMBERS = ["vdd", "temperature_c", "bias_ratio", "divider_current_ratio"]


def load_spec(path):
    spec = _json_object(path, path, SpecError, "specification")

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
    for corner in CORNERS[1:]:
        for key in SPEC_CORNER_NUMBERS:
            number(spec, f"corners.{corner}.{key}")
        if spec["corners"][corner].get("cap_corner") not in CAP_CORNERS:
            raise SpecError(f"{path}: 'corners.{corner}.cap_corner' must be one of {', '.join(CAP_CORNERS)}")
    limits = spec["limits"]
    gain_corners = limits.get("dc_gain_corners")
    if (not isinstance(gain_corners, list) or not gain_corners
            or not all(corner in CORNERS for corner in gain_corners)):
        raise SpecError(f"{path}: 'limits.dc_gain_corners' must list corners out of {', '.join(CORNERS)}")
    for key in ("pair_saturation_corner", "headroom_corner", "noise_corner", "mirror_flicker_corner"):
        if limits.get(key) not in CORNERS:
            raise SpecError(f"{path}: 'limits.{key}' must be one of {', '.join(CORNERS)}")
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


def corner_setting(spec, corner):
    if corner == "tt":
        return {"vdd": spec["vdd"], "temperature_c": spec["temperature_c"],
                "bias_ratio": 1.0, "divider_current_ratio": 1.0, "cap_corner": "nominal"}
    return spec["corners"][corner]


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


def compensation_corner(gm1_by_corner, gm6_by_corner, c1, c2, pole_ratio, drawn=None):
    """Cc that holds the pole ratio at every corner, and the corner that sets it.

    drawn(corner, capacitance) gives the typical capacitance of the plate that has the
    given capacitance at the corner; without it Cc is taken as equal at every corner.
    """
    needed = {}
    for corner in gm1_by_corner:
        value = compensation_capacitance(gm1_by_corner[corner], gm6_by_corner[corner], c1, c2, pole_ratio)
        needed[corner] = drawn(corner, value) if drawn else value
    corner = max(needed, key=needed.get)
    return needed[corner], corner


def thermal_psd(gm, temperature_k, gamma):
    """Gate-referred channel thermal noise of one device, V^2/Hz."""
    return 4.0 * BOLTZMANN * temperature_k * gamma / gm


def mirror_flicker_psd(constant, exponent, fit_frequency, frequency, width, length, gm_ratio):
    """Flicker of M3 and M4 at the input, V^2/Hz, from Nf fitted at fit_frequency.

    The kit's NMOS flicker falls as 1/f^1.2, so a constant taken at 100 kHz
    is carried down to low frequency by the fitted exponent, not by 1/f.
    """
    return (2.0 * constant / (width * length * fit_frequency)
            * (fit_frequency / frequency) ** exponent * gm_ratio ** 2)


def pair_saturation(vcm, vsg1, vgs3, vgs6, vdsat1):
    """VSD - Vdsat of the pair half nearer to triode: M1 drains into VGS3, M2 into VGS6."""
    return min(vcm + vsg1 - vgs3, vcm + vsg1 - vgs6) - vdsat1


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


# -----------------------------------------------------------------------------
# Input pair with its bodies at VDD
# -----------------------------------------------------------------------------

def pair_bias(model, length, vdd, vcm, vov=None, width=None, current=None):
    """VSB, Vt and Vov of a pair device whose source sits at VCM + VSG and body at VDD.

    Either the overdrive is given, or the width and drain current are. VSB is the root of
    VSB = VDD - VCM - Vt(VSB) - Vov(VSB). A source above VDD (negative VSB) means that the
    tail is crushed, and the device is then evaluated at VSB = 0.
    """
    def following(vsb):
        bias = max(vsb, 0.0)
        overdrive = vov if vov is not None else model.vov_for_current(width, length, current, bias,
                                                                      record=False)
        return vdd - vcm - model.vt(length, bias) - overdrive

    low = min(following(0.0), 0.0) - 1e-3
    high = vdd - vcm
    vsb = brentq(lambda v: v - following(v), low, high, xtol=1e-14, rtol=1e-13)
    bias = max(vsb, 0.0)
    if vov is None:
        vov = model.vov_for_current(width, length, current, bias)
    model.check_body(vsb)
    return bias, model.vt(length, bias), vov


# -----------------------------------------------------------------------------
# Sizing equations
# -----------------------------------------------------------------------------

def size_from_variables(x, fits, spec):
    w1, l1, w5, l5, l6, vov1, vov5 = x
    pair = fits[PAIR].models["tt"]
    mirror = fits[MIRROR].models["tt"]
    source = fits[SOURCE].models["tt"]
    i7 = spec["output_current_factor"] * (spec["load_current"] + spec["divider_current"])
    i6 = i7 - spec["load_current"] - spec["divider_current"]
    i5 = source.current(w5, l5, vov5)
    vsb1, _, _ = pair_bias(pair, l1, spec["vdd"], spec["input_common_mode"], vov=vov1)
    i1 = pair.current(w1, l1, vov1, vsb1)
    w6 = mirror.width(i6, l6, vov5)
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
    pair = fits[PAIR].models[corner]
    mirror = fits[MIRROR].models[corner]
    source = fits[SOURCE].models[corner]
    setting = corner_setting(spec, corner)
    vdd = setting["vdd"]
    vcm = spec["input_common_mode"]
    flow = corner_currents(currents, spec, corner)
    drain = {"m3": flow["i1"], "m5": flow["i5"], "m6": flow["i6"], "m7": flow["i7"]}
    model = {"m3": mirror, "m5": source, "m6": mirror, "m7": source}
    point = {"currents": flow, "vov": {}, "gm": {}}
    for device in ("m3", "m5", "m6", "m7"):
        width, length = sizes[device]
        if vov_tt is not None and corner == "tt":
            vov = vov_tt[device]
        else:
            vov = model[device].vov_for_current(width, length, drain[device])
        point["vov"][device] = vov
        point["gm"][device] = model[device].gm(width, length, vov)

    # pair, bodies at VDD
    w1, l1 = sizes["m1"]
    if vov_tt is not None and corner == "tt":
        vsb1, vt1, vov1 = pair_bias(pair, l1, vdd, vcm, vov=vov_tt["m1"])
    else:
        vsb1, vt1, vov1 = pair_bias(pair, l1, vdd, vcm, width=w1, current=flow["i1"])
    point["vov"]["m1"] = vov1
    point["gm"]["m1"] = pair.gm(w1, l1, vov1, vsb1)

    # N2 sits at VGS3 and N1 at the VGS6 that carries the corner's I6, which
    # differs from M3's current density away from tt
    vsg1 = vt1 + vov1
    vgs3 = mirror.vt(sizes["m3"][1]) + point["vov"]["m3"]
    vgs6 = mirror.vt(sizes["m6"][1]) + point["vov"]["m6"]
    vsd1 = vcm + vsg1 - vgs3
    vsd2 = vcm + vsg1 - vgs6
    vsd7 = vdd - spec["output_voltage"]
    ro2 = pair.early_voltage(vsd2, l1, vov1) / flow["i1"]
    ro4 = mirror.early_voltage(vgs6, sizes["m3"][1], point["vov"]["m3"]) / flow["i1"]
    ro6 = mirror.early_voltage(spec["output_voltage"], sizes["m6"][1], point["vov"]["m6"]) / flow["i6"]
    ro7 = source.early_voltage(vsd7, sizes["m7"][1], point["vov"]["m7"]) / flow["i7"]
    load = parallel(spec["load_resistance"],
                    spec["divider_resistance"] / setting["divider_current_ratio"])
    point.update({
        "vdd": vdd,
        "vsb1": vsb1, "vt1": vt1,
        "vsg1": vsg1, "vgs3": vgs3, "vgs6": vgs6, "vsd1": vsd1, "vsd2": vsd2,
        "vdsat1": pair.vdsat(vov1, l1, vsb1),
        "vdsat5": source.vdsat(point["vov"]["m5"], sizes["m5"][1]),
        "ro2": ro2, "ro4": ro4, "ro6": ro6, "ro7": ro7,
        "r1": parallel(ro2, ro4),
        "r2": parallel(ro6, ro7, load),
        "temperature_k": pair.temperature,
    })
    point["a1"] = point["gm"]["m1"] * point["r1"]
    point["a2"] = point["gm"]["m6"] * point["r2"]
    point["a0_db"] = 20.0 * math.log10(point["a1"] * point["a2"])
    point["headroom"] = vdd - vcm - vsg1 - point["vdsat5"]
    point["pair_saturation"] = pair_saturation(vcm, vsg1, vgs3, vgs6, point["vdsat1"])
    return point


def input_noise(fits, spec, point, typical, sizes, cc):
    """Thermal (M1 to M4 and the output stage) and flicker density at the input, V/rtHz."""
    pair, mirror, source = fits[PAIR], fits[MIRROR], fits[SOURCE]
    (w1, l1), (w3, l3) = sizes["m1"], sizes["m3"]
    frequency = spec["noise_frequency"]
    temperature = point["temperature_k"]
    gm1, gm3, gm6, gm7 = (point["gm"][d] for d in ("m1", "m3", "m6", "m7"))
    first = 2.0 * (thermal_psd(gm1, temperature, pair.gamma(point["vov"]["m1"], l1))
                   + thermal_psd(gm3, temperature, mirror.gamma(point["vov"]["m3"], l3))
                   * (gm3 / gm1) ** 2)
    output_gate = (thermal_psd(gm6, temperature, mirror.gamma(point["vov"]["m6"], sizes["m6"][1]))
                   + thermal_psd(gm7, temperature, source.gamma(point["vov"]["m7"], sizes["m7"][1]))
                   * (gm7 / gm6) ** 2)
    first_gain = gm1 / math.hypot(1.0 / point["r1"], 2.0 * math.pi * frequency * cc)
    second = output_gate / first_gain ** 2
    ratio = gm3 / gm1
    flicker = 2.0 * (pair.flicker_constant(typical["vov"]["m1"], l1) / (w1 * l1 * frequency)
                     + mirror.flicker_constant(typical["vov"]["m3"], l3) / (w3 * l3 * frequency)
                     * ratio ** 2)
    return first, second, flicker


def evaluate(fits, spec, sizes, currents, vov_tt=None, cc=None):
    pair, mirror, source = fits[PAIR], fits[MIRROR], fits[SOURCE]
    limits = spec["limits"]
    points = {corner: corner_operating_point(fits, spec, sizes, currents, corner, vov_tt)
              for corner in CORNERS}
    typical = points["tt"]
    (w1, l1), (w3, l3), (w5, l5) = sizes["m1"], sizes["m3"], sizes["m5"]
    (w6, l6), (w7, l7) = sizes["m6"], sizes["m7"]

    # N1 and output capacitances
    c1 = pair.kdw * w1 + mirror.kdw * w3 + mirror.kgw * w6 + mirror.kgg * w6 * l6
    c2 = mirror.kdw * w6 + source.kdw * w7 + spec["load_capacitance"] + spec["divider_capacitance"]

    # compensation for the pole ratio at every corner, each with its own MIM corner
    passives = fits[PASSIVES]
    cap_corner = {c: corner_setting(spec, c)["cap_corner"] for c in CORNERS}

    def drawn(corner, value):
        return passives.capacitance(passives.cc_side(value, cap_corner[corner]))

    needed, cc_corner = compensation_corner({c: points[c]["gm"]["m1"] for c in CORNERS},
                                            {c: points[c]["gm"]["m6"] for c in CORNERS},
                                            c1, c2, spec["pole_ratio"], drawn)
    if cc is None:
        cc = needed
    side = passives.cc_side(cc)
    cc_at = {c: passives.capacitance(side, cap_corner[c]) for c in CORNERS}
    rc = 1.0 / typical["gm"]["m6"]
    # The loaded second stage has a gain of only 10 to 15, so the Miller
    # integrator falls short of gm1/Cc by A2/(1 + A2).
    gbw = {c: points[c]["gm"]["m1"] / (2.0 * math.pi * cc_at[c]) * points[c]["a2"] / (1.0 + points[c]["a2"])
           for c in CORNERS}
    sigma = {c: pole_ratio_of(points[c]["gm"]["m1"], points[c]["gm"]["m6"], c1, c2, cc_at[c])
             for c in CORNERS}

    # noise at every corner, thermal objective and flicker limit at the noise corner
    noise = {}
    for corner in CORNERS:
        first, second, flicker = input_noise(fits, spec, points[corner], typical, sizes, cc_at[corner])
        noise[corner] = {"thermal_first_stage": math.sqrt(first),
                         "thermal_second_stage": math.sqrt(second),
                         "thermal": math.sqrt(first + second),
                         "flicker": math.sqrt(flicker),
                         "total": math.sqrt(first + second + flicker)}
    worst = noise[limits["noise_corner"]]
    mirror_flicker = {
        corner: math.sqrt(mirror_flicker_psd(
            mirror.flicker_constant(typical["vov"]["m3"], l3), mirror.flicker_exponent,
            mirror.noise_frequency, limits["mirror_flicker_frequency"], w3, l3,
            points[corner]["gm"]["m3"] / points[corner]["gm"]["m1"]))
        for corner in CORNERS}

    # offset, pair and mirror
    ratio = typical["gm"]["m3"] / typical["gm"]["m1"]
    overdrive_term = currents["i1"] / typical["gm"]["m1"]
    offset = math.sqrt(2.0 * (pair.cvt ** 2 / (w1 * l1))
                       + 2.0 * (mirror.cvt ** 2 / (w3 * l3)) * ratio ** 2
                       + overdrive_term ** 2 * 2.0 * (pair.cbeta ** 2 / (w1 * l1)
                                                      + mirror.cbeta ** 2 / (w3 * l3)))

    # area of the devices, their diffusions and Cc
    technology = spec["technology"]
    count = {"m1": 2, "m3": 2, "m5": 1, "m6": 1, "m7": 1}
    gate_area = sum(n * sizes[d][0] * sizes[d][1] for d, n in count.items())
    diffusion_area = 2.0 * technology["contact_length"] * sum(n * sizes[d][0] for d, n in count.items())
    cc_area = max(side, 0.0) ** 2
    area = gate_area + diffusion_area + cc_area

    # feedback pole at the inverting input
    input_capacitance = pair.kgw * w1 + pair.kgg * w1 * l1
    feedback_pole = 1.0 / (2.0 * math.pi * spec["feedback_source_resistance"] * input_capacitance)
    crossover = spec["feedback_factor"] * max(gbw.values())

    # two-pole margin of the closed buffer, crossing over at beta GBW
    loop_margin = {c: 90.0 - math.degrees(math.atan(spec["feedback_factor"] * gbw[c] * 2.0 * math.pi
                                                   * cc_at[c] / (sigma[c] * points[c]["gm"]["m1"])))
                   for c in CORNERS}

    return {
        "points": points,
        "c1": c1, "c2": c2, "cc": cc, "cc_at": cc_at, "rc": rc,
        "cc_needed": needed, "cc_corner": cc_corner,
        "gbw": gbw, "pole_ratio": sigma, "loop_phase_margin": loop_margin,
        "slew_rate": currents["i5"] / cc,
        "noise": noise,
        "thermal_noise": worst["thermal"],
        "thermal_first_stage": worst["thermal_first_stage"],
        "thermal_second_stage": worst["thermal_second_stage"],
        "flicker_noise": worst["flicker"],
        "input_noise": worst["total"],
        "mirror_flicker": mirror_flicker,
        "offset_sigma": offset,
        "area": area, "area_gates": gate_area, "area_diffusion": diffusion_area, "area_cc": cc_area,
        "feedback_pole": feedback_pole, "crossover": crossover,
    }


# -----------------------------------------------------------------------------
# Constraints
# -----------------------------------------------------------------------------

# name, label, unit, display scale
CONSTRAINTS = [
    ("tail_current_max",   "tail current I5 at budget (max)",         "uA",      1e6),
    ("tail_current_min",   "tail current I5 at budget (min)",         "uA",      1e6),
    ("flicker_noise",      "flicker noise at f_noise, input",         "nV/rtHz", 1e9),
    ("mirror_flicker",     "mirror flicker at f_mirror, input",       "uV/rtHz", 1e6),
    ("offset_sigma",       "offset sigma, input (pair, mirror)",      "mV",      1e3),
    ("dc_gain",            "A0, loaded, at",                          "dB",      1.0),
    ("gbw",                "GBW at tt",                               "MHz",     1e-6),
    ("slew_rate",          "slew rate I5/Cc at tt",                   "V/us",    1e-6),
    ("area",               "area, devices + diffusions + Cc",         "um2",     1.0),
    ("headroom_cold",      "tail headroom at the headroom corner",    "mV",      1e3),
    ("pair_saturation",    "pair VSD - Vdsat at the saturation corner", "mV",    1e3),
    ("l5",                 "L5 (PBIAS settling)",                     "um",      1.0),
    ("feedback_pole",      "feedback pole / loop crossover",          "ratio",   1.0),
]


# Budgets and rules that the feasibility phase never trades against the others
HARD_CONSTRAINTS = ("tail_current_max", "tail_current_min", "headroom_cold", "l5")


def constraint_list(spec):
    """CONSTRAINTS with one A0 row per listed corner, which keeps every row smooth."""
    rows = []
    for name, label, unit, scale in CONSTRAINTS:
        if name == "dc_gain":
            rows += [(f"dc_gain_{corner}", f"{label} {corner}", unit, scale)
                     for corner in spec["limits"]["dc_gain_corners"]]
        else:
            rows.append((name, label, unit, scale))
    return rows


def constraint_values(result, sizes, currents, spec):
    limits = spec["limits"]
    budget = spec["tail_current"]
    headroom = result["points"][limits["headroom_corner"]]
    saturation = result["points"][limits["pair_saturation_corner"]]
    values = {
        "tail_current_max":  (currents["i5"], "max", budget),
        "tail_current_min":  (currents["i5"], "min", budget * (1.0 - spec["tail_current_tolerance"])),
        "flicker_noise":     (result["flicker_noise"], "max", limits["flicker_noise_max"]),
        "mirror_flicker":    (result["mirror_flicker"][limits["mirror_flicker_corner"]], "max",
                              limits["mirror_flicker_max"]),
        "offset_sigma":      (result["offset_sigma"], "max", limits["offset_sigma_max"]),
        "gbw":               (result["gbw"]["tt"], "min", limits["gbw_min"]),
        "slew_rate":         (result["slew_rate"], "min", limits["slew_rate_min"]),
        "area":              (result["area"], "max", limits["area_max_um2"]),
        "headroom_cold":     (headroom["headroom"], "min", limits["headroom_margin"]),
        "pair_saturation":   (saturation["pair_saturation"], "min", limits["pair_saturation_margin"]),
        "l5":                (sizes["m5"][1], "max", limits["l5_max"]),
        "feedback_pole":     (result["feedback_pole"] / result["crossover"], "min",
                              limits["feedback_pole_ratio_min"]),
    }
    for corner in limits["dc_gain_corners"]:
        values[f"dc_gain_{corner}"] = (result["points"][corner]["a0_db"], "min", limits["dc_gain_min_db"])
    return values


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
        self.constraints = constraint_list(spec)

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
        return np.array([normalised_slack(*values[name]) - margin for name, *_ in self.constraints])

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
    soft = np.array([name not in HARD_CONSTRAINTS for name, *_ in problem.constraints])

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
# Rounding
# -----------------------------------------------------------------------------

def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def rounded_design(fits, spec, sizes, currents):
    """Sizes on the grid, M5 as whole PBIAS units, Rc and Cc as drawn."""
    grid = spec["technology"]["grid"]
    snapped = {d: (snap(w, grid), snap(l, grid)) for d, (w, l) in sizes.items()}
    unit = snap(sizes["m5"][0] / TAIL_UNITS, grid)
    snapped["m5"] = (round(TAIL_UNITS * unit, 6), snapped["m5"][1])
    snapped["m7"] = (snap(snapped["m5"][0] * currents["i7"] / currents["i5"], grid), snapped["m5"][1])
    snapped["m2"] = snapped["m1"]
    snapped["m4"] = snapped["m3"]

    # the tail law on the drawn sizes sets I1; M7 keeps its ratio to the tail
    flow = dict(currents)
    flow["i1"] = flow["i5"] / 2.0
    first = evaluate(fits, spec, snapped, flow)
    # Cc rounds up, so the pole ratio still holds at the corner that sets it
    passives = fits[PASSIVES]
    side = round(math.ceil(passives.cc_side(first["cc"]) / grid - 1e-9) * grid, 6)
    cc = passives.capacitance(side)
    result = evaluate(fits, spec, snapped, flow, cc=cc)
    rc_length = snap(passives.rc_length(result["rc"]), grid)
    drawn = {
        "mpo": {"w_um": unit, "l_um": snapped["m5"][1], "nf": 1},
        "rc": {"w_um": passives.rc_width, "l_um": rc_length,
               "ohm": passives.resistance(rc_length)},
        "cc": {"w_um": side, "l_um": side, "f": cc},
    }
    return snapped, flow, result, drawn


def finger_plan(width, limit, grid, multiple=2):
    fingers = max(1, math.ceil(width / limit - 1e-9))
    if fingers > 1 and fingers % multiple:
        fingers += multiple - fingers % multiple
    return fingers, snap(width / fingers, grid)


def size_table(sizes, spec, unit=None):
    """Fingers of at most the finger limit, M5 and M7 in fingers of about one PBIAS unit,
    the pair in a multiple of its common-centroid units."""
    grid = spec["technology"]["grid"]
    limit = spec["technology"]["finger_width_max"]
    table = {}
    for device in DEVICES:
        width, length = sizes[device]
        if unit is not None and device in ("m5", "m7"):
            per_unit = max(1, math.ceil(unit / limit - 1e-9))
            fingers = max(1, round(width / unit)) * per_unit
            finger_width = snap(width / fingers, grid)
        elif device in ("m1", "m2"):
            fingers, finger_width = finger_plan(width, limit, grid, PAIR_UNITS)
        else:
            fingers, finger_width = finger_plan(width, limit, grid)
        table[device] = {"w_um": width, "l_um": length, "nf": fingers, "finger_w_um": finger_width}
    return table


# -----------------------------------------------------------------------------
# Reporting
# -----------------------------------------------------------------------------

def constraint_table(values, spec):
    rows = []
    for name, label, unit, scale in constraint_list(spec):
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


def by_corner(result, function):
    return {c: function(result["points"][c]) for c in CORNERS}


def figures(result, currents):
    points = result["points"]
    return {
        "i5_a": currents["i5"], "i1_a": currents["i1"], "i6_a": currents["i6"], "i7_a": currents["i7"],
        "i6_ss_cold_a": points["ss_cold"]["currents"]["i6"],
        "currents_a": by_corner(result, lambda p: p["currents"]),
        "gm1_s": by_corner(result, lambda p: p["gm"]["m1"]),
        "gm3_s": by_corner(result, lambda p: p["gm"]["m3"]),
        "gm6_s": by_corner(result, lambda p: p["gm"]["m6"]),
        "gm7_s": by_corner(result, lambda p: p["gm"]["m7"]),
        "vov_v": by_corner(result, lambda p: p["vov"]),
        "vsb1_v": by_corner(result, lambda p: p["vsb1"]),
        "vsg1_v": by_corner(result, lambda p: p["vsg1"]),
        "vgs3_v": by_corner(result, lambda p: p["vgs3"]),
        "vgs6_v": by_corner(result, lambda p: p["vgs6"]),
        "vsd1_v": by_corner(result, lambda p: p["vsd1"]),
        "vsd2_v": by_corner(result, lambda p: p["vsd2"]),
        "vdsat1_v": by_corner(result, lambda p: p["vdsat1"]),
        "vdsat5_v": by_corner(result, lambda p: p["vdsat5"]),
        "headroom_v": by_corner(result, lambda p: p["headroom"]),
        "pair_saturation_v": by_corner(result, lambda p: p["pair_saturation"]),
        "gbw_hz": result["gbw"],
        "pole_ratio": result["pole_ratio"],
        "phase_margin_two_pole_deg": {c: phase_margin_deg(s) for c, s in result["pole_ratio"].items()},
        "phase_margin_loop_deg": result["loop_phase_margin"],
        "a0_db": by_corner(result, lambda p: p["a0_db"]),
        "a1": by_corner(result, lambda p: p["a1"]),
        "a2": by_corner(result, lambda p: p["a2"]),
        "ro_ohm": by_corner(result, lambda p: {d: p["ro" + d[1]] for d in ("m2", "m4", "m6", "m7")}),
        "r1_ohm": by_corner(result, lambda p: p["r1"]),
        "r2_ohm": by_corner(result, lambda p: p["r2"]),
        "input_noise_v_rthz": result["noise"],
        "thermal_noise_v_rthz": result["thermal_noise"],
        "thermal_noise_first_stage_v_rthz": result["thermal_first_stage"],
        "thermal_noise_second_stage_v_rthz": result["thermal_second_stage"],
        "flicker_noise_v_rthz": result["flicker_noise"],
        "mirror_flicker_v_rthz": result["mirror_flicker"],
        "input_noise_total_v_rthz": result["input_noise"],
        "offset_sigma_v": result["offset_sigma"],
        "slew_rate_v_per_s": result["slew_rate"],
        "area_um2": result["area"],
        "area_parts_um2": {"gates": result["area_gates"], "diffusions": result["area_diffusion"],
                           "cc": result["area_cc"]},
        "c1_f": result["c1"], "c2_f": result["c2"],
        "cc_f": result["cc"], "cc_at_corner_f": result["cc_at"], "rc_ohm": result["rc"],
        "cc_needed_f": result["cc_needed"], "cc_corner": result["cc_corner"],
        "feedback_pole_hz": result["feedback_pole"],
        "loop_crossover_hz": result["crossover"],
    }


def joined(values, scale, digits):
    return " / ".join(f"{values[c] * scale:.{digits}f}" for c in CORNERS)


def report(problem, outcome, raw, rounded, spec):
    sizes, currents, result, values = raw
    snapped, flow, rounded_result, drawn, rounded_values = rounded
    lines = []
    plan = size_table(snapped, spec, drawn["mpo"]["w_um"])
    size_rows = []
    for device in DEVICES:
        size_rows.append([device.upper(), f"{sizes[device][0]:.3f}", f"{sizes[device][1]:.3f}",
                          f"{snapped[device][0]:.2f}", f"{snapped[device][1]:.2f}",
                          str(plan[device]["nf"]), f"{plan[device]['finger_w_um']:.2f}"])
    size_rows.append(["MPO", "", "", f"{drawn['mpo']['w_um']:.2f}", f"{drawn['mpo']['l_um']:.2f}", "1",
                      f"{drawn['mpo']['w_um']:.2f}"])
    size_rows.append(["Rc", "", "", f"{drawn['rc']['w_um']:.2f}", f"{drawn['rc']['l_um']:.2f}", "", ""])
    size_rows.append(["Cc", "", "", f"{drawn['cc']['w_um']:.2f}", f"{drawn['cc']['l_um']:.2f}", "", ""])
    lines.append(format_table("Device sizes (um)", size_rows,
                              [("device", "<"), ("W raw", ">"), ("L raw", ">"), ("W", ">"),
                               ("L", ">"), ("nf", ">"), ("W/nf", ">")]))
    lines.append("")
    rows = []
    raw_table = constraint_table(values, spec)
    round_table = constraint_table(rounded_values, spec)
    for first, second in zip(raw_table, round_table):
        relation = "<=" if first["kind"] == "max" else ">="
        rows.append([first["label"], f"{first['value']:.3f}", f"{second['value']:.3f}", relation,
                     f"{first['bound']:.3f}", f"{second['slack']:+.3f}", first["unit"],
                     "met" if first["met"] and second["met"] else "MISSED"])
    lines.append(format_table("Constraints (raw design, rounded design; slack of the rounded design)", rows,
                              [("constraint", "<"), ("raw", ">"), ("rounded", ">"), ("", "<"),
                               ("bound", ">"), ("slack", ">"), ("unit", "<"), ("", "<")]))
    lines.append("")
    r = rounded_result
    points = r["points"]
    m6_min = spec["limits"]["m6_current_min_cold"]
    noise = r["noise"]
    figure_rows = [
        ["objective: thermal noise at f_noise, %s" % spec["limits"]["noise_corner"],
         f"{r['thermal_noise'] * 1e9:.3f}", "nV/rtHz"],
        ["  first stage", f"{r['thermal_first_stage'] * 1e9:.3f}", "nV/rtHz"],
        ["  second stage (M6, M7)", f"{r['thermal_second_stage'] * 1e9:.3f}", "nV/rtHz"],
        ["thermal and flicker at the input, expected under %.0f"
         % (spec["limits"]["input_noise_expected"] * 1e9), f"{r['input_noise'] * 1e9:.3f}", "nV/rtHz"],
        ["input noise " + " / ".join(CORNERS), joined({c: noise[c]["total"] for c in CORNERS}, 1e9, 2),
         "nV/rtHz"],
        ["mirror flicker at %g Hz, input, " % spec["limits"]["mirror_flicker_frequency"]
         + " / ".join(CORNERS), joined(r["mirror_flicker"], 1e9, 0), "nV/rtHz"],
        ["gm1 " + " / ".join(CORNERS), joined({c: points[c]["gm"]["m1"] for c in CORNERS}, 1e6, 0), "uS"],
        ["gm6 " + " / ".join(CORNERS), joined({c: points[c]["gm"]["m6"] for c in CORNERS}, 1e6, 0), "uS"],
        ["VSB of M1 " + " / ".join(CORNERS), joined({c: points[c]["vsb1"] for c in CORNERS}, 1.0, 3), "V"],
        ["VSD - Vdsat of M2 " + " / ".join(CORNERS),
         joined({c: points[c]["pair_saturation"] for c in CORNERS}, 1e3, 0), "mV"],
        ["M6 current at ss_cold (at least %.0f uA)" % (m6_min * 1e6),
         f"{points['ss_cold']['currents']['i6'] * 1e6:.1f}", "uA"],
        ["Cc drawn (set by %s)" % r["cc_corner"], f"{r['cc'] * 1e12:.3f}", "pF"],
        ["Rc drawn (1/gm6 at tt %.1f Ohm)" % r["rc"], f"{drawn['rc']['ohm']:.1f}", "Ohm"],
        ["C1 (N1) / C2 (OUT)", f"{r['c1'] * 1e12:.3f} / {r['c2'] * 1e12:.3f}", "pF"],
        ["pole ratio " + " / ".join(CORNERS), joined(r["pole_ratio"], 1.0, 2), ""],
        ["A0 " + " / ".join(CORNERS), joined({c: points[c]["a0_db"] for c in CORNERS}, 1.0, 1), "dB"],
        ["GBW " + " / ".join(CORNERS), joined(r["gbw"], 1e-6, 2), "MHz"],
        ["loop crossover " + " / ".join(CORNERS),
         joined({c: spec["feedback_factor"] * r["gbw"][c] for c in CORNERS}, 1e-6, 2), "MHz"],
        ["loop phase margin, two poles " + " / ".join(CORNERS), joined(r["loop_phase_margin"], 1.0, 1),
         "deg"],
    ]
    lines.append(format_table("Predicted figures (rounded design)", figure_rows,
                              [("figure", "<"), ("value", ">"), ("unit", "<")]))
    lines.append("")
    lines.append(f"SLSQP phase {outcome.phase}: {outcome.message} ({outcome.nit} iterations, "
                 f"{problem.evaluations} evaluations)")
    return "\n".join(lines), raw_table, round_table


MODEL_NOTES = [
    "input pair bodies at VDD: VSB = VDD - VCM - VSG solved at every corner, Vt and the muCox, "
    "current-factor and vdsat surfaces of pfet_01v8_lvt taken at that VSB",
    "thermal noise 4 k T gamma / gm per device, gamma from the kit's .noise at tt",
    "second stage referred to the input through gm1 / |1/R1 + j 2 pi f Cc|",
    "GBW = gm1 / (2 pi Cc) A2 / (1 + A2), because the loaded A2 is only 10 to 15",
    "Cc by the closed form for the pole ratio at each corner with that corner's gm1 and gm6 "
    "and the MIM capacitor corner that goes with it, the largest plate taken",
    "corner currents: tail and M7 scale with the bias ratio of the corner, the divider "
    "current with its own ratio, the load current is VOUT / R_load",
    "flicker from ln(Nf) fitted at tt, with the gm ratio of the corner",
    "mirror flicker at low frequency from the Nf of 100 kHz and the fitted 1/f exponent "
    "(1.2 for nfet_01v8_lvt), typical Nf with the gm ratio of the corner",
    "offset from the kit's Vt mismatch constants (model file), pair and mirror",
    "M5 is four PBIAS units of the bias block's MPO diode (W5 / 4, L5), M7 = M5 I7 / I5",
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
    for fit in device_fits(fits):
        fit.clear_warnings()
    problem.cache_key = None
    raw = problem.analyse(outcome.x)
    sizes, currents, result, values = raw
    snapped, flow, rounded_result, drawn = rounded_design(fits, spec, sizes, currents)
    rounded_values = constraint_values(rounded_result, snapped, flow, spec)
    text, raw_table, round_table = report(problem, outcome, raw,
                                          (snapped, flow, rounded_result, drawn, rounded_values), spec)
    warnings = [w for fit in device_fits(fits) for w in fit.warnings()]
    print(text)
    for warning in warnings:
        print(f"warning: {warning}")

    equality = abs(problem.equalities(outcome.x)[0])
    met = all(row["met"] for row in raw_table + round_table) and equality <= FEASIBILITY_TOLERANCE
    m6_cold = rounded_result["points"]["ss_cold"]["currents"]["i6"]
    m6_met = m6_cold >= spec["limits"]["m6_current_min_cold"]

    record = {
        "generator": "tools/size_ota.py",
        "command": command,
        "spec": arguments.spec,
        "fits": {name: {"path": os.path.relpath(fit.path, REPOSITORY), "sha256": fit.digest(),
                        "command": fit.record["command"]}
                 for name, fit in fits.items()},
        "converged": bool(outcome.success),
        "feasible": bool(outcome.success and met and m6_met),
        "solver": {"method": "SLSQP", "phase": outcome.phase, "message": str(outcome.message),
                   "iterations": int(outcome.nit), "evaluations": problem.evaluations,
                   "worst_normalised_violation": outcome.violation},
        "variables_raw": {v: float(x) for v, x in zip(VARIABLES, np.exp(outcome.x))},
        "tail_law_residual": float(equality),
        "sizes_raw": {d: {"w_um": w, "l_um": l} for d, (w, l) in sizes.items()},
        "sizes": size_table(snapped, spec, drawn["mpo"]["w_um"]),
        "device_types": DEVICE_TYPE,
        "mpo": drawn["mpo"],
        "rc": drawn["rc"],
        "cc": drawn["cc"],
        "cc_f": rounded_result["cc"],
        "rc_ohm": rounded_result["rc"],
        "figures_raw": figures(result, currents),
        "figures": figures(rounded_result, flow),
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

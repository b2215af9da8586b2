# ============================================================================
# cicro_model.py   Error and noise model of the CICRO buffer
# ============================================================================
"""The OTA, with its bias, switches and monitor, is a two-port in inverse-hybrid (g) parameters, as in "Load-independent
characterization of trade-off fronts for operational amplifiers", Section
III.A, equations 2 to 4. Its input port is INN against ground, with INP held
at the reference through the 1 kOhm source as in the buffer. A second
forward term carries the gain from the reference source REF. The divider is
a passive two-port (TOP, MID) in impedance parameters. The loop is broken
where the loop gain bench breaks it, between the tap MID and INN, so the
pair's gate impedance loads the tap in the feedback factor. The divider
carries the output trim at code 0, and the trim's law, the tap ratio at each
code, comes from a block run of its own.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import measure  # noqa: E402

BOLTZMANN         = 1.380649e-23
SOURCE_RESISTANCE = 1e3
REFERENCE_V       = 0.5
TARGET_V          = 1.0


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------

def numeric_rows(path, lines, width):
    """The rows after the header line, each of `width` finite numbers."""
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != width:
            raise ModelError(f"{path}:{number}: {len(values)} columns, header has {width}")
        if not all(map(math.isfinite, values)):
            raise ModelError(f"{path}:{number}: a value is not finite: {line.strip()[:60]}")
        rows.append(values)
    return rows


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.
    A complex vector takes two columns under one name. Returns a dict of
    real or complex arrays keyed by name, frequency first."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ModelError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "frequency":
        raise ModelError(f"{path}: no header line starting with 'frequency'")
    rows = numeric_rows(path, lines, len(header))
    if len(rows) < 3:
        raise ModelError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows).T
    frequency = data[0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError(f"{path}: frequencies are not positive and rising")
    table = {"frequency": frequency}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[column] + 1j * data[column + 1]
            column += 2
        else:
            table[name] = data[column]
            column += 1
    missing = [name for name in names if name not in table]
    if missing:
        raise ModelError(f"{path}: missing column {', '.join(missing)}")
    return table


def read_values(path, names):
    """Lines of 'name value' written by echo in a deck."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: not 'name value': {line.strip()[:60]}")
        try:
            value = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {words[0]} is not finite")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: missing value {', '.join(missing)}")
    return values


def same_frequencies(*tables):
    reference = tables[0]["frequency"]
    for table in tables[1:]:
        if len(table["frequency"]) != len(reference) or not np.allclose(table["frequency"], reference, rtol=1e-9):
            raise ModelError("block runs do not share one frequency grid")
    return reference


# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------

@dataclass
class OtaPort:
    """OTA two-port: v_out = g21 * v_inn + g21_ref * v_ref + g22 * i_out,
    where i_out flows into the OTA's output, and z_in is INN's impedance."""
    frequency: np.ndarray
    g21: np.ndarray
    g21_ref: np.ndarray
    g22: np.ndarray
    z_in: np.ndarray


@dataclass
class DividerPort:
    """Divider in impedance parameters, port 1 at TOP and port 2 at MID."""
    frequency: np.ndarray
    z11: np.ndarray
    z12: np.ndarray
    z21: np.ndarray
    z22: np.ndarray

    def tap_impedance(self):
        """Thevenin impedance at MID with TOP driven by a voltage source."""
        return self.z22 - self.z12 * self.z21 / self.z11

    def ratio(self):
        """Open-circuit tap ratio v(MID)/v(TOP)."""
        return self.z21 / self.z11

    def input_impedance(self, z_tap_load):
        """Impedance at TOP with MID loaded by z_tap_load."""
        return self.z11 - self.z12 * self.z21 / (self.z22 + z_tap_load)


def ota_port(run_inn, run_ref, run_out):
    """Solves the g parameters per frequency from three AC runs of the open
    OTA with the buffer's load in place: unit drives at INN and at REF, and
    a unit current into the output. Each run gives v(out) in terms of v(inn),
    v(ref) and the current into the OTA's output, and three runs fix the
    three unknowns exactly."""
    frequency = same_frequencies(run_inn, run_ref, run_out)
    drives = [(run_inn, 0.0, 0.0), (run_ref, 1.0, 0.0), (run_out, 0.0, 1.0)]
    matrix = np.zeros((len(frequency), 3, 3), complex)
    outputs = np.zeros((len(frequency), 3), complex)
    for row, (run, v_ref, injected) in enumerate(drives):
        matrix[:, row, 0] = run["v(inn)"]
        matrix[:, row, 1] = v_ref
        matrix[:, row, 2] = injected - run["i(vsense_out)"]
        outputs[:, row] = run["v(out)"]
    if np.any(np.abs(np.linalg.det(matrix)) < 1e-30):
        raise ModelError("OTA runs are not independent at some frequency")
    g21, g21_ref, g22 = np.linalg.solve(matrix, outputs[..., None])[..., 0].T
    current = run_inn["i(vsense_inn)"]
    if np.any(current == 0):
        raise ModelError("no current into INN in the INN run")
    return OtaPort(frequency, g21, g21_ref, g22, run_inn["v(inn)"] / current)


def divider_port(run_top, run_mid):
    """Impedance parameters of the divider from unit voltage drives at TOP
    and at MID, each with the other end held. ngspice gives a source's
    current flowing into its positive node, so the current into the divider
    is its negative."""
    frequency = same_frequencies(run_top, run_mid)
    y = np.zeros((len(frequency), 2, 2), complex)
    y[:, 0, 0] = -run_top["i(vtop_port)"]
    y[:, 1, 0] = -run_top["i(vmid_port)"]
    y[:, 0, 1] = -run_mid["i(vtop_port)"]
    y[:, 1, 1] = -run_mid["i(vmid_port)"]
    if np.any(np.abs(np.linalg.det(y)) == 0):
        raise ModelError("divider admittance matrix is singular")
    z = np.linalg.inv(y)
    return DividerPort(frequency, z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1])


# ----------------------------------------------------------------------------
# Load and loop gain
# ----------------------------------------------------------------------------

def load_impedance(frequency, cload, rload=None):
    """RC load; rload None is open."""
    admittance = 2j * np.pi * np.asarray(frequency) * cload
    if rload is not None:
        admittance = admittance + 1 / rload
    return 1 / admittance


def loaded_gain(g21, g22, z_load):
    """Equation 4 of Section III.A: Av = g21 / (1 + g22 / ZL)."""
    return g21 / (1 + g22 / z_load)


def feedback_factor(divider, z_in):
    """v(INN)/v(OUT) with MID loaded by INN's impedance."""
    return divider.ratio() * z_in / (z_in + divider.tap_impedance())


def total_load(ota, divider, cload, rload):
    """External RC load in parallel with the divider, whose tap carries INN."""
    z_external = load_impedance(ota.frequency, cload, rload)
    z_divider = divider.input_impedance(ota.z_in)
    return z_external * z_divider / (z_external + z_divider)


def loop_gain(ota, divider, cload, rload):
    """Return ratio at the break between MID and INN. g21 is the gain from
    INN, negative, so T is positive at DC for negative feedback."""
    gain = loaded_gain(ota.g21, ota.g22, total_load(ota, divider, cload, rload))
    return -gain * feedback_factor(divider, ota.z_in)


def middlebrook(voltage_ratio, current_into_tap, current_into_inn):
    """Loop gain from Middlebrook's voltage and current injections at one
    break. Tv = -v(MID)/v(INN); Ti is the ratio of the injected current's
    share that flows into the tap side to the share that flows into INN,
    both taken away from the injection point, so that Ti tends to Z2/Z1
    when the loop gain vanishes."""
    current_ratio = np.asarray(current_into_tap) / np.asarray(current_into_inn)
    voltage_ratio = np.asarray(voltage_ratio)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop):
    """Phase margin (deg), crossover (Hz) and DC loop gain (dB), by the same
    measure as the loop gain bench."""
    try:
        return measure.phase_margin(frequency, loop)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@dataclass
class NoiseFit:
    """Input-referred density in V^2/Hz: S(f) = white + flicker / f^exponent
    + rise * (f / 1 MHz)^2. The first two terms are the first stage's thermal
    and flicker noise ("A Computationally Efficient Technique for the
    Optimization of Two Stage CMOS Operational Amplifiers", Section 2,
    equations 16 and 17). The last is the output stage's noise referred back
    through the first stage's gain, which falls as Gm1/(2 pi f Cc) above the
    first pole (equation 2 of the same section)."""
    white: float
    flicker: float
    exponent: float
    rise: float

    def density(self, frequency):
        frequency = np.asarray(frequency, float)
        return self.white + self.flicker / frequency**self.exponent + self.rise * (frequency / 1e6) ** 2


def fit_input_noise(frequency, density_v):
    """Least-squares fit of the model above to a density in V/rtHz, on a log
    scale so that every decade weighs the same."""
    frequency = np.asarray(frequency, float)
    power = np.asarray(density_v, float) ** 2
    if len(frequency) < 8:
        raise ModelError("too few noise points to fit")
    if np.any(~np.isfinite(power)) or np.any(power <= 0):
        raise ModelError("input noise density is not positive and finite")
    floor = float(np.min(power))
    start = [math.log(floor), math.log(power[0] * frequency[0]), 0.0, math.log(floor * 0.1)]

    def residual(p):
        fit = NoiseFit(math.exp(p[0]), math.exp(p[1]), 1 + p[2], math.exp(p[3]))
        return np.log(fit.density(frequency)) - np.log(power)

    result = least_squares(residual, start, bounds=([-np.inf, -np.inf, -0.7, -np.inf], [np.inf, np.inf, 0.7, np.inf]))
    if not result.success:
        raise ModelError(f"noise fit failed: {result.message}")
    p = result.x
    return NoiseFit(math.exp(p[0]), math.exp(p[1]), 1 + p[2], math.exp(p[3]))


def add_in_power(*densities):
    """Uncorrelated densities in V/rtHz add as a root sum of squares."""
    return np.sqrt(sum(np.abs(np.asarray(d)) ** 2 for d in densities))


def thermal_density(resistance, temperature_c):
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def output_noise(ota, divider, fit, divider_density, temperature_c, cload, rload,
                 source_resistance=SOURCE_RESISTANCE):
    """Output noise density terms (V/rtHz) over the OTA's frequency grid.
    The OTA's noise is referred to REF, where the source's own noise sits,
    so both reach the output through the closed-loop gain from REF. The
    divider's open tap noise sits behind the tap impedance, which the pair's
    gate loads, and reaches the output through the closed-loop gain from
    INN."""
    frequency = ota.frequency
    z_load = total_load(ota, divider, cload, rload)
    loop = loop_gain(ota, divider, cload, rload)
    gain_ref = loaded_gain(ota.g21_ref, ota.g22, z_load) / (1 + loop)
    tap_share = ota.z_in / (ota.z_in + divider.tap_impedance())
    gain_tap = loaded_gain(ota.g21, ota.g22, z_load) * tap_share / (1 + loop)
    terms = {
        "ota": np.abs(gain_ref) * np.sqrt(fit.density(frequency)),
        "source": np.abs(gain_ref) * thermal_density(source_resistance, temperature_c),
        "divider": np.abs(gain_tap) * np.asarray(divider_density),
    }
    terms["total"] = add_in_power(terms["ota"], terms["source"], terms["divider"])
    return terms


def value_at(frequency, values, at):
    """Log-log interpolation of a positive quantity at one frequency."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:.3g} Hz is outside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.asarray(values, float)))))


# ----------------------------------------------------------------------------
# Output error
# ----------------------------------------------------------------------------

def input_offset(vout, input_difference, dc_gain, target=TARGET_V):
    """INP minus INN at which the OTA holds its output at the target, from an
    operating point (vout, input_difference) and the loaded DC gain."""
    if dc_gain <= 0:
        raise ModelError("OTA DC gain is not positive")
    return input_difference + (target - vout) / dc_gain


def output_error(offset, ratio, dc_gain, reference=REFERENCE_V, target=TARGET_V):
    """Output minus target. With vout = target + A0 (vd - offset) and
    vd = reference - ratio * vout, the finite loop gain A0 * ratio enters
    through the ratio's and the offset's distance from their ideal values."""
    offset, ratio = np.asarray(offset, float), np.asarray(ratio, float)
    vout = (target + dc_gain * (reference - offset)) / (1 + dc_gain * ratio)
    return vout - target


def offset_for_error(error, ratio, dc_gain, reference=REFERENCE_V, target=TARGET_V):
    """The offset that gives an output error at a ratio, output_error solved
    for the offset."""
    vout = target + np.asarray(error, float)
    return reference - (vout * (1 + dc_gain * np.asarray(ratio, float)) - target) / dc_gain


def block_draws(offsets, ratios, draws, seed):
    """Normal draws of the offset and the ratio, each with the mean and sigma
    of its mismatch samples. The two blocks mismatch independently."""
    offsets, ratios = np.asarray(offsets, float), np.asarray(ratios, float)
    if len(offsets) < 3 or len(ratios) < 3:
        raise ModelError("too few mismatch samples")
    generator = np.random.default_rng(seed)
    offset = generator.normal(offsets.mean(), offsets.std(ddof=1), draws)
    ratio = generator.normal(ratios.mean(), ratios.std(ddof=1), draws)
    return offset, ratio


def error_draws(offsets, ratios, dc_gain, draws=2000, seed=1):
    """Output errors before trim from draws of the offset and the ratio."""
    offset, ratio = block_draws(offsets, ratios, draws, seed)
    return output_error(offset, ratio, dc_gain)


# ----------------------------------------------------------------------------
# Output trim
# ----------------------------------------------------------------------------

TRIM_CODES = np.arange(-64, 64)
CODE_ZERO  = 64


def read_trim_law(path):
    """Tap ratio of the divider with trim at each code, from the DC sweep of
    trim_law.sp over CODE 0 to 127, in signed order from -64 to +63."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["v-sweep", "trim_ratio"]:
        raise ModelError(f"{path}: no header line 'v-sweep trim_ratio'")
    rows = numeric_rows(path, lines, 2)
    if len(rows) != len(TRIM_CODES):
        raise ModelError(f"{path}: {len(rows)} codes, expected {len(TRIM_CODES)}")
    sweep, law = np.array(rows).T
    if not np.allclose(sweep, np.arange(len(TRIM_CODES)), rtol=0, atol=1e-6):
        raise ModelError(f"{path}: the sweep does not run over CODE 0 to 127 in steps of 1")
    return checked_law(law, path)


def checked_law(law, where="trim law"):
    law = np.asarray(law, float)
    if law.shape != TRIM_CODES.shape:
        raise ModelError(f"{where}: {law.size} codes, expected {len(TRIM_CODES)}")
    if not np.all(np.isfinite(law)) or np.any(law <= 0) or np.any(law >= 1):
        raise ModelError(f"{where}: a tap ratio is not between 0 and 1")
    return law


def trim_ratios(ratio, law):
    """Tap ratio at every code, codes on the last axis, for a divider whose
    ratio at code 0 is ratio: ratio(s) = ratio + law(s) - law(0). The law is
    moved by the divider's own deviation, and its steps are kept."""
    law = checked_law(law)
    return np.asarray(ratio, float)[..., None] + (law - law[CODE_ZERO])


def code_errors(offset, ratio, law, dc_gain):
    """Output error at every code, codes on the last axis."""
    return output_error(np.asarray(offset, float)[..., None], trim_ratios(ratio, law), dc_gain)


def trimmed_error(offset, ratio, law, dc_gain):
    """Output error at the code that brings the output nearest the target,
    and that code. The first of equal codes in signed order wins, as in the
    trim bench's search."""
    errors = code_errors(offset, ratio, law, dc_gain)
    best = np.argmin(np.abs(errors), axis=-1)
    return np.take_along_axis(errors, best[..., None], axis=-1)[..., 0], TRIM_CODES[best]


def trimmed_error_draws(offsets, ratios, law, dc_gain, draws=2000, seed=1):
    """Output errors after trim from the same draws as error_draws."""
    offset, ratio = block_draws(offsets, ratios, draws, seed)
    return trimmed_error(offset, ratio, law, dc_gain)[0]

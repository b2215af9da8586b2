# ============================================================================
# test_model.py   Known answers for the error and noise model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import cicro_model as model  # noqa: E402

FREQUENCY = np.logspace(1, 9, 401)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def ideal_divider(frequency, top=5e3, bottom=5e3):
    """Resistive divider in impedance parameters, port 1 at TOP."""
    ones = np.ones_like(frequency, dtype=complex)
    return model.DividerPort(frequency, (top + bottom) * ones, bottom * ones, bottom * ones, bottom * ones)


def ota_from_poles(frequency, dc_gain, poles, output_resistance, z_in=None):
    s = 1j * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / pole)
    if z_in is None:
        z_in = np.full_like(s, 1e30)
    g22 = output_resistance * np.ones_like(s)
    return model.OtaPort(frequency, -gain, gain, g22, z_in)


def exact_margin(loop_of_frequency, low=1.0, high=1e10):
    """Bisection for |T| = 1 on a log scale, then the phase there."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_of_frequency(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return 180 + math.degrees(np.angle(loop_of_frequency(crossover))), crossover


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_adds_in_power():
    total = model.add_in_power(np.array([3e-9, 6e-9]), np.array([4e-9, 8e-9]))
    assert total == pytest.approx([5e-9, 10e-9], rel=1e-12)


def test_noise_sum_is_symmetric_and_not_linear():
    first, second = np.array([1e-9]), np.array([2e-9])
    assert model.add_in_power(first, second) == pytest.approx(model.add_in_power(second, first))
    assert model.add_in_power(first, second)[0] == pytest.approx(math.sqrt(5) * 1e-9, rel=1e-12)


def test_thermal_density_of_1k():
    # 4kTR of 1 kOhm at 27 C is 4.07 nV/rtHz
    assert model.thermal_density(1e3, 27) == pytest.approx(4.07e-9, rel=2e-3)


def test_noise_fit_recovers_known_spectrum():
    known = model.NoiseFit(white=2e-16, flicker=3e-11, exponent=1.1, rise=3e-16)
    frequency = np.logspace(1, 6, 51)
    fit = model.fit_input_noise(frequency, np.sqrt(known.density(frequency)))
    assert fit.white == pytest.approx(known.white, rel=1e-3)
    assert fit.flicker == pytest.approx(known.flicker, rel=1e-3)
    assert fit.exponent == pytest.approx(known.exponent, abs=1e-4)
    assert fit.rise == pytest.approx(known.rise, rel=1e-3)


def test_noise_fit_rejects_bad_density():
    frequency = np.logspace(1, 6, 51)
    density = np.full(51, 1e-8)
    density[7] = np.nan
    with pytest.raises(model.ModelError, match="not positive and finite"):
        model.fit_input_noise(frequency, density)


def test_output_noise_of_ideal_buffer():
    # With a large loop gain every input-referred term reaches the output
    # times 1/beta, and the terms add in power.
    ota = ota_from_poles(FREQUENCY, 1e9, [], 1.0)
    divider = ideal_divider(FREQUENCY)
    fit = model.NoiseFit(white=(12e-9) ** 2, flicker=0.0, exponent=1.0, rise=0.0)
    tap = np.full(len(FREQUENCY), 5e-9)
    terms = model.output_noise(ota, divider, fit, tap, 27, 10e-12, 50e3)
    source = model.thermal_density(1e3, 27)
    expected = 2 * math.sqrt(12e-9**2 + source**2 + 5e-9**2)
    assert model.value_at(FREQUENCY, terms["total"], 1e5) == pytest.approx(expected, rel=1e-6)
    assert model.value_at(FREQUENCY, terms["divider"], 1e5) == pytest.approx(10e-9, rel=1e-6)


# ----------------------------------------------------------------------------
# Load term and phase margin
# ----------------------------------------------------------------------------

def test_loaded_gain_is_equation_4():
    assert model.loaded_gain(100.0, 1e3, 9e3) == pytest.approx(90.0)
    assert model.loaded_gain(100.0, 9e3, 1e3) == pytest.approx(10.0)


def test_single_pole_margin():
    dc_gain, pole = 1e4, 1e3
    ota = ota_from_poles(FREQUENCY, dc_gain, [pole], 0.0)
    loop = model.loop_gain(ota, ideal_divider(FREQUENCY), 1e-30, None)
    margin, crossover, dc_db = model.phase_margin(FREQUENCY, loop)
    loop_dc = 0.5 * dc_gain
    expected_crossover = pole * math.sqrt(loop_dc**2 - 1)
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_crossover / pole)), abs=0.05)
    assert dc_db == pytest.approx(20 * math.log10(loop_dc), abs=1e-3)


@pytest.mark.parametrize("sigma, textbook", [(1.0, 51.8), (2.0, 65.5), (3.0, 72.4)])
def test_second_pole_margin(sigma, textbook):
    # Second pole at sigma times the one-pole crossover. The crossover falls
    # as the pole nears it, so sigma = 3 gives 72.4 deg, a little above the
    # 90 - atan(1/3) = 71.6 deg that keeps the crossover where it was.
    dc_gain, pole = 1e4, 1e3
    crossover = 0.5 * dc_gain * pole
    ota = ota_from_poles(FREQUENCY, dc_gain, [pole, sigma * crossover], 0.0)
    loop = model.loop_gain(ota, ideal_divider(FREQUENCY), 1e-30, None)
    margin, _, _ = model.phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(textbook, abs=0.2)
    s = lambda f: 0.5 * dc_gain / ((1 + 1j * f / pole) * (1 + 1j * f / (sigma * crossover)))  # noqa: E731
    assert margin == pytest.approx(exact_margin(s)[0], abs=0.05)


def test_rc_load_moves_the_output_pole():
    # g22 of 1 kOhm into 10 nF (with the divider's 10 kOhm) puts a second
    # pole at 17.5 kHz, below the crossover of 50 kHz
    dc_gain, pole = 1e3, 100.0
    ota = ota_from_poles(FREQUENCY, dc_gain, [pole], 1e3)
    divider = ideal_divider(FREQUENCY)
    loop = model.loop_gain(ota, divider, 10e-9, None)
    margin, _, _ = model.phase_margin(FREQUENCY, loop)

    def reference(f):
        s = 2j * math.pi * f
        z_load = 1 / (s * 10e-9)
        z_load = z_load * 10e3 / (z_load + 10e3)
        return 0.5 * dc_gain / (1 + 1j * f / pole) / (1 + 1e3 / z_load)

    assert margin == pytest.approx(exact_margin(reference)[0], abs=0.05)
    assert margin < 60


def test_gate_load_on_tap_adds_a_pole():
    # 2 pF at INN on the tap's 2.5 kOhm: beta = 0.5 / (1 + s 2.5k 2p)
    s = 2j * np.pi * FREQUENCY
    z_in = 1 / (s * 2e-12)
    beta = model.feedback_factor(ideal_divider(FREQUENCY), z_in)
    assert beta == pytest.approx(0.5 / (1 + s * 2.5e3 * 2e-12), rel=1e-9)


def test_margin_rejects_positive_feedback():
    ota = ota_from_poles(FREQUENCY, 1e4, [100.0], 0.0)
    loop = -model.loop_gain(ota, ideal_divider(FREQUENCY), 1e-30, None)
    with pytest.raises(model.ModelError, match="not negative feedback"):
        model.phase_margin(FREQUENCY, loop)


def injections(loop, z_tap, z_inn):
    """Middlebrook's ratios for a loop T with Z(MID) = z_tap and Z(INN) =
    z_inn: Tv = T (1 + Z1/Z2) + Z1/Z2 and Ti = T (1 + Z2/Z1) + Z2/Z1. The
    unit injected current splits into shares into INN and into the tap."""
    voltage_ratio = loop * (1 + z_tap / z_inn) + z_tap / z_inn
    current_ratio = loop * (1 + z_inn / z_tap) + z_inn / z_tap
    into_inn = 1 / (1 + current_ratio)
    return voltage_ratio, 1 - into_inn, into_inn


def test_middlebrook_gives_the_return_ratio():
    s = 2j * np.pi * FREQUENCY
    loop = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 5e6)))
    z_tap, z_inn = 2.5e3 * np.ones_like(s), 1 / (s * 2e-12)
    combined = model.middlebrook(*injections(loop, z_tap, z_inn))
    assert np.allclose(combined, loop, rtol=1e-9)


def test_middlebrook_with_no_loop_gain():
    z_tap, z_inn = np.array([2.5e3 + 0j]), np.array([-35e3j])
    voltage_ratio, into_tap, into_inn = injections(np.zeros(1), z_tap, z_inn)
    assert into_tap / into_inn == pytest.approx(z_inn / z_tap)
    assert abs(model.middlebrook(voltage_ratio, into_tap, into_inn)[0]) < 1e-12
    # the current ratio taken with the opposite sign gives a loop gain where there is none
    assert abs(model.middlebrook(voltage_ratio, -into_tap, into_inn)[0]) > 0.1


# ----------------------------------------------------------------------------
# Two-ports from block runs
# ----------------------------------------------------------------------------

def test_ota_port_recovers_g_parameters():
    frequency = np.logspace(1, 8, 50)
    g21, g21_ref, g22 = -1e3 / (1 + 1j * frequency / 1e3), 1e3 / (1 + 1j * frequency / 1e3), 500 + 0j
    z_load = 8e3

    def run(v_inn, v_ref, injected):
        # v = g21 v_inn + g21_ref v_ref + g22 (injected - v / z_load)
        v_out = (g21 * v_inn + g21_ref * v_ref + g22 * injected) / (1 + g22 / z_load)
        ones = np.ones_like(frequency, dtype=complex)
        return {"frequency": frequency, "v(inn)": v_inn * ones, "v(out)": v_out,
                "i(vsense_out)": v_out / z_load, "i(vsense_inn)": v_inn * ones / 1e6 + 1e-30}

    ota = model.ota_port(run(1.0, 0.0, 0.0), run(0.0, 1.0, 0.0), run(0.0, 0.0, 1.0))
    assert np.allclose(ota.g21, g21, rtol=1e-9)
    assert np.allclose(ota.g21_ref, g21_ref, rtol=1e-9)
    assert np.allclose(ota.g22, g22, rtol=1e-9)


def test_divider_port_from_admittances():
    frequency = np.logspace(1, 8, 20)
    top, bottom = 6e3, 4e3
    ones = np.ones_like(frequency, dtype=complex)
    # sources' currents flow into their positive nodes, the negative of the divider's
    run_top = {"frequency": frequency, "i(vtop_port)": -ones / top, "i(vmid_port)": ones / top}
    run_mid = {"frequency": frequency, "i(vtop_port)": ones / top, "i(vmid_port)": -ones * (1 / top + 1 / bottom)}
    divider = model.divider_port(run_top, run_mid)
    assert np.allclose(divider.ratio(), 0.4)
    assert np.allclose(divider.tap_impedance(), 2.4e3)
    assert np.allclose(divider.input_impedance(np.full(20, 1e30)), 10e3)


# ----------------------------------------------------------------------------
# Output error
# ----------------------------------------------------------------------------

def test_output_error_of_ideal_blocks_is_zero():
    assert model.output_error(0.0, 0.5, 1e3) == pytest.approx(0.0, abs=1e-15)


def test_output_error_follows_offset_and_ratio():
    dc_gain = 1e4
    loop = 0.5 * dc_gain
    # INP - INN of +1 mV at 1.000 V means the buffer settles 2 mV low
    assert model.output_error(1e-3, 0.5, dc_gain) == pytest.approx(-2e-3 * loop / (1 + loop), rel=1e-9)
    assert model.output_error(-1e-3, 0.5, dc_gain) == pytest.approx(2e-3 * loop / (1 + loop), rel=1e-9)
    # a ratio 1 % high gives an output about 1 % low
    assert model.output_error(0.0, 0.505, dc_gain) == pytest.approx(1 / 1.01 - 1, rel=1e-3)


def test_input_offset_refers_to_target():
    # 0.2 mV of input at 1.004 V output with a gain of 1000 is -3.8 mV at 1.000 V
    assert model.input_offset(1.004, 0.2e-3, 1e3) == pytest.approx(0.2e-3 - 4e-6, rel=1e-9)


def test_error_draws_match_their_moments():
    generator = np.random.default_rng(5)
    offsets = generator.normal(0.0, 1e-3, 200)
    ratios = generator.normal(0.5, 1e-3, 200)
    errors = model.error_draws(offsets, ratios, 1e4, draws=20000, seed=2)
    # d(vout)/d(offset) = -1/ratio and d(vout)/d(ratio) = -vout/ratio, both -2
    expected_sigma = math.hypot(2 * offsets.std(ddof=1), 2 * ratios.std(ddof=1))
    assert errors.std() == pytest.approx(expected_sigma, rel=0.03)
    assert len(errors) == 20000


def deck_elements(text):
    return [line.split() for line in text.splitlines() if line[:1].isalpha()]


def test_block_deck_takes_the_offset_without_the_buffer_loop():
    # the load divider's tap must reach nothing else, and the servo must sense OUT
    deck = (Path(__file__).resolve().parents[1] / "model" / "decks" / "blocks.sp").read_text()
    elements = deck_elements(deck)
    load = [words for words in elements if words[0].lower() == "xdiv"]
    assert len(load) == 1 and load[0][1] == "OUT"
    tap = load[0][2]
    assert [words[0] for words in elements if tap in words[1:]] == ["xdiv"]
    servo = [words for words in elements if words[0].lower() == "bservo"]
    assert len(servo) == 1 and "v(out)" in " ".join(servo[0]).lower()


def test_deck_elements_see_a_feedback_resistor():
    elements = deck_elements("* title\nxdiv OUT MID VSS cicro_divider\nrservo MID INN 1g\n")
    assert [words[0] for words in elements if "MID" in words[1:]] == ["xdiv", "rservo"]


def test_error_draws_need_samples():
    with pytest.raises(model.ModelError, match="too few"):
        model.error_draws([0.0, 1e-3], [0.5, 0.5, 0.5], 1e4)


# ----------------------------------------------------------------------------
# Missing or garbled block results
# ----------------------------------------------------------------------------

def test_runner_needs_signoff_environment(monkeypatch):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import run_model
    for name in ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(run_model.BenchError, match="not set"):
        run_model.environment()


def test_runner_refuses_zero_current_state():
    import run_model
    with pytest.raises(run_model.BenchError, match="zero-current"):
        run_model.checked_reference({"i_ref_ua": 0.002}, "blocks")


def test_runner_refuses_output_not_held_by_the_servo():
    import run_model
    assert run_model.checked_servo({"ota_vout_mv": -0.026}) == -0.026
    for away in (0.2, -0.2, -949.7):
        with pytest.raises(run_model.BenchError, match="servo"):
            run_model.checked_servo({"ota_vout_mv": away})


GOOD_TABLE = " frequency  v(out)  v(out)\n 10 1 0\n 100 1 0\n 1000 1 0\n"


def test_table_reads_complex_columns(tmp_path):
    table = model.read_table(write(tmp_path / "a.txt", GOOD_TABLE), ["v(out)"])
    assert table["v(out)"] == pytest.approx([1, 1, 1])
    assert np.iscomplexobj(table["v(out)"])


def test_table_absent(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_table(tmp_path / "absent.txt", ["v(out)"])


def test_table_empty(tmp_path):
    with pytest.raises(model.ModelError, match="empty"):
        model.read_table(write(tmp_path / "a.txt", ""), ["v(out)"])


def test_table_nan(tmp_path):
    text = GOOD_TABLE.replace("100 1 0", "100 nan 0")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_table(write(tmp_path / "a.txt", text), ["v(out)"])


def test_table_unparsed_line(tmp_path):
    text = GOOD_TABLE + "Error: no such vector v(out)\n"
    with pytest.raises(model.ModelError, match="not a row of numbers"):
        model.read_table(write(tmp_path / "a.txt", text), ["v(out)"])


def test_table_short_row(tmp_path):
    text = GOOD_TABLE.replace("1000 1 0", "1000 1")
    with pytest.raises(model.ModelError, match="columns"):
        model.read_table(write(tmp_path / "a.txt", text), ["v(out)"])


def test_table_missing_column(tmp_path):
    with pytest.raises(model.ModelError, match="missing column"):
        model.read_table(write(tmp_path / "a.txt", GOOD_TABLE), ["v(out)", "i(vsense_out)"])


def test_values_garbled(tmp_path):
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_values(write(tmp_path / "op.txt", "i_ref_ua 1.0e\n"), ["i_ref_ua"])
    with pytest.raises(model.ModelError, match="not 'name value'"):
        model.read_values(write(tmp_path / "op.txt", "i_ref_ua\n"), ["i_ref_ua"])
    with pytest.raises(model.ModelError, match="missing value"):
        model.read_values(write(tmp_path / "op.txt", "vout_v 1.0\n"), ["i_ref_ua"])
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_values(write(tmp_path / "op.txt", "i_ref_ua nan\n"), ["i_ref_ua"])


def test_runs_on_different_grids_are_refused():
    first = {"frequency": np.array([10.0, 100.0, 1000.0])}
    second = {"frequency": np.array([10.0, 100.0, 2000.0])}
    with pytest.raises(model.ModelError, match="frequency grid"):
        model.same_frequencies(first, second)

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
DECKS     = Path(__file__).resolve().parents[1] / "model" / "decks"
CASES     = Path(__file__).resolve().parent / "cases"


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


def test_offset_for_error_inverts_output_error():
    offsets = np.array([-2e-3, 0.0, 1.5e-3])
    errors = model.output_error(offsets, 0.5004, 1.3e3)
    assert model.offset_for_error(errors, 0.5004, 1.3e3) == pytest.approx(offsets, abs=1e-12)
    # 2 mV high at the ideal ratio and a large gain is an offset of -1 mV
    assert model.offset_for_error(2e-3, 0.5, 1e12) == pytest.approx(-1e-3, rel=1e-6)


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
    # the load divider's tap must reach only the trim ladder, and the servo must sense OUT
    deck = (DECKS / "blocks.sp").read_text()
    elements = deck_elements(deck)
    load = [words for words in elements if words[0].lower() == "xdiv"]
    assert len(load) == 1 and load[0][1] == "OUT"
    tap = load[0][2]
    assert [words[0] for words in elements if tap in words[1:]] == ["xdiv", "xtrim"]
    servo = [words for words in elements if words[0].lower() == "bservo"]
    assert len(servo) == 1 and "v(out)" in " ".join(servo[0]).lower()


def test_every_divider_in_the_block_decks_carries_the_trim_at_code_0():
    # blocks.sp has the trim ladder on each divider, pins on VSS; trim_law.sp drives the pins
    for name, pins in [("blocks.sp", ["VSS"] * 7), ("trim_law.sp", [f"TRIM{bit}" for bit in range(7)])]:
        elements = deck_elements((DECKS / name).read_text())
        dividers = [words for words in elements if words[-1] == "cicro_divider"]
        trims = [words for words in elements if words[-1] == "cicro_trim"]
        assert dividers and len(trims) == len(dividers)
        for divider, trim in zip(dividers, trims):
            assert trim[1:3] == ["VDD", "VSS"]
            assert trim[3:5] == divider[1:3]
            assert trim[5:12] == pins


def test_deck_elements_see_a_feedback_resistor():
    elements = deck_elements("* title\nxdiv OUT MID VSS cicro_divider\nrservo MID INN 1g\n")
    assert [words[0] for words in elements if "MID" in words[1:]] == ["xdiv", "rservo"]


# ----------------------------------------------------------------------------
# Output trim
# ----------------------------------------------------------------------------
# An ideal ladder puts VOUT (64 - s) / 128 behind 108 kOhm on a tap of 0.5
# behind 2.5 kOhm, so ratio(s) = 0.5 - s / 128 * 2.5 / 110.5.

LADDER_SHARE = 2.5e3 / (2.5e3 + 108e3)


def ideal_law():
    return 0.5 - model.TRIM_CODES / 128 * LADDER_SHARE


def test_trim_ratios_keep_the_law_steps_and_the_draw_ratio():
    ratios = model.trim_ratios(np.array([0.5, 0.501]), ideal_law())
    assert ratios.shape == (2, 128)
    assert ratios[:, model.CODE_ZERO] == pytest.approx([0.5, 0.501], abs=1e-15)
    assert np.diff(ratios[1]) == pytest.approx(np.diff(ideal_law()), abs=1e-15)


def test_trimmed_error_of_ideal_ladder():
    # 1.000 mV high before trim; a code step is 0.35 mV, so -3 leaves -0.060 mV
    offset = 0.5 - 0.5 * 1.001
    error, code = model.trimmed_error(offset, 0.5, ideal_law(), 1e12)
    exact = (0.5 - offset) / (0.5 + 3 / 128 * LADDER_SHARE) - 1
    assert code == -3
    assert error == pytest.approx(exact, rel=1e-6)
    assert error == pytest.approx(-0.0605e-3, abs=1e-6)


def test_trimmed_error_follows_the_sign_of_the_ratio_error():
    # a ratio 0.2 % high puts the output 2 mV low, and positive codes raise it
    error, code = model.trimmed_error(0.0, 0.501, ideal_law(), 1e12)
    assert model.output_error(0.0, 0.501, 1e12) == pytest.approx(-1.996e-3, rel=1e-3)
    assert code == 6
    assert error == pytest.approx(0.5 / (0.501 - 6 / 128 * LADDER_SHARE) - 1, rel=1e-6)


def test_trimmed_draws_are_a_step_wide():
    # errors far inside the range land within half a step of 1.000 V, spread evenly
    generator = np.random.default_rng(7)
    offsets = generator.normal(0.0, 1e-3, 200)
    ratios = generator.normal(0.5, 2e-4, 200)
    trimmed = model.trimmed_error_draws(offsets, ratios, ideal_law(), 1e4, draws=20000, seed=3)
    step = 2 * LADDER_SHARE / 128
    assert np.max(np.abs(trimmed)) < 0.51 * step
    assert trimmed.std() == pytest.approx(step / math.sqrt(12), rel=0.03)
    assert abs(trimmed.mean()) < 0.02 * step


def test_trimmed_draws_share_the_untrimmed_draws():
    generator = np.random.default_rng(7)
    offsets, ratios = generator.normal(0.0, 1e-3, 50), generator.normal(0.5, 2e-4, 50)
    before = model.error_draws(offsets, ratios, 1e4, draws=100, seed=4)
    after = model.trimmed_error_draws(offsets, ratios, ideal_law(), 1e4, draws=100, seed=4)
    codes = np.rint((before - after) / (2 * LADDER_SHARE / 128))
    assert np.all(np.abs(before - after - codes * 2 * LADDER_SHARE / 128) < 0.1 * 2 * LADDER_SHARE / 128)


def test_trim_law_reads_the_sweep():
    law = model.read_trim_law(CASES / "trim_law.txt")
    assert len(law) == 128
    assert law[model.CODE_ZERO] == pytest.approx(0.5000102602161, rel=1e-12)
    assert np.all(np.diff(law) < 0)


def law_text(rows=128, header=" v-sweep             trim_ratio         "):
    lines = [header] + [f" {code:.12e}  {0.5 - (code - 64) * 1.7e-4:.12e} " for code in range(rows)]
    return "\n".join(lines) + "\n"


def test_trim_law_absent(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_trim_law(tmp_path / "trim_law.txt")


def test_trim_law_cut_short(tmp_path):
    with pytest.raises(model.ModelError, match="127 codes"):
        model.read_trim_law(write(tmp_path / "trim_law.txt", law_text(rows=127)))


def test_trim_law_garbled(tmp_path):
    text = law_text().replace(" 6.400000000000e+01  5.000000000000e-01", " 6.400000000000e+01  nan")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_trim_law(write(tmp_path / "trim_law.txt", text))
    text = law_text().replace(" 6.400000000000e+01  5.000000000000e-01", " 6.400000000000e+01  1.5")
    with pytest.raises(model.ModelError, match="between 0 and 1"):
        model.read_trim_law(write(tmp_path / "trim_law.txt", text))
    text = law_text() + "Error: no such vector trim_ratio\n"
    with pytest.raises(model.ModelError, match="not a row of numbers"):
        model.read_trim_law(write(tmp_path / "trim_law.txt", text))
    with pytest.raises(model.ModelError, match="header"):
        model.read_trim_law(write(tmp_path / "trim_law.txt", law_text(header=" v-sweep  v(mid)")))


def test_trim_law_over_other_codes(tmp_path):
    text = law_text().replace(" 0.000000000000e+00 ", " 1.280000000000e+02 ", 1)
    with pytest.raises(model.ModelError, match="CODE 0 to 127"):
        model.read_trim_law(write(tmp_path / "trim_law.txt", text))


def test_trim_ratios_refuse_a_short_law():
    with pytest.raises(model.ModelError, match="127 codes"):
        model.trim_ratios(0.5, ideal_law()[1:])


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

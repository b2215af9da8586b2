# ============================================================================
# test_measure.py   Known answers for the bench measurements
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import measure  # noqa: E402


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def two_pole(dc_gain, pole1, pole2, frequency):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(dc_gain, pole1, pole2):
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - dc_gain**2
    f2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossover = math.sqrt(f2)
    phase = -math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return 180 + phase, crossover


FREQUENCY = np.logspace(0, 9, 2000)


@pytest.mark.parametrize("pole2", [1e6, 3e6, 1e7])
def test_two_pole_margin(pole2):
    dc_gain, pole1 = 1000.0, 1e3
    margin, crossover, dc_db = measure.phase_margin(FREQUENCY, two_pole(dc_gain, pole1, pole2, FREQUENCY))
    expected_margin, expected_crossover = exact_margin(dc_gain, pole1, pole2)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert crossover == pytest.approx(expected_crossover, rel=1e-3)
    assert dc_db == pytest.approx(60.0, abs=0.01)


def test_pole_ratio_of_three():
    # second pole three times the crossover of a one-pole loop
    pole1, crossover = 10.0, 1e6
    dc_gain = crossover / pole1
    margin, _, _ = measure.phase_margin(FREQUENCY, two_pole(dc_gain, pole1, 3 * crossover, FREQUENCY))
    # the second pole also lowers the crossover a little, so the margin is a bit above 71.57
    assert 71.5 < margin < 74.0


def test_margin_halves_pole_ratio_moves_it():
    low = measure.phase_margin(FREQUENCY, two_pole(1e3, 1e3, 1e6, FREQUENCY))[0]
    high = measure.phase_margin(FREQUENCY, two_pole(1e3, 1e3, 2e6, FREQUENCY))[0]
    assert high > low + 10


def test_positive_feedback_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, -two_pole(1e3, 1e3, 1e6, FREQUENCY))


def test_loop_without_crossover_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY[:100], two_pole(1e3, 1e3, 1e6, FREQUENCY[:100]))


def test_missing_and_garbled_loop_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(tmp_path)
    (tmp_path / "loop.txt").write_text("1 2 3\n4 5 x\n7 8 9\n")
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(tmp_path)


def test_loop_file_round_trip(tmp_path):
    gain = two_pole(1e3, 1e3, 3e6, FREQUENCY)
    rows = "\n".join(f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(FREQUENCY, gain))
    (tmp_path / "loop.txt").write_text(rows + "\n")
    figures = measure.loop_figures(tmp_path)
    assert figures["pm_deg"] == pytest.approx(exact_margin(1e3, 1e3, 3e6)[0], abs=0.1)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def wake_record(tau, release=1e-6, ready_at=3e-6, end=6e-6, vdd=1.8, final=1.0004):
    time = np.linspace(0, end, 60001)
    pd = np.where(time < release, vdd, 0.0)
    vout = np.where(time < release, 0.0, final * (1 - np.exp(-(time - release) / tau)))
    ready = np.where(time < ready_at, 0.0, vdd)
    return time, vout, ready, pd, vdd


def test_settling_time_of_an_exponential():
    tau = 0.2e-6
    figures = measure.wake_figures(*wake_record(tau))
    expected = tau * math.log(1.0004 / 1e-3)
    assert figures["t_wake_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert figures["vout_err_mv"] == pytest.approx(0.4, abs=0.01)


def test_settling_time_doubles_with_tau():
    one = measure.wake_figures(*wake_record(0.15e-6))["t_wake_us"]
    two = measure.wake_figures(*wake_record(0.30e-6))["t_wake_us"]
    assert two == pytest.approx(2 * one, rel=0.02)


def test_ready_error_before_and_after_settling():
    tau = 0.3e-6
    early = measure.wake_figures(*wake_record(tau, ready_at=1.5e-6))
    late = measure.wake_figures(*wake_record(tau, ready_at=4.5e-6))
    assert early["ready_err_mv"] == pytest.approx(1000.4 * math.exp(-0.5e-6 / tau), rel=0.01)
    assert late["ready_err_mv"] < 0.01


def test_rising_pd_is_not_a_release():
    time, vout, ready, pd, vdd = wake_record(0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(time, vout, ready, vdd - pd, vdd)


def test_ready_that_never_rises_fails():
    time, vout, ready, pd, vdd = wake_record(0.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(time, vout, np.zeros_like(ready), pd, vdd)


def test_record_still_moving_fails():
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(*wake_record(2e-6))


def second_order_record(damping, amplitude=1.0, release=1e-6, end=6e-6, vdd=1.8):
    """Step of a two-pole loop with a natural frequency of 10 Mrad/s."""
    time = np.linspace(0, end, 60001)
    omega = 1e7
    damped = omega * math.sqrt(1 - damping**2)
    since = np.maximum(time - release, 0.0)
    shape = 1 - np.exp(-damping * omega * since) * (
        np.cos(damped * since) + damping / math.sqrt(1 - damping**2) * np.sin(damped * since))
    vout = np.where(time < release, 0.0, amplitude * shape)
    pd = np.where(time < release, vdd, 0.0)
    ready = np.where(time < 4e-6, 0.0, vdd)
    return time, vout, ready, pd, vdd


def test_overshoot_of_a_second_order_step():
    damping = 0.6
    expected = 1000 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    figures = measure.wake_figures(*second_order_record(damping))
    assert figures["overshoot_mv"] == pytest.approx(expected, rel=0.005)


def test_overshoot_scales_with_the_step():
    one = measure.wake_figures(*second_order_record(0.7, amplitude=0.5))["overshoot_mv"]
    two = measure.wake_figures(*second_order_record(0.7, amplitude=1.0))["overshoot_mv"]
    assert two == pytest.approx(2 * one, rel=0.005)


def test_monotonic_rise_has_no_overshoot():
    figures = measure.wake_figures(*wake_record(0.2e-6))
    assert abs(figures["overshoot_mv"]) < 0.01


def test_undershoot_is_not_overshoot():
    time, vout, ready, pd, vdd = wake_record(0.2e-6)
    dip = 0.05 * np.exp(-(((time - 2e-6) / 0.1e-6) ** 2))
    figures = measure.wake_figures(time, vout - dip, ready, pd, vdd)
    assert abs(figures["overshoot_mv"]) < 0.01


def test_overshoot_before_the_release_is_ignored():
    time, vout, ready, pd, vdd = wake_record(0.2e-6)
    spike = np.where((time > 0.4e-6) & (time < 0.5e-6), 1.5, 0.0)
    figures = measure.wake_figures(time, vout + spike, ready, pd, vdd)
    assert abs(figures["overshoot_mv"]) < 0.01


def test_missing_and_garbled_wake_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.wake_from(tmp_path)
    (tmp_path / "wake.txt").write_text("0 1 0 0 0 1.8 0 1.8\n1 1 0 0 0 1.8 0\n2 1 0 0 0 1.8 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.wake_from(tmp_path)


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def powerup_record(ready_at, tau=0.3e-6, ramp=5e-6, end=12e-6, vdd_final=1.8):
    time = np.linspace(0, end, 120001)
    vdd = np.minimum(time / ramp, 1.0) * vdd_final
    vout = np.where(time < ramp, 0.0, 1.0 * (1 - np.exp(-(time - ramp) / tau)))
    ready = np.where(time < ready_at, 0.0, vdd)
    return time, vout, ready, vdd


def test_powerup_ready_against_settling():
    tau = 0.3e-6
    early = measure.powerup_figures(*powerup_record(5.6e-6, tau))
    late = measure.powerup_figures(*powerup_record(9e-6, tau))
    assert early["ready_err_mv"] == pytest.approx(1000 * math.exp(-0.6e-6 / tau), rel=0.01)
    assert late["ready_err_mv"] < 0.01
    assert late["t_ready_us"] == pytest.approx(9.0, abs=0.01)


def test_powerup_ready_high_during_the_ramp_is_caught():
    time, vout, ready, vdd = powerup_record(9e-6)
    ready = vdd.copy()
    figures = measure.powerup_figures(time, vout, ready, vdd)
    assert figures["ready_err_mv"] > 900


def test_powerup_supply_when_ready_rises_on_the_ramp():
    figures = measure.powerup_figures(*powerup_record(4e-6))
    assert figures["vdd_ready_v"] == pytest.approx(1.44, abs=0.002)
    assert figures["t_ready_us"] == pytest.approx(4.0, abs=0.01)


def test_powerup_without_ready_fails():
    time, vout, ready, vdd = powerup_record(9e-6)
    with pytest.raises(measure.MeasureError):
        measure.powerup_figures(time, vout, np.zeros_like(ready), vdd)


def test_powerup_ready_below_the_judged_supply_is_reported():
    time, vout, ready, vdd = powerup_record(9e-6)
    ready = np.where(vdd < 0.6, 0.55 * vdd, ready)
    figures = measure.powerup_figures(time, vout, ready, vdd)
    assert figures["ready_err_mv"] < 0.01
    assert figures["ready_below_v"] == pytest.approx(0.55 * 0.6, rel=0.02)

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
    # a third pole at 300 MHz moves the margin by under 0.6 deg and brings the phase to -180
    gain = two_pole(1e3, 1e3, 3e6, FREQUENCY) / (1 + 1j * FREQUENCY / 3e8)
    rows = "\n".join(f"{f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(FREQUENCY, gain))
    (tmp_path / "loop.txt").write_text(rows + "\n")
    figures = measure.loop_figures(tmp_path)
    assert figures["pm_deg"] == pytest.approx(exact_margin(1e3, 1e3, 3e6)[0], abs=0.7)
    assert figures["gm_db"] > 20


# ----------------------------------------------------------------------------
# Gain margin
# ----------------------------------------------------------------------------

def three_pole(dc_gain, pole, frequency):
    return dc_gain / (1 + 1j * frequency / pole) ** 3


@pytest.mark.parametrize("dc_gain", [2.0, 4.0])
def test_three_equal_poles_gain_margin(dc_gain):
    # the phase is -180 deg at sqrt(3) times the pole, where |T| = dc_gain / 8
    margin = measure.gain_margin(FREQUENCY, three_pole(dc_gain, 1e5, FREQUENCY))
    assert margin == pytest.approx(20 * math.log10(8 / dc_gain), abs=0.05)


def test_gain_margin_without_phase_crossing_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(FREQUENCY, two_pole(1e3, 1e3, 1e6, FREQUENCY))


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


# ----------------------------------------------------------------------------
# Gated clock
# ----------------------------------------------------------------------------

def clock_record(stop_at=None, ready_at=2e-6, end=3e-6, vdd=1.8, period=50e-9):
    time = np.linspace(0, end, 30001)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    if stop_at is not None:
        clock = np.where(time > stop_at, 0.0, clock)
    ready = np.where(time < ready_at, 0.0, vdd)
    return time, clock, ready, vdd


def test_clock_edges_counted_after_ready():
    figures = measure.clock_figures(*clock_record())
    assert figures["clock_edges_after_ready"] == 20
    assert figures["clock_edges_before_ready"] == 40


def test_stopped_clock_has_no_edges_after_ready():
    figures = measure.clock_figures(*clock_record(stop_at=1.99e-6))
    assert figures["clock_edges_after_ready"] == 0


def test_clock_stopping_late_is_counted():
    # Falls at 2.025 to 2.225 us
    figures = measure.clock_figures(*clock_record(stop_at=2.23e-6))
    assert figures["clock_edges_after_ready"] == 5


def test_clock_without_ready_fails():
    time, clock, ready, vdd = clock_record()
    with pytest.raises(measure.MeasureError):
        measure.clock_figures(time, clock, np.zeros_like(ready), vdd)


# ----------------------------------------------------------------------------
# Brown-out
# ----------------------------------------------------------------------------

def brownout_record(rises=(3e-6, 9e-6), falls=(5.6e-6,), tau=0.15e-6, dip=(5.5e-6, 7e-6),
                    end=12e-6, vdd=1.8, final=1.0003, sag=5e-3):
    """READY rises and falls at the given times. VOUT settles with tau from
    1 us on, and sags by `sag` V during the supply dip."""
    time = np.linspace(0, end, 120001)
    vref = np.where(time < 1e-6, 0.0, 0.5)
    supply = np.where((time > dip[0]) & (time < dip[1]), 1.2, vdd)
    start = 1e-6
    vout = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    inside = (time > dip[0]) & (time < dip[1] + 1e-6)
    vout = vout - np.where(inside, sag * np.sin(np.pi * (time - dip[0]) / (dip[1] + 1e-6 - dip[0])), 0.0)
    ready = np.zeros_like(time)
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for at, state in edges:
        ready[time >= at] = vdd * state
    return time, vout, ready, supply, vref


def test_brownout_clean_record():
    figures = measure.brownout_figures(*brownout_record())
    assert figures["ready_rises"] == 2
    assert figures["ready_err_mv"] < 0.01
    assert figures["ready_outside_ns"] == 0
    assert figures["ready_without_vref_v"] == 0
    assert figures["final_spread_mv"] < 0.01


def test_brownout_early_return_is_caught():
    # READY back 0.2 us after the dip, while the sag is still about 3.6 mV
    figures = measure.brownout_figures(*brownout_record(rises=(3e-6, 7.2e-6)))
    expected = 5 * math.sin(math.pi * 1.7 / 2.5)
    assert figures["ready_err_2_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["ready_err_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["ready_outside_ns"] > 500


def test_brownout_late_fall_is_caught():
    # READY falls 0.5 us into the dip, with the output 2.9 mV down
    figures = measure.brownout_figures(*brownout_record(falls=(6e-6,), dip=(5.5e-6, 7e-6)))
    expected = 5 * math.sin(math.pi * 0.5 / 2.5)
    assert figures["fall_err_1_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["fall_err_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["ready_outside_ns"] > 100


def test_brownout_worst_taken_in_either_order():
    first = measure.brownout_figures(*brownout_record(rises=(1.3e-6, 9e-6)))
    second = measure.brownout_figures(*brownout_record(rises=(3e-6, 7.2e-6)))
    assert first["ready_err_1_mv"] > first["ready_err_2_mv"]
    assert second["ready_err_2_mv"] > second["ready_err_1_mv"]
    assert first["ready_err_mv"] == first["ready_err_1_mv"]
    assert second["ready_err_mv"] == second["ready_err_2_mv"]


def test_brownout_ready_without_vref_is_reported():
    time, vout, ready, supply, vref = brownout_record()
    ready = np.where(time < 1e-6, 1.8, ready)
    with pytest.raises(measure.MeasureError):
        measure.brownout_figures(time, vout, ready, supply, vref)
    ready = np.where((time > 0.5e-6) & (time < 0.8e-6), 1.8, brownout_record()[2])
    figures = measure.brownout_figures(time, vout, ready, supply, vref)
    assert figures["ready_without_vref_v"] == pytest.approx(1.8)


def test_brownout_single_rise_fails():
    time, vout, ready, supply, vref = brownout_record()
    ready = np.where(time < 3e-6, 0.0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.brownout_figures(time, vout, ready, supply, vref)


def test_brownout_without_absent_vref_fails():
    time, vout, ready, supply, vref = brownout_record()
    with pytest.raises(measure.MeasureError):
        measure.brownout_figures(time, vout, ready, supply, np.full_like(vref, 0.5))


# ----------------------------------------------------------------------------
# Late reference
# ----------------------------------------------------------------------------

def late_vref_record(ready_at, good_at=8e-6, release=0.5e-6, start=5.5e-6, ramp=5e-6,
                     end=12e-6, vdd=1.8, tau=0.1e-6):
    """VREF ramps from 0 to 0.5 V, and VOUT follows twice it through one
    pole of tau. READY and GOOD step at the given times."""
    time = np.linspace(0, end, 48001)
    pd = np.where(time < release, vdd, 0.0)
    vref = 0.5 * np.clip((time - start) / ramp, 0.0, 1.0)
    step = time[1] - time[0]
    vout = np.zeros_like(time)
    for i in range(1, len(time)):
        vout[i] = vout[i - 1] + (2 * vref[i] - vout[i - 1]) * step / tau
    ready = np.where(time < ready_at, 0.0, vdd)
    good = np.where(time < good_at, 0.0, vdd)
    supply = np.full_like(time, vdd)
    return time, vout, ready, pd, supply, vref, good


def test_late_vref_ready_on_the_ramp():
    # on the ramp the output lags twice VREF by its slope times tau
    figures = measure.late_vref_figures(*late_vref_record(ready_at=9e-6))
    expected = 1000 * (1.0 - 2 * 0.5 * 3.5 / 5 + 0.2 * 0.1)
    assert figures["ready_err_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["t_ready_us"] == pytest.approx(8.5, abs=0.01)
    assert figures["t_vref_final_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["ready_lead_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["ready_early"] == 1
    assert figures["t_good_us"] == pytest.approx(7.5, abs=0.01)


def test_late_vref_ready_after_the_ramp():
    figures = measure.late_vref_figures(*late_vref_record(ready_at=11.5e-6))
    assert figures["ready_err_mv"] < 0.01
    assert figures["ready_lead_us"] == pytest.approx(-1.0, abs=0.01)
    assert figures["ready_early"] == 0
    assert figures["vout_final_v"] == pytest.approx(1.0, abs=1e-5)


def test_late_vref_ready_inside_the_last_half_millivolt():
    # VREF is final once within 0.5 mV of 0.5 V, 5 ns before the ramp ends
    early = measure.late_vref_figures(*late_vref_record(ready_at=10.493e-6))
    late = measure.late_vref_figures(*late_vref_record(ready_at=10.497e-6))
    assert late["t_vref_final_us"] == pytest.approx(9.995, abs=0.001)
    assert early["ready_early"] == 1
    assert late["ready_early"] == 0


def test_late_vref_without_ready_fails():
    record = list(late_vref_record(ready_at=9e-6))
    record[2] = np.zeros_like(record[2])
    with pytest.raises(measure.MeasureError):
        measure.late_vref_figures(*record)


def test_late_vref_still_ramping_fails():
    with pytest.raises(measure.MeasureError):
        measure.late_vref_figures(*late_vref_record(ready_at=9e-6, end=10.1e-6))


def test_late_vref_without_a_ramp_fails():
    record = list(late_vref_record(ready_at=9e-6))
    record[5] = np.full_like(record[5], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.late_vref_figures(*record)


def test_missing_and_garbled_late_vref_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.late_vref_from(tmp_path)
    (tmp_path / "late_vref.txt").write_text("0 1 0 1\n1e-9 1 1e-9 1\n2e-9 1 2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.late_vref_from(tmp_path)


def test_late_vref_file_round_trip(tmp_path):
    record = late_vref_record(ready_at=9e-6)
    time = record[0]
    columns = []
    for values in record[1:]:
        columns += [time, values]
    np.savetxt(tmp_path / "late_vref.txt", np.array(columns).T)
    figures = measure.late_vref_from(tmp_path)
    assert figures["ready_early"] == 1
    assert figures["t_ready_us"] == pytest.approx(8.5, abs=0.01)

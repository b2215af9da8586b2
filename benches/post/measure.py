#!/usr/bin/env python3
# ============================================================================
# measure.py   Phase margin and settling figures from bench data
# ============================================================================
"""Reads what a bench wrote with wrdata in $SIGNOFF_DIR and prints figures as
'name = number'. Every failure to find a figure raises, so the run fails."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite columns, found {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    return np.array(rows).T


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin (deg), crossover (Hz) and DC gain (dB) of a loop gain T,
    taken with the sign for which negative feedback has T > 0 at DC."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0], deg=True)) > 45:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {loop_gain[0]:.3g}: not negative feedback")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("loop gain never falls below one")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain))

    # Log-linear interpolation at |T| = 1
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    margin = 180 + math.degrees(phase_at)
    return margin, crossover, 20 * math.log10(magnitude[0])


def gain_margin(frequency, loop_gain):
    """Least 1/|T| (dB) above the crossover where the phase of T has
    reached -180 deg."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    _, crossover, _ = phase_margin(frequency, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    past = (frequency > crossover) & (phase <= -180)
    if not past.any():
        raise MeasureError("the phase of the loop gain never reaches -180 deg in the sweep")
    magnitude = np.abs(loop_gain)
    k = int(np.argmax(past))
    share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
    at_crossing = math.exp(math.log(magnitude[k - 1]) + share * math.log(magnitude[k] / magnitude[k - 1]))
    return -20 * math.log10(max(at_crossing, float(np.max(magnitude[past]))))


def loop_figures(folder):
    frequency, real, imaginary = read_columns(Path(folder) / "loop.txt", 3)
    loop_gain = real + 1j * imaginary
    margin, crossover, dc_gain = phase_margin(frequency, loop_gain)
    return {"pm_deg": margin, "fc_mhz": crossover / 1e6, "loop_gain_db": dc_gain,
            "gm_db": gain_margin(frequency, loop_gain)}


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def crossing(time, value, level, rising, after=0.0):
    """First time after `after` that value crosses level in the given direction."""
    above = value > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if not len(edges):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.3g} s")
    i = edges[0]
    share = (level - value[i]) / (value[i + 1] - value[i])
    return time[i] + share * (time[i + 1] - time[i])


def wake_figures(time, vout, ready, pd, vdd, band=1e-3, target=1.0, tail=0.2e-6):
    """Settling and overshoot of VOUT after the release of PD, and where
    READY rose."""
    time = np.asarray(time, float)
    if time[-1] - time[0] <= 2 * tail:
        raise MeasureError("record too short for a final value")
    release = crossing(time, np.asarray(pd), vdd / 2, rising=False)
    last = time >= time[-1] - tail
    final = float(np.mean(vout[last]))
    if np.ptp(vout[last]) > band:
        raise MeasureError(f"VOUT still moves by {np.ptp(vout[last]) * 1e3:.3g} mV at the end of the record")
    outside = np.nonzero((np.abs(np.asarray(vout) - final) > band) & (time > release))[0]
    settled = time[outside[-1] + 1] if len(outside) else release
    ready_at = crossing(time, np.asarray(ready), vdd / 2, rising=True, after=release)
    ready_vout = float(np.interp(ready_at, time, vout))
    peak = float(np.max(np.asarray(vout)[time > release]))
    return {
        "t_wake_us": (settled - release) * 1e6,
        "overshoot_mv": (peak - final) * 1e3,
        "vout_err_mv": (final - target) * 1e3,
        "ready_err_mv": abs(ready_vout - final) * 1e3,
        "t_ready_us": (ready_at - release) * 1e6,
    }


def falling_edges(time, value, level, after):
    """Number of falls of value through level after the time `after`."""
    above = np.asarray(value) > level
    falls = (above[:-1] & ~above[1:]) & (np.asarray(time)[1:] > after)
    return int(np.count_nonzero(falls))


def clock_figures(time, clock, ready, vdd, hold=0.1e-6):
    """Edges of the sequencer's gated clock from READY's rise to the end of
    the record, and before it. The flops load on the clock's fall."""
    time = np.asarray(time, float)
    ready_at = crossing(time, np.asarray(ready), vdd / 2, rising=True)
    if time[-1] - ready_at < hold:
        raise MeasureError("READY rises too close to the end of the record to judge the clock")
    before = falling_edges(time[time < ready_at], np.asarray(clock)[time < ready_at], vdd / 2, time[0])
    return {
        "clock_edges_before_ready": before,
        "clock_edges_after_ready": falling_edges(time, clock, vdd / 2, ready_at),
        "clock_watch_us": (time[-1] - ready_at) * 1e6,
    }


def wake_from(folder, name="wake.txt"):
    columns = read_columns(Path(folder) / name, 10)
    time, vout, ready, pd = columns[0], columns[1], columns[3], columns[5]
    vdd = float(np.max(columns[7]))
    figures = wake_figures(time, vout, ready, pd, vdd)
    figures.update(clock_figures(time, columns[9], ready, vdd))
    return figures


def powerup_figures(time, vout, ready, vdd, band=1e-3, tail=0.2e-6, alive=0.8):
    """Where READY first stands above half of the ramping supply, against
    the output's final value. Below `alive` volts of supply no kit gate
    holds a logic level, so READY is judged from there on, and its highest
    level below it is returned as ready_below_v."""
    time, vout, ready, vdd = (np.asarray(column, float) for column in (time, vout, ready, vdd))
    last = time >= time[-1] - tail
    final = float(np.mean(vout[last]))
    if np.ptp(vout[last]) > band:
        raise MeasureError(f"VOUT still moves by {np.ptp(vout[last]) * 1e3:.3g} mV at the end of the record")
    judged = np.nonzero(vdd > alive)[0]
    if not len(judged):
        raise MeasureError(f"the supply never exceeds {alive} V")
    start = judged[0]
    high = ready[start:] > 0.5 * vdd[start:]
    if not high.any():
        raise MeasureError("READY never rises")
    k = start + int(np.argmax(high))
    if k == start:
        ready_at = time[k]
    else:
        level = ready - 0.5 * vdd
        share = -level[k - 1] / (level[k] - level[k - 1])
        ready_at = time[k - 1] + share * (time[k] - time[k - 1])
    return {
        "ready_err_mv": abs(float(np.interp(ready_at, time, vout)) - final) * 1e3,
        "t_ready_us": ready_at * 1e6,
        "vdd_ready_v": float(np.interp(ready_at, time, vdd)),
        "vout_final_v": final,
        "ready_below_v": float(np.max(ready[:start])) if start else 0.0,
    }


def powerup_from(folder, name="powerup.txt"):
    columns = read_columns(Path(folder) / name, 8)
    return powerup_figures(columns[0], columns[1], columns[3], columns[7])


# ----------------------------------------------------------------------------
# Brown-out
# ----------------------------------------------------------------------------

def high_intervals(time, value, level):
    """(start, end) of every interval in which value stands above level,
    with crossings interpolated and an open end closed at the record's end."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    above = value > level
    intervals = []
    start = time[0] if above[0] else None
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - value[i]) / (value[i + 1] - value[i])
        at = time[i] + share * (time[i + 1] - time[i])
        if above[i + 1]:
            start = at
        else:
            intervals.append((start, at))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def brownout_figures(time, vout, ready, vdd, vref, band=1e-3, tail=0.2e-6, vref_absent=0.05):
    """READY against the output through a late VREF and supply dips.

    Each READY-high interval is judged against the output's final value,
    the mean over the `tail` before the supply starts to fall again (or
    before the record ends). READY must rise with the output within `band`
    of it and fall before the output leaves the band."""
    time, vout, ready, vdd, vref = (np.asarray(c, float) for c in (time, vout, ready, vdd, vref))
    supply = float(np.max(vdd))
    level = supply / 2
    sagging = vdd < supply - 5e-3
    intervals = high_intervals(time, ready, level)
    if len(intervals) < 2:
        raise MeasureError(f"READY rises {len(intervals)} times, too few for a brown-out record")

    absent = (vref < vref_absent) & (vdd > 0.99 * supply)
    if not absent.any():
        raise MeasureError("VREF is never absent with the supply up")

    figures = {"ready_without_vref_v": float(np.max(ready[absent]))}
    worst_rise = 0.0
    worst_fall = 0.0
    outside = 0.0
    finals = []
    for number, (start, end) in enumerate(intervals, 1):
        if start <= time[0]:
            raise MeasureError("READY is high at the start of the record")
        later = np.nonzero(sagging & (time > start))[0]
        stop = time[later[0]] if len(later) else time[-1]
        window = (time >= stop - tail) & (time <= stop)
        if stop - start < tail or np.count_nonzero(window) < 3:
            raise MeasureError(f"READY rise {number} leaves too little record for a final value")
        final = float(np.mean(vout[window]))
        if np.ptp(vout[window]) > band:
            raise MeasureError(f"VOUT still moves by {np.ptp(vout[window]) * 1e3:.3g} mV before READY rise {number} is judged")
        finals.append(final)

        rise = abs(float(np.interp(start, time, vout)) - final) * 1e3
        figures[f"ready_err_{number}_mv"] = rise
        worst_rise = max(worst_rise, rise)
        if end < time[-1]:
            fall = abs(float(np.interp(end, time, vout)) - final) * 1e3
            figures[f"fall_err_{number}_mv"] = fall
            worst_fall = max(worst_fall, fall)

        inside = (time >= start) & (time <= end)
        steps = np.diff(time)
        away = inside[:-1] & (np.abs(vout[:-1] - final) > band)
        outside += float(np.sum(steps[away]))

    figures.update({
        "ready_rises": len(intervals),
        "ready_err_mv": worst_rise,
        "fall_err_mv": worst_fall,
        "ready_outside_ns": outside * 1e9,
        "final_spread_mv": (max(finals) - min(finals)) * 1e3,
    })
    return figures


def brownout_from(folder, name="brownout.txt"):
    columns = read_columns(Path(folder) / name, 8)
    return brownout_figures(columns[0], columns[1], columns[3], columns[5], columns[7])


# ----------------------------------------------------------------------------
# Late reference
# ----------------------------------------------------------------------------

def late_vref_figures(time, vout, ready, pd, vdd, vref, good, band=1e-3, tail=0.2e-6):
    """Where READY rises after the release of PD against the output's final
    value and against the time that VREF comes within band/2 of its own."""
    time, vout, ready, pd, vdd, vref, good = (np.asarray(c, float)
                                               for c in (time, vout, ready, pd, vdd, vref, good))
    if time[-1] - time[0] <= 2 * tail:
        raise MeasureError("record too short for a final value")
    supply = float(np.max(vdd))
    release = crossing(time, pd, supply / 2, rising=False)
    last = time >= time[-1] - tail
    final = float(np.mean(vout[last]))
    if np.ptp(vout[last]) > band:
        raise MeasureError(f"VOUT still moves by {np.ptp(vout[last]) * 1e3:.3g} mV at the end of the record")

    # VREF is final from the step after its last one outside half the band
    moving = np.nonzero(np.abs(vref - vref[-1]) > band / 2)[0]
    if not len(moving):
        raise MeasureError("VREF never moves, so the record has no late reference")
    if moving[-1] + 1 >= len(time) or time[-1] - time[moving[-1] + 1] < tail:
        raise MeasureError("VREF is still moving at the end of the record")
    vref_final_at = time[moving[-1] + 1]

    ready_at = crossing(time, ready, supply / 2, rising=True, after=release)
    good_at = crossing(time, good, supply / 2, rising=True, after=release)
    return {
        "t_ready_us": (ready_at - release) * 1e6,
        "t_good_us": (good_at - release) * 1e6,
        "t_vref_final_us": (vref_final_at - release) * 1e6,
        "ready_lead_us": (vref_final_at - ready_at) * 1e6,
        "ready_early": float(ready_at < vref_final_at),
        "ready_err_mv": abs(float(np.interp(ready_at, time, vout)) - final) * 1e3,
        "vout_final_v": final,
    }


def late_vref_from(folder, name="late_vref.txt"):
    columns = read_columns(Path(folder) / name, 12)
    return late_vref_figures(*(columns[i] for i in (0, 1, 3, 5, 7, 9, 11)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

FIGURES = {"loop": loop_figures, "wake": wake_from, "powerup": powerup_from,
           "brownout": brownout_from, "late_vref": late_vref_from}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: measure.py {{{'|'.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = FIGURES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

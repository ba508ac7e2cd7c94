#!/usr/bin/env python3
"""Gain-mode changes from the mode bench: bypass ready time and settling, the way back, and short pulses of gain."""

import os
import sys

import numpy as np

from measure import (MeasureError, fail, first_crossing, print_figure, read_table, run_folder,
                     tone_phasor)

FILE = "mode.txt"
COLUMNS = ["time", "v(en)", "v(gain)", "v(ready)", "v(source)", "v(rfout)", "v(xdut.xmacro.xctrl.gclk)",
           "v(xdut.base)", "i(vsupply)", "i(vibias)", "gain_pulse"]
FREQUENCY = 2.44e9
SETTLED_DB = 0.5
FINAL_PERIODS = 8
SEARCH_DELAY = 2e-9
# The deck's tone runs 165 periods from 10 ns before gain falls into bypass, to 57.6 ns after it.
TONE_AFTER = 55e-9
CLOCK_PERIOD = 31.25e-9
WAKE_LIMIT = 400e-9
SETTLED_PERIODS = 10
# gain_pulse: 0 none, 1 gain low for a pulse in high gain, 2 gain high for a pulse in bypass
PULSE_CASES = (0, 1, 2)


def first_rise(time, signal, level, after):
    """Time of the first rising crossing of level after a given time."""
    time = np.asarray(time, dtype=float)
    # strictly after, since a sample can sit exactly on the crossing that gave the time
    keep = time > after
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few points to find a rising edge")
    return first_crossing(time[keep], np.asarray(signal, dtype=float)[keep], level)


def first_fall(time, signal, level, after):
    """Time of the first falling crossing of level after a given time."""
    return first_rise(time, -np.asarray(signal, dtype=float), -level, after)


def settled_from(time, signal, level, start, stop):
    """Earliest time in [start, stop] from which signal stays above level up to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the window holds too few points")
    low = np.nonzero(window & (signal < level))[0]
    if low.size == 0:
        return start
    last = low[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise MeasureError("the signal is not above the level at the end of the window")
    t0, t1 = time[last], time[last + 1]
    y0, y1 = signal[last], signal[last + 1]
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def tone_gain_by_period(time, source, output, frequency, start, stop):
    """Start times of the whole periods in [start, stop] and the transducer gain in each, in dB."""
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < FINAL_PERIODS + 2:
        raise MeasureError("the tone window holds too few periods")
    starts = start + np.arange(periods) / frequency
    gains = []
    for begin in starts:
        end = begin + 1 / frequency
        source_phasor = tone_phasor(time, source, frequency, begin, end)
        output_phasor = tone_phasor(time, output, frequency, begin, end)
        if abs(source_phasor) == 0:
            raise MeasureError(f"no source tone at {begin * 1e9:.2f} ns")
        gains.append(20 * np.log10(2 * abs(output_phasor) / abs(source_phasor)))
    return starts, np.array(gains)


def settle_time(starts, gains, frequency, limit_db=SETTLED_DB, final_periods=FINAL_PERIODS):
    """End of the last period whose gain lies more than limit_db from the final gain.

    The final gain is the mean of the last final_periods periods. Returns that time, the final
    gain and the error of every period against it.
    """
    final = float(np.mean(gains[-final_periods:]))
    error = np.abs(gains - final)
    outside = np.nonzero(error > limit_db)[0]
    if outside.size == 0:
        return float(starts[0]), final, error
    return float(starts[outside[-1]] + 1 / frequency), final, error


def count_rising(time, signal, level, mask):
    """Rising crossings of level that happen where mask is true."""
    high = np.asarray(signal) > level
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    return int(np.count_nonzero(np.asarray(mask)[rising]))


def window_mean(time, signal, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the averaging window lies outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def bias_errors(time, supply_current, base, start, period=CLOCK_PERIOD):
    """Worst supply current error in percent and base error in mV from start to the end of the run.

    Both are taken against their averages over the last clock period. The current is averaged
    over one clock period at a time, starting every quarter period, so that each window holds
    the clock gate's spikes of exactly one cycle and the error is that of the bias.
    """
    time = np.asarray(time, dtype=float)
    end = time[-1]
    if end - start < SETTLED_PERIODS * period:
        raise MeasureError("the run ends too soon after ready to judge the bias")
    current_final = window_mean(time, supply_current, end - period, end)
    base_final = window_mean(time, base, end - period, end)
    if current_final <= 0:
        raise MeasureError("the supply current is not positive at the end of the run")
    starts = np.arange(start, end - period * (1 - 1e-9), period / 4)
    current_error = max(abs(window_mean(time, supply_current, begin, min(begin + period, end))
                            - current_final) for begin in starts) / current_final * 100
    after = time >= start
    base_error = float(np.max(np.abs(np.asarray(base, dtype=float)[after] - base_final))) * 1e3
    return current_error, base_error


def pulse_case(column):
    """The deck's gain_pulse, which must be one whole number down the column."""
    values = np.unique(np.asarray(column, dtype=float))
    if values.size != 1 or values[0] not in PULSE_CASES:
        raise MeasureError(f"gain_pulse reads {values[:4]}, not one of {PULSE_CASES}")
    return int(values[0])


def bypass_entry(time, table, fall, half):
    """Ready time and settling of the bypass after gain falls into it at fall."""
    gain, ready = table["v(gain)"], table["v(ready)"]
    tone_end = fall + TONE_AFTER
    if tone_end > time[-1]:
        raise MeasureError("the run ends inside the tone window")
    if np.any(gain[(time > fall) & (time <= tone_end)] >= half):
        raise MeasureError("gain rises inside the tone window")
    ready_at = settled_from(time, ready, half, fall, tone_end)
    starts, gains = tone_gain_by_period(time, table["v(source)"], table["v(rfout)"], FREQUENCY,
                                        fall, tone_end)
    settled, final, error = settle_time(starts, gains, FREQUENCY)
    after_ready = starts >= ready_at
    if not np.any(after_ready[:-FINAL_PERIODS]):
        raise MeasureError("ready rises too late in the tone window to judge the path")
    print_figure("bypass_ready_ns", (ready_at - fall) * 1e9)
    print_figure("bypass_settle_ns", (settled - fall) * 1e9)
    print_figure("bypass_ready_err_db", float(np.max(error[after_ready])))
    print_figure("bypass_gain_db", final)


def ready_falls(time, ready, half, edge, name):
    """Time at which ready falls after a gain edge, where ready must be high at the edge."""
    if np.interp(edge, time, ready) <= half:
        raise MeasureError(f"ready is not high when gain {name}")
    return first_fall(time, ready, half, edge)


def gain_change_and_back(time, table, half):
    """gain falls into bypass and rises again after the bypass has settled."""
    gain, ready = table["v(gain)"], table["v(ready)"]
    fall = first_crossing(time, -gain, -half)
    bypass_entry(time, table, fall, half)
    rise = first_rise(time, gain, half, fall)
    ready_back = first_rise(time, ready, half, rise + SEARCH_DELAY)
    print_figure("gain_ready_ns", (ready_back - rise) * 1e9)


def low_pulse(time, table, half):
    """gain low for a short pulse in high gain: ready drops, and the wake-up from the rise is judged
    as the wake bench judges one from en."""
    gain, ready = table["v(gain)"], table["v(ready)"]
    fall = first_crossing(time, -gain, -half)
    rise = first_rise(time, gain, half, fall)
    ready_fall = ready_falls(time, ready, half, fall, "falls")
    ready_back = first_rise(time, ready, half, ready_fall)
    check = min(ready_back, rise + WAKE_LIMIT)
    supply_current = table["i(vibias)"] - table["i(vsupply)"]
    current_error, base_error = bias_errors(time, supply_current, table["v(xdut.base)"], check)
    print_figure("ready_fall_ns", (ready_fall - fall) * 1e9)
    print_figure("gain_ready_ns", (ready_back - rise) * 1e9)
    print_figure("idd_err_ready_pct", current_error)
    print_figure("vbase_err_ready_mv", base_error)
    print_figure("ready_rises", count_rising(time, ready, half, time > fall))


def high_pulse(time, table, half):
    """gain high for a short pulse in bypass: ready drops, and the bypass is judged again from the
    pulse's fall."""
    gain, ready = table["v(gain)"], table["v(ready)"]
    entry = first_crossing(time, -gain, -half)
    rise = first_rise(time, gain, half, entry)
    fall = first_fall(time, gain, half, rise)
    ready_fall = ready_falls(time, ready, half, rise, "rises")
    print_figure("ready_fall_ns", (ready_fall - rise) * 1e9)
    bypass_entry(time, table, fall, half)
    print_figure("ready_rises", count_rising(time, ready, half, time > rise))


def main(argv):
    folder = run_folder(argv)
    if not os.environ.get("SIGNOFF_VDD"):
        raise MeasureError("SIGNOFF_VDD is not set")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    table = read_table(folder / FILE, COLUMNS)
    time = table["time"]

    case = pulse_case(table["gain_pulse"])
    if case == 0:
        gain_change_and_back(time, table, half)
    elif case == 1:
        low_pulse(time, table, half)
    else:
        high_pulse(time, table, half)

    # gated clock edges while ready is high in high gain
    quiet = (table["v(ready)"] > half) & (table["v(gain)"] > half)
    print_figure("gclk_edges_ready", count_rising(time, table["v(xdut.xmacro.xctrl.gclk)"], half, quiet))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        fail(str(error))

#!/usr/bin/env python3
"""Gain-mode changes from the mode bench: bypass ready time and settling, and the way back."""

import os
import sys

import numpy as np

from measure import (MeasureError, fail, first_crossing, print_figure, read_table, run_folder,
                     tone_phasor)

FILE = "mode.txt"
COLUMNS = ["time", "v(en)", "v(gain)", "v(ready)", "v(source)", "v(rfout)", "v(xdut.gclk)"]
FREQUENCY = 2.44e9
SETTLED_DB = 0.5
FINAL_PERIODS = 8
SEARCH_DELAY = 2e-9


def first_rise(time, signal, level, after):
    """Time of the first rising crossing of level at or after a given time."""
    time = np.asarray(time, dtype=float)
    keep = time >= after
    if np.count_nonzero(keep) < 2:
        raise MeasureError("too few points to find a rising edge")
    return first_crossing(time[keep], np.asarray(signal, dtype=float)[keep], level)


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


def main(argv):
    folder = run_folder(argv)
    if not os.environ.get("SIGNOFF_VDD"):
        raise MeasureError("SIGNOFF_VDD is not set")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    table = read_table(folder / FILE, COLUMNS)
    time = table["time"]
    gain, ready = table["v(gain)"], table["v(ready)"]

    # high gain to bypass
    fall = first_crossing(time, -gain, -half)
    source = table["v(source)"]
    # The deck's tone runs 165 periods from 10 ns before the fall, to 57.6 ns after it.
    tone_end = fall + 55e-9
    rise = first_rise(time, gain, half, fall)
    if rise < tone_end:
        raise MeasureError("gain rises inside the tone window")
    ready_at = settled_from(time, ready, half, fall, tone_end)
    starts, gains = tone_gain_by_period(time, source, table["v(rfout)"], FREQUENCY, fall, tone_end)
    settled, final, error = settle_time(starts, gains, FREQUENCY)
    after_ready = starts >= ready_at
    if not np.any(after_ready[:-FINAL_PERIODS]):
        raise MeasureError("ready rises too late in the tone window to judge the path")
    print_figure("bypass_ready_ns", (ready_at - fall) * 1e9)
    print_figure("bypass_settle_ns", (settled - fall) * 1e9)
    print_figure("bypass_ready_err_db", float(np.max(error[after_ready])))
    print_figure("bypass_gain_db", final)

    # bypass to high gain
    ready_back = first_rise(time, ready, half, rise + SEARCH_DELAY)
    print_figure("gain_ready_ns", (ready_back - rise) * 1e9)

    # gated clock edges while ready is high in high gain
    quiet = (ready > half) & (gain > half)
    print_figure("gclk_edges_ready", count_rising(time, table["v(xdut.gclk)"], half, quiet))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        fail(str(error))

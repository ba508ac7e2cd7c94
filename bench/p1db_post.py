#!/usr/bin/env python3
"""Input 1 dB compression point from the p1db bench's power staircase."""

import sys

import numpy as np

from measure import (MeasureError, available_power_dbm, compression_point, fail, frequency_option, print_figure,
                     read_table, run_folder, tone_phasor, transducer_gain_db)

FILE = "p1db.txt"
FREQUENCY_GHZ = 2.44
WINDOW = 10e-9
# Steps between levels last 10 ps, so a flat stretch shorter than this is part of a step.
SHORTEST = 1e-9


def levels(time, envelope):
    """Start and end time of each flat stretch of the tone's amplitude."""
    change = np.abs(np.diff(envelope)) > 1e-9 * np.max(np.abs(envelope))
    edges = np.concatenate([[0], np.nonzero(change)[0] + 1, [time.size]])
    stretches = [(time[first], time[last - 1]) for first, last in zip(edges[:-1], edges[1:])]
    stretches = [(start, stop) for start, stop in stretches if stop - start >= SHORTEST]
    for start, stop in stretches:
        if stop - start < WINDOW:
            raise MeasureError(f"the level from {start * 1e9:.1f} ns lasts {(stop - start) * 1e9:.1f} ns, "
                               f"shorter than the {WINDOW * 1e9:.0f} ns window")
    return stretches


def main(argv):
    argv, (frequency,) = frequency_option(argv, "--frequency", FREQUENCY_GHZ)
    folder = run_folder(argv)
    table = read_table(folder / FILE, ["time", "v(envelope)", "v(source)", "v(rfout)"])
    time = table["time"]
    stretches = levels(time, table["v(envelope)"])
    if len(stretches) < 4:
        raise MeasureError(f"{folder / FILE} holds {len(stretches)} power levels, fewer than 4")

    # Each level is read over its last 10 ns, once the bias has followed the new amplitude.
    points = []
    for _, stop in stretches:
        source = tone_phasor(time, table["v(source)"], frequency, stop - WINDOW, stop)
        output = tone_phasor(time, table["v(rfout)"], frequency, stop - WINDOW, stop)
        points.append((available_power_dbm(abs(source)), transducer_gain_db(output, source)))
    points.sort()
    input_dbm = np.array([power for power, _ in points])
    gain_db = np.array([gain for _, gain in points])
    print_figure("gain_ss_db", float(np.mean(gain_db[:2])))
    print_figure("ip1db_dbm", compression_point(input_dbm, gain_db))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        fail(str(error))

#!/usr/bin/env python3
"""Two-tone third-order intercept from the ip3 bench's power levels."""

import sys

import numpy as np

from measure import (MeasureError, available_power_dbm, fail, frequency_option, print_figure, read_table, run_folder,
                     spectrum_lines)

TONES_GHZ = (2.43, 2.45)

# Both tones and both products repeat every 100 ns, two periods of the 20 MHz beat. The deck
# sets each mode's settling time, and SETTLE is the least that any mode needs.
WINDOW = 100e-9
SETTLE = 20e-9


def level(path, low, high):
    """Per-tone available power, mean tone gain, and output level of the larger product (dB)."""
    table = read_table(path, ["time", "v(source)", "v(rfout)"])
    time = table["time"]
    start = time[-1] - WINDOW
    if start - time[0] < SETTLE * (1 - 1e-9):
        raise MeasureError(f"{path} spans {(time[-1] - time[0]) * 1e9:.0f} ns, less than "
                           f"{(SETTLE + WINDOW) * 1e9:.0f} ns of settling and window")
    source = spectrum_lines(time, table["v(source)"], [low, high], start, WINDOW)
    output = spectrum_lines(time, table["v(rfout)"], [low, high, 2 * low - high, 2 * high - low], start, WINDOW)
    if np.any(np.abs(source) == 0) or np.any(np.abs(output) == 0):
        raise MeasureError(f"{path} holds no tone or no product at one of the lines")
    tone_dbm = float(np.mean(available_power_dbm(np.abs(source))))
    gain_db = float(np.mean(20 * np.log10(2 * np.abs(output[:2]) / np.abs(source))))
    fundamental_db = float(np.mean(20 * np.log10(np.abs(output[:2]))))
    product_db = float(np.max(20 * np.log10(np.abs(output[2:]))))
    return tone_dbm, gain_db, product_db - fundamental_db, product_db


def main(argv):
    argv, (low, high) = frequency_option(argv, "--tones", TONES_GHZ)
    if high <= low:
        raise MeasureError("the second tone must lie above the first")
    folder = run_folder(argv)
    paths = sorted(folder.glob("ip3_*.txt"))
    if len(paths) < 2:
        raise MeasureError(f"{folder} holds {len(paths)} power levels, fewer than 2")
    levels = sorted(level(path, low, high) for path in paths)
    tone_dbm = np.array([row[0] for row in levels])
    if np.any(np.diff(tone_dbm) < 1):
        raise MeasureError("two power levels lie less than 1 dB apart")
    product_db = np.array([row[3] for row in levels])
    slope = np.polyfit(tone_dbm, product_db, 1)[0]

    # The larger product at the lowest level gives the intercept.
    lowest_dbm, gain_db, im3_dbc, _ = levels[0]
    print_figure("tone_dbm", lowest_dbm)
    print_figure("gain_db", gain_db)
    print_figure("im3_dbc", im3_dbc)
    print_figure("iip3_dbm", lowest_dbm - im3_dbc / 2)
    print_figure("im3_slope", slope)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        fail(str(error))

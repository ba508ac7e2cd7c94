#!/usr/bin/env python3
"""Transducer gain of the function bench's 2.44 GHz tone, measured from ready."""

import os
import sys

from measure import (MeasureError, fail, first_crossing, frequency_option, print_figure, read_table, run_folder,
                     tone_phasor, transducer_gain_db)

FILE = "function.txt"
FREQUENCY_GHZ = 2.44
SETTLE = 400e-9
WINDOW = 20e-9


def main(argv):
    argv, (frequency,) = frequency_option(argv, "--frequency", FREQUENCY_GHZ)
    folder = run_folder(argv)
    if not os.environ.get("SIGNOFF_VDD"):
        raise MeasureError("SIGNOFF_VDD is not set")
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    table = read_table(folder / FILE, ["time", "v(en)", "v(ready)", "v(source)", "v(rfout)"])
    time = table["time"]

    enable = first_crossing(time, table["v(en)"], half)
    ready = first_crossing(time, table["v(ready)"], half)
    if ready < enable:
        raise MeasureError("ready rose before en")
    if ready > enable + SETTLE:
        raise MeasureError(f"ready rose {(ready - enable) * 1e9:.1f} ns after en, later than 400 ns")
    start = ready
    window = time >= start
    if table["v(ready)"][window].min() < half:
        raise MeasureError("ready falls inside the measuring window")
    if time[-1] - start < WINDOW:
        raise MeasureError(f"ready rose {(time[-1] - start) * 1e9:.1f} ns before the end of the run, "
                           f"which leaves less than {WINDOW * 1e9:.0f} ns of tone")

    source = tone_phasor(time, table["v(source)"], frequency, start, time[-1])
    output = tone_phasor(time, table["v(rfout)"], frequency, start, time[-1])
    print_figure("gain_db", transducer_gain_db(output, source))
    print_figure("ready_ns", (ready - enable) * 1e9)
    print_figure("window_ns", (time[-1] - start) * 1e9)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        fail(str(error))

"""Shared measurements for the post scripts of the benches."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder(argv):
    """The run folder from the first argument, else from SIGNOFF_DIR."""
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise MeasureError("give the run folder as an argument or in SIGNOFF_DIR")
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def frequency_option(argv, option, default_ghz, low_ghz=0.1, high_ghz=20.0):
    """The arguments without OPTION GHZ[,GHZ...], and its frequencies in Hz (default_ghz unless given)."""
    argv = list(argv)
    defaults = [default_ghz] if np.isscalar(default_ghz) else list(default_ghz)
    if option not in argv:
        return argv, [value * 1e9 for value in defaults]
    index = argv.index(option)
    if index + 1 >= len(argv):
        raise MeasureError(f"{option} needs a frequency in GHz")
    text = argv[index + 1]
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"{option} {text!r} is not a list of GHz") from None
    if len(values) != len(defaults):
        raise MeasureError(f"{option} takes {len(defaults)} frequencies, not {len(values)}")
    for value in values:
        if not low_ghz < value < high_ghz:
            raise MeasureError(f"{option} {value:g} GHz lies outside {low_ghz:g} to {high_ghz:g} GHz")
    return argv[:index] + argv[index + 2:], [value * 1e9 for value in values]


def print_figure(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


# Two-port stability

def read_two_port(path):
    import skrf

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path} is not a readable Touchstone file: {error}") from error
    if network.nports != 2:
        raise MeasureError(f"{path} holds {network.nports} ports, not 2")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path} holds fewer than two frequencies or a value that is not finite")
    return network


def stability_mu(s):
    """Edwards-Sinsky mu of the input side, for an array of 2x2 S matrices."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def value_at(frequencies, values, frequency):
    """Linear interpolation, refusing a frequency outside the sweep."""
    low, high = frequencies[0], frequencies[-1]
    if not low * (1 - 1e-6) <= frequency <= high * (1 + 1e-6):
        raise MeasureError(f"{frequency / 1e9:g} GHz lies outside the sweep {low / 1e9:g} to {high / 1e9:g} GHz")
    return float(np.interp(frequency, frequencies, values))


# Tones in a transient

def read_table(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    with open(path) as table:
        header = table.readline().split()
        try:
            data = np.loadtxt(table, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} is not a numeric table: {error}") from error
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if data.shape[1] != len(header) or data.shape[0] < 16 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds too few rows, rows of the wrong length, or a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


def first_crossing(time, signal, level):
    """Time of the first rising crossing of level, interpolated."""
    above = np.nonzero(signal >= level)[0]
    above = above[above > 0]
    if above.size == 0 or signal[0] >= level:
        raise MeasureError(f"the signal never rises through {level:g}")
    index = above[0]
    t0, t1 = time[index - 1], time[index]
    y0, y1 = signal[index - 1], signal[index]
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def tone_phasor(time, signal, frequency, start, stop, points_per_period=64):
    """Complex amplitude of one tone over the whole periods that fit in [start, stop].

    The trace is resampled on a uniform grid first, because ngspice's time steps are uneven.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError("the window holds less than one period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise MeasureError("the window lies outside the trace")
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    samples = np.interp(grid, time, signal)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def transducer_gain_db(output_phasor, source_phasor):
    """Gain into a load equal to the source resistance, from the source's open-circuit voltage."""
    if abs(source_phasor) == 0:
        raise MeasureError("the source tone is zero")
    return 20 * np.log10(2 * abs(output_phasor) / abs(source_phasor))


def available_power_dbm(source_amplitude, resistance=50.0):
    """Available power of a source of the given open-circuit peak voltage."""
    return 10 * np.log10(source_amplitude ** 2 / (8 * resistance) / 1e-3)


def compression_point(input_dbm, gain_db, drop_db=1.0, reference_points=2):
    """Input power at which the gain has fallen drop_db below its small-signal value.

    The small-signal gain is the mean over the lowest input powers. Crossing is found by
    linear interpolation between the two points around it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.shape != gain_db.shape or input_dbm.size < reference_points + 1:
        raise MeasureError("need matching input powers and gains, more than the reference points")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input powers must rise")
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("a gain is not finite")
    target = np.mean(gain_db[:reference_points]) - drop_db
    below = np.nonzero(gain_db < target)[0]
    below = below[below >= reference_points]
    if below.size == 0:
        raise MeasureError(f"the gain never falls {drop_db:g} dB below its small-signal value")
    index = below[0]
    x0, x1 = input_dbm[index - 1], input_dbm[index]
    y0, y1 = gain_db[index - 1], gain_db[index]
    return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


# Spectra

def resample(time, signal, grid):
    """Cubic interpolation through the four nearest samples of an uneven trace.

    Linear interpolation bends a 2.4 GHz tone by a few tenths of a percent at 10 ps steps. Where
    the simulator's step follows the signal's envelope, that error lands on the intermodulation
    products, so spectra are taken from this one.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every sample, over four samples or more")
    if grid.min() < time[0] or grid.max() > time[-1] * (1 + 1e-12):
        raise MeasureError("the grid lies outside the trace")
    first = np.clip(np.searchsorted(time, grid) - 2, 0, time.size - 4)
    nodes = [time[first + index] for index in range(4)]
    result = np.zeros_like(grid)
    for index in range(4):
        weight = np.ones_like(grid)
        for other in range(4):
            if other != index:
                weight *= (grid - nodes[other]) / (nodes[index] - nodes[other])
        result += weight * signal[first + index]
    return result


def spectrum_lines(time, signal, frequencies, start, duration, rate=160e9):
    """Complex amplitudes of the given lines, by FFT of the trace over [start, start + duration].

    Every line must complete a whole number of cycles in the window, so that each one falls on a
    bin and none leaks into another.
    """
    count = int(round(duration * rate))
    bins = [frequency * duration for frequency in frequencies]
    if any(abs(cycles - round(cycles)) > 1e-6 for cycles in bins):
        raise MeasureError("a line does not complete a whole number of cycles in the window")
    if any(round(cycles) < 1 or 2 * round(cycles) >= count for cycles in bins):
        raise MeasureError("a line lies at zero or above half the resampling rate")
    grid = start + np.arange(count) / rate
    spectrum = np.fft.rfft(resample(time, signal, grid)) * 2 / count
    return np.array([spectrum[int(round(cycles))] for cycles in bins])

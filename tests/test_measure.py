import math

import numpy as np
import pytest

import measure
from conftest import CASES, uneven_grid, write_wrdata
from measure import MeasureError

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY


def touchstone(path, rows, header="# Hz S RI R 50"):
    lines = [header] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def attenuator_rows(frequencies, s21=0.5):
    return [(frequency, 0, 0, s21, 0, s21, 0, 0, 0) for frequency in frequencies]


# run folder and figures

def test_run_folder_prefers_the_argument(tmp_path, monkeypatch):
    other = tmp_path / "other"
    other.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run_folder(["post.py", str(other)]) == other
    assert measure.run_folder(["post.py"]) == tmp_path


def test_run_folder_refuses_none_or_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        measure.run_folder(["post.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError):
        measure.run_folder(["post.py"])


def test_print_figure(capsys):
    measure.print_figure("gain_db", 17.0412345)
    assert capsys.readouterr().out == "gain_db = 17.0412\n"
    for value in (math.nan, math.inf, -math.inf):
        with pytest.raises(MeasureError):
            measure.print_figure("gain_db", value)


# two-port stability

def test_mu_of_matched_attenuators():
    s21 = np.array([0.5, 0.25 * np.exp(-1j), 0.9j])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    assert measure.stability_mu(s) == pytest.approx(1 / np.abs(s21) ** 2, rel=1e-12)


@pytest.mark.parametrize("s11, s22, expected", [(1 / 3, 0.5, 2.0), (0.5, 1 / 3, 3.0),
                                                 (1 / 3, 0.5 * np.exp(2j), 2.0)])
def test_mu_of_unilateral_stages_follows_s22(s11, s22, expected):
    s = np.array([[[s11, 0], [4.0, s22]]], dtype=complex)
    assert measure.stability_mu(s)[0] == pytest.approx(expected, rel=1e-12)


def test_value_at_interpolates_inside_the_sweep():
    frequencies = np.array([0.1e9, 1e9, 10e9, 30e9])
    values = np.array([4.0, 2.0, 3.0, 1.0])
    assert measure.value_at(frequencies, values, 5.5e9) == pytest.approx(2.5)
    assert measure.value_at(frequencies, values, 0.1e9) == pytest.approx(4.0)
    assert measure.value_at(frequencies, values, 30e9) == pytest.approx(1.0)


@pytest.mark.parametrize("frequency", [0.09e9, 31e9])
def test_value_at_refuses_outside_the_sweep(frequency):
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.value_at(np.array([0.1e9, 1e9, 30e9]), np.array([1.0, 2.0, 3.0]), frequency)


def test_read_two_port(tmp_path):
    path = touchstone(tmp_path / "case.s2p", attenuator_rows([0.1e9, 2.44e9, 20e9]))
    network = measure.read_two_port(path)
    assert network.f == pytest.approx([0.1e9, 2.44e9, 20e9])
    assert network.s[:, 1, 0] == pytest.approx([0.5, 0.5, 0.5])


def test_read_two_port_refuses_bad_files(tmp_path):
    rows = attenuator_rows([0.1e9, 2.44e9, 20e9])
    rows[1] = (2.44e9, 0, 0, math.nan, 0, 0.5, 0, 0, 0)
    cases = [tmp_path / "absent.s2p",
             CASES / "stab_garbled.s2p",
             touchstone(tmp_path / "nan.s2p", rows),
             touchstone(tmp_path / "single.s2p", attenuator_rows([2.44e9])),
             touchstone(tmp_path / "one_port.s1p", [(0.1e9, 0.1, 0), (20e9, 0.2, 0)])]
    for path in cases:
        with pytest.raises(MeasureError):
            measure.read_two_port(path)


# tables

def good_table(path, rows=20):
    time = np.linspace(0, 1e-9, rows)
    write_wrdata(path, {"time": time, "v(a)": 2 * time, "v(b)": -time})
    return time


def test_read_table_picks_columns_by_name(tmp_path):
    time = good_table(tmp_path / "table.txt")
    table = measure.read_table(tmp_path / "table.txt", ["v(b)", "time"])
    assert list(table) == ["v(b)", "time"]
    assert table["time"] == pytest.approx(time)
    assert table["v(b)"] == pytest.approx(-time)


def garble(path, line, text):
    lines = path.read_text().splitlines(keepends=True)
    lines[line] = text
    path.write_text("".join(lines))


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_table_refuses_bad_tables(tmp_path):
    missing = tmp_path / "absent.txt"

    no_column = tmp_path / "no_column.txt"
    good_table(no_column)

    words = tmp_path / "words.txt"
    good_table(words)
    garble(words, 5, " 2.0e-10  4.0e-10  simulation interrupted\n")

    short_row = tmp_path / "short_row.txt"
    good_table(short_row)
    garble(short_row, 5, " 2.0e-10  4.0e-10\n")

    few_rows = tmp_path / "few_rows.txt"
    good_table(few_rows, rows=15)

    not_finite = tmp_path / "not_finite.txt"
    good_table(not_finite)
    garble(not_finite, 5, " 2.0e-10  nan -1.0e-10\n")

    header_only = tmp_path / "header_only.txt"
    header_only.write_text(" time            v(a)            v(b)           \n")

    for path in (missing, words, short_row, few_rows, not_finite, header_only):
        with pytest.raises(MeasureError):
            measure.read_table(path, ["time", "v(a)", "v(b)"])
    with pytest.raises(MeasureError, match="v\\(c\\)"):
        measure.read_table(no_column, ["time", "v(c)"])


# crossings

def test_first_crossing_takes_the_first_rising_edge():
    time = np.arange(8) * 1e-9
    # rises through 0.6 V between 2 and 3 ns, falls between 4 and 5 ns, rises again between 6 and 7 ns
    signal = np.array([0.0, 0.0, 0.4, 1.0, 1.2, 0.0, 0.1, 1.2])
    assert measure.first_crossing(time, signal, 0.6) == pytest.approx(2.0e-9 + 1e-9 / 3, rel=1e-12)
    signal = np.array([0.0, 0.0, 0.0, 1.2, 1.2, 0.0, 0.4, 1.0])
    assert measure.first_crossing(time, signal, 0.6) == pytest.approx(2.5e-9, rel=1e-12)


def test_first_crossing_refuses_no_rise():
    time = np.arange(6) * 1e-9
    with pytest.raises(MeasureError):
        measure.first_crossing(time, np.array([0.0, 0.2, 0.5, 0.3, 0.1, 0.0]), 0.6)
    # a signal that starts high gives no first rise to trust
    with pytest.raises(MeasureError):
        measure.first_crossing(time, np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2]), 0.6)


# tones

@pytest.mark.parametrize("amplitude, phase", [(0.3, 0.7), (2e-3, -2.5)])
def test_tone_phasor_on_an_uneven_grid(amplitude, phase):
    time = uneven_grid(20e-9, step=2e-12)
    signal = (0.05 + amplitude * np.cos(OMEGA * time + phase)
              + 3 * amplitude * np.cos(2 * OMEGA * time) + amplitude * np.sin(0.5 * OMEGA * time))
    start = 10 / FREQUENCY
    phasor = measure.tone_phasor(time, signal, FREQUENCY, start, start + 30.4 / FREQUENCY)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(phase, abs=1e-3)


def test_tone_phasor_of_a_sine_lags_by_a_quarter_period():
    time = uneven_grid(10e-9, step=2e-12)
    phasor = measure.tone_phasor(time, np.sin(OMEGA * time), FREQUENCY, 0, 10e-9)
    assert phasor == pytest.approx(-1j, abs=1e-3)


def test_tone_phasor_refuses_bad_windows():
    time = np.linspace(0, 10e-9, 2001)
    signal = np.sin(OMEGA * time)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time[::-1], signal, FREQUENCY, 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, signal, FREQUENCY, 5e-9, 5e-9 + 0.9 / FREQUENCY)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, signal, FREQUENCY, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, signal, FREQUENCY, -1e-9, 5e-9)


def test_transducer_gain():
    assert measure.transducer_gain_db(2.5, 1.0) == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert measure.transducer_gain_db(-2.5j, 1.0 + 0j) == pytest.approx(13.9794, abs=1e-4)
    assert measure.transducer_gain_db(0.5 * 10 ** (17 / 20) * 1e-3, 1e-3) == pytest.approx(17.0, abs=1e-9)
    assert measure.transducer_gain_db(0.1, 1.0) == pytest.approx(-13.9794, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.transducer_gain_db(1.0, 0j)


def test_available_power():
    assert measure.available_power_dbm(6.3246e-3) == pytest.approx(-40.0, abs=1e-3)
    assert measure.available_power_dbm(0.632456) == pytest.approx(0.0, abs=1e-3)
    assert measure.available_power_dbm(6.3246e-3 * math.sqrt(2), resistance=100) == pytest.approx(-40.0, abs=1e-3)


# compression

LEVELS = np.array([-40, -36, -32, -28, -25, -22, -20, -18, -16, -14, -12, -10], dtype=float)


def test_compression_point_of_a_known_curve():
    # flat 17 dB to -25 dBm, then 0.25 dB lost per dB: 1 dB down at -21 dBm, 3 dB down at -13 dBm
    gain = 17 - 0.25 * np.clip(LEVELS + 25, 0, None)
    assert measure.compression_point(LEVELS, gain) == pytest.approx(-21.0, abs=1e-9)
    assert measure.compression_point(LEVELS, gain, drop_db=3) == pytest.approx(-13.0, abs=1e-9)


def test_compression_point_takes_the_mean_of_the_lowest_powers():
    gain = 17 - 0.25 * np.clip(LEVELS + 25, 0, None)
    for first, second in ((17.2, 16.8), (16.8, 17.2)):
        gain[:2] = first, second
        assert measure.compression_point(LEVELS, gain) == pytest.approx(-21.0, abs=1e-9)


def test_compression_point_takes_the_first_drop():
    levels = LEVELS[:10]
    # below 16 dB at -20 dBm, back above at -18 dBm, below again at -14 dBm
    gain = np.array([17, 17, 17, 17, 17, 16.6, 15.8, 16.5, 16.6, 15.0])
    assert measure.compression_point(levels, gain) == pytest.approx(-20.5, abs=1e-9)


@pytest.mark.parametrize("case", ["flat", "falling_powers", "nan", "too_few", "lengths"])
def test_compression_point_refuses(case):
    levels, gain = LEVELS.copy(), 17 - 0.25 * np.clip(LEVELS + 25, 0, None)
    if case == "flat":
        gain[:] = 17
    elif case == "falling_powers":
        levels = levels[::-1]
    elif case == "nan":
        gain[7] = math.nan
    elif case == "too_few":
        levels, gain = levels[:2], gain[:2]
    elif case == "lengths":
        gain = gain[:-1]
    with pytest.raises(MeasureError):
        measure.compression_point(levels, gain)


# spectra

def test_resample_follows_a_tone_on_an_uneven_grid():
    time = uneven_grid(5e-9)
    grid = np.linspace(1e-9, 4e-9, 777)
    resampled = measure.resample(time, np.sin(OMEGA * time + 0.4), grid)
    # linear interpolation misses by about 3e-3 at these steps
    assert np.max(np.abs(resampled - np.sin(OMEGA * grid + 0.4))) < 1e-4
    assert measure.resample(time, 3 * time - 1e-9, grid) == pytest.approx(3 * grid - 1e-9, abs=1e-18)


def test_resample_refuses_bad_traces():
    time = np.linspace(0, 1e-9, 20)
    with pytest.raises(MeasureError):
        measure.resample(time[::-1], time, np.array([0.5e-9]))
    with pytest.raises(MeasureError):
        measure.resample(time[:3], time[:3], np.array([0.1e-10]))
    with pytest.raises(MeasureError):
        measure.resample(time, time, np.array([0.5e-9, 1.1e-9]))
    with pytest.raises(MeasureError):
        measure.resample(time, time, np.array([-0.1e-9]))


def test_spectrum_lines_of_two_tones_and_a_product():
    time = uneven_grid(210e-9)
    signal = (0.3 + 0.2 * np.cos(2 * math.pi * 2.43e9 * time + 0.5) + 0.1 * np.sin(2 * math.pi * 2.45e9 * time)
              + 1e-4 * np.cos(2 * math.pi * 2.47e9 * time - 1.0) + 0.05 * np.cos(2 * math.pi * 4.88e9 * time))
    lines = measure.spectrum_lines(time, signal, [2.43e9, 2.45e9, 2.41e9, 2.47e9], 100e-9, 100e-9)
    # phases are taken from the start of the window, 100 ns in, a whole number of cycles of each line
    assert lines[0] == pytest.approx(0.2 * np.exp(0.5j), abs=1e-5)
    assert lines[1] == pytest.approx(-0.1j, abs=1e-5)
    assert abs(lines[2]) < 1e-6
    assert lines[3] == pytest.approx(1e-4 * np.exp(-1j), abs=1e-6)


def test_spectrum_lines_refuses_lines_off_the_bins():
    time = uneven_grid(120e-9)
    signal = np.sin(2 * math.pi * 2.43e9 * time)
    for frequencies, duration in (([2.43e9], 50e-9), ([2.435e9], 100e-9), ([0.0], 100e-9), ([90e9], 100e-9)):
        with pytest.raises(MeasureError):
            measure.spectrum_lines(time, signal, frequencies, 10e-9, duration)
    with pytest.raises(MeasureError):
        measure.spectrum_lines(time, signal, [2.43e9], 30e-9, 100e-9)


def test_frequency_option_default_and_given():
    assert measure.frequency_option(["post.py", "folder"], "--frequency", 2.44) == (["post.py", "folder"], [2.44e9])
    argv, values = measure.frequency_option(["post.py", "--frequency", "5.8", "folder"], "--frequency", 2.44)
    assert argv == ["post.py", "folder"] and values == pytest.approx([5.8e9])
    argv, values = measure.frequency_option(["post.py", "--tones", "5.79,5.81"], "--tones", (2.43, 2.45))
    assert values == pytest.approx([5.79e9, 5.81e9])


@pytest.mark.parametrize("argv", [["--frequency"], ["--frequency", "five"], ["--frequency", "25"],
                                  ["--frequency", "-5.8"], ["--frequency", "5.8,5.9"]])
def test_frequency_option_refuses(argv):
    with pytest.raises(measure.MeasureError):
        measure.frequency_option(["post.py", *argv], "--frequency", 2.44)

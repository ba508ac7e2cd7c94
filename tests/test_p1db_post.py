import math
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import printed_figures, uneven_grid, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "p1db_post.py"
FREQUENCY = 2.44e9
LEVELS = [-40, -36, -28, -24, -22, -20, -18, -16]
DWELL = 40e-9


def run_post(folder, arguments=()):
    return conftest.run_post(SCRIPT, folder, arguments=arguments)


def figures(result):
    return printed_figures(result, {"gain_ss_db", "ip1db_dbm"})


def gain_curve(power, knee=-25.0, slope=0.25):
    """17 dB up to the knee, then slope dB lost for each dB of input."""
    return 17.0 - slope * max(power - knee, 0.0)


def amplitude(power):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))


def write_staircase(path, levels=LEVELS, dwells=None, frequency=FREQUENCY, step=10e-12, **curve):
    """The bench's table: a flat stretch of the envelope for each level, with 10 ps steps between.

    Each level starts with 3 dB more gain and settles 10.2 ns before its end, so only a reading
    over the last 10 ns gives the curve.
    """
    dwells = dwells or [DWELL] * len(levels)
    stops = np.cumsum(dwells)
    heights = [amplitude(level) for level in levels]
    knots = [0.0] + [time for stop in stops[:-1] for time in (stop, stop + 10e-12)] + [stops[-1]]
    values = [height for height in heights for _ in range(2)]
    time = np.unique(np.concatenate([uneven_grid(stops[-1], step), knots]))
    envelope = np.interp(time, knots, values)
    index = np.minimum(np.searchsorted(stops, time), len(levels) - 1)
    gain = np.array([gain_curve(level, **curve) for level in levels])[index]
    settled = time >= stops[index] - 10.2e-9
    omega = 2 * math.pi * frequency
    output = envelope / 2 * 10 ** (gain / 20) * np.where(settled, 1.0, math.sqrt(2))
    table = {"time": time, "v(envelope)": envelope, "v(source)": envelope * np.sin(omega * time),
             "v(rfout)": 0.5 + output * np.sin(omega * time + 2.5)}
    write_wrdata(path, table)
    return table


def assert_fails(result, message=None):
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout
    if message:
        assert message in result.stderr


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_compression_point_whatever_the_order(tmp_path, order):
    # 1 dB down at -21 dBm, between the -22 and -20 dBm levels
    levels = {"rising": LEVELS, "falling": LEVELS[::-1],
              "shuffled": [-22, -40, -16, -28, -20, -36, -18, -24]}[order]
    write_staircase(tmp_path / "p1db.txt", levels=levels)
    values = figures(run_post(tmp_path))
    assert values["gain_ss_db"] == pytest.approx(17.0, abs=0.05)
    assert values["ip1db_dbm"] == pytest.approx(-21.0, abs=0.1)


def test_steeper_compression(tmp_path):
    # 1 dB down on the -28 dBm level
    write_staircase(tmp_path / "p1db.txt", knee=-30.0, slope=0.5)
    values = figures(run_post(tmp_path))
    assert values["gain_ss_db"] == pytest.approx(17.0, abs=0.05)
    assert values["ip1db_dbm"] == pytest.approx(-28.0, abs=0.1)


def test_unequal_dwells(tmp_path):
    # short reference levels and long ones at the knee, as the bench runs them
    write_staircase(tmp_path / "p1db.txt", dwells=[20e-9, 12e-9, 50e-9, 50e-9, 60e-9, 60e-9, 60e-9, 50e-9])
    values = figures(run_post(tmp_path))
    assert values["gain_ss_db"] == pytest.approx(17.0, abs=0.05)
    assert values["ip1db_dbm"] == pytest.approx(-21.0, abs=0.1)


def test_three_levels_fail(tmp_path):
    write_staircase(tmp_path / "p1db.txt", levels=[-40, -20, -10])
    assert_fails(run_post(tmp_path), "fewer than 4")


def test_level_shorter_than_the_window_fails(tmp_path):
    write_staircase(tmp_path / "p1db.txt", dwells=[DWELL] * 4 + [8e-9] + [DWELL] * 3)
    assert_fails(run_post(tmp_path), "shorter than the 10 ns window")


def test_no_compression_fails(tmp_path):
    write_staircase(tmp_path / "p1db.txt", slope=0.0)
    assert_fails(run_post(tmp_path), "never falls")


def test_no_table_fails(tmp_path):
    assert_fails(run_post(tmp_path), "does not exist")


def test_missing_envelope_fails(tmp_path):
    table = write_staircase(tmp_path / "p1db.txt")
    del table["v(envelope)"]
    write_wrdata(tmp_path / "p1db.txt", table)
    assert_fails(run_post(tmp_path), "v(envelope)")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "p1db.txt"
    write_staircase(path)
    lines = path.read_text().splitlines(keepends=True)
    lines[-100] = " 3.1e-07  ngspice stopped\n"
    path.write_text("".join(lines))
    assert_fails(run_post(tmp_path))


def test_staircase_at_the_given_frequency(tmp_path):
    # knee at -25 dBm and 0.25 dB lost a dB: 1 dB down at -21 dBm, read at the tone's own 5.80 GHz
    # from steps of up to 6 ps, as the bench's 8 ps steps hold the tone
    write_staircase(tmp_path / "p1db.txt", frequency=5.80e9, step=4e-12)
    values = figures(run_post(tmp_path, ["--frequency", "5.8"]))
    assert values["gain_ss_db"] == pytest.approx(17.0, abs=0.05)
    assert values["ip1db_dbm"] == pytest.approx(-21.0, abs=0.1)


def test_garbled_frequency_fails(tmp_path):
    write_staircase(tmp_path / "p1db.txt", frequency=5.80e9)
    assert_fails(run_post(tmp_path, ["--frequency", "fast"]))

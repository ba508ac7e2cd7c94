import math
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import printed_figures, uneven_grid, write_wrdata
from measure import available_power_dbm

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "ip3_post.py"
LOW = 2.43e9
HIGH = 2.45e9
STOP = 220e-9
TIME = uneven_grid(STOP)


def run_post(folder, arguments=()):
    return conftest.run_post(SCRIPT, folder, arguments=arguments)


def figures(result):
    return printed_figures(result, {"tone_dbm", "gain_db", "im3_dbc", "iip3_dbm", "im3_slope"})


def amplitude(dbm):
    """Open-circuit peak of a 50 ohm source of this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic(gain_db, iip3_dbm, sign):
    """a1 and a3 of y = a1 x + a3 x^3 for x the source's open-circuit voltage.

    The transducer gain into 50 ohm is 20 log10(2 a1), and the tones' amplitude at the intercept
    is sqrt(4/3 |a1/a3|).
    """
    a1 = 10 ** (gain_db / 20) / 2
    return a1, sign * 4 / 3 * a1 / amplitude(iip3_dbm) ** 2


def write_level(path, dbm, gain_db=15.0, iip3_dbm=-5.0, sign=-1, lines=(), time=TIME, tones=(LOW, HIGH)):
    """Two tones through the cubic, with a second-order term, an offset and extra output lines."""
    low, high = tones
    source = amplitude(dbm) * (np.sin(2 * math.pi * low * time) + np.sin(2 * math.pi * high * time + 1.0))
    a1, a3 = cubic(gain_db, iip3_dbm, sign)
    output = 0.4 + a1 * source + 0.2 * a1 * source ** 2 + a3 * source ** 3
    for frequency, relative in lines:
        output = output + relative * a1 * amplitude(dbm) * np.cos(2 * math.pi * frequency * time + 0.3)
    write_wrdata(path, {"time": time, "v(source)": source, "v(rfout)": output})


def write_levels(folder, levels=(-35, -30), names=None, **options):
    names = names or [f"ip3_{level}.txt" for level in levels]
    for name, level in zip(names, levels):
        write_level(folder / name, level, **options)


def assert_fails(result, message=None):
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    if message:
        assert message in result.stderr


@pytest.mark.parametrize("gain_db, iip3_dbm", [(15.0, -5.0), (-3.5, 12.0)])
@pytest.mark.parametrize("sign", [-1, 1])
def test_intercept_of_a_cubic(tmp_path, gain_db, iip3_dbm, sign):
    # tones 30 and 25 dB below the intercept, so the cubic's own compression moves it by under 0.01 dB
    levels = (iip3_dbm - 30, iip3_dbm - 25)
    write_levels(tmp_path, levels, gain_db=gain_db, iip3_dbm=iip3_dbm, sign=sign)
    values = figures(run_post(tmp_path))
    assert values["tone_dbm"] == pytest.approx(levels[0], abs=0.01)
    assert values["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert values["im3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert values["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.05)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_closed_form_of_the_cubic():
    a1, a3 = cubic(15.0, -5.0, -1)
    assert available_power_dbm(math.sqrt(4 / 3 * abs(a1 / a3))) == pytest.approx(-5.0, abs=1e-9)
    assert 20 * math.log10(2 * a1) == pytest.approx(15.0, abs=1e-9)


def test_lines_beside_the_products_are_not_read(tmp_path):
    # each 40 dB above the products at -35 dBm, on the 10 MHz grid and on the 5th-order products
    decoys = [(frequency, 0.1) for frequency in (2.39e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.49e9)]
    write_levels(tmp_path, lines=decoys)
    values = figures(run_post(tmp_path))
    assert values["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("lower, upper", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_larger_product_sets_the_intercept(tmp_path, lower, upper):
    # a nearly linear stage with products of its own at 2.41 and 2.47 GHz, relative to each tone
    products = [(2.41e9, lower), (2.47e9, upper)]
    write_levels(tmp_path, iip3_dbm=40.0, lines=products)
    values = figures(run_post(tmp_path))
    assert values["im3_dbc"] == pytest.approx(20 * math.log10(3e-3), abs=0.05)
    assert values["iip3_dbm"] == pytest.approx(-35 - 10 * math.log10(3e-3), abs=0.05)


def test_levels_sorted_by_power_not_by_name(tmp_path):
    write_levels(tmp_path, levels=(-30, -35), names=["ip3_a.txt", "ip3_b.txt"])
    values = figures(run_post(tmp_path))
    assert values["tone_dbm"] == pytest.approx(-35.0, abs=0.01)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_one_level_fails(tmp_path):
    write_levels(tmp_path, levels=(-35,))
    assert_fails(run_post(tmp_path), "fewer than 2")


def test_no_levels_fail(tmp_path):
    assert_fails(run_post(tmp_path), "fewer than 2")


def test_levels_too_close_fail(tmp_path):
    write_levels(tmp_path, levels=(-35, -34.5))
    assert_fails(run_post(tmp_path), "less than 1 dB apart")


def test_short_run_fails(tmp_path):
    write_levels(tmp_path, time=uneven_grid(115e-9))
    assert_fails(run_post(tmp_path), "less than 120 ns")


def test_missing_tone_fails(tmp_path):
    write_levels(tmp_path)
    path = tmp_path / "ip3_-35.txt"
    write_wrdata(path, {"time": TIME, "v(source)": np.zeros_like(TIME), "v(rfout)": np.zeros_like(TIME)})
    assert_fails(run_post(tmp_path), "no tone")


def test_missing_column_fails(tmp_path):
    write_levels(tmp_path)
    write_wrdata(tmp_path / "ip3_-30.txt", {"time": TIME, "v(rfout)": np.sin(2 * math.pi * LOW * TIME)})
    assert_fails(run_post(tmp_path), "v(source)")


def test_garbled_level_fails(tmp_path):
    write_levels(tmp_path)
    path = tmp_path / "ip3_-30.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[-100] = " 2.1e-07  ngspice stopped\n"
    path.write_text("".join(lines))
    assert_fails(run_post(tmp_path))


def test_intercept_at_the_given_tones(tmp_path):
    tones = (5.79e9, 5.81e9)
    write_levels(tmp_path, (-35, -30), tones=tones)
    values = figures(run_post(tmp_path, ["--tones", "5.79,5.81"]))
    assert values["gain_db"] == pytest.approx(15.0, abs=0.05)
    assert values["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("tones", ["5.81,5.79", "5.79", "5.79,x"])
def test_bad_tones_fail(tmp_path, tones):
    write_levels(tmp_path, (-35, -30), tones=(5.79e9, 5.81e9))
    assert_fails(run_post(tmp_path, ["--tones", tones]))

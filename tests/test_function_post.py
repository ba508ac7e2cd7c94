import math
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import printed_figures, uneven_grid, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "function_post.py"
VDD = 1.2
FREQUENCY = 2.44e9
SOURCE = 6.3246e-3
STOP = 500e-9
EDGE = 100e-12
TIME = uneven_grid(STOP)


def run_post(folder, vdd=VDD, arguments=()):
    return conftest.run_post(SCRIPT, folder, vdd, arguments=arguments)


def figures(result):
    return printed_figures(result, {"gain_db", "ready_ns", "window_ns"})


def step(time, at):
    return VDD * np.clip((time - at) / EDGE, 0, 1)


def function_table(folder, gain_db=17.0, en_at=20e-9, ready_at=320e-9, columns=None, time=TIME,
                   frequency=FREQUENCY):
    """The function bench's table; the output has a tenth of its gain, out of phase, until ready."""
    omega = 2 * math.pi * frequency
    amplitude = SOURCE / 2 * 10 ** (gain_db / 20)
    output = np.where(time >= ready_at, amplitude, -0.1 * amplitude) * np.sin(omega * time - 2.0)
    table = {"time": time,
             "v(en)": step(time, en_at),
             "v(ready)": step(time, ready_at),
             "v(source)": SOURCE * np.sin(omega * time),
             "v(rfout)": 0.4 + output}
    table.update(columns or {})
    write_wrdata(folder / "function.txt", table)
    return table


def assert_fails(result, message=None):
    assert result.returncode != 0
    assert "gain_db" not in result.stdout
    if message:
        assert message in result.stderr


@pytest.mark.parametrize("gain_db", [17.0, -3.5])
def test_gain_from_ready_to_the_end(tmp_path, gain_db):
    # en crosses vdd/2 at 20.05 ns and ready at 320.05 ns
    function_table(tmp_path, gain_db=gain_db)
    values = figures(run_post(tmp_path))
    assert values["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert values["ready_ns"] == pytest.approx(300.0, abs=0.01)
    assert values["window_ns"] == pytest.approx((STOP - 320.05e-9) * 1e9, abs=0.01)


def test_ready_later_than_400_ns_fails(tmp_path):
    function_table(tmp_path, ready_at=470e-9)
    assert_fails(run_post(tmp_path), "400 ns")


@pytest.mark.parametrize("stop, fails", [(350e-9, False), (335e-9, True)])
def test_window_of_20_ns_or_more(tmp_path, stop, fails):
    # ready at 320.05 ns leaves 29.95 ns to a 350 ns run and 14.95 ns to a 335 ns one
    function_table(tmp_path, time=uneven_grid(stop))
    result = run_post(tmp_path)
    if fails:
        assert_fails(result, "less than 20 ns of tone")
    else:
        values = figures(result)
        assert values["gain_db"] == pytest.approx(17.0, abs=0.05)
        assert values["window_ns"] == pytest.approx((stop - 320.05e-9) * 1e9, abs=0.01)


def test_en_without_a_rise_fails(tmp_path):
    function_table(tmp_path, columns={"v(en)": np.zeros_like(TIME)})
    assert_fails(run_post(tmp_path))


def test_ready_without_a_rise_fails(tmp_path):
    function_table(tmp_path, columns={"v(ready)": np.zeros_like(TIME)})
    assert_fails(run_post(tmp_path))


def test_ready_falling_in_the_window_fails(tmp_path):
    glitch = step(TIME, 320e-9) - step(TIME, 400e-9) + step(TIME, 401e-9)
    function_table(tmp_path, columns={"v(ready)": glitch})
    assert_fails(run_post(tmp_path), "ready falls")


def test_ready_before_en_fails(tmp_path):
    function_table(tmp_path, en_at=200e-9, ready_at=100e-9)
    assert_fails(run_post(tmp_path))


def test_missing_vdd_fails(tmp_path):
    function_table(tmp_path)
    assert_fails(run_post(tmp_path, vdd=None), "SIGNOFF_VDD")


def test_missing_file_fails(tmp_path):
    assert_fails(run_post(tmp_path))


def test_missing_column_fails(tmp_path):
    table = function_table(tmp_path)
    del table["v(ready)"]
    write_wrdata(tmp_path / "function.txt", table)
    assert_fails(run_post(tmp_path), "v(ready)")


def test_garbled_file_fails(tmp_path):
    function_table(tmp_path)
    path = tmp_path / "function.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = lines[len(lines) // 2][:30] + "\n"
    path.write_text("".join(lines))
    assert_fails(run_post(tmp_path))


def test_gain_at_the_given_frequency(tmp_path):
    function_table(tmp_path, gain_db=15.0, frequency=5.80e9)
    values = figures(run_post(tmp_path, arguments=["--frequency", "5.8"]))
    assert values["gain_db"] == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("arguments", [["--frequency"], ["--frequency", "fast"], ["--frequency", "5.8,5.9"],
                                       ["--frequency", "0"]])
def test_bad_frequency_fails(tmp_path, arguments):
    function_table(tmp_path)
    assert_fails(run_post(tmp_path, arguments=arguments))

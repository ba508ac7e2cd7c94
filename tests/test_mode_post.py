import math
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import printed_figures, write_wrdata

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "mode_post.py"
VDD = 1.2
FREQUENCY = 2.44e9
TONE = 20e-3
FALL = 100e-9
RISE = FALL + 60e-9
STOP = RISE + 400e-9
TAU = 3e-9
EDGE = 100e-12


def settle_ns(overshoot, tau=TAU, limit_db=0.5):
    return tau * math.log(overshoot / (10 ** (limit_db / 20) - 1)) * 1e9


def step(time, at, rising=True):
    level = VDD * np.clip((time - at) / EDGE, 0, 1)
    return level if rising else VDD - level


def trace(ready_bypass=110e-9, ready_back=RISE + 300e-9, overshoot=1.0, bypass_gain=0.5,
          high_gain=6.0, ready_falls=True, clock_quiet=True):
    """A mode bench trace: the tone's gain steps from high_gain to bypass_gain when gain falls,
    with a decaying excess of overshoot times the final gain and time constant TAU."""
    tone_time = np.arange(FALL - 10e-9, FALL + 60e-9, 1 / (FREQUENCY * 64))
    slow_time = np.arange(0, STOP, 0.5e-9)
    time = np.unique(np.concatenate([slow_time, tone_time, [STOP]]))
    source = TONE * np.sin(2 * np.pi * FREQUENCY * time) * ((time >= FALL - 10e-9) & (time <= FALL + 58e-9))
    since = np.clip(time - FALL, 0, None)
    gain = np.where(time < FALL, high_gain, bypass_gain * (1 + overshoot * np.exp(-since / TAU)))
    output = gain * source / 2
    gain_pin = step(time, FALL, rising=False) + step(time, RISE)
    ready = step(time, 300e-9 - 200e-9)
    if ready_falls:
        ready = ready - step(time, FALL + 0.5e-9) + step(time, ready_bypass)
    ready = ready - step(time, RISE + 0.3e-9) + step(time, ready_back)
    ready = np.clip(ready, 0, VDD)
    # a clock that stops while ready is high, unless clock_quiet is false
    clock = VDD * (np.sin(2 * np.pi * time / 31.25e-9) > 0)
    if clock_quiet:
        clock = clock * (ready < VDD / 2)
    return {"time": time, "v(en)": step(time, 5e-9), "v(gain)": gain_pin, "v(ready)": ready,
            "v(source)": source, "v(rfout)": output, "v(xdut.gclk)": clock}


def run_post(folder, columns=None, vdd=VDD):
    if columns is not None:
        write_wrdata(folder / "mode.txt", columns)
    return conftest.run_post(SCRIPT, folder, vdd)


def figures(result):
    return printed_figures(result)


def test_known_settling(tmp_path):
    values = figures(run_post(tmp_path, trace()))
    assert values["bypass_ready_ns"] == pytest.approx(10.0, abs=0.05)
    assert values["bypass_settle_ns"] == pytest.approx(settle_ns(1.0), abs=0.5)
    # the error of the first whole period that starts after ready, taken at its middle
    first_period = (math.ceil(10e-9 * FREQUENCY) + 0.5) / FREQUENCY
    error_at_ready = 20 * math.log10(1 + math.exp(-first_period / TAU))
    assert values["bypass_ready_err_db"] == pytest.approx(error_at_ready, abs=0.01)
    assert values["bypass_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert values["gain_ready_ns"] == pytest.approx(300.0, abs=0.05)


def test_slower_path_settles_later(tmp_path):
    fast = figures(run_post(tmp_path, trace(overshoot=0.2)))
    slow = figures(run_post(tmp_path, trace(overshoot=2.0)))
    assert fast["bypass_settle_ns"] == pytest.approx(settle_ns(0.2), abs=0.5)
    assert slow["bypass_settle_ns"] == pytest.approx(settle_ns(2.0), abs=0.5)
    assert slow["bypass_settle_ns"] > fast["bypass_settle_ns"] + 4


def test_ready_that_never_falls_is_judged_from_the_change(tmp_path):
    values = figures(run_post(tmp_path, trace(ready_falls=False)))
    assert values["bypass_ready_ns"] == pytest.approx(0, abs=0.01)
    assert values["bypass_ready_err_db"] > 3


def test_late_ready_in_bypass(tmp_path):
    values = figures(run_post(tmp_path, trace(ready_bypass=140e-9)))
    assert values["bypass_ready_ns"] == pytest.approx(40.0, abs=0.05)
    assert values["bypass_ready_err_db"] < 0.01


def test_ready_after_the_window_fails(tmp_path):
    result = run_post(tmp_path, trace(ready_bypass=158e-9))
    assert result.returncode != 0


def test_gated_clock_edges_while_ready(tmp_path):
    quiet = figures(run_post(tmp_path, trace()))
    assert quiet["gclk_edges_ready"] == 0
    noisy = figures(run_post(tmp_path, trace(clock_quiet=False)))
    assert noisy["gclk_edges_ready"] > 0


def test_missing_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    columns = trace()
    del columns["v(ready)"]
    assert run_post(tmp_path, columns).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "mode.txt").write_text(" time v(en)\n 0 1\n x y\n")
    assert run_post(tmp_path).returncode != 0


def test_missing_supply_fails(tmp_path):
    assert run_post(tmp_path, trace(), vdd=None).returncode != 0

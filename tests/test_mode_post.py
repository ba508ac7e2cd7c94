import math
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import printed_figures, uneven_grid, write_wrdata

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
PERIOD = 31.25e-9


def settle_ns(overshoot, tau=TAU, limit_db=0.5):
    return tau * math.log(overshoot / (10 ** (limit_db / 20) - 1)) * 1e9


def step(time, at, rising=True):
    level = VDD * np.clip((time - at) / EDGE, 0, 1)
    return level if rising else VDD - level


def with_bias(columns, pulse=0, base=0.8, supply=5e-3):
    """A trace with the bias columns and the deck's gain_pulse added, the bias held steady."""
    time = columns["time"]
    columns.update({"v(xdut.base)": np.full_like(time, base), "i(vsupply)": np.full_like(time, -supply),
                    "i(vibias)": np.full_like(time, 0.25e-3), "gain_pulse": np.full_like(time, pulse)})
    return columns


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
    return with_bias({"time": time, "v(en)": step(time, 5e-9), "v(gain)": gain_pin, "v(ready)": ready,
                      "v(source)": source, "v(rfout)": output, "v(xdut.xmacro.xctrl.gclk)": clock})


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


# gain low for 5 ns in high gain

PULSE_FALL = 380e-9
PULSE_RISE = PULSE_FALL + 5e-9
PULSE_STOP = PULSE_RISE + 1.5e-6
BIAS_TAU = 100e-9
VDD_CURRENT = 2.5e-3
IBIAS_CURRENT = 2.5e-3
BASE = 0.8
SPIKE = 1e-3
SPIKE_WIDTH = 0.5e-9
PULSE_TIME = uneven_grid(PULSE_STOP, step=0.25e-9)


def with_edges(time, edges):
    """The time points with 10 ps steps added around each edge, so that crossings are exact."""
    dense = [np.arange(edge - 0.2e-9, edge + 0.3e-9, 10e-12) for edge in edges]
    return np.unique(np.concatenate([time, *dense]))


def pulse_ready(time, ready_back, ready_fall=PULSE_FALL + 0.5e-9, glitch=None):
    ready = step(time, 300e-9) - step(time, ready_fall) + step(time, ready_back)
    if glitch is not None:
        ready = ready + step(time, glitch) - step(time, glitch + 3e-9)
    return np.clip(ready, 0, VDD)


def low_pulse_trace(ready_back=PULSE_RISE + 300e-9, ready_fall=PULSE_FALL + 0.5e-9, glitch=None,
                    current_excess=0.5, base_excess=20e-3, plateau=(0.0, 0.0), spikes=True,
                    time=PULSE_TIME):
    """gain low from PULSE_FALL to PULSE_RISE. From the rise the vdd current carries an excess of
    current_excess times its final value and the base one of base_excess, decaying with BIAS_TAU.
    plateau adds a late current excess (of the total) and a late base dip, from 700 to 900 ns
    after the rise. The ibias current equals the vdd current, and clock spikes ride on vdd."""
    edges = [PULSE_FALL, PULSE_RISE, ready_back, ready_fall] + ([glitch] if glitch else [])
    time = with_edges(time, [edge for edge in edges if edge < time[-1]])
    since = time - PULSE_RISE
    decay = np.where(since >= 0, np.exp(-np.clip(since, 0, None) / BIAS_TAU), 0)
    late = (since >= 700e-9) & (since <= 900e-9)
    total = VDD_CURRENT + IBIAS_CURRENT
    vdd_current = VDD_CURRENT * (1 + current_excess * decay) + plateau[0] * total * late
    if spikes:
        clock_edges = 5e-9 + PERIOD * np.round((time - 5e-9) / PERIOD)
        vdd_current = vdd_current + SPIKE * np.exp(-0.5 * ((time - clock_edges) / SPIKE_WIDTH) ** 2)
    base = BASE + base_excess * decay - plateau[1] * late
    gain_pin = step(time, PULSE_FALL, rising=False) + step(time, PULSE_RISE)
    ready = pulse_ready(time, ready_back, ready_fall, glitch)
    return {"time": time, "v(en)": step(time, 35e-9), "v(gain)": gain_pin, "v(ready)": ready,
            "v(source)": np.zeros_like(time), "v(rfout)": np.zeros_like(time),
            "v(xdut.xmacro.xctrl.gclk)": np.zeros_like(time), "v(xdut.base)": base,
            "i(vsupply)": -vdd_current, "i(vibias)": np.full_like(time, IBIAS_CURRENT),
            "gain_pulse": np.ones_like(time)}


def current_error_pct(ready_back, current_excess=0.5):
    """The first window's error, a period from ready's crossing, against the final current with
    its spikes."""
    check = ready_back + EDGE / 2
    window = (current_excess * VDD_CURRENT * BIAS_TAU / PERIOD * math.exp(-(check - PULSE_RISE) / BIAS_TAU)
              * (1 - math.exp(-PERIOD / BIAS_TAU)))
    spikes = SPIKE * SPIKE_WIDTH * math.sqrt(2 * math.pi) / PERIOD
    return window / (VDD_CURRENT + IBIAS_CURRENT + spikes) * 100


LOW_PULSE_FIGURES = {"ready_fall_ns", "gain_ready_ns", "idd_err_ready_pct", "vbase_err_ready_mv",
                     "ready_rises", "gclk_edges_ready"}


def test_low_pulse_known_answer(tmp_path):
    values = printed_figures(run_post(tmp_path, low_pulse_trace()), LOW_PULSE_FIGURES)
    assert values["ready_fall_ns"] == pytest.approx(0.5, abs=0.01)
    assert values["gain_ready_ns"] == pytest.approx(300.0, abs=0.01)
    assert values["idd_err_ready_pct"] == pytest.approx(current_error_pct(PULSE_RISE + 300e-9), rel=0.01)
    assert values["vbase_err_ready_mv"] == pytest.approx(20 * math.exp(-3), rel=0.01)
    assert values["ready_rises"] == 1
    assert values["gclk_edges_ready"] == 0


def test_clock_spikes_cancel_in_whole_periods(tmp_path):
    with_spikes = figures(run_post(tmp_path, low_pulse_trace(current_excess=0.0)))
    assert with_spikes["idd_err_ready_pct"] < 0.02


def test_errors_from_400_ns_when_ready_is_late(tmp_path):
    values = figures(run_post(tmp_path, low_pulse_trace(ready_back=PULSE_RISE + 450e-9)))
    assert values["gain_ready_ns"] == pytest.approx(450.0, abs=0.01)
    assert values["idd_err_ready_pct"] == pytest.approx(current_error_pct(PULSE_RISE + 400e-9 - EDGE / 2),
                                                        rel=0.01)
    assert values["vbase_err_ready_mv"] == pytest.approx(20 * math.exp(-4), rel=0.01)


@pytest.mark.parametrize("early, late", [(0.5, (0.002, 0.2e-3)), (0.05, (0.03, 3e-3))])
def test_worst_bias_error_early_or_late(tmp_path, early, late):
    values = figures(run_post(tmp_path, low_pulse_trace(current_excess=early, base_excess=early * 40e-3,
                                                        plateau=late)))
    early_current = current_error_pct(PULSE_RISE + 300e-9, early)
    early_base = early * 40 * math.exp(-3)
    assert values["idd_err_ready_pct"] == pytest.approx(max(early_current, late[0] * 100), rel=0.01)
    assert values["vbase_err_ready_mv"] == pytest.approx(max(early_base, late[1] * 1e3), rel=0.01)


def test_late_ready_fall(tmp_path):
    values = figures(run_post(tmp_path, low_pulse_trace(ready_fall=PULSE_FALL + 7e-9)))
    assert values["ready_fall_ns"] == pytest.approx(7.0, abs=0.01)


def test_early_ready_from_the_bypass_delay(tmp_path):
    values = figures(run_post(tmp_path, low_pulse_trace(glitch=PULSE_RISE + 12e-9)))
    assert values["ready_rises"] == 2
    assert values["gain_ready_ns"] == pytest.approx(12.0, abs=0.01)


def test_low_pulse_with_ready_low_at_the_fall_fails(tmp_path):
    columns = low_pulse_trace()
    columns["v(ready)"] = np.where(columns["time"] < PULSE_RISE, 0.0, columns["v(ready)"])
    result = run_post(tmp_path, columns)
    assert result.returncode != 0
    assert "ready is not high" in result.stderr


def test_low_pulse_with_ready_that_never_falls_fails(tmp_path):
    columns = low_pulse_trace()
    columns["v(ready)"] = np.clip(step(columns["time"], 300e-9), 0, VDD)
    assert run_post(tmp_path, columns).returncode != 0


def test_low_pulse_that_ends_soon_after_ready_fails(tmp_path):
    time = PULSE_TIME[PULSE_TIME <= PULSE_RISE + 450e-9]
    result = run_post(tmp_path, low_pulse_trace(time=time))
    assert result.returncode != 0
    assert "too soon" in result.stderr


def test_low_pulse_without_ibias_column_fails(tmp_path):
    columns = low_pulse_trace()
    del columns["i(vibias)"]
    assert run_post(tmp_path, columns).returncode != 0


def test_low_pulse_with_reversed_supply_current_fails(tmp_path):
    columns = low_pulse_trace()
    columns["i(vsupply)"] = -columns["i(vsupply)"]
    result = run_post(tmp_path, columns)
    assert result.returncode != 0
    assert "not positive" in result.stderr


# gain high for 5 ns in bypass

HIGH_RISE = FALL + 60e-9
HIGH_FALL = HIGH_RISE + 5e-9
HIGH_STOP = HIGH_FALL + 60e-9


def high_pulse_trace(ready_bypass=HIGH_FALL + 10e-9, ready_fall=HIGH_RISE + 0.3e-9, overshoot=1.0,
                     bypass_gain=0.5, stop=HIGH_STOP):
    """Bypass entered at FALL and ready 10 ns later, then gain high from HIGH_RISE to HIGH_FALL.
    The tone runs from 10 ns before HIGH_FALL, and from HIGH_FALL the path's gain carries a
    decaying excess of overshoot times its final value."""
    tone_start = HIGH_FALL - 10e-9
    tone_time = np.arange(tone_start, tone_start + 68e-9, 1 / (FREQUENCY * 64))
    time = np.unique(np.concatenate([np.arange(0, stop, 0.5e-9), tone_time[tone_time < stop], [stop]]))
    source = TONE * np.sin(2 * np.pi * FREQUENCY * time) * (time >= tone_start)
    since = np.clip(time - HIGH_FALL, 0, None)
    gain = np.where(time < HIGH_FALL, 3.0, bypass_gain * (1 + overshoot * np.exp(-since / TAU)))
    gain_pin = step(time, FALL, rising=False) + step(time, HIGH_RISE) - step(time, HIGH_FALL)
    ready = (step(time, 50e-9) - step(time, FALL + 0.5e-9) + step(time, FALL + 10e-9)
             - step(time, ready_fall) + step(time, ready_bypass))
    return with_bias({"time": time, "v(en)": step(time, 5e-9), "v(gain)": gain_pin,
                      "v(ready)": np.clip(ready, 0, VDD), "v(source)": source, "v(rfout)": gain * source / 2,
                      "v(xdut.xmacro.xctrl.gclk)": np.zeros_like(time)}, pulse=2)


HIGH_PULSE_FIGURES = {"ready_fall_ns", "bypass_ready_ns", "bypass_settle_ns", "bypass_ready_err_db",
                      "bypass_gain_db", "ready_rises", "gclk_edges_ready"}


def test_high_pulse_known_answer(tmp_path):
    values = printed_figures(run_post(tmp_path, high_pulse_trace()), HIGH_PULSE_FIGURES)
    assert values["ready_fall_ns"] == pytest.approx(0.3, abs=0.01)
    assert values["bypass_ready_ns"] == pytest.approx(10.0, abs=0.05)
    assert values["bypass_settle_ns"] == pytest.approx(settle_ns(1.0), abs=0.5)
    first_period = (math.ceil(10e-9 * FREQUENCY) + 0.5) / FREQUENCY
    assert values["bypass_ready_err_db"] == pytest.approx(20 * math.log10(1 + math.exp(-first_period / TAU)),
                                                          abs=0.01)
    assert values["bypass_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.02)
    assert values["ready_rises"] == 1


def test_high_pulse_late_ready_and_late_fall(tmp_path):
    values = figures(run_post(tmp_path, high_pulse_trace(ready_bypass=HIGH_FALL + 40e-9,
                                                         ready_fall=HIGH_FALL + 1e-9)))
    assert values["ready_fall_ns"] == pytest.approx(6.0, abs=0.01)
    assert values["bypass_ready_ns"] == pytest.approx(40.0, abs=0.05)
    assert values["bypass_ready_err_db"] < 0.01


def test_high_pulse_with_ready_low_at_the_rise_fails(tmp_path):
    result = run_post(tmp_path, high_pulse_trace(ready_fall=FALL + 5e-9))
    assert result.returncode != 0
    assert "ready is not high" in result.stderr


def test_high_pulse_that_ends_inside_the_tone_fails(tmp_path):
    assert run_post(tmp_path, high_pulse_trace(stop=HIGH_FALL + 40e-9)).returncode != 0


def test_pulse_case_without_its_pulse_fails(tmp_path):
    columns = trace()
    columns["gain_pulse"] = np.full_like(columns["time"], 2.0)
    assert run_post(tmp_path, columns).returncode != 0


@pytest.mark.parametrize("value", [3.0, 0.5, -1.0])
def test_unknown_pulse_case_fails(tmp_path, value):
    columns = trace()
    columns["gain_pulse"] = np.full_like(columns["time"], value)
    result = run_post(tmp_path, columns)
    assert result.returncode != 0
    assert "gain_pulse" in result.stderr


def test_mixed_pulse_case_fails(tmp_path):
    columns = trace()
    columns["gain_pulse"] = (columns["time"] > 200e-9).astype(float)
    assert run_post(tmp_path, columns).returncode != 0


def test_missing_pulse_column_fails(tmp_path):
    columns = trace()
    del columns["gain_pulse"]
    assert run_post(tmp_path, columns).returncode != 0

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import golrin_model as model  # noqa: E402
import model_bench  # noqa: E402
from golrin_model import BOLTZMANN, T0  # noqa: E402

KT0 = 4 * BOLTZMANN * T0


def correlated_sources():
    # Rn 20 ohm, Zopt 30+j40 ohm, Fmin 1.3
    return model.NoiseSources.from_noise_parameters(1.3, 20.0, 1 / complex(30, 40))


# Reference device of Noise in Integrated Circuits, Chapter 1, section 1.9.2

def test_reference_device_at_t0():
    device = model.bipolar_noise(1e-3, 100, 50, T0)
    vt = BOLTZMANN * T0 / model.CHARGE
    assert device.veq2 == pytest.approx(KT0 * (50 + vt / 2e-3), rel=1e-12)
    assert device.ieq2 == pytest.approx(2 * model.CHARGE * 1e-3 / 100, rel=1e-12)
    assert device.zopt.real == pytest.approx(math.sqrt(device.veq2 / device.ieq2), rel=1e-12)
    assert device.zopt.real == pytest.approx(559.0, abs=0.5)
    assert device.zopt.real == pytest.approx(570, rel=0.025)
    assert device.zopt.imag == pytest.approx(0, abs=1e-9)
    assert device.fmin == pytest.approx(1.2236, abs=2e-4)
    assert model.to_db(device.fmin) == pytest.approx(0.87, abs=0.01)


def test_reference_device_at_room_temperature():
    # The text quotes 570 ohm with its thermal voltage at 300 K.
    device = model.bipolar_noise(1e-3, 100, 50, 300.0)
    assert device.zopt.real == pytest.approx(570.4, abs=0.5)


def test_fmin_of_uncorrelated_sources():
    device = model.bipolar_noise(1e-3, 100, 50)
    assert device.fmin == pytest.approx(1 + math.sqrt(device.veq2 * device.ieq2) / (2 * BOLTZMANN * T0), rel=1e-12)
    assert device.noise_factor(device.zopt) == pytest.approx(device.fmin, rel=1e-12)
    assert device.noise_factor(2 * device.zopt) > device.fmin


# Decibels and noise temperature

def test_factor_of_two():
    assert model.to_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert model.noise_temperature(2.0) == pytest.approx(290.0, abs=1e-9)
    assert model.from_db(3.0103) == pytest.approx(2.0, abs=1e-4)
    assert model.noise_factor_from_temperature(290.0) == pytest.approx(2.0, abs=1e-12)


def test_noise_temperature_scales():
    assert model.noise_temperature(1.5) == pytest.approx(145.0)
    assert model.noise_temperature(1.0) == 0.0


# F against the source

@pytest.mark.parametrize("detune", [complex(15, 0), complex(-15, 0), complex(0, 25), complex(0, -25)])
def test_detuned_source(detune):
    sources = correlated_sources()
    zs = sources.zopt + detune
    ys = 1 / zs
    expected = sources.fmin + sources.rn / ys.real * abs(ys - sources.yopt) ** 2
    assert sources.noise_factor(zs) == pytest.approx(expected, rel=1e-12)
    assert sources.noise_factor(zs) > sources.fmin + 1e-3


def test_optimum_is_where_it_is_claimed():
    sources = correlated_sources()
    assert sources.zopt.real == pytest.approx(30, rel=1e-12)
    assert sources.zopt.imag == pytest.approx(40, rel=1e-12)
    assert sources.noise_factor(complex(30, 40)) == pytest.approx(1.3, rel=1e-12)
    # the conjugate source is far off, so a swapped sign of Bopt shows
    assert sources.noise_factor(complex(30, -40)) > 2.0


def test_noise_factor_from_sources():
    # veq only: F = 1 + Rn |Ys|^2 / Gs = 1 + Rn / Rs for a real source
    sources = model.NoiseSources(KT0 * 10, 0.0)
    assert sources.noise_factor(50) == pytest.approx(1.2, rel=1e-12)
    # ieq only: F = 1 + Gu / Gs
    sources = model.NoiseSources(0.0, KT0 / 500)
    assert sources.noise_factor(50) == pytest.approx(1.1, rel=1e-12)


# Conversions

def test_round_trip():
    sources = model.NoiseSources(KT0 * 12.0, KT0 / 80.0, KT0 * complex(0.05, -0.08))
    back = model.NoiseSources.from_noise_parameters(sources.fmin, sources.rn, sources.yopt)
    assert back.veq2 == pytest.approx(sources.veq2, rel=1e-12)
    assert back.ieq2 == pytest.approx(sources.ieq2, rel=1e-12)
    assert back.correlation.real == pytest.approx(sources.correlation.real, rel=1e-12)
    assert back.correlation.imag == pytest.approx(sources.correlation.imag, rel=1e-12)


def test_record_round_trip():
    sources = correlated_sources()
    record = {"fmin_db": model.to_db(sources.fmin), "rn_ohm": sources.rn,
              "zopt_re_ohm": sources.zopt.real, "zopt_im_ohm": sources.zopt.imag}
    back = model.NoiseSources.from_record(record)
    assert back.fmin == pytest.approx(1.3, rel=1e-12)
    assert back.rn == pytest.approx(20.0, rel=1e-12)
    assert back.zopt.imag == pytest.approx(40, rel=1e-12)


def test_fit_recovers_sources():
    sources = correlated_sources()
    zs = np.array([complex(20, 0), complex(80, 10), complex(30, 60), complex(10, -20), complex(50, 40), complex(25, 90)])
    factors = [sources.noise_factor(z) for z in zs]
    fitted, residual = model.fit_noise_sources(zs, factors)
    assert fitted.veq2 == pytest.approx(sources.veq2, rel=1e-9)
    assert fitted.ieq2 == pytest.approx(sources.ieq2, rel=1e-9)
    assert abs(fitted.correlation - sources.correlation) < 1e-9 * abs(sources.correlation)
    assert residual < 1e-9


def test_fit_reports_inconsistent_data():
    sources = correlated_sources()
    zs = np.array([complex(20, 0), complex(80, 10), complex(30, 60), complex(10, -20), complex(50, 40), complex(25, 90)])
    factors = [sources.noise_factor(z) for z in zs]
    factors[2] *= 1.05
    *_, residual = model.fit_noise_sources(zs, factors)
    assert residual > 1e-3


# Cascades

@pytest.mark.parametrize("reactance", [30.0, -30.0])
def test_lossless_series_element_shifts_source(reactance):
    core = model.TwoPort(np.eye(2), correlated_sources())
    cascade = model.series_element(complex(0, reactance), 350.0).then(core)
    for zs in (complex(50, 0), complex(20, -10)):
        assert cascade.noise_factor(zs) == pytest.approx(core.noise_factor(zs + 1j * reactance), rel=1e-12)


@pytest.mark.parametrize("temperature", [T0, 2 * T0])
def test_lossy_series_element_follows_friis(temperature):
    # F = F1 + (F2 - 1) / Ga with F1 = 1 + R T / (Rs T0) and Ga = Rs / (Rs + R)
    resistance, rs = 5.0, 50.0
    core = model.TwoPort(np.eye(2), correlated_sources())
    cascade = model.series_element(resistance, temperature).then(core)
    first = 1 + resistance * temperature / (rs * T0)
    expected = first + (core.noise_factor(rs + resistance) - 1) * (rs + resistance) / rs
    assert cascade.noise_factor(rs) == pytest.approx(expected, rel=1e-12)


def lpad_s(r1, r2, z0=50.0):
    """S of a series r1 followed by a shunt r2, from its chain matrix written out by hand."""
    a, b, c, d = 1 + r1 / r2, r1, 1 / r2, 1.0
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


def test_passive_network_matches_its_elements():
    temperature = 250.0
    measured = model.passive_network(lpad_s(10.0, 1000.0), temperature)
    elements = model.series_element(10.0, temperature).then(model.shunt_element(1e-3, temperature))
    assert np.allclose(measured.abcd, elements.abcd, rtol=1e-12, atol=1e-15)
    for zs in (50.0, complex(100, 30)):
        assert measured.noise_factor(zs) == pytest.approx(elements.noise_factor(zs), rel=1e-10)


@pytest.mark.parametrize("z", [complex(5, 30), complex(5, -300), 5.0])
def test_series_network_from_s_parameters(z):
    # Series elements alone have no ieq, so F = 1 + R T / (Rs T0) from any source.
    s = model.s_from_abcd(np.array([[1, z], [0, 1]]))
    network = model.passive_network(s, 2 * T0)
    assert network.noise_factor(50.0) == pytest.approx(1.2, rel=1e-9)
    assert network.noise_factor(complex(20, 40)) == pytest.approx(1.5, rel=1e-9)
    cascade = network.then(model.passive_network(s, 2 * T0))
    assert cascade.noise_factor(50.0) == pytest.approx(1.4, rel=1e-9)
    assert cascade.abcd[0, 1] == pytest.approx(2 * z, rel=1e-9)


def test_chain_correlation_short_of_positive_fails():
    # clipped only within rounding, so an ieq^2 of -1e-5 of the scale is still an error
    with pytest.raises(ValueError):
        model.NoiseSources.from_chain_correlation(np.array([[1e-20, 0], [0, -1e-25]]))


def test_lpad_known_optimum():
    # Ropt = sqrt(R1 (R1 + R2)), Fmin = 1 + 2 R1/R2 + 2 Ropt/R2, Rn = R1 (R1 + R2)/R2
    lpad = model.passive_network(lpad_s(10.0, 1000.0), T0)
    assert lpad.noise.zopt.real == pytest.approx(math.sqrt(10 * 1010), rel=1e-9)
    assert lpad.noise.zopt.imag == pytest.approx(0, abs=1e-6)
    assert lpad.noise.fmin == pytest.approx(1 + 0.02 + 2 * math.sqrt(10 * 1010) / 1000, rel=1e-9)
    assert lpad.noise.rn == pytest.approx(10.1, rel=1e-9)


def test_fitted_core_takes_the_series_back_out():
    core = model.passive_network(lpad_s(10.0, 1000.0), T0)
    series = complex(5, 20)
    measured = model.s_from_abcd(np.array([[1, series], [0, 1]]) @ core.abcd)
    zs = [complex(20, 0), complex(80, 10), complex(30, 60), complex(10, -20), complex(50, 40)]
    factors = [core.noise_factor(z) for z in zs]
    fitted, _ = model.fitted_core(measured, zs, factors, series)
    assert np.allclose(fitted.abcd, core.abcd, rtol=1e-10, atol=1e-14)


def test_s_parameters_round_trip():
    s = np.array([[0.2 - 0.5j, 0.01 + 0.004j], [-4.5 + 3.4j, -0.2 + 0.3j]])
    assert np.allclose(model.s_from_abcd(model.abcd_from_s(s)), s, rtol=1e-12, atol=1e-14)


def test_s21_of_a_series_resistor():
    # S21 = 2 z0 / (2 z0 + R)
    network = model.series_element(50.0, T0)
    assert network.s21_db() == pytest.approx(20 * math.log10(100 / 150), rel=1e-12)


def test_output_source_impedance():
    network = model.series_element(complex(5, 30), T0).then(model.shunt_element(1e-3, T0))
    expected = 1 / (1 / complex(55, 30) + 1e-3)
    assert network.output_source_impedance(50) == pytest.approx(expected, rel=1e-12)


def test_prediction_splits_mismatch_and_input_loss():
    core = model.TwoPort(np.eye(2), correlated_sources())
    lossless = model.series_element(complex(0, 40), T0)
    prediction = model.predict(lossless, core, 30.0)
    assert prediction.source_at_core == pytest.approx(complex(30, 40))
    assert prediction.nf_mismatch_db == pytest.approx(0, abs=1e-9)
    assert prediction.nf_input_db == pytest.approx(0, abs=1e-9)
    assert prediction.nf_db == pytest.approx(model.to_db(1.3), rel=1e-12)
    assert prediction.te_k == pytest.approx(0.3 * T0, rel=1e-12)


# Garbled input

@pytest.mark.parametrize("record", [
    {"rn_ohm": 20, "zopt_re_ohm": 30, "zopt_im_ohm": 40},
    {"fmin_db": "low", "rn_ohm": 20, "zopt_re_ohm": 30, "zopt_im_ohm": 40},
    {"fmin_db": 1.1, "rn_ohm": -20, "zopt_re_ohm": 30, "zopt_im_ohm": 40},
    {"fmin_db": 1.1, "rn_ohm": 20, "zopt_re_ohm": -30, "zopt_im_ohm": 40},
    {"fmin_db": float("nan"), "rn_ohm": 20, "zopt_re_ohm": 30, "zopt_im_ohm": 40},
    {"fmin_db": 1.1, "rn_ohm": None, "zopt_re_ohm": 30, "zopt_im_ohm": 40},
])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        model.NoiseSources.from_record(record)


@pytest.mark.parametrize("zs, factors", [
    ([complex(50, 0)] * 3, [2.0] * 3),
    ([50, 20, 100, complex(20, 20), 70], [2.0] * 4),
    ([[50, 20], [100, complex(20, 20)]], [[2.0, 2.0], [2.0, 2.0]]),
    ([50, -10, 100, complex(20, 20)], [2.0] * 4),
    ([50, 10, 100, complex(20, 20)], [2.0, float("nan"), 2.0, 2.0]),
    ([50, 10, 100, complex(20, 20)], [2.0, "two", 2.0, 2.0]),
    ([50, 10, 100, complex(20, 20)], [2.0, 0.5, 2.0, 2.0]),
])
def test_garbled_fit_table_fails(zs, factors):
    with pytest.raises(ValueError):
        model.fit_noise_sources(zs, factors)


@pytest.mark.parametrize("make", [
    lambda: model.NoiseSources(float("nan"), 1e-24),
    lambda: model.NoiseSources(-1e-19, 1e-24),
    lambda: model.NoiseSources(1e-19, 1e-24, complex(1e-21, 0)),
    lambda: model.NoiseSources.from_noise_parameters(0.9, 10, 0.02),
    lambda: model.NoiseSources.from_noise_parameters(3.0, 1, 0.02),
    lambda: model.series_element(-5.0, T0),
    lambda: model.shunt_element(-1e-3, T0),
    lambda: model.series_element(5.0, -10),
    lambda: model.TwoPort(np.eye(3), correlated_sources()),
    lambda: model.passive_network(np.array([[0, 0], [2.0, 0]]), T0),
    lambda: model.bipolar_noise(1e-3, 100, -50),
    lambda: correlated_sources().noise_factor(complex(0, 50)),
    lambda: model.to_db(0.0),
])
def test_garbled_model_input_fails(make):
    with pytest.raises(ValueError):
        make()


# Bench: decks and output

def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench's decks can't be checked")
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    model_bench.check_log(log)
    return log


def test_bench_fits_a_known_lpad(tmp_path):
    # The bench's own ports, terminations and noise runs on a 10 ohm and 1 kohm L-pad at 290 K
    body = "\n".join([CASES.joinpath("lpad.cir").read_text(), *model_bench.fit_ports(),
                      *model_bench.fit_control(), ".end"])
    run_ngspice("* L-pad through the bench's fit\n" + body, tmp_path)
    frequencies = model_bench.FREQUENCIES
    index = model_bench.spot_index(frequencies)
    s = model_bench.read_s(tmp_path / "core_s.txt", frequencies)
    noise = [model_bench.read_noise(tmp_path / f"core_noise_{run}.txt", frequencies)
             for run in range(1, len(model_bench.TERMINATIONS) + 1)]
    zs = np.array([model_bench.termination_impedance(t, model_bench.FREQUENCY) for t in model_bench.TERMINATIONS])
    factors = model_bench.noise_factor(np.array([vn[index] for vn in noise]), zs)
    series = model_bench.termination_impedance((model_bench.SP_RESISTANCE, *model_bench.TERMINATIONS[0][1:]),
                                               model_bench.FREQUENCY)
    core, residual = model.fitted_core(s[index], zs, factors, series)

    assert residual < 1e-4
    assert core.noise.zopt.real == pytest.approx(math.sqrt(10 * 1010), rel=1e-3)
    assert core.noise.zopt.imag == pytest.approx(0, abs=0.1)
    assert core.noise.fmin == pytest.approx(1 + 0.02 + 2 * math.sqrt(10 * 1010) / 1000, rel=1e-4)
    assert core.noise.rn == pytest.approx(10.1, rel=1e-3)
    # S21 into 50 ohm: 2 (1000 || 50) / (50 + 10 + 1000 || 50)
    shunt = 1000 * 50 / 1050
    assert abs(s[index, 1, 0]) == pytest.approx(2 * shunt / (60 + shunt), rel=1e-4)
    assert core.s21_db() == pytest.approx(20 * math.log10(2 * shunt / (60 + shunt)), abs=1e-3)
    # the same L-pad from its S-parameters alone, at its temperature
    network = model.passive_network(s[index], T0)
    assert network.noise_factor(zs[0]) == pytest.approx(factors[0], rel=1e-4)


def test_termination_impedance():
    # 30 ohm, 2 nH and 1 uF at 2.44 GHz
    omega = 2 * math.pi * 2.44e9
    z = model_bench.termination_impedance((30.0, 2e-9, 1e-6), 2.44e9)
    assert z == pytest.approx(complex(30, omega * 2e-9 - 1 / (omega * 1e-6)), rel=1e-12)
    assert z.imag == pytest.approx(30.66, abs=0.01)


def test_noise_factor_of_a_matched_source():
    vn = math.sqrt(KT0 * 50)
    assert model_bench.noise_factor(vn, 50) == pytest.approx(2.0, rel=1e-12)
    assert model_bench.noise_factor(vn, complex(100, 80)) == pytest.approx(1.5, rel=1e-12)


def write(path, text):
    path.write_text(text)
    return path


GOOD_TABLE = (" frequency         s_1_1             s_1_1             inoise_spectrum  \n"
              " 1.0000000000e+09  1.0000000000e-01 -2.0000000000e-01  3.0000000000e-10 \n"
              " 2.0000000000e+09  4.0000000000e-01  5.0000000000e-01  6.0000000000e-10 \n")


def test_read_table_pairs_complex_columns(tmp_path):
    table = model_bench.read_table(write(tmp_path / "t.txt", GOOD_TABLE), ["s_1_1", "inoise_spectrum"], [1e9, 2e9])
    assert table["s_1_1"] == pytest.approx(np.array([0.1 - 0.2j, 0.4 + 0.5j]))
    assert table["inoise_spectrum"] == pytest.approx(np.array([3e-10, 6e-10]))


@pytest.mark.parametrize("text, names, frequencies", [
    (GOOD_TABLE.replace("5.0000000000e-01", "nan"), ["s_1_1"], [1e9, 2e9]),
    (GOOD_TABLE.replace("5.0000000000e-01", "five"), ["s_1_1"], [1e9, 2e9]),
    (GOOD_TABLE.replace(" 6.0000000000e-10", ""), ["s_1_1"], [1e9, 2e9]),
    (GOOD_TABLE, ["s_2_1"], [1e9, 2e9]),
    (GOOD_TABLE, ["s_1_1"], [1e9, 2e9, 3e9]),
    (GOOD_TABLE, ["s_1_1"], [1e9, 2.1e9]),
    (GOOD_TABLE.replace(" frequency ", " time      "), ["s_1_1"], [1e9, 2e9]),
    (GOOD_TABLE.splitlines()[0] + "\n", ["s_1_1"], [1e9, 2e9]),
    ("", ["s_1_1"], [1e9, 2e9]),
])
def test_garbled_table_fails(tmp_path, text, names, frequencies):
    with pytest.raises(ValueError):
        model_bench.read_table(write(tmp_path / "t.txt", text), names, frequencies)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.read_table(tmp_path / "absent.txt", ["s_1_1"], [1e9])


def test_negative_noise_fails(tmp_path):
    text = " frequency         inoise_spectrum  \n 1.0e+09  -3.0e-10 \n"
    with pytest.raises(ValueError):
        model_bench.read_noise(write(tmp_path / "n.txt", text), [1e9])


LOG = """
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node q.xcore.x126.qnpn13g2#collCI
Note: Dynamic gmin stepping completed
No. of Data Rows : 1
ic_ma = 5.04725
ic_fit_ma = 5.04725
"""


def test_figures_of_a_log():
    model_bench.check_log(LOG)
    assert model_bench.figures(LOG, ["ic_ma", "ic_fit_ma"]) == {"ic_ma": 5.04725, "ic_fit_ma": 5.04725}


@pytest.mark.parametrize("log", [LOG.replace("ic_ma = 5.04725", ""), LOG.replace("5.04725\nic_fit", "nan\nic_fit")])
def test_missing_figure_fails(log):
    with pytest.raises(ValueError):
        model_bench.figures(log, ["ic_ma", "ic_fit_ma"])


@pytest.mark.parametrize("line", ["Error: no such parameter l.", "doAnalyses: iteration limit reached",
                                  "noise simulation(s) aborted", "Error: no such vector inoise_spectrum"])
def test_failed_simulation_fails(line):
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log(LOG + line + "\n")


def test_spot_index():
    assert model_bench.FREQUENCIES[model_bench.spot_index(model_bench.FREQUENCIES)] == pytest.approx(2.44e9)
    with pytest.raises(ValueError):
        model_bench.spot_index(np.array([2.3e9, 2.5e9]))


def matched_attenuator(loss_db):
    through = 10 ** (-loss_db / 20)
    return np.array([[0, through], [through, 0]], dtype=complex)


def spot_rows(nf_model, nf_transistor, residual=1e-6, bypass_loss_db=3.0, nf_bypass_transistor=3.0):
    prediction = model.Prediction(nf_db=nf_model, te_k=100.0, s21_db=16.0, core_fmin_db=0.7,
                                  core_zopt=complex(35, 46), core_rn=7.0, source_at_core=complex(55, 45),
                                  nf_mismatch_db=0.06, nf_input_db=0.45)
    bypass = model.passive_network(matched_attenuator(bypass_loss_db), model.T0)
    return [{"frequency": 2.44e9, "prediction": prediction, "nf_transistor_db": {50.0: nf_transistor},
             "residual": residual, "s21_transistor_db": 16.1, "bypass": bypass,
             "nf_bypass_transistor_db": nf_bypass_transistor}]


def test_bypass_attenuator_at_t0_has_its_loss_as_nf():
    values = model_bench.spot_figures(spot_rows(1.2, 1.2, bypass_loss_db=3.0), {"ic_ma": 5.0})
    assert values["nf_bypass_model_db"] == pytest.approx(3.0, abs=1e-9)
    assert values["s21_bypass_model_db"] == pytest.approx(-3.0, abs=1e-9)


def test_hot_attenuator_adds_its_temperature():
    # F = 1 + (T / T0)(L - 1) for a matched attenuator of loss L at T
    loss = 10 ** (6.0 / 10)
    network = model.passive_network(matched_attenuator(6.0), 358.15)
    assert network.noise_factor(50.0) == pytest.approx(1 + 358.15 / model.T0 * (loss - 1), rel=1e-9)


@pytest.mark.parametrize("loss_db, transistor", [(3.0, 3.5), (3.5, 3.0)])
def test_bypass_error_in_both_orders(loss_db, transistor):
    values = model_bench.spot_figures(spot_rows(1.2, 1.2, bypass_loss_db=loss_db,
                                                nf_bypass_transistor=transistor), {"ic_ma": 5.0})
    assert values["nf_bypass_err_db"] == pytest.approx(0.5, abs=1e-9)
    assert values["nf_bypass_transistor_db"] == transistor


@pytest.mark.parametrize("nf_model, nf_transistor", [(1.2, 1.5), (1.5, 1.2)])
def test_error_in_both_orders(nf_model, nf_transistor):
    values = model_bench.spot_figures(spot_rows(nf_model, nf_transistor), {"ic_ma": 5.0})
    assert values["nf_err_db"] == pytest.approx(0.3, rel=1e-9)
    assert values["nf_model_db"] == nf_model
    assert values["nf_transistor_db"] == nf_transistor


def test_poor_fit_fails():
    with pytest.raises(ValueError):
        model_bench.spot_figures(spot_rows(1.2, 1.2, residual=0.05), {"ic_ma": 5.0})


# Bench: netlist

TOP_CASE = CASES.joinpath("golrin_top.spice").read_text()
CASE_PORTS = ["vdd", "vss", "rfin", "rfout", "ibias", "tap", "base", "emit", "drain", "bias_on"]


def cells_netlist(*names):
    return "\n".join((ROOT / "cells" / name).read_text() for name in names)


def test_ports_of_a_continued_subckt_line():
    assert model_bench.ports_of(TOP_CASE, "golrin_analog") == CASE_PORTS


@pytest.mark.parametrize("text", [
    TOP_CASE.replace(".ends golrin_analog", ""),
    TOP_CASE.replace("+ emit drain bias_on", "+ emit drain tap"),
    TOP_CASE.replace("golrin_analog vdd vss rfin rfout ibias tap base\n+ emit drain bias_on", "golrin_analog"),
    TOP_CASE.replace("golrin_analog vdd", "golrin_analog_x vdd"),
])
def test_garbled_analog_ports_fail(text):
    with pytest.raises(ValueError):
        model_bench.ports_of(text, "golrin_analog")


def test_coils_of_a_known_top():
    coils = model_bench.top_coils(TOP_CASE, CASE_PORTS)
    assert coils["xl1"].pins == ("tap", "base")
    assert coils["xl2"].pins == ("vss", "emit")
    assert coils["xl3"].pins == ("vdd", "drain")
    assert coils["xl1"].inductance == pytest.approx(2.7e-9, rel=1e-12)
    assert coils["xl2"].inductance == pytest.approx(0.45e-9, rel=1e-12)
    assert coils["xl3"].inductance == pytest.approx(1.5e-9, rel=1e-12)
    assert coils["xl2"].line({"vss": "0"}) == "xl2 0 emit golrin_coil l=4.5e-10"


def test_coils_of_the_design():
    analog = model_bench.ports_of(cells_netlist("golrin_analog.spice"), "golrin_analog")
    coils = model_bench.top_coils(cells_netlist("golrin.spice", "golrin_macro.spice"), analog)
    assert {name: set(coil.pins) for name, coil in coils.items()} == \
        {"xl1": {"tap", "base"}, "xl2": {"emit", "vss"}, "xl3": {"vdd", "drain"}}
    assert all(coil.inductance > 0 for coil in coils.values())


@pytest.mark.parametrize("old, new", [
    ("xl2 vss pin_emit golrin_coil l=450p\n", ""),
    ("xl1 pin_tap", "xl1 pin_tap pin_base golrin_coil l=2.7n\nxl1 pin_tap"),
    ("xl1 pin_tap pin_base", "xl1 pin_tap pin_emit"),
    ("xl3 vdd pin_drain", "xl3 vss pin_drain"),
    ("xl3 vdd pin_drain golrin_coil", "xl3 vdd pin_drain golrin_inductor"),
    ("l=2.7n", "l=2.7x"),
    ("l=2.7n", "l=-2.7n"),
    ("l=2.7n", "l=0"),
    ("l=2.7n", "l={l_base}"),
    ("l=2.7n", "l="),
    ("l=2.7n", ""),
    ("l=2.7n", "l=2.7n q=10"),
    ("l=2.7n", "l=2.7n l=2.7n"),
    ("+ macro_emit macro_drain bias_on golrin_analog", "+ macro_emit macro_drain golrin_analog"),
    ("+ macro_emit macro_drain bias_on", "+ macro_drain macro_emit bias_on"),
    ("xanalog", "*xanalog"),
    ("xanalog", "xanalog2 vdd vss rfin rfout ibias macro_tap macro_base macro_emit macro_drain bias_on "
                "golrin_analog\nxanalog"),
    ("+ pin_emit pin_drain en golrin_macro", "+ pin_emit pin_drain golrin_macro"),
    ("+ pin_emit pin_drain en", "+ pin_drain pin_emit en"),
    ("xmacro", "*xmacro"),
    (".ends golrin_macro\n", ""),
    (".subckt golrin_macro", ".subckt golrin_block"),
    (".subckt golrin vdd", ".subckt golrin_top vdd"),
    (".subckt golrin vdd vss", ".subckt golrin vdd ground"),
    (".ends golrin\n", ""),
    (".ends golrin\n", ".ends golrin_top\n"),
])
def test_garbled_top_fails(old, new):
    text = TOP_CASE.replace(old, new, 1)
    assert text != TOP_CASE
    with pytest.raises(ValueError):
        model_bench.top_coils(text, CASE_PORTS)


TOP_CASE_58 = CASES.joinpath("golrin_top_58.spice").read_text()
CASE_PORTS_58 = ["vdd", "vss", "rfin_58", "rfout_58", "ibias", "tap_58", "base_58", "emit_58", "drain_58", "bias_on"]


def test_coils_and_wiring_of_a_known_58_top():
    coils = model_bench.top_coils(TOP_CASE_58, CASE_PORTS_58, model_bench.CHANNEL_58)
    assert {name: coil.ends for name, coil in coils.items()} == {
        "xl1": ("base_58", "tap_58"), "xl2": ("emit_58", "vss"), "xl3": ("drain_58", "vdd")}
    assert coils["xl1"].inductance == pytest.approx(0.9e-9, rel=1e-12)
    assert coils["xl2"].line({"vss": "0"}).splitlines() == [
        "xl2 xl2_emit_coil xl2_emit_return golrin_coil_58 l=1.2e-10",
        "lw_emit emit_58 xl2_emit_coil 4e-11",
        "lw_return xl2_emit_return 0 1.5e-11"]
    assert coils["xl1"].line().splitlines() == ["xl1 tap_58 xl1_base_wire golrin_coil_58 l=9e-10",
                                                "lw_base xl1_base_wire base_58 2.5e-11"]
    assert coils["xl3"].wiring == ()


def test_coils_of_the_58_design():
    channel = model_bench.CHANNEL_58
    analog = model_bench.ports_of(cells_netlist("golrin_analog_58.spice"), "golrin_analog_58")
    coils = model_bench.top_coils(model_bench.top_level(channel), analog, channel)
    assert {name: set(coil.ends) for name, coil in coils.items()} == \
        {"xl1": {"tap_58", "base_58"}, "xl2": {"emit_58", "vss"}, "xl3": {"vdd", "drain_58"}}
    assert len(coils["xl1"].wiring) == 1 and len(coils["xl2"].wiring) == 2
    assert all(value > 0 for coil in coils.values() for _, _, value in coil.wiring)


@pytest.mark.parametrize("old, new", [
    ("lw_base base_wire pin_base 25p", "lw_base base_wire pin_emit 25p"),
    ("lw_base base_wire pin_base 25p", "rw_base base_wire pin_base 25m"),
    ("lw_base base_wire pin_base 25p", "lw_base base_wire pin_base 25p\ncw_base base_wire vss 10f"),
    ("lw_base base_wire pin_base 25p", "lw_base base_wire pin_base -25p"),
    ("lw_base base_wire pin_base 25p", "lw_base base_wire pin_base"),
    ("lw_return emit_return vss 15p", "lw_return emit_return en 15p"),
    ("lw_return emit_return vss 15p", ""),
    ("xl2 emit_coil emit_return golrin_coil_58", "xl2 emit_coil emit_return golrin_coil"),
    ("xl3 vdd pin_drain golrin_coil_58", "xl3 vdd base_wire golrin_coil_58"),
    ("xanalog", "*xanalog"),
])
def test_garbled_58_top_fails(old, new):
    text = TOP_CASE_58.replace(old, new, 1)
    assert text != TOP_CASE_58
    with pytest.raises(ValueError):
        model_bench.top_coils(text, CASE_PORTS_58, model_bench.CHANNEL_58)


def test_58_block_ties_the_bypass_delay_and_keeps_l1_out():
    channel = model_bench.CHANNEL_58
    netlist = cells_netlist("golrin_core_58.spice", "golrin_input_58.spice", "golrin_load_58.spice",
                            "golrin_drive.spice")
    analog = model_bench.ports_of(model_bench.with_analog(netlist, channel), channel.analog)
    coils = model_bench.top_coils(model_bench.top_level(channel), analog, channel)
    lines = model_bench.block_lines(netlist, coils, channel)
    text = "\n".join(lines)
    assert "xbyp_rc byp_rc vdd 0 sg13g2_tielo" in lines
    assert "lw_return xl2_emit_return 0" in text and "lw_emit emit_58 xl2_emit_coil" in text
    assert not any(line.startswith(("xl1 ", "lw_base ")) for line in lines)


def test_coil_deck_adds_the_base_wiring(tmp_path):
    # golrin_coil_58 of 0.9 nH at Q 10 is 3.28 ohm in series at 5.80 GHz, and 25 pH of wiring adds its
    # reactance and no loss.
    channel = model_bench.CHANNEL_58
    header = write(tmp_path / "header.spice", ".temp 16.85\n")
    coils = model_bench.top_coils(TOP_CASE_58, CASE_PORTS_58, channel)
    run_ngspice(model_bench.coil_deck(header, ROOT / "cells" / "golrin_coil_58.spice", coils["xl1"], channel),
                tmp_path)
    frequencies = channel.frequencies
    s = model_bench.read_s(tmp_path / "coil_s.txt", frequencies)[model_bench.spot_index(frequencies, 5.8e9)]
    network = model.passive_network(s, T0)
    omega = 2 * math.pi * 5.8e9
    resistance = omega * 0.9e-9 / 10
    assert network.abcd[0, 1] == pytest.approx(complex(resistance, omega * 0.925e-9), rel=1e-6)
    assert network.noise_factor(50.0) == pytest.approx(1 + resistance / 50, rel=1e-6)


@pytest.mark.parametrize("text, value", [("3.4n", 3.4e-9), ("0.34NH", 0.34e-9), ("450p", 4.5e-10), ("1e-9", 1e-9),
                                         ("2m", 2e-3), ("1meg", 1e6), ("5", 5.0)])
def test_spice_number(text, value):
    assert model_bench.spice_number(text, "l") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3.4nn", "3.4 n", "1.2.3n", "n", "", "-1n", "0", "0n", "nan", "1e999"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        model_bench.spice_number(text, "l")


def test_analog_ports_need_the_coil_pins_and_a_driven_control():
    drive = ["vdd", "vss", "en", "bias_on"]
    model_bench.check_analog_ports(CASE_PORTS, drive)
    with pytest.raises(ValueError):
        model_bench.check_analog_ports([port for port in CASE_PORTS if port != "tap"], drive)
    with pytest.raises(ValueError):
        model_bench.check_analog_ports(CASE_PORTS, ["vdd", "vss", "en"])


def test_block_joins_the_drive_by_pin_name():
    # The block runs wire the drive to golrin_analog by pin name, not as the top level does,
    # so a join swapped at the top shows as a model error.
    netlist = cells_netlist("golrin_analog.spice", "golrin_drive.spice")
    coils = model_bench.top_coils(model_bench.top_level(), model_bench.ports_of(netlist, "golrin_analog"))
    lines = model_bench.block_lines(netlist, coils)
    analog = next(line for line in lines if line.startswith("xanalog "))
    drive = next(line for line in lines if line.startswith("xdrive "))
    analog_nets = dict(zip(model_bench.ports_of(netlist, "golrin_analog"), analog.split()[1:-1]))
    drive_nets = dict(zip(model_bench.ports_of(netlist, "golrin_drive"), drive.split()[1:-1]))
    for pin in ("fc_on", "fc_onb", "bias_on", "bias_onb", "clamp_on", "byp_on", "lna_on"):
        assert analog_nets[pin] == drive_nets[pin] == pin
    assert analog_nets["vss"] == drive_nets["vss"] == "0"
    assert drive_nets["gain"] == "gain_high"
    assert "xl2 emit 0 golrin_coil" in "\n".join(lines)
    assert "xl3 vdd drain golrin_coil" in "\n".join(lines)
    assert not any(line.startswith("xl1 ") for line in lines)


@pytest.mark.parametrize("drive, sequencer", [
    (["vdd", "vss", "clk", "en", "gain"], ["vdd", "vss"]),
    (["vdd", "vss", "clk", "en", "gain", "ready"], ["vdd", "vss", "seq_ready"]),
])
def test_loose_control_pins_fail(drive, sequencer):
    with pytest.raises(ValueError):
        model_bench.control_lines(drive, sequencer, "gain_high")


def test_control_lines_tie_gain_and_ground():
    drive, _, _ = model_bench.control_lines(["vdd", "vss", "clk", "en", "gain", "ready", "seq_en"],
                                            ["vdd", "vss", "seq_en", "fc_cycles0"], "gain_low")
    assert drive == "xdrive vdd 0 clk en gain_low ready seq_en golrin_drive"


def test_coil_deck_measures_l1_and_its_loss(tmp_path):
    # golrin_coil of 3 nH at Q 10 is 4.60 ohm in series at 2.44 GHz, so F from 50 ohm at 290 K is 1.0920.
    header = write(tmp_path / "header.spice", ".temp 16.85\n")
    coil = model_bench.Coil("xl1", ("tap", "base"), 3e-9)
    run_ngspice(model_bench.coil_deck(header, ROOT / "cells" / "golrin_coil.spice", coil), tmp_path)
    frequencies = model_bench.FREQUENCIES
    s = model_bench.read_s(tmp_path / "coil_s.txt", frequencies)[model_bench.spot_index(frequencies)]
    network = model.passive_network(s, T0)
    omega = 2 * math.pi * 2.44e9
    resistance = omega * 3e-9 / 10
    assert network.abcd[0, 1] == pytest.approx(complex(resistance, omega * 3e-9), rel=1e-6)
    assert network.abcd[1, 0] == pytest.approx(0, abs=1e-9)
    assert network.noise_factor(50.0) == pytest.approx(1 + resistance / 50, rel=1e-6)
    assert network.noise_factor(50.0) == pytest.approx(1.0920, abs=1e-4)


def test_kit_cells_fill_in_the_ties():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's cells can't be found")
    deck = "xfc3 fc3 vdd 0 sg13g2_tielo\nxfc1 fc1 vdd 0 sg13g2_tiehi\nxinv a b vdd 0 sg13g2_inv_1\n"
    netlist = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends sg13g2_inv_1\n"
    text = model_bench.kit_cells(deck, netlist)
    names = sorted(line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert names == ["sg13g2_tiehi", "sg13g2_tielo"]


def test_top_drops_its_includes():
    text = model_bench.cell_file("golrin.spice", drop_includes=True)
    assert ".include" not in text.lower()
    assert ".subckt golrin " in text
    text = model_bench.cell_file("golrin_macro.spice", drop_includes=True)
    assert ".include" not in text.lower()
    assert ".subckt golrin_macro " in text

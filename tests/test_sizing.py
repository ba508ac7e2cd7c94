import math

import pytest

import npn13g2
import spice_run


def test_cmim_side_inverts_area_and_edge():
    # 10 um square: 1.5 fF/um^2 * 100 + 0.04 fF/um * 40 = 151.6 fF
    assert npn13g2.cmim_side_um(151.6) == pytest.approx(10.0, rel=1e-9)


def test_series_elements_give_the_reactance():
    omega = 2 * math.pi * 2.44e9
    inductance, capacitance = npn13g2.series_elements(complex(50, 100))
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(100, rel=1e-6)
    inductance, capacitance = npn13g2.series_elements(complex(50, -100))
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(-100, rel=1e-6)


def test_terminations_surround_the_expected_optimum():
    for cex in (0, 75):
        zs = npn13g2.terminations(4, cex)
        assert len(zs) == 5 and all(z.real > 0 for z in zs)
        assert len({z.real for z in zs}) >= 3 and len({z.imag for z in zs}) >= 3


def test_parse_values_takes_the_last_value():
    log = "ic_0 = 1.0e-03\nnoise: done\nic_0 = 2.5e-03\nvn_0_1_2 = -3.1e-10\nx = y\n"
    assert spice_run.parse_values(log) == {"ic_0": 2.5e-3, "vn_0_1_2": -3.1e-10}


def test_check_log_raises_on_an_error():
    with pytest.raises(RuntimeError):
        spice_run.check_log("Doing analysis\nError: no such vector ic_0\n")
    spice_run.check_log("Doing analysis at TEMP = 27\n")


@pytest.mark.parametrize("corner, expected", [
    ("tt", ["mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", ".temp 27", "vdd=1.2"]),
    ("slow_cold", ["mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", ".temp -40", "vdd=1.14"]),
    ("slow_hot", ["mos_ss", "res_wcs", "hbt_wcs", ".temp 85", "vdd=1.14"]),
    ("fast_hot", ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", ".temp 85", "vdd=1.26"]),
])
def test_corner_header(corner, expected):
    header = spice_run.corner_header(corner)
    for text in expected:
        assert text in header


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice_run.corner_header("nokit_corner")


@pytest.mark.parametrize("reactance", [100, -100, 7.5, -7.5])
def test_series_elements_give_the_reactance_at_5p8_ghz(reactance):
    omega = 2 * math.pi * 5.8e9
    inductance, capacitance = npn13g2.series_elements(complex(20, reactance), 5.8)
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(reactance, rel=1e-4)


@pytest.mark.parametrize("nx, cex", [(1, 0), (4, 0), (4, 20), (10, 50)])
def test_terminations_scale_with_the_frequency(nx, cex):
    base = npn13g2.terminations(nx, cex, 2.44)
    band = npn13g2.terminations(nx, cex, 5.8)
    for low, high in zip(base, band):
        assert high == pytest.approx(low * 2.44 / 5.8, rel=1e-12)


def test_default_sweep_is_the_2p44_ghz_table():
    sweep = npn13g2.parse_arguments([]).sweep
    assert sweep.frequency == 2.44e9
    assert sweep.table.name == "npn13g2.csv"
    assert sweep.command == "python3 sizing/npn13g2.py --frequency-ghz 2.44"
    assert sweep.grid.emitters == (1, 2, 4, 6, 8, 10) and sweep.grid.arrays == ()
    assert npn13g2.terminations(4, 25) == npn13g2.terminations(4, 25, 2.44)


def test_5p8_ghz_sweep_has_its_own_table_and_grid():
    sweep = npn13g2.parse_arguments(["--frequency-ghz", "5.80"]).sweep
    assert sweep.frequency == pytest.approx(5.8e9)
    assert sweep.table.name == "npn13g2_5p80ghz.csv"
    assert sweep.command == "python3 sizing/npn13g2.py --frequency-ghz 5.80"
    assert {0.15, 0.25, 1.0} <= set(sweep.grid.current_per_emitter_ma)
    assert sweep.grid.l2_nh == (0, 0.1, 0.15, 0.25)
    assert sweep.emitter_counts() == [1, 2, 4, 6, 8, 10, 20, 30, 40]


def test_5p8_ghz_deck_runs_at_its_own_frequency():
    text = npn13g2.deck("tt", 2, npn13g2.Sweep(5.8))
    assert "2.44" not in text
    analyses = [line for line in text.splitlines() if line.startswith(("ac lin", "noise "))]
    assert len(analyses) == 9 * (2 + 5 * 28)
    assert sum(line.endswith("lin 1 5.8e+09 5.8e+09") for line in analyses) == 9 * (1 + 5 * 28)


@pytest.mark.parametrize("ghz", [2.44, 5.8])
def test_coil_loss_is_q_10_at_the_sweep_frequency(ghz):
    resistor = next(line for line in npn13g2.coil(ghz).splitlines() if line.startswith("R1"))
    expression = resistor.split("{")[1].rstrip("}")
    inductance = 0.15e-9
    resistance = eval(expression, {"l": inductance})
    assert resistance == pytest.approx(2 * math.pi * ghz * 1e9 * inductance / 10, rel=1e-7)


def test_arrays_repeat_single_emitter_instances():
    sweep = npn13g2.Sweep(5.8)
    array = npn13g2.transistor("xq0", "c0", "b0", "e0", 20, sweep)
    assert len(array) == 20 and all(line.endswith("npn13G2 Nx=1") for line in array)
    assert len({line.split()[0] for line in array}) == 20
    assert npn13g2.transistor("xq0", "c0", "b0", "e0", 10, sweep) == ["xq0 c0 b0 e0 0 npn13G2 Nx=10"]


@pytest.mark.parametrize("ghz", ["0", "-5.8", "3.5", "5800", "nan", "inf", "5.8GHz"])
def test_bad_frequency_fails(ghz):
    with pytest.raises(SystemExit) as stopped:
        npn13g2.parse_arguments(["--frequency-ghz", ghz])
    assert stopped.value.code != 0


def test_frequency_outside_the_bands_is_refused():
    with pytest.raises(ValueError):
        npn13g2.Sweep(2.0)
    with pytest.raises(ValueError):
        npn13g2.Sweep(5.9)

import collections
import csv
import dataclasses
import math
import re
import shutil

import pytest

import noise_parameters
import npn13g2
import spice_run


def test_cmim_side_inverts_area_and_edge():
    # 10 um square: 1.5 fF/um^2 * 100 + 0.04 fF/um * 40 = 151.6 fF
    assert npn13g2.cmim_side_um(151.6) == pytest.approx(10.0, rel=1e-9)


def test_series_elements_give_the_reactance():
    omega = 2 * math.pi * 2.44e9
    inductance, capacitance = npn13g2.series_elements(complex(50, 100))
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(100, rel=1e-9)
    inductance, capacitance = npn13g2.series_elements(complex(50, -100))
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(-100, rel=1e-9)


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
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(reactance, rel=1e-9)


@pytest.mark.parametrize("zs", [complex(1600, 0), complex(5, 0), complex(20, 300), complex(20, -300)])
def test_series_elements_stay_near_the_termination(zs):
    omega = 2 * math.pi * 5.8e9
    inductance, capacitance = npn13g2.series_elements(zs, 5.8)
    assert omega * inductance - 1 / (omega * capacitance) == pytest.approx(zs.imag, abs=1e-9 * abs(zs))
    assert 0 < omega * inductance <= 2 * abs(zs) + zs.real
    assert 0 < 1 / (omega * capacitance) <= abs(zs) + zs.real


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
    assert not re.search(r"2\.44e\+?0?9", text)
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


def sp_figures(corner, nx, current_ma, cex, l2, ghz):
    """Fmin (IEEE, dB), Rn and Zopt of one device from ngspice's own .sp noise analysis."""
    emitter_current = current_ma * nx * 1e-3
    lines = [f"* npn13G2 .sp check at {corner}", spice_run.corner_header(corner), npn13g2.coil(ghz),
             f"v1 b 0 dc {npn13g2.BASE_VOLTAGE} portnum=1 z0=50",
             f"xq c b e 0 npn13G2 Nx={nx}",
             f"lche e edc 1", f"ie edc 0 dc {emitter_current:.6g}", "cf f 0 1",
             f"v2 c 0 dc {npn13g2.collector_voltage(corner) + 50 * emitter_current:.6f} portnum=2 z0=50"]
    if cex > 0:
        side = npn13g2.cmim_side_um(cex * nx)
        lines.append(f"xcex b e cap_cmim w={side:.3f}u l={side:.3f}u")
    lines.append(f"xl2 e f sweep_coil l={l2}n" if l2 > 0 else "rl2 e f 1e-3 noisy=0")
    frequency = f"{ghz * 1e9:g}"
    lines += [".control", "op", f"sp lin 1 {frequency} {frequency} 1",
              "let nfmin_db = real(nfmin)", "let rn_ohm = real(rn)",
              "let sopt_re = real(sopt)", "let sopt_im = imag(sopt)",
              "print nfmin_db rn_ohm sopt_re sopt_im", ".endc", ".end"]
    values = spice_run.parse_values(spice_run.run_deck("\n".join(lines) + "\n"))

    # .sp takes the source at the circuit's temperature, so convert through Te
    temperature = spice_run.CORNERS[corner][2] + 273.15
    excess = temperature * (10 ** (values["nfmin_db"] / 10) - 1)
    gamma = complex(values["sopt_re"], values["sopt_im"])
    return (float(noise_parameters.to_db(1 + excess / noise_parameters.T0)),
            values["rn_ohm"] * temperature / noise_parameters.T0, 50 * (1 + gamma) / (1 - gamma))


@pytest.mark.parametrize("corner, nx, current_ma, cex, l2, ghz", [
    ("tt", 1, 0.1, 0, 0, 2.44),
    ("slow_hot", 2, 0.2, 20, 0.15, 5.8),
])
def test_sweep_agrees_with_the_sp_noise_analysis(corner, nx, current_ma, cex, l2, ghz):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    sweep = npn13g2.Sweep(ghz)
    sweep.grid = dataclasses.replace(sweep.grid, emitters=(nx,), arrays=(), current_per_emitter_ma=(current_ma,),
                                     cex_per_emitter_ff=(cex,), l2_nh=(l2,))
    [row] = npn13g2.rows_from_log(corner, nx, sweep, spice_run.run_deck(npn13g2.deck(corner, nx, sweep)))
    fmin_db, rn, zopt = sp_figures(corner, nx, current_ma, cex, l2, ghz)
    assert 10 ** (row["fmin_db"] / 10) - 1 == pytest.approx(10 ** (fmin_db / 10) - 1, rel=2e-3)
    assert row["rn_ohm"] == pytest.approx(rn, rel=2e-3)
    assert abs(complex(row["zopt_re"], row["zopt_im"]) - zopt) < 2e-3 * abs(zopt)


def table_rows(sweep):
    with open(sweep.table) as table:
        first = table.readline()
        rows = list(csv.DictReader(table))
    assert first == f"# generated by {sweep.command}; do not edit\n"
    return rows


@pytest.mark.parametrize("ghz", [2.44, 5.8])
def test_table_holds_the_whole_grid(ghz):
    sweep = npn13g2.Sweep(ghz)
    rows = table_rows(sweep)
    grid = sweep.grid
    assert len(rows) == len(spice_run.CORNERS) * len(sweep.emitter_counts()) * len(grid.current_per_emitter_ma) \
        * len(sweep.variants())
    currents = collections.defaultdict(list)
    for row in rows:
        nx = int(row["nx"])
        variant = (round(float(row["cex_ff"]) / nx, 6), float(row["l2_nh"]))
        currents[(row["corner"], nx, variant)].append(float(row["ic_per_emitter_ma"]))
    assert len(currents) == len(spice_run.CORNERS) * len(sweep.emitter_counts()) * len(sweep.variants())
    for key, measured in currents.items():
        assert key[0] in spice_run.CORNERS and key[1] in sweep.emitter_counts() and key[2] in sweep.variants()
        assert measured == pytest.approx(grid.current_per_emitter_ma, rel=0.02)


@pytest.mark.parametrize("ghz", [2.44, 5.8])
def test_cex_alone_leaves_rn_unchanged(ghz):
    # With L2 at zero Cex only shunts the input, and a shunt admittance leaves Rn as it is.
    noise_resistances = collections.defaultdict(list)
    for row in table_rows(npn13g2.Sweep(ghz)):
        if float(row["l2_nh"]) == 0:
            noise_resistances[(row["corner"], row["nx"], row["ic_per_emitter_ma"])].append(float(row["rn_ohm"]))
    for values in noise_resistances.values():
        assert len(values) == len(npn13g2.Sweep(ghz).grid.cex_per_emitter_ff)
        assert max(values) == pytest.approx(min(values), rel=1e-4)


def test_arrays_match_one_emitter_per_emitter():
    sweep = npn13g2.Sweep(5.8)
    rows = [row for row in table_rows(sweep) if row["cex_ff"] == "0" and row["l2_nh"] == "0"]
    single = [row for row in rows if row["nx"] == "1"]
    for nx in sweep.grid.arrays:
        array = [row for row in rows if int(row["nx"]) == nx]
        assert len(array) == len(single)
        for row, one in zip(array, single):
            assert row["corner"] == one["corner"]
            for column in ("ic_per_emitter_ma", "vbe_v", "beta", "gm_over_ic", "ft_ghz", "fmin_db"):
                assert float(row[column]) == pytest.approx(float(one[column]), rel=2e-3), column
            for column in ("cin_ff", "gm_ms"):
                assert float(row[column]) / nx == pytest.approx(float(one[column]), rel=2e-3), column
            for column in ("rn_ohm", "zopt_re", "zopt_im"):
                assert float(row[column]) * nx == pytest.approx(float(one[column]), rel=2e-3), column

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


# worst of a row
def test_worst_of_a_max_row_is_the_greatest_in_either_order():
    row = {"max": 3.5}
    assert datasheet.worst_of(row, [1.2, 1.7]) == 1.7
    assert datasheet.worst_of(row, [1.7, 1.2]) == 1.7


def test_worst_of_a_min_row_is_the_least_in_either_order():
    row = {"min": 12}
    assert datasheet.worst_of(row, [16.8, 14.5]) == 14.5
    assert datasheet.worst_of(row, [14.5, 16.8]) == 14.5


def test_worst_of_a_window_row_is_the_nearer_edge():
    row = {"min": 155, "max": 160}
    assert datasheet.worst_of(row, [159.5, 156.0]) == 159.5
    assert datasheet.worst_of(row, [156.0, 155.2]) == 155.2


# wake waveform
def write_wake(path, columns, header="time vbase idd v(ready)"):
    with open(path, "w") as table:
        table.write(f" {header}\n")
        np.savetxt(table, np.column_stack(columns))


def test_wake_columns_in_their_order(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    write_wake(tmp_path / "wake_wave.txt", [time, 2 * time, time + 1, -time])
    scale, vbase, idd, ready = datasheet.wake_columns(tmp_path)
    assert np.allclose(scale, time)
    assert np.allclose(vbase, 2 * time)
    assert np.allclose(idd, time + 1)
    assert np.allclose(ready, -time)


def test_wake_table_with_too_few_columns_fails(tmp_path):
    time = np.linspace(0, 1e-6, 20)
    write_wake(tmp_path / "wake_wave.txt", [time, time, time], header="time vbase idd")
    with pytest.raises(DatasheetError):
        datasheet.wake_columns(tmp_path)


def test_garbled_or_missing_wake_table_fails(tmp_path):
    (tmp_path / "wake_wave.txt").write_text(" time vbase idd v(ready)\n0 1 2 3\n1 x 2 3\n")
    with pytest.raises(DatasheetError):
        datasheet.wake_columns(tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.wake_columns(tmp_path / "absent")


# row table
def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def test_table_takes_least_typical_and_worst(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["nf,tt,1.20,dB,schematic", "nf,slow_hot,1.69,dB,schematic", "nf,slow_cold,1.03,dB,schematic",
                          "s21,tt,16.8,dB,schematic", "s21,slow_hot,14.5,dB,schematic"])
    lines = {line[0]: line for line in datasheet.table_lines("signoff/golrin.toml", values, lambda row: "kind")}
    assert lines["nf"][2:5] == ("1.03", "1.2", "1.69")
    assert lines["s21"][2:5] == ("14.5", "16.8", "14.5")
    assert lines["model_nf"][2] == "not measured"


def test_table_of_a_garbled_record_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["nf,tt,about one,dB,schematic"])
    with pytest.raises(DatasheetError):
        datasheet.table_lines("signoff/golrin.toml", values, lambda row: "kind")
    with pytest.raises(DatasheetError):
        datasheet.table_lines("signoff/golrin.toml", tmp_path / "absent.csv", lambda row: "kind")


def test_table_takes_the_corner_from_a_place_with_settings_or_a_statistic(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["ready_time,tt en_offset=-1n fc_code=0,320,ns,schematic",
                          "ready_time,tt en_offset=30p fc_code=15,360,ns,schematic",
                          "ready_time,slow_hot en_offset=30p fc_code=15,375.5,ns,schematic",
                          'nf,"tt, mean of 16 samples",1.3,dB,schematic',
                          "mu_bypass,tt gain=0,1.155,,schematic"])
    lines = {line[0]: line for line in datasheet.table_lines("signoff/golrin.toml", values, lambda row: "kind")}
    assert lines["ready_time"][2:5] == ("320", "340", "375.5")
    assert lines["nf"][3] == "1.3"
    assert lines["mu_bypass"][2:5] == ("1.155", "1.155", "1.155")


def test_table_of_a_row_the_configuration_lacks_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["core_ic,tt,5.05,mA,layout"])
    with pytest.raises(DatasheetError):
        datasheet.table_lines("signoff/golrin.toml", values, lambda row: "kind")
    write_values(values, ["nf,,1.2,dB,schematic"])
    with pytest.raises(DatasheetError):
        datasheet.table_lines("signoff/golrin.toml", values, lambda row: "kind")


def test_every_row_of_the_macro_is_in_its_table_with_its_source(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["latchup_tie_distance,tt,7.87,um,schematic", "gain_ready_time,tt en_offset=30p fc_code=15 wake_by=1,330,ns,schematic",
                          "bypass_ready_hold,tt clk_stop=165n gain_fall=135n,12,ns,schematic"])
    rows = datasheet.limits_of("signoff/golrin.toml")
    lines = {line[0]: line for line in datasheet.table_lines("signoff/golrin.toml", values, datasheet.macro_source)}
    assert set(lines) == {name for name, row in rows.items() if not row.get("stretch")}
    assert lines["latchup_tie_distance"][2] == "7.87"
    assert lines["latchup_tie_distance"][6] == "core GDS, rule script"
    assert lines["gain_ready_time"][4] == "330"
    assert lines["bypass_ready_hold"][4] == "12"
    assert lines["pd_current"][6] == "extracted golrin_analog, routed golrin_ctrl as cells"
    assert lines["latchup_tie_distance_macro"][6] == "golrin_macro GDS, rule script"
    assert lines["model_nf_bypass"][6] == "model against extracted golrin_analog"
    assert lines["s21_bypass"][6] == "extracted golrin_analog, drive schematic"
    assert lines["s21_58"][6] == "golrin_58's schematic, drive schematic"
    assert lines["ready_time_58_slow"][6] == "golrin_58's schematic, drive schematic"
    assert lines["model_nf_58"][6] == "model against golrin_58's schematic"


# stab runs in both gain modes
def write_two_port(path, s21, s11, s12=0.01, s22=0.2, start=1e9, stop=4e9, points=31):
    """A Touchstone file of constant S-parameters, S12 and S21 unequal so that a swap shows."""
    import skrf

    frequency = skrf.Frequency(start, stop, points, unit="Hz")
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    path.parent.mkdir(parents=True, exist_ok=True)
    skrf.Network(frequency=frequency, s=s, z0=50).write_touchstone(str(path.with_suffix("")))


def test_gain_folder_picks_each_mode(tmp_path):
    for name in ["tt", "tt_gain_0.0", "tt_sample_1", "slow_cold", "slow_cold_gain_0"]:
        (tmp_path / "spec" / "stab" / name).mkdir(parents=True)
    assert datasheet.gain_folder(tmp_path, "stab", "tt", 1).name == "tt"
    assert datasheet.gain_folder(tmp_path, "stab", "tt", 0).name == "tt_gain_0.0"
    assert datasheet.gain_folder(tmp_path, "stab", "slow_cold", 0).name == "slow_cold_gain_0"
    with pytest.raises(DatasheetError):
        datasheet.gain_folder(tmp_path, "stab", "slow_hot", 0)
    (tmp_path / "spec" / "stab" / "tt_gain_0").mkdir()
    with pytest.raises(DatasheetError):
        datasheet.gain_folder(tmp_path, "stab", "tt", 0)


def test_band_decibels_of_a_known_two_port(tmp_path):
    write_two_port(tmp_path / "stab.s2p", s21=0.5, s11=0.1)
    frequency, s21, s11 = datasheet.band_decibels(datasheet.two_port(tmp_path), 1.5e9, 3.5e9)
    assert frequency[0] == pytest.approx(1.5e9) and frequency[-1] == pytest.approx(3.5e9)
    assert np.allclose(s21, -6.0206, atol=1e-3)
    assert np.allclose(s11, -20.0, atol=1e-3)


def test_band_decibels_outside_the_sweep_fails(tmp_path):
    write_two_port(tmp_path / "stab.s2p", s21=0.5, s11=0.1, start=5e9, stop=6e9)
    with pytest.raises(DatasheetError):
        datasheet.band_decibels(datasheet.two_port(tmp_path), 1.5e9, 3.5e9)


def test_garbled_or_missing_two_port_fails(tmp_path):
    (tmp_path / "stab.s2p").write_text((ROOT / "tests" / "cases" / "stab_garbled.s2p").read_text())
    with pytest.raises(DatasheetError):
        datasheet.two_port(tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.two_port(tmp_path / "absent")


def test_bypass_figure_needs_every_corner_in_both_modes(tmp_path):
    for corner in datasheet.CORNERS:
        write_two_port(tmp_path / "ac" / "spec" / "stab" / corner / "stab.s2p", s21=6.0, s11=0.2)
        write_two_port(tmp_path / "bypass" / "spec" / "stab" / f"{corner}_gain_0.0" / "stab.s2p", s21=0.7, s11=0.3)
    datasheet.plot_bypass(tmp_path / "ac", tmp_path / "bypass", tmp_path, "caption")
    assert (tmp_path / "datasheet_bypass.png").stat().st_size > 10000
    (tmp_path / "bypass" / "spec" / "stab" / "fast_hot_gain_0.0" / "stab.s2p").unlink()
    with pytest.raises(DatasheetError):
        datasheet.plot_bypass(tmp_path / "ac", tmp_path / "bypass", tmp_path, "caption")


# pin map from the LEF
LEF_CASE = ROOT / "tests" / "cases" / "datasheet" / "block.lef"


def test_pins_of_a_known_lef():
    macro, size, pins = datasheet.read_lef_pins(LEF_CASE)
    assert macro == "block"
    assert size == (100.0, 50.0)
    assert list(pins) == ["rfin", "rfout", "en", "clk", "vdd", "vss"]
    assert pins["vdd"]["use"] == "POWER"
    assert pins["en"]["shapes"] == [("Metal2", (60.0, 0.0, 60.4, 1.0))]


def test_pin_edges_and_positions():
    size = (100.0, 50.0)
    assert datasheet.pin_edge((0.0, 30.0, 4.0, 40.0), size) == ("west", 35.0)
    assert datasheet.pin_edge((96.0, 10.0, 100.0, 14.0), size) == ("east", 12.0)
    assert datasheet.pin_edge((60.0, 0.0, 60.4, 1.0), size) == pytest.approx(("south", 60.2))
    assert datasheet.pin_edge((5.0, 44.0, 95.0, 50.0), size) == ("north", 50.0)
    assert datasheet.pin_edge((40.0, 20.0, 50.0, 30.0), size) == ("inside", None)
    assert datasheet.pin_edge((0.0, 40.0, 100.0, 44.0), size) == ("west to east", 42.0)
    assert datasheet.pin_edge((70.0, 0.0, 72.0, 50.0), size) == ("south to north", 71.0)
    # a shape in a corner touches two edges and is no edge pin
    assert datasheet.pin_edge((0.0, 0.0, 4.0, 4.0), size) == ("inside", None)


def test_pin_lines_run_round_the_edges_in_order():
    macro, size, pins = datasheet.read_lef_pins(LEF_CASE)
    lines = datasheet.pin_lines(size, pins)
    assert [(line[0], line[4]) for line in lines] == [
        ("rfin", "west"), ("rfout", "east"), ("clk", "south"), ("en", "south"), ("vdd", "north"), ("vss", "inside")]
    assert lines[2][5] == "20.20"
    assert lines[2][6] == "0.40 x 1.00"


@pytest.mark.parametrize("old, new", [
    ("SIZE 100.000 BY 50.000 ;", ""),
    ("SIZE 100.000 BY 50.000 ;", "SIZE 100.000 50.000 ;"),
    ("RECT 60.000 0.000 60.400 1.000 ;", "RECT 60.000 0.000 60.400 ;"),
    ("RECT 60.000 0.000 60.400 1.000 ;", "RECT 60.400 0.000 60.000 1.000 ;"),
    ("RECT 60.000 0.000 60.400 1.000 ;", "RECT 60.000 0.000 6O.400 1.000 ;"),
    ("    DIRECTION OUTPUT ;\n", ""),
    ("  END en\n", ""),
    ("  PIN clk\n", "  PIN en\n"),
    ("      LAYER Metal2 ;\n        RECT 20.000 0.000 20.400 1.000 ;\n", ""),
    ("MACRO block", "MACRO block ;\nMACRO other"),
])
def test_garbled_lef_fails(tmp_path, old, new):
    text = LEF_CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        datasheet.read_lef_pins(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_lef_pins(tmp_path / "none.lef")

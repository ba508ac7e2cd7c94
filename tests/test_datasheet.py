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
    lines = {line[0]: line for line in datasheet.table_lines("signoff/golrin.toml", values, lambda name: "kind")}
    assert lines["nf"][2:5] == ("1.03", "1.2", "1.69")
    assert lines["s21"][2:5] == ("14.5", "16.8", "14.5")
    assert lines["model_nf"][2] == "not measured"


def test_table_of_a_garbled_record_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["nf,tt,about one,dB,schematic"])
    with pytest.raises(DatasheetError):
        datasheet.table_lines("signoff/golrin.toml", values, lambda name: "kind")
    with pytest.raises(DatasheetError):
        datasheet.table_lines("signoff/golrin.toml", tmp_path / "absent.csv", lambda name: "kind")

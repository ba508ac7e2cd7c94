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


# wrdata tables
def test_columns_of_a_wrdata_table(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    scale, (first, second) = datasheet.read_columns(path, 2)
    assert np.allclose(scale, time)
    assert np.allclose(first, 2 * time)
    assert np.allclose(second, -time)


def test_wrdata_table_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((4, 4)))
    with pytest.raises(DatasheetError):
        datasheet.read_columns(path, 3)


def test_garbled_or_missing_wrdata_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1 x\n")
    with pytest.raises(DatasheetError):
        datasheet.read_columns(path, 1)
    with pytest.raises(DatasheetError):
        datasheet.read_columns(tmp_path / "absent.txt", 1)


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

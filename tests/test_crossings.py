import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "crossings" / "crossings.py"

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[spec]]
name = "s21"
figure = "rf.s21_db"
min = 12
unit = "dB"

[[spec]]
name = "ready_time"
figure = "wake.ready_ns"
max = 400
unit = "ns"
at = {fc_code = [0, 15]}

[[spec]]
name = "release_time"
figure = "wake.release_ns"
min = 155
max = 160
unit = "ns"

[[spec]]
name = "s21_mismatch"
figure = "rf.s21_db"
min = 12
unit = "dB"
samples = 16

[[spec]]
name = "gain"
figure = "function.gain_db"
min = 12
unit = "dB"
"""

CROSSINGS = """
include = "limits.toml"

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_wcs_hot"
process = "ff"
vdd = 1.26
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""

HEADER = "row,where,value,unit,netlist"

# ready_time misses at slow_cold_high with code 15, and release_time misses low at ff_wcs_hot
VALUES = [
    "s21,slow_cold_high,14.2,dB,schematic",
    "s21,ff_wcs_hot,11.5,dB,schematic",
    "ready_time,slow_cold_high fc_code=0,310,ns,schematic",
    "ready_time,slow_cold_high fc_code=15,412.5,ns,schematic",
    "ready_time,ff_wcs_hot fc_code=0,290,ns,schematic",
    "ready_time,ff_wcs_hot fc_code=15,350,ns,schematic",
    "release_time,slow_cold_high,159.5,ns,schematic",
    "release_time,ff_wcs_hot,154,ns,schematic",
]


def project(tmp_path, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    (tmp_path / "values.csv").write_text("\n".join(values) + "\n")
    return tmp_path


def run(folder):
    command = [sys.executable, str(SCRIPT), "crossings.toml", "values.csv", "results.md",
               "--benches", "rf", "wake", "--command", "signoff sim crossings.toml rf wake", "--root", "."]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)


def table(folder):
    """Lines of the results table by row and crossing."""
    lines = {}
    for line in (folder / "results.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 9 and cells[0] not in ("Row", "---"):
            lines[cells[0], cells[1]] = cells
    return lines


@pytest.mark.parametrize("order", [1, -1], ids=["as_run", "reversed"])
def test_met_and_missed(tmp_path, order):
    folder = project(tmp_path, [HEADER] + VALUES[::order])
    result = run(folder)
    assert result.returncode == 0, result.stderr
    lines = table(folder)
    assert set(lines) == {(row, corner) for row in ("s21", "ready_time", "release_time")
                          for corner in ("slow_cold_high", "ff_wcs_hot")}

    assert lines["s21", "slow_cold_high"][3:7] == ["14.2", "dB", "at least 12", "met"]
    assert lines["s21", "ff_wcs_hot"][6] == "missed"

    # worst of the codes, whichever came first
    assert lines["ready_time", "slow_cold_high"][2:4] == ["fc_code=15", "412.5"]
    assert lines["ready_time", "slow_cold_high"][6] == "missed"
    assert lines["ready_time", "ff_wcs_hot"][2:4] == ["fc_code=15", "350"]
    assert lines["ready_time", "ff_wcs_hot"][6] == "met"

    assert lines["release_time", "slow_cold_high"][5:7] == ["at least 155, at most 160", "met"]
    assert lines["release_time", "ff_wcs_hot"][6] == "missed"

    assert lines["ready_time", "slow_cold_high"][7] == "schematic"
    assert lines["ready_time", "slow_cold_high"][8] == (
        "`signoff sim crossings.toml wake --corner slow_cold_high`")
    text = (folder / "results.md").read_text()
    assert "| slow_cold_high | ss | 1.26 | -40 | wcs |" in text
    assert "Every figure is from the schematic." in text


def test_drawn_cell_is_named(tmp_path):
    folder = project(tmp_path, [HEADER] + VALUES)
    (folder / "crossings.toml").write_text(
        CROSSINGS + '\n[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\n')
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert table(folder)["s21", "ff_wcs_hot"][7] == "extracted core with the other blocks' schematics"
    assert "Every figure is from the extracted core with the other blocks' schematics." in (
        folder / "results.md").read_text()


def test_two_sided_worst_is_nearer_edge(tmp_path):
    # 159.9 lies 0.1 ns inside the top, 155.5 lies 0.5 ns inside the bottom
    values = [line for line in VALUES if not line.startswith("release_time")]
    values += ["release_time,slow_cold_high fc_code=0,155.5,ns,schematic",
               "release_time,slow_cold_high fc_code=15,159.9,ns,schematic",
               "release_time,ff_wcs_hot,157,ns,schematic"]
    for order in (1, -1):
        folder = project(tmp_path, [HEADER] + values[::order])
        assert run(folder).returncode == 0
        assert table(folder)["release_time", "slow_cold_high"][2:4] == ["fc_code=15", "159.9"]


def test_missing_values(tmp_path):
    result = run(project(tmp_path, [HEADER])).returncode
    (tmp_path / "values.csv").unlink()
    assert result != 0
    assert run(tmp_path).returncode != 0
    assert not (tmp_path / "results.md").exists()


@pytest.mark.parametrize("garble", [
    lambda values: ["row;where;value;unit;netlist"] + values[1:],
    lambda values: values[:3] + ["s21,ff_wcs_hot,fourteen,dB,schematic"] + values[3:],
    lambda values: values[:3] + ["s21,ff_wcs_hot,14.2,dB"] + values[3:],
    lambda values: values[:3] + ["s21,ff_wcs_hot,nan,dB,schematic"] + values[3:],
    lambda values: values + ["s21,ff_wcs_hot sample,14.2,dB,schematic"],
    lambda values: values + ["noise_floor,ff_wcs_hot,14.2,dB,schematic"],
], ids=["header", "word", "short_line", "nan", "where", "unknown_row"])
def test_garbled_values(tmp_path, garble):
    result = run(project(tmp_path, garble([HEADER] + VALUES)))
    assert result.returncode != 0
    assert "crossings:" in result.stderr


def test_crossing_not_run(tmp_path):
    values = [line for line in VALUES if "ff_wcs_hot" not in line]
    result = run(project(tmp_path, [HEADER] + values))
    assert result.returncode != 0
    assert "ff_wcs_hot" in result.stderr


def test_figure_missing_in_a_run(tmp_path):
    values = VALUES[:1] + ["s21,ff_wcs_hot,,dB,schematic"] + VALUES[2:]
    folder = project(tmp_path, [HEADER] + values)
    result = run(folder)
    assert result.returncode != 0
    assert "s21 at ff_wcs_hot" in result.stderr
    assert table(folder)["s21", "ff_wcs_hot"][6] == "not measured"


PD_ROW = """
[[spec]]
name = "pd_current"
figure = "pd.idd_ua"
max = 3
unit = "uA"
"""

PD_VALUES = ["pd_current,slow_cold_high,0.41,uA,schematic", "pd_current,ff_wcs_hot,1.01,uA,schematic"]


def routed_project(tmp_path, pd_includes):
    """A project whose pd deck includes the given files, with a drawn core."""
    folder = project(tmp_path, [HEADER] + VALUES + PD_VALUES)
    (folder / "limits.toml").write_text(LIMITS + PD_ROW + """
[[bench]]
name = "rf"
deck = "bench/rf.sp"

[[bench]]
name = "pd"
deck = "bench/pd.sp"
""")
    (folder / "crossings.toml").write_text(
        CROSSINGS + '\n[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\n')
    (folder / "bench").mkdir()
    (folder / "cells").mkdir()
    (folder / "cells" / "top.spice").write_text("* top\n.include core.spice\n")
    (folder / "bench" / "rf.sp").write_text("* rf\n.include ../cells/top.spice\n.include ../cells/ctrl.spice\n")
    (folder / "bench" / "pd.sp").write_text(
        "* pd\n.include ../cells/top.spice\n" + "".join(f".include {name}\n" for name in pd_includes))
    return folder


def run_with(folder, *extra, benches=("rf", "wake", "pd")):
    command = [sys.executable, str(SCRIPT), "crossings.toml", "values.csv", "results.md",
               "--benches", *benches, "--command", "signoff sim crossings.toml rf wake pd",
               "--root", ".", *extra]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)


def test_routed_block_is_named_where_its_deck_includes_it(tmp_path):
    folder = routed_project(tmp_path, ["../build/flow/ctrl.spice"])
    result = run_with(folder, "--routed", "build/flow/ctrl.spice")
    assert result.returncode == 0, result.stderr
    lines = table(folder)
    assert lines["pd_current", "ff_wcs_hot"][7] == "extracted core, routed ctrl as cells"
    assert lines["pd_current", "slow_cold_high"][7] == "extracted core, routed ctrl as cells"
    # rf includes the block's schematic, and wake has no deck in the configuration
    assert lines["s21", "ff_wcs_hot"][7] == "extracted core with the other blocks' schematics"
    assert lines["ready_time", "ff_wcs_hot"][7] == "extracted core with the other blocks' schematics"
    assert ("The figures are from these netlists, as the Netlist column says: for rf and wake the "
            "extracted core with the other blocks' schematics; for pd the extracted core, routed ctrl "
            "as cells.") in (
        folder / "results.md").read_text()


@pytest.mark.parametrize("includes, routed", [
    (["../cells/ctrl.spice"], ["--routed", "build/flow/ctrl.spice"]),
    (["../build/flow/ctrl.spice"], []),
    (["../build/flow/other.spice"], ["--routed", "build/flow/ctrl.spice"]),
], ids=["schematic_included", "not_given", "other_netlist"])
def test_routed_block_named_only_when_included(tmp_path, includes, routed):
    folder = routed_project(tmp_path, includes)
    result = run_with(folder, *routed)
    assert result.returncode == 0, result.stderr
    assert table(folder)["pd_current", "ff_wcs_hot"][7] == (
        "extracted core with the other blocks' schematics")


def test_missing_deck_fails(tmp_path):
    folder = routed_project(tmp_path, [])
    (folder / "bench" / "pd.sp").unlink()
    result = run_with(folder, "--routed", "build/flow/ctrl.spice")
    assert result.returncode != 0
    assert "bench/pd.sp" in result.stderr


def test_target_and_title(tmp_path):
    folder = project(tmp_path, [HEADER] + VALUES)
    result = run_with(folder, "--target", "crossings58", "--title", "Second channel at the crossings",
                      benches=("rf", "wake"))
    assert result.returncode == 0, result.stderr
    text = (folder / "results.md").read_text()
    assert text.startswith("# Second channel at the crossings\n")
    assert "which `make crossings58` writes with" in text


def test_default_target_and_title(tmp_path):
    folder = project(tmp_path, [HEADER] + VALUES)
    assert run(folder).returncode == 0
    text = (folder / "results.md").read_text()
    assert text.startswith("# Golrin at the crossings\n")
    assert "which `make crossings` writes with" in text


def test_bench_without_rows_fails(tmp_path):
    # a bench that the configuration has no row for, as rf58 before the second channel's rows
    result = run_with(project(tmp_path, [HEADER] + VALUES), benches=("rf", "wake", "rf58"))
    assert result.returncode != 0
    assert "rf58" in result.stderr


def test_drawn_cell_named_only_where_the_deck_holds_it(tmp_path):
    # a second channel's deck that includes none of the drawn core's files runs on schematics alone
    folder = routed_project(tmp_path, [])
    (folder / "cells" / "top58.spice").write_text("* second channel\n.include analog58.spice\n")
    (folder / "limits.toml").write_text((folder / "limits.toml").read_text().replace(
        'deck = "bench/rf.sp"', 'deck = "bench/rf58.sp"'))
    (folder / "bench" / "rf58.sp").write_text("* rf58\n.include ../cells/top58.spice\n")
    result = run_with(folder, benches=("rf", "wake", "pd"))
    assert result.returncode == 0, result.stderr
    lines = table(folder)
    assert lines["s21", "ff_wcs_hot"][7] == "schematic"
    assert lines["pd_current", "ff_wcs_hot"][7] == "extracted core with the other blocks' schematics"

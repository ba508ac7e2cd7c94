import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.M)


def project_copy(tmp_path):
    for folder in ("rtl", "verif"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_seq(folder, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([shutil.which("bash"), "verif/seq.sh"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(result):
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}


def patch(folder, text):
    subprocess.run(["patch", "-p1"], cwd=folder, input=text, text=True, check=True,
                   capture_output=True)


def edit_rtl(folder, old, new):
    source = folder / "rtl" / "golrin_seq.sv"
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new))


def test_logic_fault_fails_the_bench(tmp_path):
    folder = project_copy(tmp_path)
    patch(folder, (ROOT / "tests" / "faults" / "seq_logic.patch").read_text())
    result = run_seq(folder)
    assert result.returncode == 0, result.stderr
    counts = figures(result)
    assert counts["failures"] > 0
    assert counts["unknown_outputs"] == 0


def test_missing_reset_leaves_unknown_outputs(tmp_path):
    folder = project_copy(tmp_path)
    edit_rtl(folder, "if (!seq_en) begin", "if (1'b0) begin")
    result = run_seq(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result)["unknown_outputs"] > 0


ENABLE = "assign gclk_en = seq_en & ~(seq_ready & released);"


def test_clock_left_running_fails_the_bench(tmp_path):
    folder = project_copy(tmp_path)
    edit_rtl(folder, ENABLE, "assign gclk_en = seq_en;")
    result = run_seq(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    edges = re.search(r"(\d+) gated clock edges after ready", result.stdout)
    assert edges and int(edges.group(1)) > 0


def test_clock_stopped_by_ready_alone_fails_at_power_up(tmp_path):
    # Ready and release come together in every wake from enable, so only the
    # power-up cases with ready high and fast charge on can tell this apart.
    folder = project_copy(tmp_path)
    edit_rtl(folder, ENABLE, "assign gclk_en = seq_en & ~seq_ready;")
    result = run_seq(folder)
    assert result.returncode == 0, result.stderr
    assert figures(result)["failures"] > 0
    mismatches = [line for line in result.stdout.splitlines() if line.startswith("mismatch")]
    assert mismatches and all("in power-up, " in line for line in mismatches)


def test_unknown_clock_enable_is_counted(tmp_path):
    # Only gclk_en goes unknown, once ready, and the stopped state keeps the
    # other outputs known.
    folder = project_copy(tmp_path)
    edit_rtl(folder, ENABLE, "logic undriven;\n    "
             "assign gclk_en = seq_en & ~(seq_ready & released) | seq_ready & released & undriven;")
    result = run_seq(folder)
    assert result.returncode == 0, result.stderr
    counts = figures(result)
    assert counts["failures"] == 0
    assert counts["unknown_outputs"] > 0
    assert "fast_charge 0, seq_ready 1, gclk_en x" in result.stdout


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("iverilog", "vvp", "timeout", "make", "grep", "wc", "mkdir", "mktemp",
                 "rm", "tail", "head"):
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on PATH")
        (tools / tool).symlink_to(found)
    result = run_seq(ROOT, path=str(tools))
    assert result.returncode != 0
    assert "verilator is not on PATH" in result.stderr
    assert figures(result) == {}


def test_garbled_rtl_fails(tmp_path):
    folder = project_copy(tmp_path)
    source = folder / "rtl" / "golrin_seq.sv"
    text = source.read_text()
    source.write_text(text[: len(text) // 2])
    result = run_seq(folder)
    assert result.returncode != 0
    assert figures(result) == {}


def test_missing_rtl_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "rtl" / "golrin_seq.sv").unlink()
    result = run_seq(folder)
    assert result.returncode != 0
    assert "rtl/golrin_seq.sv is missing" in result.stderr
    assert figures(result) == {}

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

FAILURES = re.compile(r"^failures = (\d+)$", re.M)


def project_copy(tmp_path):
    for folder in ("rtl", "verif"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_pins(folder, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([shutil.which("bash"), "verif/pins.sh"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def failures(result):
    return [int(value) for value in FAILURES.findall(result.stdout)]


def edit(folder, path, old, new):
    source = folder / path
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new, 1))


def test_pin_model_meets_its_reference(tmp_path):
    result = run_pins(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert failures(result) == [0]


def test_ready_fault_fails_the_bench(tmp_path):
    folder = project_copy(tmp_path)
    subprocess.run(["patch", "-p1"], cwd=folder, input=(ROOT / "tests" / "faults" / "pins_ready.patch").read_text(),
                   text=True, check=True, capture_output=True)
    result = run_pins(folder)
    assert result.returncode == 0, result.stderr
    assert failures(result)[0] > 0


@pytest.mark.parametrize("delay", ["9.5", "38.0"])
def test_bypass_delay_off_by_two_fails(tmp_path, delay):
    folder = project_copy(tmp_path)
    text = (folder / "rtl" / "golrin_pins.sv").read_text()
    match = re.search(r"BYPASS_READY_NS\s*=\s*([0-9.]+)", text)
    assert match and float(match.group(1)) == pytest.approx(19.0)
    edit(folder, "rtl/golrin_pins.sv", match.group(0), match.group(0).replace(match.group(1), delay))
    result = run_pins(folder)
    assert result.returncode == 0, result.stderr
    assert failures(result)[0] > 0


def test_missing_model_fails(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "rtl" / "golrin_pins.sv").unlink()
    result = run_pins(folder)
    assert result.returncode != 0
    assert "rtl/golrin_pins.sv is missing" in result.stderr
    assert failures(result) == []


def test_garbled_bench_fails(tmp_path):
    folder = project_copy(tmp_path)
    source = folder / "verif" / "pins_bench.sv"
    text = source.read_text()
    source.write_text(text[: len(text) // 2])
    result = run_pins(folder)
    assert result.returncode != 0
    assert failures(result) == []


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("vvp", "timeout", "grep", "wc", "mkdir", "mktemp", "rm", "tail", "head"):
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on PATH")
        (tools / tool).symlink_to(found)
    result = run_pins(ROOT, path=str(tools))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert failures(result) == []


def test_sequencer_without_its_time_zero_fall_fails(tmp_path):
    # The model as it was before its sequencer took seq_reset_n: with en low from time zero
    # its flops never clear, and ready is unknown until en falls.
    folder = project_copy(tmp_path)
    edit(folder, "rtl/golrin_pins.sv", ".seq_en      (seq_reset_n)", ".seq_en      (seq_en)")
    result = run_pins(folder)
    assert result.returncode == 0, result.stderr
    assert failures(result)[0] > 0
    assert "into en low from time zero, then the first wake: ready x, reference 0" in result.stdout

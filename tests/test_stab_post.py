import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "stab_post.py"


def run_post(folder, environment=None, arguments=()):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def figures(case, tmp_path):
    shutil.copy(case, tmp_path / "stab.s2p")
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert set(values) == {"mu_min", "mu_0p1ghz", "mu_2p44ghz", "mu_20ghz", "mu_min_ghz"}
    return values


def unilateral_mu(load):
    """With S12 = 0, mu = 1/|S22|."""
    s22 = (load - 50) / (load + 50)
    return 1 / abs(s22)


def test_matched_attenuator(stab_cases, tmp_path):
    # 6 dB: S11 = S22 = 0, so mu = 1/|S21|^2
    values = figures(stab_cases["stab_attenuator.s2p"], tmp_path)
    expected = 1 / 10 ** (-6.0 / 10)
    for name in ("mu_min", "mu_0p1ghz", "mu_2p44ghz", "mu_20ghz"):
        assert values[name] == pytest.approx(expected, rel=5e-3)


def test_ports_not_swapped(stab_cases, tmp_path):
    # 100 ohm at port 1, 150 ohm at port 2: mu = 1/|S22| = 2, while mu' = 1/|S11| = 3
    values = figures(stab_cases["stab_unilateral_shunt_rc.s2p"], tmp_path)
    assert values["mu_0p1ghz"] == pytest.approx(2.0, rel=1e-3)


def test_least_at_high_end(stab_cases, tmp_path):
    values = figures(stab_cases["stab_unilateral_shunt_rc.s2p"], tmp_path)
    omega = 2 * math.pi * 20e9
    load = 1 / (1 / 150 + 1j * omega * 0.1e-12)
    assert values["mu_20ghz"] == pytest.approx(unilateral_mu(load), rel=2e-3)
    assert values["mu_min"] == pytest.approx(values["mu_20ghz"])
    assert values["mu_min_ghz"] == pytest.approx(20)


def test_least_at_low_end(stab_cases, tmp_path):
    values = figures(stab_cases["stab_unilateral_series_rc.s2p"], tmp_path)
    omega = 2 * math.pi * 0.1e9
    load = 50 + 1 / (1j * omega * 10e-12)
    assert values["mu_0p1ghz"] == pytest.approx(unilateral_mu(load), rel=1e-3)
    assert values["mu_min"] == pytest.approx(values["mu_0p1ghz"])
    assert values["mu_min_ghz"] == pytest.approx(0.1)
    assert values["mu_20ghz"] > 10 * values["mu_min"]


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "mu_min" not in result.stdout


def test_garbled_file_fails(stab_cases, tmp_path):
    shutil.copy(stab_cases["stab_garbled.s2p"], tmp_path / "stab.s2p")
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "mu_min" not in result.stdout


def test_short_sweep_fails(stab_cases, tmp_path):
    shutil.copy(stab_cases["stab_short_sweep.s2p"], tmp_path / "stab.s2p")
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "20 GHz" in result.stderr


def test_no_run_folder_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_carrier_spot_follows_the_option(stab_cases, tmp_path):
    shutil.copy(stab_cases["stab_attenuator.s2p"], tmp_path / "stab.s2p")
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path)}, ["--carrier", "5.8"])
    assert result.returncode == 0, result.stderr
    names = {line.split(" = ")[0] for line in result.stdout.splitlines()}
    assert names == {"mu_min", "mu_0p1ghz", "mu_5p8ghz", "mu_20ghz", "mu_min_ghz"}


@pytest.mark.parametrize("arguments", [["--carrier"], ["--carrier", "fast"], ["--carrier", "25"]])
def test_bad_carrier_fails(stab_cases, tmp_path, arguments):
    shutil.copy(stab_cases["stab_attenuator.s2p"], tmp_path / "stab.s2p")
    result = run_post(tmp_path, {"SIGNOFF_DIR": str(tmp_path)}, arguments)
    assert result.returncode != 0
    assert "error:" in result.stderr

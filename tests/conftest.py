import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
for folder in ("bench", "sizing"):
    sys.path.insert(0, str(ROOT / folder))


@pytest.fixture(scope="session")
def stab_cases(tmp_path_factory):
    """Touchstone files of the stab cases by name, the decks' ones fresh from ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the stab cases can't be generated")
    folder = tmp_path_factory.mktemp("stab_cases")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    cases = {path.name: path for path in CASES.glob("stab_*.s2p")}
    for deck in sorted(CASES.glob("stab_*.sp")):
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=60)
        output = folder / f"{deck.stem}.s2p"
        if result.returncode != 0 or not output.is_file():
            pytest.fail(f"ngspice wrote no {output.name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        cases[output.name] = output
    return cases


def write_wrdata(path, columns):
    """A table laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as table:
        table.write(" " + " ".join(name.ljust(15) for name in names) + "\n")
        np.savetxt(table, data, fmt="% .8e", delimiter=" ", newline=" \n")


def uneven_grid(stop, step=10e-12, seed=1):
    """Time points from 0 to stop with steps spread between half and one and a half of step."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def run_post(script, folder, vdd=None, timeout=120, arguments=()):
    """A bench's post script on a run folder, with SIGNOFF_VDD set only when vdd is given."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=timeout)


def printed_figures(result, names=None):
    """The 'name = value' lines of a post script that passed, optionally exactly these names."""
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    if names is not None:
        assert set(values) == set(names)
    return {name: float(value) for name, value in values.items()}

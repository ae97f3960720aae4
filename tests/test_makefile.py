# ----------------------------------------------------------------------------
# test_makefile.py : the Makefile sets up the Python environment first
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PYTHON_TARGETS = ["all", "unit", "check-guard", "check-handcalc", "check-rest", "check-cases",
                  "check-cint", "check-lines", "check-size", "size", "cint", "lines",
                  "character", "edge"]


def dry_run(target, venv):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    done = subprocess.run([make, "-n", "-B", "-C", str(ROOT), target, f"VENV={venv}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


@pytest.mark.parametrize("target", PYTHON_TARGETS)
def test_environment_comes_before_python(tmp_path, target):
    venv = tmp_path / "fresh"
    lines = dry_run(target, venv)
    made = [index for index, line in enumerate(lines) if f"-m venv {venv}" in line]
    runs = [index for index, line in enumerate(lines) if f"{venv}/bin/python -m " in line
            and "pip install" not in line]
    assert made, f"make {target} does not make the environment"
    assert runs, f"make {target} runs no Python of the environment"
    assert made[0] < runs[0]

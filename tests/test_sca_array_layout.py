# Tests of the array layout script

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

SCRIPT = ROOT / "layout/sca_array.py"


def run_script(**environment):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; the layout needs the Python that holds the klayout module")
    return subprocess.run([python, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, **environment}, check=False)


def test_prints_bus_rc_from_geometry():
    print("drawing the array and reading its bus RC")
    result = run_script()
    assert result.returncode == 0, result.stderr
    figures = measure.read_figures(result.stdout)
    # TopMetal2 at 15 mohm/sq over 234 um by 6 um, into four 150 fF cells and about 20 fF of wire
    assert figures["bus_resistance_ohm"] == pytest.approx(0.585, rel=0.01)
    assert figures["bus_load_ff"] == pytest.approx(619.5, rel=0.01)
    assert figures["bus_rc_ps"] == pytest.approx(0.362, rel=0.02)
    assert (ROOT / "build/layout/sca_array.gds").stat().st_size > 0


def test_fails_without_the_kit(tmp_path):
    print("running the script against a kit that is not there")
    result = run_script(PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0

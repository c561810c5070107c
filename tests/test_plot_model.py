"""Tests of the model plot's reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_model  # noqa: E402


def test_reads_sixteen_cells(tmp_path):
    path = tmp_path / "model_codes.txt"
    path.write_text("# cell model transistors\n" + "".join(f"{k} {300 + k} {302 + k}\n" for k in range(16)))
    rows = plot_model.read_codes(path)
    assert rows[0] == [0, 300, 302]
    assert rows[15][2] == 317


def test_refuses_short_garbled_and_missing_files(tmp_path):
    path = tmp_path / "model_codes.txt"
    path.write_text("".join(f"{k} {300 + k} {302 + k}\n" for k in range(15)))
    with pytest.raises(SystemExit):
        plot_model.read_codes(path)
    path.write_text("".join(f"{k} {300 + k}\n" for k in range(16)))
    with pytest.raises(SystemExit):
        plot_model.read_codes(path)
    with pytest.raises(OSError):
        plot_model.read_codes(tmp_path / "absent.txt")

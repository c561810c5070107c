"""Tests of the pulse record reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_pulse  # noqa: E402


def write_rows(path, count, extra=""):
    lines = ["# oldest to newest"]
    lines += [f"{3.0 + 0.25 * k:.4f} {300 + k} {310 + 2 * k} {305.5 + k}{extra}" for k in range(count)]
    path.write_text("\n".join(lines) + "\n")


def test_reads_sixteen_rows(tmp_path):
    path = tmp_path / "pulse_codes.txt"
    write_rows(path, 16)
    rows = plot_pulse.read_codes(path)
    assert rows[0] == (3.0, 300, 310, 305.5)
    assert rows[15][2] == 340


def test_refuses_short_and_garbled_records(tmp_path):
    path = tmp_path / "pulse_codes.txt"
    write_rows(path, 15)
    with pytest.raises(ValueError):
        plot_pulse.read_codes(path)
    write_rows(path, 16, extra=" 7")
    with pytest.raises(ValueError):
        plot_pulse.read_codes(path)
    with pytest.raises(OSError):
        plot_pulse.read_codes(tmp_path / "absent.txt")

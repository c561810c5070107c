"""Tests of the datasheet curves' computations."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dll_measure  # noqa: E402
import plot_datasheet  # noqa: E402


def test_table_reader_checks_width_rows_and_numbers(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# header\n1 2 3 4\n5 6 7 8\n")
    assert plot_datasheet.read_table(path, 4, rows=2)[1, 2] == 7
    with pytest.raises(ValueError):
        plot_datasheet.read_table(path, 3)
    with pytest.raises(ValueError):
        plot_datasheet.read_table(path, 4, rows=16)
    path.write_text("1 2 x 4\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_table(path, 4)
    path.write_text("# nothing\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_table(path, 4)
    with pytest.raises(OSError):
        plot_datasheet.read_table(tmp_path / "absent.txt", 4)


def test_wave_reader_takes_real_and_complex_vectors(tmp_path):
    path = tmp_path / "wave"
    path.write_text("frequency response\n1e6 1.0\n1e7 0.9\n1e8 0.5\n")
    frequency, response = plot_datasheet.read_wave(path)
    assert list(response) == [1.0, 0.9, 0.5]
    path.write_text("1e6 0.6 0.8\n1e7 0.3 0.4\n1e8 0.0 0.1\n")
    _, response = plot_datasheet.read_wave(path)
    assert response[0] == pytest.approx(1.0)
    path.write_text("1e6 1.0\n1e5 0.9\n1e8 0.5\n")
    with pytest.raises(ValueError):
        plot_datasheet.read_wave(path)
    with pytest.raises(dll_measure.MeasureError):
        plot_datasheet.read_wave(tmp_path / "absent")


def test_residual_of_a_line_with_one_high_cell():
    codes = [100 + 12.0 * k for k in range(16)]
    codes[5] += 16
    residuals = plot_datasheet.linearity_residuals(codes)
    # The fitted line takes 1/16 of the bump and a tilt; the cell keeps the rest
    assert residuals[5] == pytest.approx(16 - 1 - (5 - 7.5) * 16 * (5 - 7.5) / 340, abs=1e-9)
    assert residuals[5] > 14
    assert abs(sum(residuals)) < 1e-9


def lock_case(errors_ps, period=4e-9, step=5e-12):
    """Taps of a line whose delay in cycle n is one period plus errors_ps[n]; tap k sits k/16 of the way."""
    cycles = len(errors_ps)
    time = np.arange(0, (cycles + 3) * period, step)
    taps = np.zeros((len(time), dll_measure.TAPS))
    launches = 12e-9 + period * np.arange(cycles)
    for k in range(dll_measure.TAPS):
        level = np.zeros(len(time))
        for launch, error in zip(launches, errors_ps):
            edge = launch + (period + error * 1e-12) * k / 16
            level[(time >= edge) & (time < edge + period / 2)] = 1.2
        taps[:, k] = level
    return time, taps


def test_lock_errors_follow_the_line_delay_with_sign():
    errors = [-400 * 0.6 ** n for n in range(30)]
    time, taps = lock_case(errors)
    found = plot_datasheet.lock_errors_ps(time, taps)
    assert found[0] == pytest.approx(-400, abs=6)
    assert found[5] == pytest.approx(errors[5], abs=6)
    time, taps = lock_case([-e for e in errors])
    assert plot_datasheet.lock_errors_ps(time, taps)[0] == pytest.approx(400, abs=6)


def test_minus_3db_of_one_pole():
    frequency = np.logspace(6, 10.3, 400)
    response = 1 / np.sqrt(1 + (frequency / 1e9) ** 2)
    assert plot_datasheet.minus_3db_hz(frequency, response) == pytest.approx(1e9, rel=0.02)
    with pytest.raises(ValueError):
        plot_datasheet.minus_3db_hz(frequency, np.ones(len(frequency)))
    with pytest.raises(ValueError):
        plot_datasheet.minus_3db_hz(frequency, response * 0.5)


def test_ramp_segments_start_at_their_own_start():
    time = np.linspace(0, 5e-6, 5001)
    ramp = np.where(time < 2e-6, 0.5e6 * np.clip(time - 0.3e-6, 0, None), 0.125e6 * (time - 2e-6))
    first, second = plot_datasheet.ramp_segments(time, ramp, [0.3e-6, 2e-6])
    assert first[0][0] == pytest.approx(0.0)
    assert second[0][0] == pytest.approx(0.0)
    slope_first = np.polyfit(first[0], first[1], 1)[0]
    slope_second = np.polyfit(second[0], second[1], 1)[0]
    assert slope_first / slope_second == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(ValueError):
        plot_datasheet.ramp_segments(time, ramp, [6e-6])

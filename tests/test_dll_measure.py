import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "dll_measure.py"
sys.path.insert(0, str(ROOT / "scripts"))

import dll_measure  # noqa: E402

EDGE = 50e-12
STEP = 5e-12
VDD = 1.2


def render(delays, period, lead=0, tap_offsets=None, path=None):
    """Write taps as ngspice wrdata pairs, high for 2 ns less 30 ps per tap."""
    offsets = np.zeros(17) if tap_offsets is None else np.asarray(tap_offsets)
    start = 1e-9
    time = np.arange(0, start + (len(delays) + 3) * period, STEP)
    columns = []
    for k in range(17):
        wave = np.zeros_like(time)
        for n, delay in enumerate(delays):
            rise = start + n * period + delay * k / 16 + offsets[k]
            fall = rise + period / 2 - 30e-12 * k
            up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
            down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
            wave += up - down
        columns.append(VDD * wave)
    if path is not None:
        table = np.column_stack([item for column in columns for item in (time, column)])
        np.savetxt(path, table, fmt="%.6e")
    return time, np.column_stack(columns)


def load(name):
    return json.loads((CASES / name).read_text())


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_lock_from_reset_known_cycle(tmp_path):
    case = load("dll_case_lock.json")
    path = tmp_path / "taps.txt"
    render(case["delays"], case["period"], path=path)
    result = run(path, "--reset-time", str(case["reset_time"]))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 1.5 ns error shrinking by 0.7 a cycle is inside 2 ps from the 20th cycle after reset.
    assert values["lock_cycles"] == 20
    assert abs(values["settle_error_ps"]) < 0.1
    assert values["correction"] == pytest.approx(0.3, abs=0.01)
    assert values["overshoot_ps"] < 0.1
    assert values["tap_rms_ps"] < 0.5


def test_lock_counts_from_reset_release(tmp_path):
    case = load("dll_case_lock.json")
    time, taps = render(case["delays"], case["period"])
    early = dll_measure.measure(time, taps, reset_time=0.0)
    late = dll_measure.measure(time, taps, reset_time=case["reset_time"])
    assert early["lock_cycles"] == late["lock_cycles"] + case["lead_cycles"]


def test_tap_grid_error(tmp_path):
    offsets = np.zeros(17)
    offsets[5] = 10e-12
    offsets[9] = -10e-12
    delays = [4e-9] * 30
    time, taps = render(delays, 4e-9, tap_offsets=offsets)
    values = dll_measure.measure(time, taps)
    assert values["tap_rms_ps"] == pytest.approx(np.sqrt(200 / 16), abs=0.1)
    assert values["lock_cycles"] == 1


@pytest.mark.parametrize("pattern", [[1e-12, -2e-12], [-2e-12, 1e-12]])
def test_ripple_either_order(pattern):
    delays = [4e-9 + pattern[n % 2] for n in range(40)]
    time, taps = render(delays, 4e-9)
    values = dll_measure.measure(time, taps)
    assert values["ripple_ps"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("start, overshoot", [(3.0e-9, 6e-12), (5.0e-9, -6e-12)])
def test_overshoot_either_side(start, overshoot):
    delays = [start, 4e-9 + overshoot, 4e-9 + overshoot / 2] + [4e-9] * 30
    time, taps = render(delays, 4e-9)
    values = dll_measure.measure(time, taps)
    assert values["overshoot_ps"] == pytest.approx(6.0, abs=0.05)


def test_slow_line_gives_signed_error():
    time, taps = render([4.006e-9] * 30, 4e-9)
    values = dll_measure.measure(time, taps)
    assert values["settle_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert values["lock_cycles"] == 1


@pytest.mark.parametrize("name", ["dll_case_harmonic.json", "dll_case_stuck.json"])
def test_no_lock_figure_off_one_period(tmp_path, name):
    case = load(name)
    path = tmp_path / "taps.txt"
    render(case["delays"], case["period"], path=path)
    result = run(path)
    assert result.returncode != 0
    assert "lock_cycles" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0


def test_garbled_file_fails():
    result = run(CASES / "dll_garbled.txt")
    assert result.returncode != 0


def test_flat_reference_fails():
    time = np.arange(0, 100e-9, 10e-12)
    taps = np.zeros((len(time), 17))
    with pytest.raises(dll_measure.MeasureError):
        dll_measure.measure(time, taps)


def render_pair(delays, period, restart, locked_before=0, path=None):
    """Reference and feedback taps around a gated hold: a few locked cycles, a gap, then a restart.

    Before the gap the line runs at one period; after it, the n-th reference edge from the restart
    comes out of the line after delays[n]."""
    step = 5e-12
    stop = restart + (len(delays) + 2) * period
    time = np.arange(0, stop, step)
    reference = np.zeros_like(time)
    feedback = np.zeros_like(time)

    def pulse(rise):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - period / 2) / EDGE + 0.5, 0, 1)
        return up - down

    for n in range(locked_before):
        rise = 1e-9 + n * period
        reference += pulse(rise)
        feedback += pulse(rise + period)
    for n, delay in enumerate(delays):
        rise = restart + n * period
        reference += pulse(rise)
        feedback += pulse(rise + delay)
    reference, feedback = VDD * reference, VDD * feedback
    if path is not None:
        np.savetxt(path, np.column_stack([time, reference, time, feedback]), fmt="%.6e")
    return time, reference, feedback


def test_relock_known_cycle(tmp_path):
    case = load("dll_case_relock.json")
    path = tmp_path / "restart.txt"
    render_pair(case["delays"], case["period"], case["restart_time"], case["locked_before"], path=path)
    time, pair = dll_measure.read_pair(path)
    values = dll_measure.relock(time, pair[:, 0], pair[:, 1], case["restart_time"])
    assert values["relock_cycles"] == case["relock_cycles"]
    # 4.3, 4.1, 4.02 and 4.005 ns: within 10 ps of the period from the fourth cycle on
    assert values["grid_relock_cycles"] == 4
    assert values["first_error_ps"] == pytest.approx(case["first_error_ps"], abs=0.5)
    assert abs(values["restart_settle_error_ps"]) < 0.1


@pytest.mark.parametrize("first", [5.5e-9, 2.5e-9])
def test_relock_pairs_by_count_far_off(first):
    # A line that restarts 1.5 ns long puts its first feedback edge after the second reference edge;
    # pairing by proximity would read 1.5 ns short instead of 1.5 ns long.
    delays = [first, 4.0e-9 + (first - 4.0e-9) / 10] + [4.0e-9] * 20
    time, reference, feedback = render_pair(delays, 4e-9, 2.0e-8, locked_before=3)
    values = dll_measure.relock(time, reference, feedback, 2.0e-8)
    assert values["first_error_ps"] == pytest.approx((first - 4e-9) * 1e12, abs=0.5)
    assert values["relock_cycles"] == 3


def test_relock_ignores_edges_before_restart():
    delays = [4.0e-9] * 20
    time, reference, feedback = render_pair(delays, 4e-9, 2.0e-8, locked_before=3)
    values = dll_measure.relock(time, reference, feedback, 2.0e-8)
    assert values["relock_cycles"] == 1
    assert abs(values["first_error_ps"]) < 0.5


def test_relock_off_the_grid_gives_no_grid_count():
    delays = [4.1e-9, 4.03e-9] + [4.012e-9] * 20
    time, reference, feedback = render_pair(delays, 4e-9, 2.0e-8, locked_before=3)
    values = dll_measure.relock(time, reference, feedback, 2.0e-8)
    assert values["relock_cycles"] == 3
    assert values["grid_relock_cycles"] is None
    assert values["restart_settle_error_ps"] == pytest.approx(12.0, abs=0.5)


def test_relock_still_moving_fails():
    delays = [4.0e-9 + 100e-12 * 0.9 ** n for n in range(20)]
    time, reference, feedback = render_pair(delays, 4e-9, 2.0e-8)
    with pytest.raises(dll_measure.MeasureError):
        dll_measure.relock(time, reference, feedback, 2.0e-8)


def test_relock_too_few_edges_fails():
    time, reference, feedback = render_pair([4.0e-9] * 5, 4e-9, 2.0e-8)
    with pytest.raises(dll_measure.MeasureError):
        dll_measure.relock(time, reference, feedback, 2.0e-8)


def test_read_pair_missing_and_garbled(tmp_path):
    with pytest.raises(dll_measure.MeasureError):
        dll_measure.read_pair(tmp_path / "absent.txt")
    with pytest.raises(dll_measure.MeasureError):
        dll_measure.read_pair(CASES / "dll_restart_garbled.txt")


def test_paired_delays_known_values():
    delays = [4.2e-9, 4.05e-9, 3.99e-9, 4.0e-9, 4.0e-9]
    time, reference, feedback = render_pair(delays, 4e-9, 1e-9)
    found = dll_measure.paired_delays(time, reference, feedback)
    assert len(found) >= 4
    assert found[0] == pytest.approx(4.2e-9, abs=1e-12)
    assert found[2] == pytest.approx(3.99e-9, abs=1e-12)


def test_paired_delays_flat_taps_fail():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(dll_measure.MeasureError):
        dll_measure.paired_delays(time, np.zeros(100), np.zeros(100))

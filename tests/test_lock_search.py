import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_search  # noqa: E402


def line(v_threshold, gain):
    """A line whose rate grows linearly above a threshold, as a starved line's nearly does."""
    def delay_at(vctl):
        rate = gain * (vctl - v_threshold)
        return None if rate <= 0 else 1.0 / rate
    return delay_at


def test_voltage_known_answer():
    # Rate 0.25 per ns at 0.4 + 0.25 / 0.8 = 0.7125 V
    vctl = lock_search.search_voltage(line(0.4, 0.8), 0.45, 1.2)
    assert vctl == pytest.approx(0.7125, abs=1e-3)


def test_voltage_outside_range_fails():
    with pytest.raises(lock_search.SearchError):
        lock_search.search_voltage(line(0.4, 0.1), 0.45, 1.2)


def test_voltage_never_converging_fails():
    # A line whose delay jumps over one period never comes within 2 ps of it
    def jumping(vctl):
        return 4.5 if vctl < 0.7 else 3.5
    with pytest.raises(lock_search.SearchError):
        lock_search.search_voltage(jumping, 0.45, 1.2, steps=10)


def charges(null_code):
    """Net charge falling by 0.4 fC a code and crossing zero a third of a code above the null."""
    return lambda code: -0.4 * (code - null_code - 1 / 3)


@pytest.mark.parametrize("null_code", [0, 5, 31, 32, 33, 47, 62])
def test_code_known_answer(null_code):
    assert lock_search.search_code(charges(null_code)) == null_code


def test_code_picks_the_nearer_of_the_bracket():
    # Zero two thirds of the way from 20 to 21
    assert lock_search.search_code(lambda code: -0.4 * (code - 20 - 2 / 3)) == 21
    assert lock_search.search_code(lambda code: -0.4 * (code - 20 - 1 / 3)) == 20


def test_code_above_range_fails():
    with pytest.raises(lock_search.SearchError):
        lock_search.search_code(lambda code: 1.0)


def test_code_below_range_fails():
    with pytest.raises(lock_search.SearchError):
        lock_search.search_code(lambda code: -1.0)

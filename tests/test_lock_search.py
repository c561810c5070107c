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


def counted(charge_at):
    """The charge function, and the list of codes that the search asked for."""
    asked = []

    def charge(code):
        asked.append(code)
        return charge_at(code)
    return charge, asked


# Four runs where the quarter codes bracket the null, one more where the end code must
@pytest.mark.parametrize("null_code, most", [(0, 5), (5, 5), (16, 4), (31, 4), (32, 4), (33, 4), (47, 4), (62, 5)])
def test_code_runs_on_a_straight_line(null_code, most):
    charge, asked = counted(charges(null_code))
    assert lock_search.search_code(charge) == null_code
    assert len(asked) <= most
    assert len(set(asked)) == len(asked)


def test_code_from_the_charges_of_a_typical_search():
    # Net charge (fC) that the charge decks gave at tt in the CI run of commit a0bc707, joined by
    # straight lines: zero between 28 and 29. A code outside the table fails the test.
    measured = {16: 1.898, 24: 0.664, 28: 0.048, 29: -0.085, 30: -0.216, 32: -0.497}
    codes = sorted(measured)

    def charge(code):
        for left, right in zip(codes, codes[1:]):
            if left <= code <= right:
                return measured[left] + (measured[right] - measured[left]) * (code - left) / (right - left)
        raise AssertionError(f"code {code} outside the table")
    assert lock_search.search_code(charge) == 28


def test_code_on_a_bent_line():
    # Steep near the null, flat far from it: the halving must still close the bracket
    def bent(code):
        return -5.0 * (code - 40.4) if code > 38 else 10.0 + 0.01 * (38 - code)
    assert lock_search.search_code(bent) == 40


def test_code_search_with_too_few_runs_fails():
    with pytest.raises(lock_search.SearchError):
        lock_search.search_code(charges(20), runs=3)


def test_code_above_range_fails():
    with pytest.raises(lock_search.SearchError):
        lock_search.search_code(lambda code: 1.0)


def test_code_below_range_fails():
    with pytest.raises(lock_search.SearchError):
        lock_search.search_code(lambda code: -1.0)

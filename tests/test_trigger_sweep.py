"""Tests of the trigger sweep's measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import trigger_sweep  # noqa: E402

VDD = 1.2
STEP = 1e-12


def square(time, edges, start_high=False):
    """A waveform of sharp edges at the given times, toggling from its start level."""
    values = []
    for t in time:
        high = start_high
        for edge in edges:
            if t >= edge:
                high = not high
        values.append(VDD if high else 0.0)
    return values


def grid(stop):
    return [index * STEP for index in range(int(stop / STEP) + 1)]


def test_encoder_names_the_cell_before_the_zeros():
    word = [0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert trigger_sweep.encode_newest(word) == 7
    wrapped = [1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert trigger_sweep.encode_newest(wrapped) == 1


@pytest.mark.parametrize("word", [[0] * 16, [1] * 16, [1, 0] * 8])
def test_encoder_refuses_words_without_one_leading_edge(word):
    with pytest.raises(measure.MeasureError):
        trigger_sweep.encode_newest(word)


def test_newest_written_is_the_last_gate_to_rise():
    time = grid(1e-9)
    rises = {3: 200e-12, 9: 700e-12}
    gates = [square(time, [rises[cell]]) if cell in rises else [0.0] * len(time) for cell in range(16)]
    assert trigger_sweep.newest_written(time, gates, VDD)[0] == 9
    rises = {3: 700e-12, 9: 200e-12}
    gates = [square(time, [rises[cell]]) if cell in rises else [0.0] * len(time) for cell in range(16)]
    assert trigger_sweep.newest_written(time, gates, VDD)[0] == 3


def enables_case(newest_fall, glitch=None, transparent_falls=None):
    """Sixteen enables: the newest (cell 7) high until newest_fall, the eight after it falling at the given times."""
    time = grid(3e-9)
    transparent_falls = transparent_falls or [300e-12 + 20e-12 * k for k in range(8)]
    enables = [[0.0] * len(time) for _ in range(16)]
    newest_edges = [newest_fall] if glitch is None else [glitch, glitch + 10e-12, newest_fall]
    enables[7] = square(time, newest_edges, start_high=True)
    for offset, fall in enumerate(transparent_falls, start=1):
        enables[(7 + offset) % 16] = square(time, [fall], start_high=True)
    return time, enables


def test_capture_margins_on_both_sides():
    time, enables = enables_case(newest_fall=2.5e-9)
    before, after = trigger_sweep.capture_margins_ps(time, enables, VDD, 250e-12, 1.0e-9, 7)
    # The last transparent enable falls at 440 ps
    assert before == pytest.approx(560, abs=2)
    assert after == pytest.approx(1500, abs=2)


def test_capture_margins_take_the_final_fall_past_a_dip():
    time, enables = enables_case(newest_fall=2.5e-9, glitch=400e-12)
    before, after = trigger_sweep.capture_margins_ps(time, enables, VDD, 250e-12, 1.0e-9, 7)
    assert after == pytest.approx(1500, abs=2)
    assert trigger_sweep.newest_low_v(time, enables, 250e-12, 1.0e-9, 7) == pytest.approx(0.0)


def test_capture_after_the_release_gives_a_negative_margin():
    time, enables = enables_case(newest_fall=0.8e-9)
    _, after = trigger_sweep.capture_margins_ps(time, enables, VDD, 250e-12, 1.0e-9, 7)
    assert after == pytest.approx(-200, abs=2)


def test_latest_transparent_enable_sets_the_margin_before_in_either_order():
    falls = [300e-12 + 20e-12 * k for k in range(8)]
    for order in (falls, list(reversed(falls))):
        time, enables = enables_case(newest_fall=2.5e-9, transparent_falls=order)
        before, _ = trigger_sweep.capture_margins_ps(time, enables, VDD, 250e-12, 1.0e-9, 7)
        assert before == pytest.approx(560, abs=2)


def test_an_enable_that_never_falls_fails():
    time, enables = enables_case(newest_fall=2.5e-9)
    enables[8] = [VDD] * len(time)
    with pytest.raises(measure.MeasureError):
        trigger_sweep.capture_margins_ps(time, enables, VDD, 250e-12, 1.0e-9, 7)


def test_last_crossing_finds_the_final_edge():
    time = grid(1e-9)
    values = square(time, [100e-12, 200e-12, 600e-12], start_high=True)
    assert measure.last_crossing(time, values, VDD / 2, rising=False) == pytest.approx(600e-12, abs=2e-12)
    assert measure.last_crossing(time, values, VDD / 2, rising=True) == pytest.approx(200e-12, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        measure.last_crossing(time, values, VDD / 2, rising=False, after=700e-12)


def phase_result(phase, index, newest, stray, before, after, low):
    return {"phase_ps": phase, "index": index, "newest": newest, "stray_gate_v": stray, "cpu_s": 0.0,
            "word": "0" * 16, "margin_before_ps": before, "margin_after_ps": after, "newest_low_v": low}


def test_sweep_figures_take_the_worst_phase_in_either_order():
    good = phase_result(100, 7, 7, 0.0004, 740.0, 1130.0, 1.10)
    bad = phase_result(120, -1, 8, 0.0009, 650.0, 1380.0, 0.95)
    for results in ([good, bad], [bad, good]):
        figures = trigger_sweep.sweep_figures(results)
        assert figures["index_errors"] == 1
        assert figures["phases"] == 2
        assert figures["stray_gate_max_v"] == pytest.approx(0.0009)
        assert figures["margin_before_min_ps"] == pytest.approx(650.0)
        assert figures["margin_after_min_ps"] == pytest.approx(1130.0)
        assert figures["newest_low_min_v"] == pytest.approx(0.95)


def test_sweep_figures_count_a_wrong_cell_as_an_error():
    figures = trigger_sweep.sweep_figures([phase_result(100, 6, 7, 0.0, 700.0, 1100.0, 1.1)])
    assert figures["index_errors"] == 1


def test_sweep_figures_of_no_phase_fail():
    with pytest.raises(SystemExit):
        trigger_sweep.sweep_figures([])

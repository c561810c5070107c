"""Tests of the record measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def readout_figures(codes, trigger_cell, valid=1, done=1):
    figures = {}
    for cell, code in enumerate(codes):
        for bit in range(measure.CODE_BITS):
            figures[f"rec_c{cell}_b{bit}"] = VDD if (code >> bit) & 1 else 0.0
    for bit in range(4):
        figures[f"rec_trig_b{bit}"] = VDD if (trigger_cell >> bit) & 1 else 0.0
    figures["rec_valid"] = VDD * valid
    figures["rec_done"] = VDD * done
    return figures


def test_reads_ngspice_log():
    text = (CASES / "record_log.txt").read_text()
    figures = measure.read_figures(text)
    assert figures["rec_c3_b0"] == pytest.approx(1.2)
    assert figures["avg_supply_a"] == pytest.approx(-2.5e-3)
    assert "note" not in figures
    assert figures["boost_max"] == pytest.approx(1.44)


def test_readout_round_trip():
    codes = [100 + 37 * cell for cell in range(16)]
    figures = readout_figures(codes, trigger_cell=5, valid=1, done=1)
    assert measure.read_record(figures, "rec", VDD) == (codes, 5, 1, 1)


def test_readout_missing_bit_fails():
    figures = readout_figures([1] * 16, 0)
    del figures["rec_c7_b11"]
    with pytest.raises(measure.MeasureError):
        measure.read_record(figures, "rec", VDD)


def test_readout_midrail_fails():
    figures = readout_figures([1] * 16, 0)
    figures["rec_c2_b3"] = 0.6
    with pytest.raises(measure.MeasureError):
        measure.read_record(figures, "rec", VDD)


def test_garbled_log_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("rec_c0_b0 = 1.2.3\nrec_c0_b1 =  0.0\n")


def test_unroll_starts_after_trigger_cell():
    values = list(range(16))
    assert measure.unroll(values, 5)[:3] == [6, 7, 8]
    assert measure.unroll(values, 5)[-1] == 5
    assert measure.unroll(values, 15)[0] == 0


def test_unroll_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.unroll(list(range(15)), 0)
    with pytest.raises(measure.MeasureError):
        measure.unroll(list(range(16)), 16)


def test_converted_cells_counts_latched_codes():
    assert measure.converted_cells([0] + [120] * 15) == 15
    assert measure.converted_cells([120] * 16) == 16


def test_pedestal_correction_removes_fixed_pattern():
    flat = [200 + (3 if cell % 2 else -3) for cell in range(16)]
    ramp = [150 + 20 * cell + flat[cell] - 200 for cell in range(16)]
    corrected = measure.corrected(ramp, flat)
    assert corrected == [150 + 20 * cell for cell in range(16)]


def test_rms_spread_known_value():
    assert measure.rms_spread([1, -1, 1, -1]) == pytest.approx(1.0)
    assert measure.rms_spread([10, 14]) == pytest.approx(2.0)


def test_inl_of_straight_line_is_zero_and_bow_is_found():
    flat = [300] * 16
    straight = [100 + 20 * index for index in range(16)]
    assert measure.inl_lsb(straight, flat, 15) == pytest.approx(0.0, abs=1e-9)
    bowed = list(straight)
    bowed[8] += 6
    error = measure.inl_lsb(bowed, flat, 15)
    assert 5.0 < error < 6.0


def test_inl_uses_record_order_from_trigger_cell():
    flat = [300] * 16
    ordered = [100 + 20 * index for index in range(16)]
    trigger = 9
    by_cell = [0] * 16
    for index, value in enumerate(ordered):
        by_cell[(trigger + 1 + index) % 16] = value
    assert measure.inl_lsb(by_cell, flat, trigger) == pytest.approx(0.0, abs=1e-9)
    assert measure.inl_lsb(by_cell, flat, (trigger + 4) % 16) > 50


def test_flat_record_gives_no_linearity_figure():
    flat = [300 + (cell % 3) for cell in range(16)]
    with pytest.raises(measure.MeasureError):
        measure.inl_lsb(flat, flat, 0)


def test_pulse_width_of_sampled_trapezoid():
    # 300 ps (10 to 90 %) edges, 1.2 ns top, sampled every 250 ps
    # Samples fall 100 ps into each edge, so both neighbours of each half-height point lie on an edge.
    rise = 300 / 0.8
    samples = []
    for index in range(16):
        t = index * 250.0 - 400.0
        if t < 0:
            level = 0.0
        elif t < rise:
            level = t / rise
        elif t < rise + 1200:
            level = 1.0
        elif t < 2 * rise + 1200:
            level = 1.0 - (t - rise - 1200) / rise
        else:
            level = 0.0
        samples.append(100 + 250 * level)
    width = measure.pulse_width_ps(samples)
    assert width == pytest.approx(measure.pwl_width_ps(300, 1200, 300), abs=1.0)
    assert measure.pwl_width_ps(300, 1200, 300) == pytest.approx(1575.0)


def test_pulse_width_refuses_two_pulses_and_flat():
    with pytest.raises(measure.MeasureError):
        measure.pulse_width_ps([0, 10, 0, 10, 0] + [0] * 11)
    with pytest.raises(measure.MeasureError):
        measure.pulse_width_ps([5] * 16)


def test_pulse_width_scales_with_spacing():
    samples = [0, 0, 10, 10, 10, 0, 0] + [0] * 9
    assert measure.pulse_width_ps(samples, spacing=250.0) == pytest.approx(750.0)
    assert measure.pulse_width_ps(samples, spacing=500.0) == pytest.approx(1500.0)


def test_negative_pulse_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.pulse_width_ps([10, 10, 0, 0, 0, 10, 10] + [10] * 9)


def test_read_waves_pairs_columns(tmp_path):
    path = tmp_path / "waves"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, columns = measure.read_waves(path)
    assert time == [0.0, 1e-9]
    assert columns == [[1.0, 1.5], [2.0, 2.5]]


def test_read_waves_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "waves"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)
    path.write_text(" 0 1.0 0 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(path)
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "absent")


def trapezoid(t, start, rise, top, fall, low=0.75, high=1.05):
    if t < start:
        return low
    if t < start + rise:
        return low + (high - low) * (t - start) / rise
    if t < start + rise + top:
        return high
    if t < start + rise + top + fall:
        return high - (high - low) * (t - start - rise - top) / fall
    return low


def test_edge_lags_find_unequal_rise_and_fall():
    time = [k * 1e-12 for k in range(4000)]
    source = [trapezoid(t, 500e-12, 375e-12, 1200e-12, 375e-12) for t in time]
    follower = [trapezoid(t - 60e-12, 500e-12, 375e-12, 1200e-12, 375e-12 + 80e-12, 0.2, 0.45) for t in time]
    rise, fall = measure.edge_lags_ps(time, source, follower, 0, 4e-9)
    assert rise == pytest.approx(60, abs=1.5)
    assert fall == pytest.approx(100, abs=1.5)
    rise, fall = measure.edge_lags_ps(time, follower, source, 0, 4e-9)
    assert rise == pytest.approx(-60, abs=1.5)
    assert fall == pytest.approx(-100, abs=1.5)


def test_average_power_sign_and_value():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    current = [-1e-3, -1e-3, -3e-3, -3e-3]
    assert measure.average_power_mw(time, current, 1.2, 0, 1e-9) == pytest.approx(1.2)
    assert measure.average_power_mw(time, current, 1.2, 0, 3e-9) == pytest.approx(2.4)
    with pytest.raises(measure.MeasureError):
        measure.average_power_mw(time, current, 1.2, 5e-9, 6e-9)


def test_grid_error_of_perfect_and_shifted_grid():
    grid = [3.0 + 0.25 * k for k in range(16)]
    assert measure.grid_error_ps(grid) == pytest.approx(0.0, abs=1e-9)
    bent = list(grid)
    bent[5] += 0.016
    assert measure.grid_error_ps(bent) == pytest.approx(16 * (15 / 16) ** 0.5 / 4, rel=1e-6)


def write_logic_log(path, rows):
    path.write_text("".join(f"{time_ps} " + " ".join(fields) + "\n" for time_ps, fields in rows))
    return path


IDLE = ["1", "0", "1", "1", "1", "100101", "000000000000", "0000", "0", "0"]


def test_logic_log_gives_the_value_held_at_a_time(tmp_path):
    converting = ["0", "1", "0", "0", "1", "100101", "000000000000", "0110", "1", "0"]
    readout = ["1", "0", "1", "0", "1", "100101", "000010010110", "0110", "1", "1"]
    log = measure.read_logic_log(write_logic_log(tmp_path / "log.txt",
                                                 [(0, IDLE), (40000, converting), (1500000, readout)]))
    assert measure.logic_value(log, "conv_en", 39.9e-9) == 0
    assert measure.logic_value(log, "conv_en", 40.0e-9) == 1
    assert measure.logic_value(log, "arm_ready", 39.9e-9) == 1
    assert measure.logic_value(log, "arm_ready", 1.6e-6) == 0
    assert measure.logic_value(log, "trim", 100e-9) == 37
    assert measure.logic_value(log, "trig_cell", 100e-9) == 6
    assert measure.logic_value(log, "rd_code", 1.6e-6) == 0b000010010110
    assert measure.logic_value(log, "done", 1.6e-6) == 1


def test_logic_log_refuses_unknown_values(tmp_path):
    unknown = ["x", "0", "1", "0", "x", "xxxxxx", "xxxxxxxxxxxx", "xxxx", "x", "x"]
    log = measure.read_logic_log(write_logic_log(tmp_path / "log.txt", [(0, unknown), (5000, IDLE)]))
    with pytest.raises(measure.MeasureError):
        measure.logic_value(log, "rd_code", 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.logic_value(log, "trim", 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.logic_value(log, "line_en", -1e-9)
    assert measure.logic_value(log, "line_en", 6e-9) == 1
    assert measure.logic_value(log, "locked", 6e-9) == 1


def test_logic_log_refuses_an_unknown_output(tmp_path):
    log = measure.read_logic_log(write_logic_log(tmp_path / "log.txt", [(0, IDLE)]))
    with pytest.raises(measure.MeasureError):
        measure.logic_value(log, "lock", 1e-9)


def test_logic_log_of_a_search():
    """The wrapper's log of a search from reset, against an arbiter that alternates."""
    log = measure.read_logic_log(CASES / "logic_search_log.txt")
    assert measure.logic_value(log, "trim", 2e-9) == 32
    assert measure.logic_value(log, "locked", 2e-9) == 0
    assert measure.logic_value(log, "arm_ready", 2e-9) == 0
    end = log[-1][0]
    assert measure.logic_value(log, "locked", end) == 1
    assert measure.logic_value(log, "arm_ready", end) == 1
    assert measure.logic_value(log, "trim", end) == 0b011000
    # Lock comes 98 line cycles of 4 ns after the search's reset
    lock = next(time for time, values in log if values["locked"] == 1)
    assert lock == pytest.approx(1.15e-9 + 98 * 4e-9)


def test_logic_log_of_a_locked_start():
    """The wrapper's log with +locked_trim=37: the code from time zero, locked with rst_n, then a record."""
    log = measure.read_logic_log(CASES / "logic_locked_log.txt")
    assert all(values["trim"] == 37 for _, values in log)
    assert measure.logic_value(log, "locked", 3.0e-9) == 1
    assert measure.logic_value(log, "arm_ready", 13.9e-9) == 1
    assert measure.logic_value(log, "conv_en", log[-1][0]) == 0
    assert measure.logic_value(log, "done", log[-1][0]) == 1
    assert measure.logic_value(log, "valid", log[-1][0]) == 1


@pytest.mark.parametrize("text", ["", "100 1 0 1 0 1 100101 000 0000 0 0\n",
                                  "abc 1 0 1 0 1 100101 000000000000 0000 0 0\n",
                                  "100 1 0 1 0 1 100101 000000000000 0000 0\n",
                                  "100 1 0 2 0 1 100101 000000000000 0000 0 0\n",
                                  "100 1 0 1 0 1 10010 000000000000 0000 0 0\n",
                                  "100 1 0 1 000000000000 0000 0 0\n"])
def test_garbled_logic_log_fails(tmp_path, text):
    path = tmp_path / "log.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_logic_log(path)


def test_missing_logic_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_logic_log(tmp_path / "absent.txt")


def test_logic_log_going_backwards_fails(tmp_path):
    path = write_logic_log(tmp_path / "log.txt", [(5000, IDLE), (4000, IDLE)])
    with pytest.raises(measure.MeasureError):
        measure.read_logic_log(path)


def test_quadratic_through_known_points():
    a, b, c = measure.quadratic_through([(0.0, 1.0), (1.0, 3.0), (2.0, 9.0)])
    assert (a, b, c) == pytest.approx((2.0, 0.0, 1.0))
    with pytest.raises(measure.MeasureError):
        measure.quadratic_through([(0.0, 1.0), (0.0, 2.0), (1.0, 3.0)])
    with pytest.raises(measure.MeasureError):
        measure.quadratic_through([(0.0, 1.0), (1.0, 2.0)])


def follower(level, cell):
    """A cell's held voltage: gain 0.82, a bow and an offset of its own."""
    return 0.82 * (level - 0.55) - 0.15 * (level - 0.9) ** 2 + 0.002 * cell


def test_pin_instants_recover_known_instants():
    truth = [2.0 + 0.25 * k + (0.012 if k >= 13 else 0.0) for k in range(16)]
    ramp_start, ramp_stop = (2.0, 0.76), (5.75, 1.04)
    slope = (ramp_stop[1] - ramp_start[1]) / (ramp_stop[0] - ramp_start[0])
    levels = [0.77, 0.90, 1.03]
    flat = [[follower(level, k) for k in range(16)] for level in levels]
    ramp = [follower(ramp_start[1] + slope * (t - ramp_start[0]), k) for k, t in enumerate(truth)]
    instants = measure.pin_instants_ns(levels, flat, ramp, ramp_start, ramp_stop)
    assert instants == pytest.approx(truth, abs=1e-4)
    # The last three cells sample 12 ps late, which the grid error shows
    assert measure.grid_error_ps(instants) == pytest.approx(measure.grid_error_ps(truth), abs=0.05)
    assert measure.grid_error_ps(instants) > 4.0


def test_pin_instants_follow_the_ramp_direction():
    levels = [0.77, 0.90, 1.03]
    flat = [[follower(level, k) for k in range(16)] for level in levels]
    ramp = [follower(0.9, k) for k in range(16)]
    rising = measure.pin_instants_ns(levels, flat, ramp, (0.0, 0.8), (1.0, 1.0))
    falling = measure.pin_instants_ns(levels, flat, ramp, (0.0, 1.0), (1.0, 0.8))
    assert rising[0] == pytest.approx(0.5, abs=1e-4)
    assert falling[0] == pytest.approx(0.5, abs=1e-4)
    early = measure.pin_instants_ns(levels, flat, [follower(0.85, k) for k in range(16)], (0.0, 0.8), (1.0, 1.0))
    late = measure.pin_instants_ns(levels, flat, [follower(0.85, k) for k in range(16)], (0.0, 1.0), (1.0, 0.8))
    assert early[0] == pytest.approx(0.25, abs=1e-4)
    assert late[0] == pytest.approx(0.75, abs=1e-4)


def test_pin_instants_refuse_a_held_voltage_off_the_span():
    levels = [0.77, 0.90, 1.03]
    flat = [[follower(level, k) for k in range(16)] for level in levels]
    with pytest.raises(measure.MeasureError):
        measure.pin_instants_ns(levels, flat, [follower(1.3, k) for k in range(16)], (0.0, 0.8), (1.0, 1.0))
    with pytest.raises(measure.MeasureError):
        measure.pin_instants_ns(levels[:2], flat[:2], [follower(0.9, k) for k in range(16)], (0.0, 0.8), (1.0, 1.0))
    inverted = [[-value for value in record] for record in flat]
    with pytest.raises(measure.MeasureError):
        measure.pin_instants_ns(levels, inverted, [-follower(0.9, k) for k in range(16)], (0.0, 0.8), (1.0, 1.0))


def test_code_shift_takes_the_worst_of_the_later_cells():
    flat = [200 + cell for cell in range(16)]
    mixed = list(flat)
    mixed[3] = flat[3] - 9
    mixed[12] = flat[12] + 2
    # Trigger cell 7, so record order starts at cell 8 and cell 3 is position 11, cell 12 position 4
    assert measure.code_shift(mixed, flat, 7, 8) == 9
    assert measure.code_shift(flat, mixed, 7, 8) == 9
    assert measure.code_shift(mixed, flat, 7, 12) == 0
    assert measure.code_shift(mixed, flat, 7, 4) == 9
    with pytest.raises(measure.MeasureError):
        measure.code_shift(mixed, flat, 7, 16)


def test_grid_residuals_name_the_late_cell():
    instants = [1.0 + 0.25 * k for k in range(16)]
    instants[15] += 0.016
    residuals = measure.grid_residuals_ps(instants)
    assert residuals[15] == pytest.approx(15.0)
    assert residuals[0] == pytest.approx(-1.0)
    assert sum(residuals) == pytest.approx(0.0, abs=1e-9)
    assert measure.grid_error_ps(instants) == pytest.approx((15.0 ** 2 + 15 * 1.0) ** 0.5 / 4)


def test_line_fit_gives_slope_and_residuals():
    values = [3.0 + 2.0 * k for k in range(8)]
    values[7] += 1.4
    slope, residuals = measure.line_fit(values)
    assert slope == pytest.approx(2.0 + 1.4 * (7 - 3.5) / 42)
    assert residuals[7] > 0.8 > residuals[0] and residuals[0] > 0
    assert sum(residuals) == pytest.approx(0.0, abs=1e-12)
    falling_slope, _ = measure.line_fit(list(reversed(values)))
    assert falling_slope == pytest.approx(-slope)
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1.0, 2.0])

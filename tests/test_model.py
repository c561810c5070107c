"""Tests of the channel model."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model import Channel, ParameterError, load_parameters, vin_flat, vin_sine  # noqa: E402
from model.analysis import code_density, enob_of_fit, sine_enob, sine_fit, worst_distance  # noqa: E402
from model.channel import corrected  # noqa: E402
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def linear_parameters():
    return load_parameters(CASES / "model_linear.json")


def channel_with(**changes):
    parameters = copy.deepcopy(linear_parameters())
    for path, value in changes.items():
        target = parameters
        keys = path.split("__")
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return Channel(parameters)


# Exact codes of a linear ramp

def test_constant_sample_gives_exact_code():
    # 0.90 V less 0.55 V plus 0.5 + k mV on a 1 mV-a-count ramp: 350.5 + k counts
    codes = Channel(CASES / "model_linear.json").record(vin_flat(0.90))
    assert list(codes) == [350 + k for k in range(16)]


def test_ten_bit_ramp_counts_four_times_as_many():
    codes = Channel(CASES / "model_linear.json").record(vin_flat(0.90), range10=True)
    assert list(codes) == [math.floor(4 * (350.5 + k)) for k in range(16)]


def test_gain_scales_the_follower_level():
    codes = channel_with(cells__gain=[0.5] * 16, cells__pedestal_v=[0.0005] * 16).record(vin_flat(0.90))
    assert set(codes) == {175}


def test_comparator_offset_and_delay_add_counts():
    offset = channel_with(comparator__offset_v=[0.002, 0.002]).record(vin_flat(0.90))
    delay = channel_with(comparator__delay_ns=[10.0, 10.0]).record(vin_flat(0.90))
    assert list(offset) == [352 + k for k in range(16)]
    assert list(delay) == [355 + k for k in range(16)]


def test_ramp_table_shape_is_followed():
    # Twice as fast above 0.2 V: 0.3505 V is reached at 400 + 150.5 ns
    channel = channel_with(ramp__range8={"time_ns": [0.0, 400.0, 4000.0], "voltage_v": [0.0, 0.2, 3.8]})
    assert channel.record(vin_flat(0.90))[0] == math.floor((400 + 150.5) / 2)


def test_sample_above_the_ramp_never_latches():
    channel = channel_with(ramp__range8={"time_ns": [0.0, 600.0], "voltage_v": [0.0, 0.3]})
    assert set(channel.record(vin_flat(0.90))) == {0}


def test_strobe_error_is_a_delay_of_the_sample():
    # A quarter period of a 250 MHz sine after the zero crossing is its top
    channel = channel_with(cells__strobe_error_ps=[1000.0] + [0.0] * 15, cells__pedestal_v=[0.0] * 16)
    stored = channel.stored(vin_sine(250.0, 0.15, 0.90)(channel.instants_ns()))
    assert stored[0] == pytest.approx(1.05 - 0.55, abs=1e-9)
    assert stored[8] == pytest.approx(0.90 - 0.55, abs=1e-9)
    assert stored[2] == pytest.approx(0.90 + 0.15 * math.sqrt(0.5) - 0.55, abs=1e-9)


def test_instants_follow_the_first_cell():
    channel = Channel(CASES / "model_linear.json")
    assert channel.instants_ns(start_ns=10.0, first_cell=3)[3] == pytest.approx(10.0)
    assert channel.instants_ns(start_ns=10.0, first_cell=3)[2] == pytest.approx(10.0 + 15 * 0.25)


def test_noise_has_its_rms_and_seed():
    channel = channel_with(noise_mv_rms=0.5)
    levels = np.full((4000, 16), 0.90)
    stored = channel.stored(levels, np.random.default_rng(1)) - channel.stored(levels)
    assert np.std(stored) == pytest.approx(0.5e-3, rel=0.03)
    again = channel.stored(levels, np.random.default_rng(1)) - channel.stored(levels)
    assert np.array_equal(stored, again)


# Pedestal correction and worst cells

def test_pedestal_correction_removes_each_cell_offset():
    flat = np.array([100 + k for k in range(16)])
    record = flat + 7
    assert np.allclose(corrected(record, flat), 107 + 7.5)


def test_worst_distance_in_both_orders():
    assert worst_distance([300, 310], [302, 305]) == 5
    assert worst_distance([310, 300], [305, 302]) == 5
    assert worst_distance([302, 305], [300, 310]) == 5


def test_agreement_counts_unlatched_cells_as_the_whole_range():
    assert model_bench.agreement([300, 310], [302, 305]) == 5
    assert model_bench.agreement([310, 300], [305, 302]) == 5
    assert model_bench.agreement([300, 310], [0, 305]) == 4095
    assert model_bench.agreement([300, 0], [301, 305]) == 4095


# Analysis

def test_ideal_quantiser_gives_its_bits():
    assert enob_of_fit(2 ** 9, np.full(1000, 1 / math.sqrt(12))) == pytest.approx(10.0, abs=0.01)
    assert enob_of_fit(2 ** 9, np.full(1000, 2 / math.sqrt(12))) == pytest.approx(9.0, abs=0.01)


def test_sine_fit_finds_amplitude_and_offset():
    times = np.linspace(0, 500, 4001)
    amplitude, offset, residuals = sine_fit(times, 3 + 2 * np.sin(2 * math.pi * 0.02 * times + 0.4), 20.0)
    assert amplitude == pytest.approx(2.0)
    assert offset == pytest.approx(3.0)
    assert np.max(np.abs(residuals)) < 1e-9


def test_sine_enob_of_an_ideal_ten_bit_channel():
    # 4 counts a millivolt at the ten-bit range and a 0.30 V span: 1200 codes, about 10.2 bits
    enob, amplitude = sine_enob(Channel(CASES / "model_linear.json"), 20.0, records=512)
    assert amplitude == pytest.approx(600, rel=0.01)
    assert enob == pytest.approx(math.log2(1200), abs=0.15)


def test_code_density_finds_a_wide_code():
    codes = np.repeat(np.arange(10, 20), 100)
    codes = np.concatenate([codes, np.full(100, 14)])
    dnl, inl, missing = code_density(codes, 10, 19)
    assert dnl[4] == pytest.approx(2 * 10 / 11 - 1)
    assert dnl[0] == pytest.approx(10 / 11 - 1)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0, abs=1e-12)
    assert missing == 0


def test_code_density_counts_missing_codes():
    codes = np.concatenate([np.arange(10, 15), np.arange(16, 20)])
    assert code_density(codes, 10, 19)[2] == 1


# Parameters from block simulations

def test_offset_and_delay_are_split_by_the_two_slopes():
    levels = np.array(model_bench.COMPARATOR_LEVELS_V)
    ramps = {"range8": {"time_ns": list(np.arange(0, 2000.0, 2.0)), "voltage_v": list(np.arange(0, 2000.0, 2.0) * 5e-4)},
             "range10": {"time_ns": list(np.arange(0, 8000.0, 2.0)), "voltage_v": list(np.arange(0, 8000.0, 2.0) * 1.25e-4)}}
    flips = {"range8": (levels, (levels + 0.003) / 5e-4 + 12.0), "range10": (levels, (levels + 0.003) / 1.25e-4 + 12.0)}
    comparator = model_bench.comparator_offset_and_delay(ramps, flips)
    assert np.allclose(comparator["offset_v"], 0.003, atol=1e-6)
    assert np.allclose(comparator["delay_ns"], 12.0, atol=1e-3)


def test_cell_parameters_recover_gain_pedestal_and_strobe_error():
    follower = {"pin_v": [0.6, 1.2], "bus_v": [0.05, 0.65]}
    held = {0.78: [0.9 * 0.23 + 0.001 * k for k in range(16)], 1.02: [0.9 * 0.47 + 0.001 * k for k in range(16)]}
    errors = [(-1) ** k * 2.0 for k in range(16)]
    errors = [e - sum(errors) / 16 for e in errors]
    instants = [30.0 + 0.25 * ((k + 9) % 16) + errors[k] * 1e-3 for k in range(16)]
    cells = model_bench.cell_parameters(follower, held, instants)
    assert np.allclose(cells["gain"], 0.9, atol=1e-6)
    assert np.allclose(cells["pedestal_v"], [0.001 * k for k in range(16)], atol=1e-6)
    assert np.allclose(cells["strobe_error_ps"], errors, atol=1e-3)


# Parameter files that must fail

@pytest.mark.parametrize("name", ["model_garbled.json", "model_short_gain.json", "model_missing_range.json",
                                  "no_such_file.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ParameterError):
        load_parameters(CASES / name)


def test_non_number_fails():
    parameters = json.loads((CASES / "model_linear.json").read_text())
    parameters["noise_mv_rms"] = "0.2"
    with pytest.raises(ParameterError):
        Channel(parameters)

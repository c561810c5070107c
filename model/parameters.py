"""Model parameter file."""

import json
import math
from pathlib import Path

CELLS = 16
RANGES = ("range8", "range10")


class ParameterError(Exception):
    """A parameter file that the model cannot use."""


def load_parameters(path):
    """Read a JSON parameter file; a missing, garbled or incomplete file fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from error
    return parse_parameters(data, str(path))


def parse_parameters(data, where="parameters"):
    """Check every key the model needs and return the parameters as plain Python values."""
    if not isinstance(data, dict):
        raise ParameterError(f"{where}: the file must hold one JSON object")

    def section(parent, key, name):
        value = parent.get(key)
        if not isinstance(value, dict):
            raise ParameterError(f"{where}: {name} is missing or not an object")
        return value

    def number(parent, key, name, positive=False):
        value = parent.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: {name} is missing or not a finite number")
        if positive and value <= 0:
            raise ParameterError(f"{where}: {name} must be positive")
        return float(value)

    def numbers(parent, key, name, length=None, minimum_length=2):
        values = parent.get(key)
        if not isinstance(values, list) or not values:
            raise ParameterError(f"{where}: {name} is missing or not a list")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{where}: {name} holds {value!r}, not a finite number")
        if length is not None and len(values) != length:
            raise ParameterError(f"{where}: {name} has {len(values)} values, not {length}")
        if len(values) < minimum_length:
            raise ParameterError(f"{where}: {name} needs at least {minimum_length} values")
        return [float(value) for value in values]

    def table(parent, x_key, y_key, name):
        xs = numbers(parent, x_key, f"{name}.{x_key}")
        ys = numbers(parent, y_key, f"{name}.{y_key}", length=len(xs))
        if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
            raise ParameterError(f"{where}: {name}.{x_key} must rise strictly")
        return xs, ys

    # Read the sampling path
    follower = section(data, "follower", "follower")
    pin_v, bus_v = table(follower, "pin_v", "bus_v", "follower")
    cells = section(data, "cells", "cells")
    gain = numbers(cells, "gain", "cells.gain", CELLS)
    pedestal_v = numbers(cells, "pedestal_v", "cells.pedestal_v", CELLS)
    strobe_error_ps = numbers(cells, "strobe_error_ps", "cells.strobe_error_ps", CELLS)
    if any(value <= 0 for value in gain):
        raise ParameterError(f"{where}: cells.gain must be positive")

    # Read the conversion
    ramp = section(data, "ramp", "ramp")
    ramps = {}
    for name in RANGES:
        shape = section(ramp, name, f"ramp.{name}")
        ramps[name] = table(shape, "time_ns", "voltage_v", f"ramp.{name}")
        if max(ramps[name][1]) <= min(ramps[name][1]):
            raise ParameterError(f"{where}: ramp.{name} does not rise")
    comparator = section(data, "comparator", "comparator")
    level_v, offset_v = table(comparator, "level_v", "offset_v", "comparator")
    delay_ns = numbers(comparator, "delay_ns", "comparator.delay_ns", length=len(level_v))

    # Read the counter and the noise
    counter = section(data, "counter", "counter")
    parameters = {
        "corner": str(data.get("corner", "unknown")),
        "source": str(data.get("source", "")),
        "follower": {"pin_v": pin_v, "bus_v": bus_v},
        "cells": {"gain": gain, "pedestal_v": pedestal_v, "strobe_error_ps": strobe_error_ps},
        "ramp": {name: {"time_ns": ramps[name][0], "voltage_v": ramps[name][1]} for name in RANGES},
        "comparator": {"level_v": level_v, "offset_v": offset_v, "delay_ns": delay_ns},
        "counter": {"period_ns": number(counter, "period_ns", "counter.period_ns", positive=True),
                    "bits": int(number(counter, "bits", "counter.bits", positive=True))},
        "grid_ps": number(data, "grid_ps", "grid_ps", positive=True),
        "noise_mv_rms": number(data, "noise_mv_rms", "noise_mv_rms"),
    }
    if parameters["noise_mv_rms"] < 0:
        raise ParameterError(f"{where}: noise_mv_rms must not be negative")
    return parameters


def save_parameters(parameters, path):
    """Write parameters as JSON, checked first so that a bad set is never written."""
    parse_parameters(parameters, str(path))
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")

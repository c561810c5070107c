"""Channel equations."""

import math

import numpy as np

from .parameters import CELLS, load_parameters, parse_parameters

NOT_LATCHED = 0


def vin_flat(level_v):
    """A constant pin level."""
    return lambda time_ns: np.full_like(np.asarray(time_ns, dtype=float), level_v)


def vin_sine(frequency_mhz, amplitude_v=0.15, middle_v=0.90, phase_rad=0.0):
    """A sine at the pin, time in ns."""
    return lambda time_ns: middle_v + amplitude_v * np.sin(
        2 * math.pi * frequency_mhz * 1e-3 * np.asarray(time_ns, dtype=float) + phase_rad)


def rising_part(time_ns, voltage_v):
    """Points where the ramp reaches a new height, so that it can be inverted."""
    time_ns = np.asarray(time_ns, dtype=float)
    voltage_v = np.asarray(voltage_v, dtype=float)
    keep = np.concatenate(([True], voltage_v[1:] > np.maximum.accumulate(voltage_v)[:-1]))
    return time_ns[keep], voltage_v[keep]


class Channel:
    """Sixteen cells, one ramp and one counter, as their parameters describe them."""

    def __init__(self, parameters):
        parameters = parse_parameters(parameters) if isinstance(parameters, dict) else load_parameters(parameters)
        self.parameters = parameters
        self.follower_pin_v = np.array(parameters["follower"]["pin_v"])
        self.follower_bus_v = np.array(parameters["follower"]["bus_v"])
        cells = parameters["cells"]
        self.gain = np.array(cells["gain"])
        self.pedestal_v = np.array(cells["pedestal_v"])
        self.strobe_error_ns = np.array(cells["strobe_error_ps"]) * 1e-3
        self.ramps = {name: rising_part(shape["time_ns"], shape["voltage_v"])
                      for name, shape in parameters["ramp"].items()}
        comparator = parameters["comparator"]
        self.comparator_level_v = np.array(comparator["level_v"])
        self.comparator_offset_v = np.array(comparator["offset_v"])
        self.comparator_delay_ns = np.array(comparator["delay_ns"])
        self.count_period_ns = parameters["counter"]["period_ns"]
        self.last_count = 2 ** parameters["counter"]["bits"] - 1
        self.grid_ns = parameters["grid_ps"] * 1e-3
        self.noise_v = parameters["noise_mv_rms"] * 1e-3

    # Sampling

    def follower(self, pin_v):
        """Bus level for a pin level, from the follower's DC transfer."""
        return np.interp(pin_v, self.follower_pin_v, self.follower_bus_v)

    def instants_ns(self, start_ns=0.0, first_cell=0):
        """Each cell's sampling instant: its place on the grid plus its strobe error."""
        position = (np.arange(CELLS) - first_cell) % CELLS
        return start_ns + position * self.grid_ns + self.strobe_error_ns

    def stored(self, pin_v, random=None):
        """Stored samples for pin levels at the cells' instants (last axis the 16 cells)."""
        stored_v = self.gain * self.follower(pin_v) + self.pedestal_v
        if random is not None and self.noise_v > 0:
            stored_v = stored_v + random.normal(0.0, self.noise_v, np.shape(stored_v))
        return stored_v

    # Conversion

    def crossing_ns(self, level_v, range10=False):
        """Time from the count start at which the ramp first reaches a level; NaN if it never does."""
        time_ns, voltage_v = self.ramps["range10" if range10 else "range8"]
        return np.interp(level_v, voltage_v, time_ns, left=time_ns[0], right=np.nan)

    def convert(self, stored_v, range10=False):
        """Codes of stored samples: the count at which the comparator sees the ramp pass its sample."""
        stored_v = np.asarray(stored_v, dtype=float)
        offset_v = np.interp(stored_v, self.comparator_level_v, self.comparator_offset_v)
        delay_ns = np.interp(stored_v, self.comparator_level_v, self.comparator_delay_ns)
        flip_ns = self.crossing_ns(stored_v + offset_v, range10) + delay_ns
        with np.errstate(invalid="ignore"):
            count = np.floor(flip_ns / self.count_period_ns)
            latched = np.isfinite(count) & (count >= 0) & (count <= self.last_count)
        return np.where(latched, np.nan_to_num(count), NOT_LATCHED).astype(int)

    # Records

    def record(self, vin, range10=False, start_ns=0.0, first_cell=0, random=None):
        """Codes by cell of one record of vin (a function of time in ns, returning volts)."""
        pin_v = np.asarray(vin(self.instants_ns(start_ns, first_cell)), dtype=float)
        return self.convert(self.stored(pin_v, random), range10)

    def records(self, vin, starts_ns, range10=False, random=None):
        """Codes of many records at once, one row a record."""
        instants = np.asarray(starts_ns, dtype=float)[:, None] + self.instants_ns()[None, :]
        pin_v = np.asarray(vin(instants), dtype=float)
        return self.convert(self.stored(pin_v, random), range10)

    def flat_codes(self, levels_v, range10=False, random=None):
        """Codes of flat records at many pin levels, one row a level."""
        pin_v = np.broadcast_to(np.asarray(levels_v, dtype=float)[:, None], (len(levels_v), CELLS))
        return self.convert(self.stored(pin_v, random), range10)


def corrected(codes, flat):
    """Subtract each cell's pedestal, taken from a flat record, keeping the flat record's mean."""
    flat = np.asarray(flat, dtype=float)
    if flat.shape[-1] != CELLS:
        raise ValueError(f"a flat record has {CELLS} cells, not {flat.shape[-1]}")
    return np.asarray(codes, dtype=float) - (flat - flat.mean())

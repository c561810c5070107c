"""Record measurements of the channel benches."""

import math
import re

CELLS = 16
CODE_BITS = 12
GRID_PS = 250.0
MIN_SPAN_LSB = 200


class MeasureError(Exception):
    """A record that gives no figure."""


def read_figures(text):
    """Return the 'name = value' lines of an ngspice log as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+at\s*=\s*[-+0-9.eE]+)?\s*$", line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unreadable value in line: {line!r}") from error
    return figures


def logic_level(volts, vdd):
    """Turn a logic output voltage into 0 or 1, refusing anything between the rails."""
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise MeasureError(f"logic output at {volts:.3f} V is neither low nor high")


def read_word(figures, prefix, width, vdd):
    """Assemble an unsigned word from figures PREFIX_b0 .. PREFIX_b(width-1)."""
    word = 0
    for bit in range(width):
        key = f"{prefix}_b{bit}"
        if key not in figures:
            raise MeasureError(f"missing measure {key}")
        word |= logic_level(figures[key], vdd) << bit
    return word


def read_record(figures, prefix, vdd):
    """Return (codes by cell, trigger cell, valid, done) of one record's readout."""
    codes = [read_word(figures, f"{prefix}_c{cell}", CODE_BITS, vdd) for cell in range(CELLS)]
    trigger_cell = read_word(figures, f"{prefix}_trig", 4, vdd)
    flags = {}
    for name in ("valid", "done"):
        key = f"{prefix}_{name}"
        if key not in figures:
            raise MeasureError(f"missing measure {key}")
        flags[name] = logic_level(figures[key], vdd)
    return codes, trigger_cell, flags["valid"], flags["done"]


def unroll(values, trigger_cell):
    """Order per-cell values from the oldest sample to the newest."""
    if len(values) != CELLS:
        raise MeasureError(f"expected {CELLS} cells, got {len(values)}")
    if not 0 <= trigger_cell < CELLS:
        raise MeasureError(f"trigger cell {trigger_cell} out of range")
    start = (trigger_cell + 1) % CELLS
    return [values[(start + index) % CELLS] for index in range(CELLS)]


def converted_cells(codes):
    """Count the cells that latched a code; a cleared register reads zero."""
    return sum(1 for code in codes if code > 0)


def corrected(record, flat):
    """Subtract each cell's pedestal, taken from a flat record, keeping the mean level."""
    if len(record) != len(flat):
        raise MeasureError("record and flat record differ in length")
    mean_flat = sum(flat) / len(flat)
    return [value - (pedestal - mean_flat) for value, pedestal in zip(record, flat)]


def rms_spread(values):
    """Root mean square deviation from the mean."""
    if len(values) < 2:
        raise MeasureError("spread needs at least two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def line_fit(values):
    """Slope and residuals of equally spaced values about their least-squares line."""
    count = len(values)
    if count < 3:
        raise MeasureError("a line fit needs at least three values")
    positions = range(count)
    mean_x = (count - 1) / 2
    mean_y = sum(values) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(positions, values))
             / sum((x - mean_x) ** 2 for x in positions))
    return slope, [y - (mean_y + slope * (x - mean_x)) for x, y in zip(positions, values)]


def line_fit_error(values):
    """Largest distance of equally spaced values from their least-squares line."""
    return max(abs(residual) for residual in line_fit(values)[1])


def inl_lsb(ramp_codes, flat_codes, trigger_cell):
    """Largest error from the fitted line of a slow-ramp record, after pedestal subtraction."""
    ordered = unroll(corrected(ramp_codes, flat_codes), trigger_cell)
    span = max(ordered) - min(ordered)
    if span < MIN_SPAN_LSB:
        raise MeasureError(f"codes span {span:.0f} LSB, under {MIN_SPAN_LSB}: the ramp gives no figure")
    return line_fit_error(ordered)


def crossing_times(values, level, spacing):
    """Times where equally spaced samples cross a level, rising first, by linear interpolation."""
    rising = []
    falling = []
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if (low - level) * (high - level) < 0 or (low == level and high != level):
            time = (index + (level - low) / (high - low)) * spacing
            (rising if high > low else falling).append(time)
    return rising, falling


def pulse_width_ps(values, spacing=GRID_PS):
    """Width at half height of one positive pulse in equally spaced samples."""
    base = min(values)
    top = max(values)
    if top - base <= 0:
        raise MeasureError("the record holds no pulse")
    rising, falling = crossing_times(values, (base + top) / 2, spacing)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"expected one rising and one falling edge, got {len(rising)} and {len(falling)}")
    if falling[0] <= rising[0]:
        raise MeasureError("the pulse falls before it rises")
    return falling[0] - rising[0]


def pwl_width_ps(rise_ps, top_ps, fall_ps):
    """Width at half height of a trapezoid whose edges are given 10 to 90 %."""
    return top_ps + (rise_ps + fall_ps) / 2 / 0.8


def split_lines(path, empty_reason):
    """Fields of every non-blank line of a text file; a missing or empty file fails."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty{empty_reason}")
    return lines


def read_waves(path):
    """Read an ngspice wrdata file: a time column before every vector."""
    path = str(path)
    rows = split_lines(path, "")
    width = len(rows[0])
    if width < 2 or width % 2:
        raise MeasureError(f"{path} has {width} columns, not time and value pairs")
    try:
        table = [[float(value) for value in row] for row in rows if len(row) == width]
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if len(table) != len(rows):
        raise MeasureError(f"{path} has rows of unequal length")
    time = [row[0] for row in table]
    columns = [[row[index] for row in table] for index in range(1, width, 2)]
    return time, columns


def window(time, values, start, stop):
    pairs = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(pairs) < 2:
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return [t for t, _ in pairs], [v for _, v in pairs]


def crossings(time, values, level, rising, after=None):
    """Times of every crossing of a level in a waveform after a time, by linear interpolation."""
    for index in range(len(values) - 1):
        if after is not None and time[index + 1] <= after:
            continue
        low, high = values[index], values[index + 1]
        if (low < level <= high) if rising else (low > level >= high):
            yield time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)


def first_crossing(time, values, level, rising, after=None):
    """Time of the first crossing of a level in a waveform, by linear interpolation."""
    for found in crossings(time, values, level, rising, after):
        return found
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f}")


def last_crossing(time, values, level, rising, after=None):
    """Time of the last crossing of a level in a waveform after a time, by linear interpolation."""
    found = None
    for found in crossings(time, values, level, rising, after):
        pass
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f}")
    return found


def edge_lags_ps(time, source, follower, start, stop):
    """Delay of the rising and falling half-height points of a pulse from source to follower."""
    lags = []
    for signal in (source, follower):
        times, values = window(time, signal, start, stop)
        half = (min(values) + max(values)) / 2
        rise = first_crossing(times, values, half, rising=True)
        fall = first_crossing(times, values, half, rising=False, after=rise)
        lags.append((rise, fall))
    (source_rise, source_fall), (follower_rise, follower_fall) = lags
    return (follower_rise - source_rise) * 1e12, (follower_fall - source_fall) * 1e12


def average_power_mw(time, current, vdd, start, stop):
    """Average power drawn from a supply over a window; ngspice gives a source's current negative when it delivers."""
    times, values = window(time, current, start, stop)
    energy = sum((times[k + 1] - times[k]) * (values[k] + values[k + 1]) / 2 for k in range(len(times) - 1))
    return -energy * vdd / (times[-1] - times[0]) * 1e3


def grid_error_ps(instants_ns, spacing_ps=GRID_PS):
    """Rms distance of instants, in record order, from the best-fit grid of the given spacing plus one offset."""
    return rms_spread(grid_residuals_ps(instants_ns, spacing_ps))


LOGIC_FIELDS = (("line_en", 1), ("conv_en", 1), ("ramp_rst", 1), ("arm_ready", 1), ("locked", 1), ("trim", 6),
                ("rd_code", 12), ("trig_cell", 4), ("valid", 1), ("done", 1))


def read_logic_log(path):
    """Read the logic's own log of its outputs: one line a change, time in ps, then each output in binary.

    Returns (time in s, {output: value}) in time order; a value holding x or z is None."""
    path = str(path)
    lines = split_lines(path, ": the logic did not run")
    entries = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != len(LOGIC_FIELDS) + 1 or not fields[0].isdigit():
            raise MeasureError(f"{path}:{number}: not a log line")
        values = {}
        for (name, width), text in zip(LOGIC_FIELDS, fields[1:]):
            if len(text) != width or set(text) - set("01xzXZ"):
                raise MeasureError(f"{path}:{number}: {name} reads {text!r}")
            values[name] = int(text, 2) if set(text) <= set("01") else None
        time = int(fields[0]) * 1e-12
        if entries and time < entries[-1][0]:
            raise MeasureError(f"{path}:{number}: time goes backwards")
        entries.append((time, values))
    return entries


def logic_value(log, name, time):
    """The value that the logic drove on an output at a time, from its own log."""
    if name not in dict(LOGIC_FIELDS):
        raise MeasureError(f"the logic drives no output named {name}")
    held = None
    for entry_time, values in log:
        if entry_time > time:
            break
        held = values[name]
    if held is None:
        raise MeasureError(f"the logic drove no defined {name} at {time * 1e9:.3f} ns")
    return held


def quadratic_through(points):
    """Coefficients (a, b, c) of a*x**2 + b*x + c through three points (x, y)."""
    if len(points) != 3:
        raise MeasureError(f"a quadratic needs three points, got {len(points)}")
    (x0, y0), (x1, y1), (x2, y2) = points
    if len({x0, x1, x2}) != 3:
        raise MeasureError("a quadratic needs three distinct levels")
    d01 = (y1 - y0) / (x1 - x0)
    d12 = (y2 - y1) / (x2 - x1)
    a = (d12 - d01) / (x2 - x0)
    b = d01 - a * (x0 + x1)
    c = y0 - a * x0 ** 2 - b * x0
    return a, b, c


def invert_transfer(coefficients, held, low, high, steps=60):
    """Pin level that a cell's transfer (a quadratic, rising over [low, high]) maps to a held voltage."""
    a, b, c = coefficients

    def transfer(x):
        return a * x * x + b * x + c

    if not transfer(low) < transfer(high):
        raise MeasureError("the cell's transfer does not rise over the span")
    if not transfer(low) <= held <= transfer(high):
        raise MeasureError(f"held voltage {held:.4f} V lies outside the cell's calibrated span")
    for _ in range(steps):
        middle = (low + high) / 2
        if transfer(middle) < held:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pin_instants_ns(flat_levels, flat_held, ramp_held, ramp_start, ramp_stop, margin=0.05):
    """Each cell's sampling instant at the pin, from its held voltage on a linear ramp.

    flat_levels holds three pin levels and flat_held the 16 held voltages at each; ramp_start and
    ramp_stop are (time in ns, pin level) of the ramp. A cell's transfer through the three flat
    records is inverted to find the pin level it held, and the ramp turns that level into time."""
    if len(flat_levels) != 3 or len(flat_held) != 3:
        raise MeasureError("the instants need flat records at three levels")
    (t0, v0), (t1, v1) = ramp_start, ramp_stop
    if t1 <= t0 or v1 == v0:
        raise MeasureError("the ramp must move with time")
    low, high = min(flat_levels) - margin, max(flat_levels) + margin
    instants = []
    for cell, held in enumerate(ramp_held):
        coefficients = quadratic_through([(level, record[cell]) for level, record in zip(flat_levels, flat_held)])
        level = invert_transfer(coefficients, held, low, high)
        instants.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return instants


def code_shift(mixed, flat, trigger_cell, first):
    """Largest code difference between two records' cells, from the first given position in record order on."""
    ordered_mixed = unroll(mixed, trigger_cell)
    ordered_flat = unroll(flat, trigger_cell)
    if not 0 <= first < CELLS:
        raise MeasureError(f"position {first} out of range")
    return max(abs(a - b) for a, b in zip(ordered_mixed[first:], ordered_flat[first:]))


def grid_residuals_ps(instants_ns, spacing_ps=GRID_PS):
    """Distance of each instant, in record order, from the best-fit grid of the given spacing plus one offset."""
    if len(instants_ns) < 2:
        raise MeasureError("a grid needs at least two instants")
    residuals = [instant * 1e3 - index * spacing_ps for index, instant in enumerate(instants_ns)]
    mean = sum(residuals) / len(residuals)
    return [residual - mean for residual in residuals]

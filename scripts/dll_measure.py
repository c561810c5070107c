#!/usr/bin/env python3
"""Lock, ripple and tap spacing of the delay-locked line."""

import argparse
import sys

import numpy as np

TAPS = 17
LOCK_WINDOW = 2e-12
SETTLE_LIMIT = 10e-12
RIPPLE_CYCLES = 20
RELOCK_WINDOW = 2e-12
RELOCK_SETTLED_CYCLES = 10


class MeasureError(Exception):
    pass


def read_rows(path):
    """Number rows of a wrdata file, skipping the one header line that wr_vecnames writes."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise MeasureError(f"{path}:{number}: not a number row")
    return rows


def read_waveforms(path):
    rows = read_rows(path)
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few samples")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows of unequal length")
    data = np.array(rows)
    columns = data.shape[1]

    # Accept pairs of time and value, or one shared time column.
    if columns >= 2 * TAPS and columns % 2 == 0:
        time = data[:, 0]
        values = data[:, 1::2]
    elif columns >= TAPS + 1:
        time = data[:, 0]
        values = data[:, 1:]
    else:
        raise MeasureError(f"{path}: {columns} columns, expected {TAPS} taps")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, values[:, :TAPS]


def read_pair(path):
    """Time and two columns (reference and feedback tap) of a wrdata file."""
    rows = read_rows(path)
    if len(rows) < 3 or {len(row) for row in rows} not in ({3}, {4}):
        raise MeasureError(f"{path}: expected time and two taps in every row")
    data = np.array(rows)
    time = data[:, 0]
    # Pairs of time and value, or one shared time column
    values = data[:, [1, 3]] if data.shape[1] == 4 else data[:, 1:3]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, values


def pair_edges(time, reference, feedback):
    """Rising edges of the reference and feedback taps at their common mid level."""
    high = max(np.max(reference), np.max(feedback))
    low = min(np.min(reference), np.min(feedback))
    if high - low < 0.5:
        raise MeasureError("taps do not toggle")
    level = (high + low) / 2
    ref = rising_crossings(time, reference, level)
    fb = rising_crossings(time, feedback, level)
    return ref, fb


def relock(time, reference, feedback, restart_time, window=RELOCK_WINDOW):
    """Cycles after a restart until the line delay stays within the window of its settled value, and
    until it stays within the lock window of one period (None when it settles outside that window).

    The line holds no edge while the clock is gated, so the n-th feedback edge after the restart
    belongs to the n-th reference edge after it, however far off the line restarts."""
    ref, fb = pair_edges(time, reference, feedback)
    ref = ref[ref >= restart_time]
    fb = fb[fb >= restart_time]
    count = min(len(ref), len(fb))
    if count < RELOCK_SETTLED_CYCLES + 3:
        raise MeasureError("too few edges after the restart")
    if len(fb) > len(ref):
        raise MeasureError("more feedback than reference edges after the restart")
    delays = fb[:count] - ref[:count]
    if np.any(delays <= 0):
        raise MeasureError("feedback edge ahead of its reference edge")
    period = float(np.median(np.diff(ref)))
    settled = float(np.mean(delays[-RELOCK_SETTLED_CYCLES:]))
    outside = np.nonzero(np.abs(delays - settled) > window)[0]
    cycles = 1 if len(outside) == 0 else int(outside[-1]) + 2
    if cycles > count - RELOCK_SETTLED_CYCLES:
        raise MeasureError("line delay still moving at the end of the restart run")
    # Count again against the grid: cycles until the delay stays within the lock window of one period
    grid_cycles = None
    if abs(settled - period) <= SETTLE_LIMIT:
        outside = np.nonzero(np.abs(delays - period) > SETTLE_LIMIT)[0]
        grid_cycles = 1 if len(outside) == 0 else int(outside[-1]) + 2
    return {
        "relock_cycles": cycles,
        "grid_relock_cycles": grid_cycles,
        "first_error_ps": (delays[0] - period) * 1e12,
        "restart_settle_error_ps": (settled - period) * 1e12,
    }


def paired_delays(time, reference, feedback):
    """Line delay of each cycle of a run that starts with an empty line: the n-th feedback edge
    belongs to the n-th reference edge."""
    ref, fb = pair_edges(time, reference, feedback)
    if len(fb) < 2:
        raise MeasureError("too few feedback edges")
    if len(fb) > len(ref):
        raise MeasureError("more feedback than reference edges")
    delays = fb - ref[:len(fb)]
    if np.any(delays <= 0):
        raise MeasureError("feedback edge ahead of its reference edge")
    return delays


def rising_crossings(time, signal, level):
    above = signal >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def cycle_delays(time, taps, level):
    """Every tap's rising edges, the reference edges, the line delay of each cycle and the period.

    Each feedback edge is paired with the reference edge that launched it."""
    edges = [rising_crossings(time, taps[:, k], level) for k in range(TAPS)]
    reference = edges[0]
    feedback = edges[TAPS - 1]
    if len(reference) < RIPPLE_CYCLES + 3 or len(feedback) < RIPPLE_CYCLES + 2:
        raise MeasureError("too few clock edges")
    period = float(np.median(np.diff(reference)))
    delays = feedback - reference[:len(feedback)]
    if np.any(delays <= 0):
        raise MeasureError("feedback edge ahead of its reference edge")
    return edges, reference, delays, period


def measure(time, taps, reset_time=0.0):
    high = np.max(taps[:, 0])
    low = np.min(taps[:, 0])
    if high - low < 0.5:
        raise MeasureError("reference tap does not toggle")
    level = (high + low) / 2

    edges, reference, delays, period = cycle_delays(time, taps, level)
    count = len(delays)

    # Count cycles from the first reference edge after reset
    after = reference[:count] > reset_time
    if not np.any(after):
        raise MeasureError("no reference edge after reset")
    first = int(np.argmax(after))

    settled = float(np.mean(delays[-RIPPLE_CYCLES:]))
    ripple = float(np.ptp(delays[-RIPPLE_CYCLES:]))
    results = {
        "settle_error_ps": (settled - period) * 1e12,
        "ripple_ps": ripple * 1e12,
    }

    # Find lock only on a delay of one period
    if abs(settled - period) <= SETTLE_LIMIT:
        outside = np.nonzero(np.abs(delays[first:] - settled) > LOCK_WINDOW)[0]
        locked = 0 if len(outside) == 0 else int(outside[-1]) + 1
        if first + locked >= count - RIPPLE_CYCLES:
            raise MeasureError("line delay still moving in the last cycles")
        results["lock_cycles"] = locked + 1
    else:
        results["lock_cycles"] = None

    # Fit the last complete turn to a grid of period/16
    instants = []
    for k in range(1, TAPS):
        if len(edges[k]) < count:
            raise MeasureError(f"tap {k} lost an edge")
        instants.append(edges[k][count - 1])
    offsets = np.array(instants) - np.arange(1, TAPS) * period / (TAPS - 1)
    results["tap_rms_ps"] = float(np.sqrt(np.mean((offsets - offsets.mean()) ** 2))) * 1e12

    # Check the approach for overshoot
    errors = delays[first:] - settled
    direction = np.sign(errors[0])
    results["overshoot_ps"] = max(0.0, float(np.max(-direction * errors))) * 1e12

    # Estimate correction per cycle from large errors
    ratios = [1 - errors[n + 1] / errors[n] for n in range(len(errors) - 1) if abs(errors[n]) > 20e-12 and abs(errors[n + 1]) > 2e-12]
    if ratios:
        results["correction"] = float(np.median(ratios))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", help="wrdata file of tap0 to tap16")
    parser.add_argument("--reset-time", type=float, default=0.0, help="end of reset in seconds")
    arguments = parser.parse_args(argv)
    print(f"dll_measure: reading {arguments.waveforms}", file=sys.stderr)
    try:
        time, taps = read_waveforms(arguments.waveforms)
        results = measure(time, taps, arguments.reset_time)
    except (OSError, MeasureError) as error:
        print(f"dll_measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if value is not None:
            print(f"{name} = {value:.4g}")
    if results["lock_cycles"] is None:
        print("dll_measure: settled delay is not one period, no lock figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet curves from the run folders of a sign-off run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dll_measure  # noqa: E402
import measure  # noqa: E402

LOCK_RESET_S = 10e-9


def read_table(path, columns, rows=None):
    """Numeric rows of a whitespace table, skipping comments; every row must have the given width."""
    table = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} fields, got {len(fields)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if rows is not None and len(table) != rows:
        raise ValueError(f"{path}: expected {rows} rows, got {len(table)}")
    if not table:
        raise ValueError(f"{path}: no rows")
    return np.array(table)


def read_wave(path):
    """Abscissa and value of one vector that wrdata wrote, or its magnitude if it is complex."""
    rows = dll_measure.read_rows(path)
    if len(rows) < 3 or {len(row) for row in rows} not in ({2}, {3}):
        raise ValueError(f"{path}: expected one vector of at least three points")
    data = np.array(rows)
    magnitude = data[:, 1] if data.shape[1] == 2 else np.hypot(data[:, 1], data[:, 2])
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: abscissa is not increasing")
    return data[:, 0], magnitude


def linearity_residuals(corrected):
    """Each cell's distance from the straight line fitted through the corrected codes, in codes."""
    _, residuals = measure.line_fit(list(corrected))
    return np.array(residuals)


def lock_errors_ps(time, taps):
    """Line delay less one period for every reference cycle from reset, in ps."""
    level = (np.max(taps[:, 0]) + np.min(taps[:, 0])) / 2
    _, reference, delays, period = dll_measure.cycle_delays(time, taps, level)
    after = reference[:len(delays)] > LOCK_RESET_S
    if not np.any(after):
        raise dll_measure.MeasureError("no reference edge after reset")
    return (delays[after] - period) * 1e12


def minus_3db_hz(frequency, response):
    """First frequency at which a normalised response falls through 1/sqrt(2)."""
    level = 1 / np.sqrt(2)
    below = np.nonzero(response < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the response never falls through -3 dB after its start")
    k = below[0]
    fraction = (response[k - 1] - level) / (response[k - 1] - response[k])
    return frequency[k - 1] + fraction * (frequency[k] - frequency[k - 1])


def ramp_segments(time, ramp, starts):
    """The ramp from each start time on, as time since that start (us) and voltage, up to the next start."""
    segments = []
    bounds = list(starts) + [time[-1]]
    for start, stop in zip(bounds, bounds[1:]):
        chosen = (time >= start) & (time < stop)
        if not np.any(chosen):
            raise ValueError(f"no ramp samples from {start * 1e6:.2f} us")
        segments.append(((time[chosen] - start) * 1e6, ramp[chosen]))
    return segments


def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.4)
    return fig, axis


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"plot written to {png}")


def plot_linearity(folder, png, label):
    table = read_table(Path(folder) / "linearity_codes.txt", 4, rows=measure.CELLS)
    residuals = linearity_residuals(table[:, 3])
    print("cell  flat  ramp  corrected  residual")
    for index, (row, residual) in enumerate(zip(table, residuals)):
        print(f"{index:4d}  {row[1]:4.0f}  {row[2]:4.0f}  {row[3]:9.1f}  {residual:8.2f}")
    fig, axis = figure(f"Slow-ramp record, distance from the fitted line ({label})")
    axis.bar(range(measure.CELLS), residuals, color="tab:blue")
    axis.axhline(3, color="red", linestyle="--", linewidth=1)
    axis.axhline(-3, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("cell, oldest sample first")
    axis.set_ylabel("residual (8-bit LSB)")
    save(fig, png)


def plot_lock(folder, png, label):
    time, taps = dll_measure.read_waveforms(Path(folder) / "lock_taps")
    errors = lock_errors_ps(time, taps)
    print(f"{len(errors)} cycles, first error {errors[0]:.0f} ps, last {errors[-1]:.1f} ps")
    fig, axis = figure(f"Line delay from reset, less one period ({label})")
    axis.plot(range(1, len(errors) + 1), errors, "o-", markersize=3)
    axis.axhspan(-10, 10, color="green", alpha=0.15, label="within 10 ps of one period")
    axis.set_xlabel("reference cycle after reset")
    axis.set_ylabel("line delay error (ps)")
    axis.set_yscale("symlog", linthresh=20)
    axis.legend(fontsize=8)
    save(fig, png)


def plot_bandwidth(folders, png, label):
    fig, axis = figure(f"Pin to cell, top of the span ({label})")
    for folder in folders:
        frequency, response = read_wave(Path(folder) / "bandwidth_top")
        corner = Path(folder).name
        print(f"{corner}: -3 dB at {minus_3db_hz(frequency, response) / 1e6:.0f} MHz")
        axis.semilogx(frequency, 20 * np.log10(response), label=corner)
    axis.axhline(-3, color="grey", linestyle=":", linewidth=1)
    axis.axvline(800e6, color="red", linestyle="--", linewidth=1, label="800 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain from 1 MHz (dB)")
    axis.set_ylim(-12, 3)
    axis.legend(fontsize=8)
    save(fig, png)


def plot_ramp(folder, png, label, starts_us=(0.3, 2.3)):
    time, ramp = read_wave(Path(folder) / "ramp_waves")
    segments = ramp_segments(time, ramp, [start * 1e-6 for start in starts_us])
    fig, axis = figure(f"Ramp at both slopes ({label})")
    for (time, ramp), name in zip(segments, ("8-bit range", "10-bit range")):
        axis.plot(time, ramp, label=name)
    axis.axhspan(0.1, 0.3, color="grey", alpha=0.15, label="slope window")
    axis.set_xlabel("time from ramp start (us)")
    axis.set_ylabel("ramp (V)")
    axis.legend(fontsize=8)
    save(fig, png)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["linearity", "lock", "bandwidth", "ramp"])
    parser.add_argument("png")
    parser.add_argument("folders", nargs="+", help="run folders of the bench, one per corner for bandwidth")
    parser.add_argument("--label", required=True, help="the run and corner, for the title")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.curve == "bandwidth":
            plot_bandwidth(arguments.folders, arguments.png, arguments.label)
        else:
            if len(arguments.folders) != 1:
                raise SystemExit(f"plot_datasheet: {arguments.curve} takes one run folder")
            plotter = {"linearity": plot_linearity, "lock": plot_lock, "ramp": plot_ramp}[arguments.curve]
            plotter(arguments.folders[0], arguments.png, arguments.label)
    except (ValueError, dll_measure.MeasureError, measure.MeasureError) as error:
        raise SystemExit(f"plot_datasheet: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Print and plot the pulse record of the pulse bench."""

import sys
from pathlib import Path


def read_codes(path):
    """Rows of sample time (ns), flat code, pulse code and corrected code, oldest first."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
        rows.append((float(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])))
    if len(rows) != 16:
        raise ValueError(f"{path}: expected 16 cells, got {len(rows)}")
    return rows


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_pulse.py RUN_FOLDER PNG")
    folder, png = Path(argv[1]), Path(argv[2])
    rows = read_codes(folder / "pulse_codes.txt")
    print("sample  time_ns  flat  pulse  corrected")
    for index, (time, flat, pulse, corrected) in enumerate(rows):
        print(f"{index:6d}  {time:7.3f}  {flat:4d}  {pulse:5d}  {corrected:9.1f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times = [row[0] - rows[0][0] for row in rows]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(times, [row[1] for row in rows], "o--", color="grey", label="flat record")
    axis.plot(times, [row[2] for row in rows], "o-", label="pulse record")
    axis.plot(times, [row[3] for row in rows], "s:", label="pulse, pedestal corrected")
    axis.set_xlabel("sample instant from the oldest cell (ns)")
    axis.set_ylabel("8-bit code (counts)")
    axis.set_title("300 ps-rise pulse, typical corner, schematic with the extracted array")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"plot written to {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

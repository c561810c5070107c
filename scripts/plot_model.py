"""Model against transistor codes."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_codes(path):
    """Cell, model code and transistor code of each line of a model bench's model_codes.txt."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SystemExit(f"plot_model: {path}: unreadable line {line!r}")
        rows.append([int(field) for field in fields])
    if len(rows) != 16:
        raise SystemExit(f"plot_model: {path} holds {len(rows)} cells, not 16")
    return rows


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_model.py OUTPUT.png CORNER=RUN_FOLDER ...")
    figure, axes = plt.subplots(1, len(argv) - 2, figsize=(4.5 * (len(argv) - 2), 3.6), squeeze=False)
    for axis, argument in zip(axes[0], argv[2:]):
        corner, folder = argument.split("=", 1)
        rows = read_codes(Path(folder) / "model_codes.txt")

        # Plot both records by cell
        cells = [row[0] for row in rows]
        axis.plot(cells, [row[2] for row in rows], "o", label="transistors")
        axis.plot(cells, [row[1] for row in rows], "x", label="model")
        worst = max(abs(row[1] - row[2]) for row in rows)
        axis.set_title(f"{corner}: worst distance {worst} codes")
        axis.set_xlabel("cell")
        axis.set_ylabel("mid-scale 8-bit code")
        axis.legend()
        print(f"{corner}: plotted 16 cells, worst distance {worst}", file=sys.stderr)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=90)
    print(f"wrote {argv[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

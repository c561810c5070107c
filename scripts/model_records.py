"""Long model records."""

import argparse
import datetime
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import Channel, ParameterError  # noqa: E402
from model.analysis import linearity, sine_enob  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = "build/model/{corner}"
CORNERS = ("tt", "slow", "fast")
FREQUENCIES_MHZ = (1, 2, 5, 10, 20, 50, 100, 200, 500)
RANGES = (("8-bit", False), ("10-bit", True))
BEGIN = "<!-- model-records begin -->"
END = "<!-- model-records end -->"
SEED = 1


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run_corner(corner):
    """Linearity and ENOB of one corner's parameters; any failure is kept as its text."""
    folder = ROOT / RUNS.format(corner=corner)
    path = folder / "model_parameters.json"
    result = {"corner": corner, "path": str(path.relative_to(ROOT)), "linearity": {}, "enob": {}, "failures": []}
    try:
        channel = Channel(path)
    except ParameterError as error:
        result["failures"].append(f"no parameters: {error}")
        return result
    result["made"] = datetime.datetime.fromtimestamp(path.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    for range_name, range10 in RANGES:
        progress(f"{corner}, {range_name}: code density over the full span")
        try:
            cells = linearity(channel, range10, seed=SEED)
            result["linearity"][range_name] = {
                "codes": min(cell["codes"] for cell in cells),
                "dnl_lsb": max(cell["dnl_lsb"] for cell in cells),
                "inl_lsb": max(cell["inl_lsb"] for cell in cells),
                "missing_codes": sum(cell["missing_codes"] for cell in cells),
                "worst_inl_cell": max(cells, key=lambda cell: cell["inl_lsb"])["cell"]}
        except ValueError as error:
            result["failures"].append(f"{range_name} linearity: {error}")
        for frequency in FREQUENCIES_MHZ:
            try:
                enob, _ = sine_enob(channel, frequency, range10, records=256, seed=SEED)
                result["enob"][(range_name, frequency)] = enob
            except ValueError as error:
                result["failures"].append(f"{range_name} ENOB at {frequency} MHz: {error}")
        progress(f"{corner}, {range_name}: ENOB " + " ".join(
            f"{result['enob'].get((range_name, f), float('nan')):.2f}" for f in FREQUENCIES_MHZ))
    return result


def table(results):
    """The results section of doc/model.md."""
    lines = [BEGIN, "", "Each corner's figures come from the parameters that one run of the model bench wrote (a "
             "`signoff sim` or `signoff run` of signoff/presto_strobe.toml, kept in build/model), named by its file "
             "and time below, and `make model-records` wrote this section. Noise is on, with a fixed seed, and each "
             "cell is corrected by one flat record at mid-span.", "",
             "| Corner | Parameters | Written |", "|---|---|---|"]
    for result in results:
        lines.append(f"| {result['corner']} | {result['path']} | {result.get('made', 'missing')} |")
    lines += ["", "Full linearity, by code density over the full span (0.75 to 1.05 V) at 64 hits a code, "
              "worst cell. INL is taken from the line through each cell's end transitions.", "",
              "| Corner | Range | Codes in the span | DNL (LSB) | INL (LSB) | Missing codes |", "|---|---|---|---|---|---|"]
    for result in results:
        for range_name, _ in RANGES:
            figures = result["linearity"].get(range_name)
            if figures is None:
                lines.append(f"| {result['corner']} | {range_name} | failed | | | |")
            else:
                lines.append(f"| {result['corner']} | {range_name} | {figures['codes']} | {figures['dnl_lsb']:.2f} | "
                             f"{figures['inl_lsb']:.2f} | {figures['missing_codes']} |")
    lines += ["", "ENOB of a full-span sine, 256 records of 16 samples at random instants, fitted on the grid instants.", "",
              "| Corner | Range | " + " | ".join(f"{f} MHz" for f in FREQUENCIES_MHZ) + " |",
              "|---|---|" + "---|" * len(FREQUENCIES_MHZ)]
    for result in results:
        for range_name, _ in RANGES:
            cells = [result["enob"].get((range_name, f)) for f in FREQUENCIES_MHZ]
            lines.append(f"| {result['corner']} | {range_name} | " + " | ".join(
                "failed" if value is None else f"{value:.2f}" for value in cells) + " |")
    failures = [f"{result['corner']}: {failure}" for result in results for failure in result["failures"]]
    lines += ["", "Failures of this run: " + ("none." if not failures else ""), ""]
    lines += [f"- {failure}" for failure in failures]
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run the long records with the model at every corner.")
    parser.add_argument("--doc", default=str(ROOT / "doc/model.md"))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    results = [run_corner(corner) for corner in arguments.corners]
    doc = Path(arguments.doc)
    text = doc.read_text() if doc.is_file() else ""
    section = table(results)
    if BEGIN in text and END in text:
        text = text[:text.index(BEGIN)] + section + text[text.index(END) + len(END):]
    else:
        text = text.rstrip("\n") + "\n\n## Long records\n\n" + section + "\n"
    doc.write_text(text)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/model_records.json").write_text(json.dumps(
        [{**result, "enob": {f"{k[0]} {k[1]} MHz": v for k, v in result["enob"].items()}} for result in results], indent=1))
    progress(f"wrote {doc}")
    failed = sum(len(result["failures"]) for result in results)
    if failed:
        progress(f"{failed} records failed; see {doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Trigger phase sweep: the trigger-cell index against the cells that were written."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from lock_search import find_locked_state  # noqa: E402
from record import strobe_fixture  # noqa: E402
from spice_run import Environment, level_text, progress, report, run_ngspice  # noqa: E402
from stimuli import PERIOD_NS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP_PS = 10
# The phases at which an inverter-chain capture read an empty word at slow
CI_PHASES_PS = (100, 120, 140, 160, 180)
LOCK_CYCLES = 2
TRIGGER_BASE_NS = 2.0 + (LOCK_CYCLES + 2) * PERIOD_NS
STOP_AFTER_NS = 5.0
ENABLES = " ".join(f"v(en{k})" for k in range(16))
# Cells whose enable latch was transparent when run fell: the eight after the newest
TRANSPARENT_CELLS = 8


def phase_deck(env, levels, state, phase_ps):
    """One trigger at a phase of the line, solved at reltol 1e-3 as the records are. Against reltol
    1e-4, the 100 ps phase at slow kept its word and index, its capture margins moved by 4 and
    2 ps (655 to 651, 1384 to 1386) and the run took about a third of the CPU (84 against about
    255 s; the deck of the CI run of commit a0bc707 run alone, against that run's)."""
    stop = TRIGGER_BASE_NS + STOP_AFTER_NS
    trigger = TRIGGER_BASE_NS + phase_ps * 1e-3
    measures = "\n".join(f"meas tran word{k} find v(captured{k}) at={stop - 0.1:.2f}n" for k in range(16))
    return f"""* trigger at {phase_ps} ps
.include {env.header}
.include {env.netlist}
{levels}
.option method=gear reltol=1e-3 rshunt=1e9 klu
{strobe_fixture(env, state, stop, trigger)}
.save {" ".join(f"v(ng{k})" for k in range(16))} {" ".join(f"v(captured{k})" for k in range(16))} {ENABLES} v(run) v(xcontrol.capture)
.tran 50p {stop:.2f}n
.control
run
{measures}
meas tran run_fall when v(run)={env.vdd / 2} fall=1
meas tran capture_fall when v(xcontrol.capture)={env.vdd / 2} fall=1
wrdata gates {" ".join(f"v(ng{k})" for k in range(16))}
wrdata enables {ENABLES}
.endc
.end
"""


def newest_written(time, gates, vdd):
    """Cell whose switch gate rose last, and the last rise of every gate."""
    last_rise = []
    for values in gates:
        rises = [time[i] for i in range(len(values) - 1) if values[i] < vdd / 2 <= values[i + 1]]
        last_rise.append(rises[-1] if rises else -1.0)
    newest = max(range(16), key=lambda cell: last_rise[cell])
    return newest, last_rise


def stray_gate_v(time, gates, after):
    """Peak switch gate of the first refused cell, after the trigger."""
    return max(v for t, v in zip(time, gates) if t > after)


def encode_newest(word):
    """The logic's encoding: the cell whose enable is high while the next one's is low."""
    leading = [cell for cell in range(16) if word[cell] and not word[(cell + 1) % 16]]
    if len(leading) != 1:
        raise measure.MeasureError(f"captured word {''.join(map(str, word))} has {len(leading)} leading edges")
    return leading[0]


def capture_margins_ps(time, enables, vdd, run_fall, capture, newest):
    """Time from the last transparent enable falling to the capture, and from the capture to the newest enable's release.

    Each enable's last fall is taken, because the newest can dip through vdd/2 for a few ps as run falls and recover."""
    def final_fall(values):
        return measure.last_crossing(time, values, vdd / 2, rising=False, after=run_fall - 0.05e-9)

    settled = max(final_fall(enables[(newest + offset) % 16]) for offset in range(1, TRANSPARENT_CELLS + 1))
    released = final_fall(enables[newest])
    return (capture - settled) * 1e12, (released - capture) * 1e12


def newest_low_v(time, enables, run_fall, capture, newest):
    """Lowest level of the newest enable between run falling and the capture."""
    levels = [v for t, v in zip(time, enables[newest]) if run_fall <= t <= capture]
    if not levels:
        raise measure.MeasureError("no enable sample between run falling and the capture")
    return min(levels)


def run_phase(env, levels, state, phase_ps):
    folder = env.folder / f"phase_{phase_ps:03d}"
    folder.mkdir(exist_ok=True)
    phase_env = Environment.__new__(Environment)
    phase_env.__dict__.update(env.__dict__)
    phase_env.folder = folder
    figures, cpu = run_ngspice(phase_env, "phase", phase_deck(phase_env, levels, state, phase_ps))
    return read_phase(folder, figures, env.vdd, phase_ps, cpu)


def read_phase(folder, figures, vdd, phase_ps, cpu=0.0):
    """Index, newest written cell and stray gate of one phase run; a word with no single leading edge is a miss."""
    word = [measure.logic_level(figures[f"word{k}"], vdd) for k in range(16)]
    time, gates = measure.read_waves(folder / "gates")
    newest, _ = newest_written(time, gates, vdd)
    refused = (newest + 1) % 16
    run_fall = figures["run_fall"]
    try:
        index = encode_newest(word)
    except measure.MeasureError:
        index = -1
    stray = stray_gate_v(time, gates[refused], run_fall)
    if "capture_fall" not in figures:
        raise measure.MeasureError(f"phase {phase_ps} ps: the capture never closed")
    enable_time, enables = measure.read_waves(folder / "enables")
    before, after = capture_margins_ps(enable_time, enables, vdd, run_fall, figures["capture_fall"], newest)
    low = newest_low_v(enable_time, enables, run_fall, figures["capture_fall"], newest)
    return {"phase_ps": phase_ps, "index": index, "newest": newest, "stray_gate_v": stray, "cpu_s": cpu,
            "word": "".join(map(str, word)), "margin_before_ps": before, "margin_after_ps": after,
            "newest_low_v": low}


def sweep(env, phases, workers):
    levels = level_text()
    state, cpu = find_locked_state(env)
    progress(f"{env.corner}: lock voltage {state.vctl:.4f} V, trim code {state.code}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda phase: run_phase(env, levels, state, phase), phases))
    print_phases(env, results)
    return results, cpu + sum(result["cpu_s"] for result in results)


def print_phases(env, results):
    for result in results:
        progress(f"{env.corner} phase {result['phase_ps']:3d} ps: index {result['index']:2d}, "
                       f"newest written {result['newest']:2d}, first refused gate {result['stray_gate_v']:.3f} V, "
                       f"capture {result['margin_before_ps']:.0f} ps after the last transparent enable and "
                       f"{result['margin_after_ps']:.0f} ps before the newest release, newest enable down to "
                       f"{result['newest_low_v']:.3f} V before the capture, word {result['word']}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ci", action="store_true", help="the phases that once failed, at the corner signoff gives, as a bench")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--step", type=int, default=STEP_PS, help="phase step in ps")
    parser.add_argument("--phases", help="comma-separated phases in ps, in place of the whole sweep")
    parser.add_argument("--summarize", action="store_true", help="read the phase runs already in the folder")
    arguments = parser.parse_args(argv[1:])
    env = Environment()
    if arguments.ci:
        phases = CI_PHASES_PS
    elif arguments.phases:
        phases = tuple(int(phase) for phase in arguments.phases.split(","))
    else:
        phases = tuple(range(0, 250, arguments.step))
    try:
        if arguments.summarize:
            results = [read_phase(folder, measure.read_figures((folder / "phase.log").read_text()), env.vdd,
                                  int(folder.name.split("_")[1]))
                       for folder in sorted(env.folder.glob("phase_*")) if (folder / "gates").is_file()]
            cpu = 0.0
        else:
            results, cpu = sweep(env, phases, arguments.workers)
    except measure.MeasureError as error:
        raise SystemExit(f"trigger_sweep: {error}") from None
    for name, value in sweep_figures(results).items():
        report(name, value)
    report("cpu_s", cpu, 3)
    write_sweep(env, results)
    return 0


def sweep_figures(results):
    """The sweep's figures: wrong indices, and the worst stray gate, capture margins and newest enable."""
    if not results:
        raise SystemExit("trigger_sweep: no phase gave a result")
    return {"index_errors": sum(1 for result in results if result["index"] != result["newest"]),
            "phases": len(results),
            "stray_gate_max_v": max(result["stray_gate_v"] for result in results),
            "margin_before_min_ps": min(result["margin_before_ps"] for result in results),
            "margin_after_min_ps": min(result["margin_after_ps"] for result in results),
            "newest_low_min_v": min(result["newest_low_v"] for result in results)}


def write_sweep(env, results):
    (env.folder / "sweep.txt").write_text(
        f"# written by scripts/trigger_sweep.py at corner {env.corner}; blocks from their schematics, the array as signoff netlisted it (its extraction unless run with --schematic)\n"
        "# phase_ps index newest stray_gate_v margin_before_ps margin_after_ps newest_low_v word"
        " (index -1: the captured word has no single leading edge)\n" + "".join(
            f"{r['phase_ps']} {r['index']} {r['newest']} {r['stray_gate_v']:.4f} {r['margin_before_ps']:.0f} "
            f"{r['margin_after_ps']:.0f} {r['newest_low_v']:.3f} {r['word']}\n" for r in results))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

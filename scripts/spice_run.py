"""ngspice runs of the command benches: the environment, one run and its log, and run folders."""

import os
import subprocess
import sys
import threading
from pathlib import Path

import measure
import shared_runs

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/dll.sp", "spice/strobe.sp", "spice/channel.sp"]
LOGIC = ROOT / "build/rtl/conversion_control_cosim.vvp"


def progress(message):
    print(message, file=sys.stderr, flush=True)


_REPORT_LOCK = threading.Lock()


def report(name, value, digits=4):
    """One figure on its own line, whole even when runs side by side report at once."""
    with _REPORT_LOCK:
        sys.stdout.write(f"{name} = {value:.{digits}g}\n")
        sys.stdout.flush()


class Environment:
    """What signoff hands a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        except KeyError as missing:
            raise SystemExit(f"spice_run: {missing} is not set; run it through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"spice_run: {path} is missing")


def level_text(names=LEVELS):
    return "\n".join((ROOT / name).read_text() for name in names)


def link_logic(folder):
    """Link the compiled logic into a run folder under the lowercase name that channel.sp gives d_cosim."""
    if not LOGIC.is_file():
        raise SystemExit(f"spice_run: {LOGIC} is missing; run make rtl")
    link = Path(folder) / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)


def run_folder(env, name):
    """An environment whose runs go to a folder of their own, so runs can go side by side."""
    folder = env.folder / name
    folder.mkdir(exist_ok=True)
    link_logic(folder)
    sub = Environment.__new__(Environment)
    sub.__dict__.update(env.__dict__)
    sub.folder = folder
    return sub


def run_ngspice(env, name, deck, measures_may_fail=False, shared=False):
    """Run one deck in the bench folder and return its figures and CPU seconds.

    A shared run is one that another bench may make alike (see shared_runs): it is simulated once,
    and a bench that finds it done takes its log and files, with no CPU of its own."""
    deck_path = env.folder / f"{name}.sp"
    log_path = env.folder / f"{name}.log"
    if not shared:
        deck_path.write_text(deck)
        cpu = simulate(env, deck_path, log_path)
        return figures_of(deck_path, log_path, measures_may_fail), cpu
    try:
        key = shared_runs.run_key(env, deck)
        with shared_runs.SharedRun(key) as run:
            deck_path.write_text(deck)
            if run.stored():
                log_path.write_text(run.restore(env.folder))
                progress(f"{name}: the same run was made by another bench; its log and files are taken ({key[:12]})")
                return figures_of(deck_path, log_path, measures_may_fail), 0.0
            before = shared_runs.folder_state(env.folder)
            cpu = simulate(env, deck_path, log_path)
            figures = figures_of(deck_path, log_path, measures_may_fail)
            written = shared_runs.written_files(before, shared_runs.folder_state(env.folder), {deck_path.name, log_path.name})
            run.save(log_path.read_text(), env.folder, written)
            return figures, cpu
    except shared_runs.StoreError as error:
        raise SystemExit(f"spice_run: {error}") from None


def simulate(env, deck_path, log_path):
    """ngspice on one deck in its folder; the CPU seconds of this child alone, since runs may go side by side."""
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                 stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise SystemExit(f"spice_run: ngspice failed on {deck_path}; see {log_path}")
    return usage.ru_utime + usage.ru_stime


def figures_of(deck_path, log_path, measures_may_fail):
    text = log_path.read_text()
    interrupted = "simulation interrupted" in text.lower() and "condition met: stop" not in text
    if interrupted or error_lines(text, measures_may_fail):
        raise SystemExit(f"spice_run: ngspice failed on {deck_path}; see {log_path}")
    figures = measure.read_figures(text)
    figures["cosim_time_reversals"] = sum(1 for line in text.lower().splitlines() if "time reversal" in line)
    return figures


def error_lines(text, measures_may_fail):
    """Error lines of an ngspice log; a search may expect its measures to fail."""
    errors = []
    for line in text.lower().splitlines():
        # d_cosim only warns when it cannot run the logic, and the run then goes on without it
        if "mismatched xspice/co-simulator" in line or "unable to open" in line or "cannot open" in line:
            errors.append(line)
            continue
        if not (line.startswith("error") or "fatal" in line):
            continue
        # d_cosim reports a time reversal when ngspice rejects a step after the logic has moved on.
        # Such lines are counted and printed with the figures rather than failing the run.
        if "time reversal" in line and "icarus shim" in line:
            continue
        if measures_may_fail and (line.startswith("error: measure") or line.startswith("error: rhs")):
            continue
        errors.append(line)
    return errors

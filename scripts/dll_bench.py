"""Delay-locked line from reset through the logic's trim search, then its strobe instants and a gated hold."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dll_measure  # noqa: E402
import measure  # noqa: E402
from lock_search import LockedState  # noqa: E402
from record import strobe_fixture  # noqa: E402
from spice_run import Environment, level_text, link_logic, progress, report, run_folder, run_ngspice  # noqa: E402
from stimuli import (BENCH_INVERTER, EDGE_NS, PERIOD_NS, TAPS, TRIM, TRIM_BITS, clock_points,  # noqa: E402
                     count_clock_file, pwl, tap_loads, trim_sources)

RESET_NS = 10.0
# Acquisition, the six searched bits and their waits, then the ripple window
SEARCH_RUN_CYCLES = 132
# The search must end this many cycles before the run does, so the ripple is taken with the code held
AFTER_LOCKED_CYCLES = 30
STROBE_CYCLES = 10
# Cycles at the end of the strobe run over which its own settled error is taken
STROBE_SETTLED_CYCLES = 3
HOLD_NS = 8200.0
# The gated hold runs at every corner but typical: at slow and fast its drift and relock are worst
# (design review R5), and the crossed corners run it too
NO_HOLD_CORNERS = ("tt",)
RESTART_CYCLES = 40
# The strobe deck finds its operating point only with 1 Gohm on every node; over 30 ns it moves a held cell by under 0.1 mV
STROBE_SHUNT = "1e9"
LOGIC_INPUTS = ["rst_n", "dll_rst", "arm", "run", "clk_line", "late"] + [f"cmp{k}" for k in range(15, -1, -1)] \
    + [f"captured{k}" for k in range(15, -1, -1)] + [f"rd_addr{k}" for k in range(3, -1, -1)]
LOGIC_OUTPUTS = ["line_en", "conv_en", "ramp_rst", "arm_ready", "locked"] + [f"trim{k}" for k in range(TRIM_BITS - 1, -1, -1)] \
    + [f"rd_code{k}" for k in range(11, -1, -1)] + [f"trig_cell{k}" for k in range(3, -1, -1)] + ["valid", "done"]
# Inputs of the logic that the line bench holds low: no record is armed while the line searches
IDLE_INPUTS = ["arm", "run"] + [f"cmp{k}" for k in range(16)] + [f"captured{k}" for k in range(16)] \
    + [f"rd_addr{k}" for k in range(4)]


def header(env, levels, shunt="1e12", reltol="1e-4", method="gear"):
    return f""".include {env.header}
.include {env.netlist}
{levels}
.option method={method} reltol={reltol} rshunt={shunt} klu
"""


def clock_driver(env, stop_ns, start_ns=1.0, points=None):
    points = points if points is not None else clock_points(env.vdd, start_ns, stop_ns)
    return f"""Vclock clock_source 0 {pwl(points)}
Rclock clock_source clk_ref 50
Xdriver1 clk_ref clock_b vdd 0 bench_inverter
Xdriver2 clock_b clk_line vdd 0 bench_inverter
"""


def logic_block(env, stop_ns):
    """The conversion control through d_cosim, with its unused inputs held low."""
    idle = "\n".join(f"V{name} {name} 0 0" for name in IDLE_INPUTS)
    digital_in = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    loads = "\n".join(f"XCload_{name} {name} 0 cparasitic c=10f" for name in LOGIC_OUTPUTS if not name.startswith("trim"))
    return f"""* the logic's search, the RTL itself
{idle}
Acount [clk_cnt] count_clock
.model count_clock d_source(input_file="{count_clock_file(env.folder, stop_ns)}")
Adigital_in [{" ".join(LOGIC_INPUTS)}] [{digital_in}] logic_in
Alogic [clk_cnt {digital_in}] [{digital_out}] null conversion_control
Adigital_out [{digital_out}] [{" ".join(LOGIC_OUTPUTS)}] logic_out
{loads}
.model logic_in adc_bridge(in_low={env.vdd / 2} in_high={env.vdd / 2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={env.vdd} out_undef={env.vdd / 2} t_rise=50p t_fall=50p)
.model conversion_control d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
"""


def strobe_load():
    """The strobe gates and the cell array on the taps in place of the estimated tap loads.

    The gates' run is the logic's, held low as it is while the channel searches: the logic changes no code while run is high.
    """
    en = " ".join(f"en{k}" for k in range(16))
    ng = " ".join(f"ng{k}" for k in range(16))
    pg = " ".join(f"pg{k}" for k in range(16))
    cells = " ".join(f"cell{k}" for k in range(16))
    return f"""Vbus bus_source 0 0.35
Rbus bus_source bus 50
Xstrobe {TAPS} run {en} {ng} {pg} vctl stop_late vdd 0 strobe
Xcells bus {ng} {pg} {cells} vdd 0 sca_array"""


def search_deck(env, levels, real_load=False):
    """The line, detector, pump and arbiter from dll_rst, with the logic searching the trim code."""
    stop = RESET_NS + SEARCH_RUN_CYCLES * PERIOD_NS
    loads = strobe_load() if real_load else tap_loads()
    reset = pwl([(0, env.vdd), (RESET_NS, env.vdd), (RESET_NS + EDGE_NS, 0)])
    trim_measures = "\n".join(f"meas tran trim_bit{bit} find v(trim{bit}) at={stop - 1:.1f}n" for bit in range(TRIM_BITS))
    # Solve at reltol 1e-3, as the records do, which halves the CPU of this 130-cycle run. The
    # trapezoidal rule takes about a third less CPU than gear here (973 against 1381 s at tt sample 1,
    # both run alone beside each other on the deck of the CI run of commit 0ef1a3c); at all six
    # points and five samples the code stayed but at fast 85 C (32 against 31), the settled error
    # moved by at most 1.0 ps and the lock by at most 17 cycles. The strobe and hold runs gained
    # nothing from it (465 against 425 s, 357 against about 370 s) and stay on gear.
    return f"""* line lock from dll_rst through the trim search
{header(env, levels, reltol="1e-3", method="trap")}
Vdd vdd 0 {env.vdd}
{clock_driver(env, stop)}
Vhold hold 0 0
Vreset reset_source 0 {reset}
Rreset reset_source dll_rst 50
Vrst_n rst_n 0 {env.vdd}
Xline clk_line dll_rst hold {TRIM} {TAPS} vctl late vdd 0 dll
{loads}
{logic_block(env, stop)}
{BENCH_INVERTER}
.ic v(vctl)={env.vdd}
.save {" ".join(f"v(tap{k})" for k in range(17))} v(vctl) v(locked) v(late) {" ".join(f"v(trim{k})" for k in range(TRIM_BITS))}
.tran 20p {stop:.1f}n
.control
run
rusage time
meas tran vctl_end find v(vctl) at={stop - 1:.1f}n
meas tran locked_at when v(locked)={env.vdd / 2} rise=1
{trim_measures}
wrdata lock_taps {" ".join(f"v(tap{k})" for k in range(17))}
.endc
.end
"""


def strobe_deck(env, levels, state):
    """The locked line driving the strobe gates and switches, run high."""
    stop = 2.0 + STROBE_CYCLES * PERIOD_NS
    # Take each cell's last close before the end, so the 16 instants span one period wherever it falls
    window = f"from={stop - 9.5:.1f}n to={stop - 1.5:.1f}n"
    measures = "\n".join(f"meas tran s{k} when v(ng{k})={env.vdd / 2} fall=last {window}" for k in range(16))
    # Solve at reltol 1e-3, as the records do, with steps of at most 5 ps: against reltol 1e-4 the
    # instants moved by at most 0.06 ps (tt sample 1) and 0.01 ps (slow, 85 C) for a fifth less CPU.
    # Steps of up to 50 ps moved them by up to 37 ps at slow, 85 C.
    return f"""* strobe instants at lock
{header(env, levels, STROBE_SHUNT, reltol="1e-3")}
{strobe_fixture(env, state, stop)}
.save {" ".join(f"v(ng{k})" for k in range(16))} v(tap0) v(tap16) v(vctl)
.tran 5p {stop:.1f}n
.control
run
rusage time
{measures}
meas tran vctl_end find v(vctl) at={stop - 0.5:.1f}n
meas tran boost_max max v(ng5) from={stop - 4.5:.1f}n to={stop - 0.5:.1f}n
wrdata strobe_taps v(tap0) v(tap16)
.endc
.end
"""


def hold_deck(env, levels, state):
    """Lock, hold the clock off for one long conversion, then restart.

    The quiet hold takes steps of up to 10 ns, where the 1 ns print step capped them: at slow and
    85 C the control voltage at the restart moved by 0.4 uV, the relock figures stayed (17 and 9
    cycles, first error 34.1 against 34.2 ps) and the run took 329 against 519 CPU s (the deck of the
    CI run of commit a0bc707 run alone, against that run's)."""
    lock_ns = 8 * PERIOD_NS
    restart = lock_ns + HOLD_NS
    stop = restart + RESTART_CYCLES * PERIOD_NS
    lock_points = clock_points(env.vdd, 1.0, lock_ns)
    points = lock_points + clock_points(env.vdd, restart, stop)[1:]
    # Hold the detector in reset from the low phase after the last reference edge, as strobe_control
    # does when it gates the clock, so the line's last edge finds no partner. Start it in reset too.
    last_rise = max(t for (t, v), (_, after) in zip(lock_points, lock_points[1:]) if v == 0 and after > 0)
    gate = last_rise + 0.75 * PERIOD_NS
    hold = pwl([(0, env.vdd), (0.5, env.vdd), (0.5 + EDGE_NS, 0), (gate, 0), (gate + EDGE_NS, env.vdd),
                (restart - 1.0, env.vdd), (restart - 1.0 + EDGE_NS, 0)])
    return f"""* gated hold and restart
{header(env, levels)}
Vdd vdd 0 {env.vdd}
{clock_driver(env, stop, points=points)}
Vhold hold 0 {hold}
Vreset dll_rst 0 0
{trim_sources(env.vdd, state.code)}
Xline clk_line dll_rst hold {TRIM} {TAPS} vctl late vdd 0 dll
{tap_loads()}
{BENCH_INVERTER}
.ic v(vctl)={state.vctl:.5f}
.save v(tap0) v(tap16) v(vctl)
.tran 1n {stop:.1f}n 0 10n
.control
run
rusage time
meas tran vctl_gated find v(vctl) at={lock_ns + 2:.1f}n
meas tran vctl_restart find v(vctl) at={restart - 1.5:.1f}n
wrdata restart_taps v(tap0) v(tap16)
.endc
.end
"""


def searched_code(env, figures):
    """The code that the logic drove at the end of the run, read at the trim nodes and checked against its log."""
    missing = [f"trim_bit{bit}" for bit in range(TRIM_BITS) if f"trim_bit{bit}" not in figures]
    if missing:
        raise SystemExit(f"dll_bench: measures missing: {', '.join(missing)}")
    code = sum(measure.logic_level(figures[f"trim_bit{bit}"], env.vdd) << bit for bit in range(TRIM_BITS))
    log = measure.read_logic_log(env.folder / "logic_outputs.txt")
    stop = RESET_NS + SEARCH_RUN_CYCLES * PERIOD_NS
    driven = measure.logic_value(log, "trim", (stop - 1 - 0.1) * 1e-9)
    if driven != code:
        raise SystemExit(f"dll_bench: the trim nodes read {code}, the logic drove {driven}")
    return code


def run_search(env, levels, real_load=False):
    figures, cpu = run_ngspice(env, "search", search_deck(env, levels, real_load))
    if "locked_at" not in figures:
        raise SystemExit("dll_bench: locked never rose")
    locked_ns = figures["locked_at"] * 1e9
    stop = RESET_NS + SEARCH_RUN_CYCLES * PERIOD_NS
    if stop - locked_ns < AFTER_LOCKED_CYCLES * PERIOD_NS:
        raise SystemExit(f"dll_bench: locked rose at {locked_ns:.0f} ns, too late for the ripple window")
    code = searched_code(env, figures)
    try:
        time, taps = dll_measure.read_waveforms(env.folder / "lock_taps")
        results = dll_measure.measure(time, taps, RESET_NS * 1e-9)
    except dll_measure.MeasureError as error:
        raise SystemExit(f"dll_bench: {error}") from None
    for name in ("settle_error_ps", "ripple_ps", "overshoot_ps", "correction"):
        if name in results:
            report(name, results[name])
    report("locked_cycles", (locked_ns - RESET_NS) / PERIOD_NS)
    report("trim_code", code)
    # A settled delay off one period gives no lock figure, but the strobe is still measured
    if results["lock_cycles"] is None:
        progress("the settled delay is not within 10 ps of one period, so there is no lock figure")
    else:
        report("lock_cycles", results["lock_cycles"])
    report("vctl_lock_v", figures["vctl_end"])
    return LockedState(figures["vctl_end"], code), cpu


def run_strobe(env, levels, state):
    figures, cpu = run_ngspice(env, "strobe", strobe_deck(env, levels, state))
    missing = [f"s{k}" for k in range(16) if f"s{k}" not in figures]
    if missing:
        raise SystemExit(f"dll_bench: no closing edge on {', '.join(missing)}")
    instants = sorted(figures[f"s{k}"] * 1e9 for k in range(16))
    report("strobe_rms_ps", measure.grid_error_ps(instants))
    report("boost_max_v", figures["boost_max"])
    report("strobe_vctl_drift_mv", (figures["vctl_end"] - state.vctl) * 1e3)
    try:
        time, pair = dll_measure.read_pair(env.folder / "strobe_taps")
        delays = dll_measure.paired_delays(time, pair[:, 0], pair[:, 1])
    except dll_measure.MeasureError as error:
        raise SystemExit(f"dll_bench: strobe run: {error}") from None
    report("strobe_settle_error_ps", (sum(delays[-STROBE_SETTLED_CYCLES:]) / STROBE_SETTLED_CYCLES - PERIOD_NS * 1e-9) * 1e12)
    return cpu


def run_hold(env, levels, state):
    figures, cpu = run_ngspice(env, "hold", hold_deck(env, levels, state))
    for name in ("vctl_gated", "vctl_restart"):
        if name not in figures:
            raise SystemExit(f"dll_bench: hold run gave no {name}")
    report("hold_vctl_change_mv", (figures["vctl_restart"] - figures["vctl_gated"]) * 1e3)
    restart_ns = 8 * PERIOD_NS + HOLD_NS
    try:
        time, pair = dll_measure.read_pair(env.folder / "restart_taps")
    except dll_measure.MeasureError as error:
        raise SystemExit(f"dll_bench: restart: {error}") from None
    # A line still moving at the end of the restart run gives no relock figure, but the rows above stand
    try:
        relock = dll_measure.relock(time, pair[:, 0], pair[:, 1], restart_ns * 1e-9)
    except dll_measure.MeasureError as error:
        progress(f"no relock figure: {error}")
        return cpu
    report("restart_delay_error_ps", relock["first_error_ps"])
    report("restart_settle_error_ps", relock["restart_settle_error_ps"])
    report("relock_cycles", relock["relock_cycles"])
    if relock["grid_relock_cycles"] is None:
        progress("the restarted line settles outside 10 ps of one period, so there is no grid relock figure")
    else:
        report("grid_relock_cycles", relock["grid_relock_cycles"])
    return cpu


def main(argv):
    env = Environment()
    levels = level_text()
    link_logic(env.folder)
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))

    # Search with the real strobe load on the taps alone, a run outside sign-off
    if argv[1:] == ["--strobe-load"]:
        progress(f"dll at {env.corner}: lock from dll_rst with the strobe gates and cells on the taps")
        _, cpu = run_search(env, levels, real_load=True)
        report("cpu_s", cpu, 3)
        return 0
    if argv[1:]:
        raise SystemExit("usage: dll_bench.py [--strobe-load]")

    # Lock from dll_rst through the logic's search
    progress(f"dll at {env.corner}: lock from dll_rst through the trim search")
    state, cpu = run_search(env, levels)

    # Strobe instants on the switch gates, from the searched state, and beside them a hold for the
    # longest conversion and its restart, in a folder of its own
    progress(f"strobe instants from {state.vctl:.4f} V and code {state.code}, {cpu:.0f} s of CPU so far")
    with ThreadPoolExecutor(max_workers=2) as pool:
        strobe_job = pool.submit(run_strobe, env, levels, state)
        hold_job = None
        if not mismatch and env.corner not in NO_HOLD_CORNERS:
            progress("gated hold and restart, beside the strobe run")
            hold_job = pool.submit(run_hold, run_folder(env, "hold"), levels, state)
        elif not mismatch:
            progress(f"no gated hold at {env.corner}: it runs at every other corner")
        cpu += strobe_job.result()
        if hold_job is not None:
            cpu += hold_job.result()
    report("cpu_s", cpu, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

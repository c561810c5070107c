"""Delay-locked line from reset, its strobe instants, and a gated hold."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_bench as bench  # noqa: E402
import dll_measure  # noqa: E402
import measure  # noqa: E402

RESET_NS = 10.0
LOCK_RUN_CYCLES = 60
STROBE_CYCLES = 7
HOLD_NS = 8200.0
RESTART_CYCLES = 40
# The strobe deck finds its operating point only with 1 Gohm on every node; over 30 ns it moves a held cell by under 0.1 mV
STROBE_SHUNT = "1e9"
TAPS = " ".join(f"tap{k}" for k in range(17))


def header(env, levels, shunt="1e12"):
    return f""".include {env.header}
.include {env.netlist}
{levels}
.option method=gear reltol=1e-4 rshunt={shunt} klu
"""


def clock_driver(env, stop_ns, start_ns=1.0, points=None):
    points = points if points is not None else bench.clock_points(env.vdd, start_ns, stop_ns, bench.PERIOD_NS)
    return f"""Vclock clock_source 0 {bench.pwl(points)}
Rclock clock_source clk_ref 50
"""


def tap_loads():
    return "\n".join(f"XCtap{k} tap{k} 0 cparasitic c={bench.TAP_LOAD_FF}f" for k in range(17))


def lock_deck(env, levels):
    """The line, detector and pump from reset, with the strobe inputs as tap loads."""
    stop = RESET_NS + LOCK_RUN_CYCLES * bench.PERIOD_NS
    return f"""* line lock from reset
{header(env, levels)}
Vdd vdd 0 {env.vdd}
{clock_driver(env, stop)}
Xdriver1 clk_ref clock_b vdd 0 bench_inverter
Xdriver2 clock_b clk_line vdd 0 bench_inverter
Vhold hold 0 0
Vreset dll_rst 0 {bench.pwl([(0, env.vdd), (RESET_NS, env.vdd), (RESET_NS + bench.EDGE_NS, 0)])}
Xline clk_line dll_rst hold {TAPS} vctl vdd 0 dll
{tap_loads()}
{bench.BENCH_INVERTER}
.ic v(vctl)={env.vdd}
.save {" ".join(f"v(tap{k})" for k in range(17))} v(vctl)
.tran 20p {stop:.1f}n
.control
run
rusage time
meas tran vctl_end find v(vctl) at={stop - 1:.1f}n
wrdata lock_taps {" ".join(f"v(tap{k})" for k in range(17))}
.endc
.end
"""


def strobe_deck(env, levels, vctl):
    """The locked line driving the strobe gates and switches, run high."""
    stop = 2.0 + STROBE_CYCLES * bench.PERIOD_NS
    # Every cell closes exactly once in any one period of the locked line
    window = f"from={stop - 5.5:.1f}n to={stop - 1.5:.1f}n"
    measures = "\n".join(f"meas tran s{k} when v(ng{k})={env.vdd / 2} fall=1 {window}" for k in range(16))
    return f"""* strobe instants at lock
{header(env, levels, STROBE_SHUNT)}
{bench.strobe_fixture(env, vctl, stop)}
.save {" ".join(f"v(ng{k})" for k in range(16))} v(tap0) v(tap16) v(vctl)
.tran 5p {stop:.1f}n
.control
run
rusage time
{measures}
meas tran vctl_end find v(vctl) at={stop - 0.5:.1f}n
meas tran boost_max max v(ng5) from={stop - 4.5:.1f}n to={stop - 0.5:.1f}n
.endc
.end
"""


def hold_deck(env, levels, vctl):
    """Lock, hold the clock off for one long conversion, then restart."""
    lock_ns = 8 * bench.PERIOD_NS
    restart = lock_ns + HOLD_NS
    stop = restart + RESTART_CYCLES * bench.PERIOD_NS
    lock_points = bench.clock_points(env.vdd, 1.0, lock_ns, bench.PERIOD_NS)
    points = lock_points + bench.clock_points(env.vdd, restart, stop, bench.PERIOD_NS)[1:]
    # Hold the detector in reset from the low phase after the last reference edge, as strobe_control
    # does when it gates the clock, so the line's last edge finds no partner. Start it in reset too.
    last_rise = max(t for (t, v), (_, after) in zip(lock_points, lock_points[1:]) if v == 0 and after > 0)
    gate = last_rise + 0.75 * bench.PERIOD_NS
    hold = bench.pwl([(0, env.vdd), (0.5, env.vdd), (0.5 + bench.EDGE_NS, 0), (gate, 0), (gate + bench.EDGE_NS, env.vdd),
                      (restart - 1.0, env.vdd), (restart - 1.0 + bench.EDGE_NS, 0)])
    return f"""* gated hold and restart
{header(env, levels)}
Vdd vdd 0 {env.vdd}
{clock_driver(env, stop, points=points)}
Xdriver1 clk_ref clock_b vdd 0 bench_inverter
Xdriver2 clock_b clk_line vdd 0 bench_inverter
Vhold hold 0 {hold}
Vreset dll_rst 0 0
Xline clk_line dll_rst hold {TAPS} vctl vdd 0 dll
{tap_loads()}
{bench.BENCH_INVERTER}
.ic v(vctl)={vctl:.5f}
.save v(tap0) v(tap16) v(vctl)
.tran 1n {stop:.1f}n
.control
run
rusage time
meas tran vctl_gated find v(vctl) at={lock_ns + 2:.1f}n
meas tran vctl_restart find v(vctl) at={restart - 1.5:.1f}n
wrdata restart_taps v(tap0) v(tap16)
.endc
.end
"""


def main(argv):
    env = bench.Environment()
    levels = bench.level_text()
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))

    # Lock from reset
    bench.progress(f"dll at {env.corner}: lock from reset")
    figures, cpu = bench.run_ngspice(env, "lock", lock_deck(env, levels))
    try:
        time, taps = dll_measure.read_waveforms(env.folder / "lock_taps")
        results = dll_measure.measure(time, taps, RESET_NS * 1e-9)
    except dll_measure.MeasureError as error:
        raise SystemExit(f"dll_bench: {error}") from None
    for name in ("settle_error_ps", "ripple_ps", "overshoot_ps", "correction"):
        if name in results:
            bench.report(name, results[name])
    # A settled delay off one period gives no lock figure, but the strobe is still measured
    if results["lock_cycles"] is None:
        bench.progress("the settled delay is not within 10 ps of one period, so there is no lock figure")
    else:
        bench.report("lock_cycles", results["lock_cycles"])
    vctl = figures["vctl_end"]
    bench.report("vctl_lock_v", vctl)

    # Strobe instants on the switch gates
    bench.progress(f"strobe instants from {vctl:.4f} V, {cpu:.0f} s of CPU so far")
    figures, strobe_cpu = bench.run_ngspice(env, "strobe", strobe_deck(env, levels, vctl))
    cpu += strobe_cpu
    missing = [f"s{k}" for k in range(16) if f"s{k}" not in figures]
    if missing:
        raise SystemExit(f"dll_bench: no closing edge on {', '.join(missing)}")
    instants = sorted(figures[f"s{k}"] * 1e9 for k in range(16))
    bench.report("strobe_rms_ps", measure.grid_error_ps(instants))
    bench.report("boost_max_v", figures["boost_max"])
    bench.report("strobe_vctl_drift_mv", (figures["vctl_end"] - vctl) * 1e3)

    # Hold for the longest conversion, then restart
    if not mismatch:
        bench.progress("gated hold and restart")
        figures, hold_cpu = bench.run_ngspice(env, "hold", hold_deck(env, levels, vctl))
        cpu += hold_cpu
        for name in ("vctl_gated", "vctl_restart"):
            if name not in figures:
                raise SystemExit(f"dll_bench: hold run gave no {name}")
        bench.report("hold_vctl_change_mv", (figures["vctl_restart"] - figures["vctl_gated"]) * 1e3)
        restart_ns = 8 * bench.PERIOD_NS + HOLD_NS
        try:
            time, pair = dll_measure.read_pair(env.folder / "restart_taps")
        except dll_measure.MeasureError as error:
            raise SystemExit(f"dll_bench: restart: {error}") from None
        # A line still moving at the end of the restart run gives no relock figure, but the rows above stand
        try:
            relock = dll_measure.relock(time, pair[:, 0], pair[:, 1], restart_ns * 1e-9)
        except dll_measure.MeasureError as error:
            bench.progress(f"no relock figure: {error}")
        else:
            bench.report("restart_delay_error_ps", relock["first_error_ps"])
            bench.report("relock_cycles", relock["relock_cycles"])
    bench.report("cpu_s", cpu, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

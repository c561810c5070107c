"""Whole-channel records from the locked state."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from lock_search import find_locked_state  # noqa: E402
from record import gate_order, run_held, run_record  # noqa: E402
from spice_run import Environment, level_text, link_logic, progress, report, run_folder  # noqa: E402
from stimuli import (PULSE_EDGE_NS, PULSE_TOP_NS, RAMP_START_V, RAMP_STOP_V, SPAN_BOTTOM, SPAN_TOP,  # noqa: E402
                     vin_flat, vin_pulse, vin_ramp, vin_step)
import trigger_sweep  # noqa: E402

POWER_TURNS = 10
FOLLOWER_DELAY_NS = 0.07
# Flat levels of the placement figures; the middle one is the linearity row's flat record
PLACEMENT_LEVELS = (0.76, 0.90, 1.04)
# Cells whose instant lies 850 ps or more after the step, where the follower has settled to 0.1 LSB
SETTLED_POSITION = 11
EARLY_TRIGGER_NS = 2.0


def bench_pulse(env, levels, state):
    flat, cpu_flat = run_record(env, levels, state, "flat", vin_flat(SPAN_BOTTOM))
    # Put each half-height point 90 ps after a sample, so both neighbours lie on the edge
    ordered = flat.ordered_instants()
    rise_50 = ordered[4] + 0.09 - FOLLOWER_DELAY_NS
    pulse, cpu_pulse = run_record(env, levels, state, "pulse", vin_pulse(rise_50))
    if pulse.trigger_cell != flat.trigger_cell:
        raise SystemExit("channel_bench: the two records stopped on different cells")
    corrected = measure.unroll(measure.corrected(pulse.codes, flat.codes), pulse.trigger_cell)
    width = measure.pulse_width_ps(corrected)
    rise_lag, fall_lag = measure.edge_lags_ps(pulse.time, pulse.vin, pulse.bus,
                                              (rise_50 - 1.0) * 1e-9, (rise_50 + 3.0) * 1e-9)
    report("width_ps", width)
    report("width_error_ps", abs(width - measure.pwl_width_ps(PULSE_EDGE_NS * 1e3, PULSE_TOP_NS * 1e3, PULSE_EDGE_NS * 1e3)))
    report("rise_lag_ps", rise_lag)
    report("fall_lag_ps", fall_lag)
    report("pulse_height_codes", max(corrected) - min(corrected))
    report("valid", pulse.valid)
    report("trigger_cell", pulse.trigger_cell)
    report("channel_strobe_rms_ps", measure.grid_error_ps(ordered))
    (env.folder / "pulse_codes.txt").write_text(
        "# oldest to newest: sample time (ns), flat code, pulse code, corrected\n" + "".join(
            f"{t:.4f} {f} {p} {c:.2f}\n" for t, f, p, c in zip(
                ordered, measure.unroll(flat.codes, flat.trigger_cell),
                measure.unroll(pulse.codes, pulse.trigger_cell), corrected)))
    return cpu_flat + cpu_pulse


def bench_linearity(env, levels, state):
    """The ramp record's codes against a line (the linearity row), and from the same records the
    placement figures: the settled top cells beside bottom cells, and each cell's sampling instant at the pin.

    The corner's other runs from the same locked state go beside them: a record triggered 2 ns
    after arm, and the trigger phases that once captured an empty enable word. The lock search's
    runs and the mid-span flat record are shared runs: the model bench at the same corner makes the
    same ones, and the pulse and power benches at tt the same search, and whichever bench comes first
    simulates them (shared_runs). The pedestal bench makes them too, but only in mismatch samples,
    whose netlists are their own."""
    bottom, middle, top = PLACEMENT_LEVELS
    phases = trigger_sweep.CI_PHASES_PS
    with ThreadPoolExecutor(max_workers=5 + len(phases)) as pool:
        # Every run that needs no instant of the flat record starts with it
        flat_job = pool.submit(run_record, run_folder(env, "flat"), levels, state, "flat", vin_flat(middle),
                               shared=True)
        top_job = pool.submit(run_record, run_folder(env, "top"), levels, state, "top", vin_flat(top))
        bottom_job = pool.submit(run_held, run_folder(env, "bottom"), levels, state, "bottom", vin_flat(bottom))
        early_job = pool.submit(run_record, run_folder(env, "early"), levels, state, "early",
                                vin_flat((SPAN_BOTTOM + SPAN_TOP) / 2), trigger_after_arm_ns=EARLY_TRIGGER_NS)
        phase_jobs = [pool.submit(trigger_sweep.run_phase, env, levels, state, phase) for phase in phases]
        flat, cpu = flat_job.result()
        ordered = flat.ordered_instants()
        # Cross the span over the 16 instants as seen at the cells, and step it between the middle two
        start = ordered[0] - FOLLOWER_DELAY_NS
        stop = ordered[-1] - FOLLOWER_DELAY_NS
        step = (ordered[7] + ordered[8]) / 2 - FOLLOWER_DELAY_NS
        ramp_job = pool.submit(run_record, run_folder(env, "ramp"), levels, state, "ramp", vin_ramp(start, stop))
        mixed_job = pool.submit(run_record, run_folder(env, "mixed"), levels, state, "mixed", vin_step(step, bottom, top))
        ramp, ramp_cpu = ramp_job.result()
        flat_top, top_cpu = top_job.result()
        mixed, mixed_cpu = mixed_job.result()
        held_bottom, bottom_instants, bottom_cpu = bottom_job.result()
        early, early_cpu = early_job.result()
        phase_results = [job.result() for job in phase_jobs]
    cpu += ramp_cpu + top_cpu + mixed_cpu + bottom_cpu + early_cpu + sum(result["cpu_s"] for result in phase_results)
    order = gate_order(flat.instants_ns)
    for name, instants in (("ramp", ramp.instants_ns), ("top", flat_top.instants_ns), ("mixed", mixed.instants_ns),
                           ("bottom", bottom_instants)):
        if gate_order(instants) != order:
            raise SystemExit(f"channel_bench: the {name} record closed its cells in another order")
    if measure.unroll(list(range(measure.CELLS)), flat.trigger_cell) != order:
        raise SystemExit("channel_bench: the flat record's gate order does not end on its trigger cell")
    for name, record in (("ramp", ramp), ("top", flat_top), ("mixed", mixed)):
        if record.trigger_cell != flat.trigger_cell:
            raise SystemExit(f"channel_bench: the {name} record stopped on another cell than the flat record")

    # The linearity row
    report("converted_cells", measure.converted_cells(ramp.codes))
    report("inl_lsb", measure.inl_lsb(ramp.codes, flat.codes, ramp.trigger_cell))
    ordered_codes = measure.unroll(measure.corrected(ramp.codes, flat.codes), ramp.trigger_cell)
    report("span_codes", max(ordered_codes) - min(ordered_codes))
    report("valid", ramp.valid)
    (env.folder / "linearity_codes.txt").write_text(
        "# oldest to newest: sample time (ns), flat code, ramp code, corrected\n" + "".join(
            f"{t:.4f} {f} {r} {c:.2f}\n" for t, f, r, c in zip(
                ordered, measure.unroll(flat.codes, ramp.trigger_cell),
                measure.unroll(ramp.codes, ramp.trigger_cell), ordered_codes)))

    # The settled top cells against the flat record at the top
    report("top_shift_lsb", measure.code_shift(mixed.codes, flat_top.codes, flat.trigger_cell, SETTLED_POSITION))
    report("top_shift_all_lsb", measure.code_shift(mixed.codes, flat_top.codes, flat.trigger_cell, measure.CELLS // 2))

    # Each cell's instant at the pin through its transfer at three levels
    held = {"bottom": held_bottom, "middle": flat.held, "top": flat_top.held, "ramp": ramp.held}
    unrolled = {name: measure.unroll(values, flat.trigger_cell) for name, values in held.items()}
    pin = measure.pin_instants_ns(PLACEMENT_LEVELS, [unrolled["bottom"], unrolled["middle"], unrolled["top"]],
                                  unrolled["ramp"], (start, RAMP_START_V), (stop, RAMP_STOP_V))
    residuals = measure.grid_residuals_ps(pin)
    progress("instants at the pin from the grid, oldest first (ps): " + " ".join(f"{r:.1f}" for r in residuals))
    report("instants_rms_ps", measure.grid_error_ps(pin))
    report("last_cells_ps", sum(residuals[-3:]) / 3 - sum(residuals[:-3]) / (measure.CELLS - 3))
    report("gate_rms_ps", measure.grid_error_ps(ordered))
    # Fit the spacing too, which takes out a ramp gain that differs from the flat records' gain
    spacing, free = measure.line_fit([instant * 1e3 for instant in pin])
    report("fitted_spacing_ps", spacing)
    report("fitted_rms_ps", measure.rms_spread(free))
    report("fitted_last_cells_ps", sum(free[-3:]) / 3 - sum(free[:-3]) / (measure.CELLS - 3))

    # The early trigger: the record converts and reads out, and is flagged
    report("early_valid", early.valid)
    report("early_done", early.done)
    report("early_converted_cells", measure.converted_cells(early.codes))
    report("early_trigger_cell", early.trigger_cell)

    # The trigger phases: each captured word against the newest written cell
    trigger_sweep.print_phases(env, phase_results)
    for name, value in trigger_sweep.sweep_figures(phase_results).items():
        report(f"trigger_{name}", value)
    trigger_sweep.write_sweep(env, phase_results)
    return cpu


def bench_pedestal(env, levels, state):
    flat, cpu = run_record(env, levels, state, "flat", vin_flat((SPAN_BOTTOM + SPAN_TOP) / 2), shared=True)
    report("spread_mv", measure.rms_spread(flat.codes) * flat.mv_per_code())
    report("spread_codes", measure.rms_spread(flat.codes))
    report("mean_code", sum(flat.codes) / len(flat.codes))
    report("mv_per_code", flat.mv_per_code())
    report("valid", flat.valid)
    return cpu


def bench_power(env, levels, state):
    record, cpu = run_record(env, levels, state, "record", vin_flat((SPAN_BOTTOM + SPAN_TOP) / 2), turns=POWER_TURNS)
    timing = record.timing
    report("avg_mw", measure.average_power_mw(record.time, record.supply, env.vdd, timing.arm * 1e-9, record.done_ns * 1e-9))
    report("recording_mw", measure.average_power_mw(record.time, record.supply, env.vdd, timing.arm * 1e-9, timing.trigger * 1e-9))
    report("converting_mw", measure.average_power_mw(record.time, record.supply, env.vdd,
                                                     (timing.trigger + 100) * 1e-9, record.done_ns * 1e-9))
    report("conversion_ns", record.done_ns - timing.trigger)
    return cpu


BENCHES = {"pulse": bench_pulse, "linearity": bench_linearity, "pedestal": bench_pedestal, "power": bench_power}


def main(argv):
    if len(argv) != 2 or argv[1] not in list(BENCHES) + ["lock"]:
        raise SystemExit("usage: channel_bench.py " + "|".join(list(BENCHES) + ["lock"]))
    bench = argv[1]
    env = Environment()
    levels = level_text()
    link_logic(env.folder)
    progress(f"{bench} at {env.corner}: finding the locked state")
    state, cpu = find_locked_state(env)
    report("vctl_lock_v", state.vctl)
    report("trim_code", state.code)
    if bench != "lock":
        try:
            cpu += BENCHES[bench](env, levels, state)
        except measure.MeasureError as error:
            raise SystemExit(f"channel_bench: {error}") from None
    report("cpu_s", cpu, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

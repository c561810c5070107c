"""Model bench."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import record  # noqa: E402
import stimuli  # noqa: E402
from lock_search import find_locked_state  # noqa: E402
from spice_run import Environment, level_text, link_logic, report, run_folder, run_ngspice  # noqa: E402
from model import Channel  # noqa: E402
from model.analysis import sine_enob  # noqa: E402
from model.parameters import save_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MIDDLE_V = (stimuli.SPAN_BOTTOM + stimuli.SPAN_TOP) / 2
HELD_LEVELS_V = (0.78, 1.02)
FOLLOWER_SWEEP_V = (0.60, 1.20, 0.005)
COMPARATOR_LEVELS_V = [round(0.05 + 0.5 * k / 15, 4) for k in range(measure.CELLS)]
# Replay the converted record's conversion in the ramp decks: the logic holds ramp_rst low at
# time zero and raises it at 0.5 ns, so the ramp starts at vdd and is reset from there. The ramp
# keeps a memory of that start for about a microsecond and runs 10 to 15 % fast, so the decks
# must start the same way. conv_en rises 6.5 ns and the count starts 230.5 ns after the trigger.
RESET_NS = 0.5
ENABLE_AFTER_TRIGGER_NS = 6.5
COUNT_AFTER_TRIGGER_NS = 230.5
RAMP_START_NS = record.Timing(record.RECORD_TURNS).trigger + COUNT_AFTER_TRIGGER_NS
ENABLE_NS = record.Timing(record.RECORD_TURNS).trigger + ENABLE_AFTER_TRIGGER_NS
RAMP_RUN_NS = {"range8": 2000.0, "range10": 5600.0}
RAMP_TABLE_STEP_NS = 2.0
COUNTER_BITS = 12
SINE_MHZ = 20.0
SINE_RECORDS = 256
SEED = 1
# Each cell reads 0 until its comparator latches, and such a cell counts as the whole counter range
NOT_LATCHED_DISTANCE = 2 ** COUNTER_BITS - 1


def progress(message):
    print(message, file=sys.stderr, flush=True)


def follower_deck(env):
    return f"""* follower transfer
.include {env.header}
.include {env.netlist}
.option method=gear reltol=1e-4
Vdd vdd 0 {env.vdd}
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen
Vpin vin 0 {MIDDLE_V}
Vconv conv 0 0
Xbuffer vin bus ibias conv vdd 0 input_buffer
.control
dc Vpin {FOLLOWER_SWEEP_V[0]} {FOLLOWER_SWEEP_V[1]} {FOLLOWER_SWEEP_V[2]}
wrdata follower v(bus)
.endc
.end
"""


def follower_transfer(env):
    """Bus level against pin level, the input buffer alone."""
    _, cpu = run_ngspice(env, "follower", follower_deck(env))
    pin, (bus,) = measure.read_waves(env.folder / "follower")
    if len(pin) < 10:
        raise SystemExit("model_bench: the follower sweep gave too few points")
    progress(f"follower transfer: {bus[0]:.4f} V to {bus[-1]:.4f} V over the sweep, {cpu:.0f} s of CPU")
    return {"pin_v": [round(value, 6) for value in pin], "bus_v": [round(value, 7) for value in bus]}, cpu


def ramp_deck(env, range10):
    """ramp_gen and 16 comparators on the cell array, each held cell started at its own level.

    The cells float on their capacitors as in the channel, because the comparators' enable and
    the ramp itself pull a floating cell by tens of millivolts before it is crossed."""
    vdd = env.vdd
    name = "range10" if range10 else "range8"
    stop_ns = RAMP_START_NS + RAMP_RUN_NS[name]
    comparators = "\n".join(f"Xcomparator{k} cell{k} ramp icmp en out{k} vdd 0 comparator" for k in range(measure.CELLS))
    starts = [f"v(cell{k})={level}" for k, level in enumerate(COMPARATOR_LEVELS_V)]
    flips = [f"meas tran flip{k} when v(out{k})={vdd / 2} rise=1 td={RAMP_START_NS}n" for k in range(measure.CELLS)]
    levels = [f"meas tran level{k} find v(cell{k}) at={RAMP_START_NS - 1.0}n" for k in range(measure.CELLS)]
    saves = " ".join(f"v(out{k}) v(cell{k})" for k in range(measure.CELLS))
    ng = " ".join(f"hold_n" for _ in range(measure.CELLS))
    pg = " ".join(f"hold_p" for _ in range(measure.CELLS))
    cells = " ".join(f"cell{k}" for k in range(measure.CELLS))
    # The logic's outputs reach the ramp and the comparators 10 ps after a counter edge, with 50 ps edges
    return f"""* ramp and comparators
.include {env.header}
.include {env.netlist}
.option method=gear reltol=1e-4 rshunt=1e11
Vdd vdd 0 {vdd}
Iref vdd iref 10u
XMbufferload ibuf ibuf 0 0 sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xbias iref ibuf icmp iramp vdd 0 bias_gen
Vrst rst 0 PWL(0 0 {RESET_NS + 0.01}n 0 {RESET_NS + 0.06}n {vdd} {RAMP_START_NS + 0.01}n {vdd} {RAMP_START_NS + 0.06}n 0)
Ven en 0 PWL(0 0 {ENABLE_NS + 0.01}n 0 {ENABLE_NS + 0.06}n {vdd})
Vrange range10 0 {vdd if range10 else 0}
Xramp iramp rst range10 ramp vdd 0 ramp_gen
{comparators}

* hold every cell, the bus at its clamp level
Vhold_n hold_n 0 0
Vhold_p hold_p 0 {vdd}
Vbus bus_source 0 0.35
Rbus bus_source bus 50
Xcells bus {ng} {pg} {cells} vdd 0 sca_array
.ic {" ".join(starts)}
.save v(ramp) {saves}
.tran 1n {stop_ns}n
.control
run
{chr(10).join(levels)}
{chr(10).join(flips)}
wrdata ramp_{name} v(ramp)
.endc
.end
"""


def ramp_and_comparators(env, range10):
    """Ramp table from the count start, and each comparator's flip against its level."""
    name = "range10" if range10 else "range8"
    figures, cpu = run_ngspice(env, f"ramp_{name}", ramp_deck(env, range10))
    missing = [f"{kind}{k}" for kind in ("flip", "level") for k in range(measure.CELLS) if f"{kind}{k}" not in figures]
    if missing:
        raise SystemExit(f"model_bench: measures missing on the {name} ramp: {', '.join(missing)}")
    time_s, (ramp_v,) = measure.read_waves(env.folder / f"ramp_{name}")
    time_ns = np.array(time_s) * 1e9 - RAMP_START_NS
    ramp_v = np.array(ramp_v)
    grid_ns = np.arange(0.0, time_ns[-1], RAMP_TABLE_STEP_NS)
    table_v = np.interp(grid_ns, time_ns, ramp_v)
    flips_ns = np.array([figures[f"flip{k}"] * 1e9 - RAMP_START_NS for k in range(measure.CELLS)])
    levels_v = np.array([figures[f"level{k}"] for k in range(measure.CELLS)])
    progress(f"{name} ramp: {table_v[0] * 1e3:.1f} mV at the count start, {table_v[-1]:.3f} V after "
             f"{grid_ns[-1]:.0f} ns; comparators flip {flips_ns[0]:.1f} to {flips_ns[-1]:.1f} ns, {cpu:.0f} s of CPU")
    table = {"time_ns": [round(t, 3) for t in grid_ns], "voltage_v": [round(v, 7) for v in table_v]}
    return table, (levels_v, flips_ns), cpu


def comparator_offset_and_delay(ramps, flips):
    """Split each cell's lag behind the ramp into an offset and a delay, from the two slopes.

    A cell's level is the one it holds just before the ramp starts. lag = delay + offset / slope
    holds at both slopes, so the two lags give both terms."""
    lags, slopes, levels = {}, {}, {}
    for name, table in ramps.items():
        time_ns = np.array(table["time_ns"])
        voltage_v = np.maximum.accumulate(np.array(table["voltage_v"]))
        levels[name], flips_ns = flips[name]
        lags[name] = flips_ns - np.interp(levels[name], voltage_v, time_ns)
        rise_ns = np.interp(levels[name] + 0.01, voltage_v, time_ns) - np.interp(levels[name] - 0.01, voltage_v, time_ns)
        slopes[name] = 0.02 / rise_ns
    offset_v = (lags["range8"] - lags["range10"]) / (1 / slopes["range8"] - 1 / slopes["range10"])
    delay_ns = lags["range8"] - offset_v / slopes["range8"]
    level_v = (levels["range8"] + levels["range10"]) / 2
    order = np.argsort(level_v)
    progress("cell level before the ramp (V): " + " ".join(f"{v:.4f}" for v in level_v[order]))
    progress("comparator offset (mV): " + " ".join(f"{o * 1e3:.1f}" for o in offset_v[order]))
    progress("comparator delay (ns): " + " ".join(f"{d:.1f}" for d in delay_ns[order]))
    return {"level_v": [round(v, 6) for v in level_v[order]], "offset_v": [round(o, 7) for o in offset_v[order]],
            "delay_ns": [round(d, 4) for d in delay_ns[order]]}


def stored_noise(env):
    """The stored-sample noise, a .noise estimate from the noise bench's own deck."""
    body = (ROOT / "bench/noise.sp").read_text().split("\n", 1)[1]
    deck = f"* stored sample noise\n.include {env.header}\n.include {env.netlist}\n{body}"
    figures, cpu = run_ngspice(env, "noise", deck)
    if "noise_mv" not in figures:
        raise SystemExit("model_bench: the noise deck printed no noise_mv")
    progress(f"stored-sample noise {figures['noise_mv']:.4f} mV rms (a .noise estimate), {cpu:.0f} s of CPU")
    return figures["noise_mv"], cpu


class ConvertedHeld(record.Timing):
    """A record stopped and read at the cells 5 ns before the ramp would start, with the comparators enabled.

    It records as many turns as the converted record, because a two-turn record left the cells
    7 mV lower at mid-span than at the span's ends, against the four-turn record, at tt."""

    def __init__(self):
        super().__init__(record.RECORD_TURNS, convert=True)
        self.convert = False
        self.held = self.trigger + COUNT_AFTER_TRIGGER_NS - 5.0
        self.stop = self.held + 1.0


def held_record(env, levels, state, level_v):
    """Held cell levels and closing instants at one pin level, without conversion."""
    name = f"held_{round(level_v * 1000)}mv"
    folder = run_folder(env, name)
    timing = ConvertedHeld()
    deck = record.record_deck(folder, levels, state, stimuli.vin_flat(level_v), timing)
    # Let the quiet wait before the read take steps of up to 5 ns; the 1 ns print step caps them otherwise
    tran = f".tran 1n {timing.stop:.1f}n"
    if tran not in deck:
        raise SystemExit("model_bench: the record deck's .tran line has changed")
    deck = deck.replace(tran, f"{tran} 0 5n")
    # Stop the counter clock once conv_en has risen. The logic then waits in SETTLE, and the
    # record skips the 110 counter edges that would each force analog steps before the read.
    stimuli.count_clock_file(folder.folder, timing.trigger + ENABLE_AFTER_TRIGGER_NS + 2.0)
    figures, cpu = run_ngspice(folder, name, deck)
    record.check_code(state, record.locked_at_arm(folder, figures, timing)[1])
    log = measure.read_logic_log(folder.folder / "logic_outputs.txt")
    if measure.logic_value(log, "conv_en", (timing.held - 1.0) * 1e-9) != 1:
        raise SystemExit(f"model_bench: conv_en was low when the {name} record read its cells")
    missing = [f"s{k}" for k in range(measure.CELLS) if f"s{k}" not in figures]
    if missing:
        raise SystemExit(f"model_bench: measures missing: {', '.join(missing)}")
    held = record.held_voltages(figures)
    instants = [figures[f"s{k}"] * 1e9 for k in range(measure.CELLS)]
    progress(f"{name}: cells hold {min(held):.4f} to {max(held):.4f} V, {cpu:.0f} s of CPU")
    return held, instants, cpu


def cell_parameters(follower, held_by_level, instants):
    """Each cell's gain and pedestal against the follower, and its strobe error."""
    pin = np.array(follower["pin_v"])
    bus = np.array(follower["bus_v"])
    levels = sorted(held_by_level)
    follower_v = np.interp(levels, pin, bus)
    held = np.array([held_by_level[level] for level in levels])
    gains, pedestals = [], []
    for cell in range(measure.CELLS):
        gain, pedestal = np.polyfit(follower_v, held[:, cell], 1)
        gains.append(round(float(gain), 6))
        pedestals.append(round(float(pedestal), 7))
    order = sorted(range(measure.CELLS), key=lambda cell: instants[cell])
    residuals = measure.grid_residuals_ps([instants[cell] for cell in order])
    strobe_error = [0.0] * measure.CELLS
    for position, cell in enumerate(order):
        strobe_error[cell] = round(residuals[position], 3)
    return {"gain": gains, "pedestal_v": pedestals, "strobe_error_ps": strobe_error}


def transistor_record(env, levels, state):
    """The mid-scale 8-bit flat record on transistors; cells that never latched read 0."""
    folder = run_folder(env, "flat")
    timing = record.Timing(record.RECORD_TURNS)
    deck = record.record_deck(folder, levels, state, stimuli.vin_flat(MIDDLE_V), timing)
    figures, cpu = run_ngspice(folder, "flat", deck, measures_may_fail=True, shared=True)
    record.check_code(state, record.locked_at_arm(folder, figures, timing)[1])
    codes, trigger_cell, valid, done = measure.read_record(figures, "rec", env.vdd)
    log = measure.read_logic_log(folder.folder / "logic_outputs.txt")
    for cell in range(measure.CELLS):
        driven = measure.logic_value(log, "rd_code", (timing.slot(cell) - record.LOGIC_LAG_NS) * 1e-9)
        if driven != codes[cell]:
            raise SystemExit(f"model_bench: cell {cell} read {codes[cell]}, the logic drove {driven}")
    check_conversion_start(log)
    if "ramp_low" in figures and "ramp_high" in figures:
        slope = (record.RAMP_HIGH_V - record.RAMP_LOW_V) / ((figures["ramp_high"] - figures["ramp_low"]) * 1e6)
        report("transistor_slope8_v_per_us", slope)
    progress(f"transistor record: done {done}, valid {valid}, codes {min(codes)} to {max(codes)}, {cpu:.0f} s of CPU")
    report("transistor_done", done)
    report("transistor_converted_cells", measure.converted_cells(codes))
    return codes, figures, cpu


def check_conversion_start(log):
    """Fail unless the logic raised conv_en and started the count when the ramp decks did."""
    enable = next((time for time, values in log if values["conv_en"] == 1), None)
    start = next((time for time, values in log if enable is not None and time > enable and values["ramp_rst"] == 0), None)
    if enable is None or start is None:
        raise SystemExit("model_bench: the logic never started a conversion")
    for name, seen, wanted in (("conv_en", enable * 1e9, ENABLE_NS), ("count start", start * 1e9, RAMP_START_NS)):
        if abs(seen - wanted) > 0.1:
            raise SystemExit(f"model_bench: {name} at {seen:.3f} ns in the record, {wanted:.3f} ns in the ramp decks")
    progress(f"conv_en at {enable * 1e9:.3f} ns and count start at {start * 1e9:.3f} ns, as in the ramp decks")


def agreement(model_codes, transistor_codes):
    """Worst cell's distance in codes; a cell that never latched on either side counts as the whole range."""
    distances = [NOT_LATCHED_DISTANCE if model_code <= 0 or transistor_code <= 0 else abs(model_code - transistor_code)
                 for model_code, transistor_code in zip(model_codes, transistor_codes)]
    if not distances:
        raise measure.MeasureError("no cells to compare")
    return float(max(distances))


def main():
    env = Environment()
    levels = level_text()
    link_logic(env.folder)
    cpu = {}

    # Lock the line for the channel records
    progress(f"model at {env.corner}: finding the locked state")
    state, cpu["lock"] = find_locked_state(env)
    report("vctl_lock_v", state.vctl)
    report("trim_code", state.code)

    # Run the transistor record, each held record and the block simulations side by side
    def blocks():
        block_env = run_folder(env, "blocks")
        follower, follower_cpu = follower_transfer(block_env)
        ramps, flips, ramp_cpu = {}, {}, 0.0
        for name, range10 in (("range8", False), ("range10", True)):
            ramps[name], flips[name], used = ramp_and_comparators(block_env, range10)
            ramp_cpu += used
        noise_mv, noise_cpu = stored_noise(block_env)
        return follower, ramps, flips, noise_mv, follower_cpu + ramp_cpu + noise_cpu

    with ThreadPoolExecutor(max_workers=2 + len(HELD_LEVELS_V)) as pool:
        record_job = pool.submit(transistor_record, env, levels, state)
        held_jobs = {level: pool.submit(held_record, env, levels, state, level) for level in HELD_LEVELS_V}
        block_job = pool.submit(blocks)
        follower, ramps, flips, noise_mv, cpu["blocks"] = block_job.result()
        held_results, cpu["held"] = {}, 0.0
        for level, job in held_jobs.items():
            cell_levels, instants, level_cpu = job.result()
            held_results[level] = (cell_levels, instants)
            cpu["held"] += level_cpu
        transistor_codes, _, cpu["record"] = record_job.result()

    # Gather the parameters
    instants = held_results[HELD_LEVELS_V[-1]][1]
    parameters = {
        "corner": env.corner,
        "source": f"signoff model bench at {env.corner}, {env.folder}",
        "follower": follower,
        "cells": cell_parameters(follower, {level: result[0] for level, result in held_results.items()}, instants),
        "ramp": ramps,
        "comparator": comparator_offset_and_delay(ramps, flips),
        "counter": {"period_ns": stimuli.COUNT_PERIOD_NS, "bits": COUNTER_BITS},
        "grid_ps": measure.GRID_PS,
        "noise_mv_rms": noise_mv,
    }
    save_parameters(parameters, env.folder / "model_parameters.json")
    progress(f"parameters written to {env.folder / 'model_parameters.json'}")

    # Compare the model's mid-scale record with the transistors'
    channel = Channel(parameters)
    random = np.random.default_rng(SEED)
    model_codes = channel.record(lambda t: np.full_like(t, MIDDLE_V), range10=False, random=random)
    (env.folder / "model_codes.txt").write_text("# cell, model code, transistor code\n" + "".join(
        f"{cell} {m} {t}\n" for cell, (m, t) in enumerate(zip(model_codes, transistor_codes))))
    progress("model codes: " + " ".join(str(code) for code in model_codes))
    progress("transistor codes: " + " ".join(str(code) for code in transistor_codes))
    report("agreement_lsb", agreement(model_codes, transistor_codes))
    report("model_mean_code", float(np.mean(model_codes)))
    report("transistor_mean_code", float(np.mean(transistor_codes)))
    report("noise_mv", noise_mv)

    # Record the 20 MHz sine at the 10-bit range
    enob, _ = sine_enob(channel, SINE_MHZ, range10=True, records=SINE_RECORDS, seed=SEED)
    report("enob_10bit", enob)
    for name, used in cpu.items():
        progress(f"CPU for {name}: {used:.0f} s")
    report("cpu_s", sum(cpu.values()), 3)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        raise SystemExit(f"model_bench: {error}") from None

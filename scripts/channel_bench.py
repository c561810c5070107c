"""Whole-channel records from the locked control voltage."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/dll.sp", "spice/strobe.sp", "spice/channel.sp"]
LOGIC = ROOT / "build/rtl/conversion_control_cosim.vvp"
# The logic's output reaches its analog node through d_cosim's 10 ps and the bridge's 50 ps edge
LOGIC_LAG_NS = 0.1
PERIOD_NS = 4.0
COUNT_PERIOD_NS = 2.0
SPAN_BOTTOM = 0.75
SPAN_TOP = 1.05
LOCK_CYCLES = 3
RECORD_TURNS = 4
POWER_TURNS = 10
# The top of the span converts in up to 1.35 us at fast
CONVERSION_NS = 1450.0
ADDRESS_SLOT_NS = 2.0
RAMP_LOW_V = 0.1
RAMP_HIGH_V = 0.3
RAMP_START_V = 0.76
RAMP_STOP_V = 1.04
PULSE_EDGE_NS = 0.3
PULSE_TOP_NS = 1.2
FOLLOWER_DELAY_NS = 0.07
EDGE_NS = 0.05
BENCH_INVERTER = """.subckt bench_inverter a y vdd vss
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends"""
# Three strobe_gate inputs and their wire stand in for the strobe on every tap
TAP_LOAD_FF = 20
CONTROL_OUTPUTS = ("line_en", "conv_en", "ramp_rst")
# Cells are read 5 ns after the trigger, after the last window has closed and before conv_en rises
HELD_READ_NS = 5.0
# Flat levels of the placement figures; the middle one is the linearity row's flat record
PLACEMENT_LEVELS = (0.76, 0.90, 1.04)
# Cells whose instant lies 850 ps or more after the step, where the follower has settled to 0.1 LSB
SETTLED_POSITION = 11
EARLY_TRIGGER_NS = 2.0


def progress(message):
    print(message, file=sys.stderr, flush=True)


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
            raise SystemExit(f"channel_bench: {missing} is not set; run it through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"channel_bench: {path} is missing")


def level_text():
    return "\n".join((ROOT / name).read_text() for name in LEVELS)


def link_logic(folder):
    """Link the compiled logic into a run folder under the lowercase name that channel.sp gives d_cosim."""
    if not LOGIC.is_file():
        raise SystemExit(f"channel_bench: {LOGIC} is missing; run make rtl")
    link = Path(folder) / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LOGIC)


def run_ngspice(env, name, deck, measures_may_fail=False):
    """Run one deck in the bench folder and return its figures and CPU seconds."""
    deck_path = env.folder / f"{name}.sp"
    log_path = env.folder / f"{name}.log"
    deck_path.write_text(deck)
    # Take the CPU time of this child alone, since records may run side by side
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=env.folder,
                                 stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    cpu = usage.ru_utime + usage.ru_stime
    interrupted = "simulation interrupted" in text.lower() and "condition met: stop" not in text
    if child.returncode != 0 or interrupted or _error_lines(text, measures_may_fail):
        raise SystemExit(f"channel_bench: ngspice failed on {deck_path}; see {log_path}")
    figures = measure.read_figures(text)
    figures["cosim_time_reversals"] = sum(1 for line in text.lower().splitlines() if "time reversal" in line)
    return figures, cpu


def _error_lines(text, measures_may_fail):
    """Error lines of an ngspice log; a search may expect its measures to fail."""
    errors = []
    for line in text.lower().splitlines():
        # d_cosim only warns when it cannot run the logic, and the record then runs without it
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


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4f}n {v:.5g}" for t, v in points) + ")"


def clock_points(vdd, start_ns, stop_ns, period_ns):
    """Edges of a square clock from start to stop, then low."""
    points = [(0.0, 0.0)]
    time_ns = start_ns
    while time_ns + period_ns <= stop_ns:
        half = period_ns / 2
        points += [(time_ns, 0.0), (time_ns + EDGE_NS, vdd),
                   (time_ns + half, vdd), (time_ns + half + EDGE_NS, 0.0)]
        time_ns += period_ns
    return points


def pulse_points(vdd, at_ns, width_ns=2.0):
    return [(0.0, 0.0), (at_ns, 0.0), (at_ns + EDGE_NS, vdd),
            (at_ns + width_ns, vdd), (at_ns + width_ns + EDGE_NS, 0.0)]


def strobe_fixture(env, vctl, stop_ns, trigger_ns=None):
    """The locked line, strobe control, strobe gates and switches of a strobe deck, armed at 1.5 ns.

    The bus is held at mid-span through 50 ohm, and line_en gates the clock for the first half
    nanosecond, so the phase detector starts in reset."""
    en = " ".join(f"en{k}" for k in range(16))
    captured = " ".join(f"captured{k}" for k in range(16))
    ng = " ".join(f"ng{k}" for k in range(16))
    pg = " ".join(f"pg{k}" for k in range(16))
    cells = " ".join(f"cell{k}" for k in range(16))
    taps = " ".join(f"tap{k}" for k in range(17))
    trigger = "0" if trigger_ns is None else pwl(pulse_points(env.vdd, trigger_ns, 1.0))
    return f"""Vdd vdd 0 {env.vdd}
Vclock clock_source 0 {pwl(clock_points(env.vdd, 1.0, stop_ns, PERIOD_NS))}
Rclock clock_source clk_ref 50
Varm arm_source 0 {pwl(pulse_points(env.vdd, 1.5, 1.0))}
Rarm arm_source arm 50
Vtrigger trigger_source 0 {trigger}
Rtrigger trigger_source trigger 50
Vreset rst_n 0 {env.vdd}
Vline_en line_en 0 {pwl([(0, 0), (0.5, 0), (0.5 + EDGE_NS, env.vdd)])}
Vdll_reset dll_rst 0 0
Vbus bus_source 0 0.35
Rbus bus_source bus 50
Xcontrol arm trigger rst_n clk_ref line_en {en} run clk_line hold {captured} stop_late vdd 0 strobe_control
Xline clk_line dll_rst hold {taps} vctl vdd 0 dll
Xstrobe {taps} run {en} {ng} {pg} vctl stop_late vdd 0 strobe
Xcells bus {ng} {pg} {cells} vdd 0 sca_array
{strobe_start(env.vdd, vctl)}"""


def strobe_start(vdd, vctl):
    """Initial conditions of a strobe deck: the locked control voltage, run cleared, capture latches low."""
    fixed = [f"v(vctl)={vctl:.5f}", "v(xcontrol.runq)=0", f"v(xcontrol.runqb)={vdd}"]
    fixed += [f"v(xcontrol.cq{k}_b)={vdd}" for k in range(16)]
    return "\n".join(".ic " + " ".join(fixed[index:index + 8]) for index in range(0, len(fixed), 8))


def line_deck(env, levels, vctl):
    """The line alone, held open, with the control voltage forced."""
    tap_loads = "\n".join(f"XCtap{k} tap{k} 0 cparasitic c={TAP_LOAD_FF}f" for k in range(17))
    return f"""* line delay at a forced control voltage
.include {env.header}
.include {env.netlist}
{levels}
.option method=gear reltol=1e-4 rshunt=1e12 klu
Vdd vdd 0 {env.vdd}
Vclock clock_source 0 {pwl([(0.0, 0.0), (1.0, 0.0), (1.0 + EDGE_NS, env.vdd)])}
Rclock clock_source clock 50
Xdriver1 clock clock_b vdd 0 bench_inverter
Xdriver2 clock_b clk_line vdd 0 bench_inverter
Vhold hold 0 {env.vdd}
Vreset dll_rst 0 0
Vcontrol vctl 0 {vctl:.5f}
Xline clk_line dll_rst hold {" ".join(f"tap{k}" for k in range(17))} vctl vdd 0 dll
{tap_loads}
{BENCH_INVERTER}
.save v(tap0) v(tap16)
.tran 5p 14n
.control
stop when v(tap16) > {0.8 * env.vdd}
run
meas tran start when v(tap0)={env.vdd / 2} rise=1
meas tran finish when v(tap16)={env.vdd / 2} rise=1
let line_delay_ns = (finish - start) * 1e9
print line_delay_ns
.endc
.end
"""


def line_delay_ns(env, levels, vctl):
    """Delay of the first edge through the line, or None when it takes longer than the run."""
    figures, cpu = run_ngspice(env, "line", line_deck(env, levels, vctl), measures_may_fail=True)
    return figures.get("line_delay_ns"), cpu


def find_lock_voltage(env, levels, low=0.45, high=None, steps=10, tolerance_ns=0.002):
    """Find the control voltage for one period of line delay.

    Regula falsi (Illinois) runs on the line's rate, the inverse of its delay, which is nearly
    linear in the control voltage; an edge that does not arrive within the run counts as rate zero."""
    high = env.vdd if high is None else high

    def rate_error(delay):
        return (0.0 if delay is None else 1.0 / delay) - 1.0 / PERIOD_NS

    cpu_total = 0.0
    delay_high, cpu = line_delay_ns(env, levels, high)
    cpu_total += cpu
    delay_low, cpu = line_delay_ns(env, levels, low)
    cpu_total += cpu
    error_high, error_low = rate_error(delay_high), rate_error(delay_low)
    progress(f"line delay at {high:.3f} V: {delay_high} ns; at {low:.3f} V: {delay_low} ns")
    if error_high <= 0 or error_low >= 0:
        raise SystemExit("channel_bench: one period lies outside the line's delay range")
    vctl = high
    side = 0
    for step in range(steps):
        vctl = low - error_low * (high - low) / (error_high - error_low)
        delay, cpu = line_delay_ns(env, levels, vctl)
        cpu_total += cpu
        error = rate_error(delay)
        progress(f"search step {step + 1}: {vctl:.4f} V gives {delay} ns")
        if delay is not None and abs(delay - PERIOD_NS) < tolerance_ns:
            break
        if error < 0:
            low, error_low = vctl, error
            if side == -1:
                error_high /= 2
            side = -1
        else:
            high, error_high = vctl, error
            if side == 1:
                error_low /= 2
            side = 1
    return vctl, cpu_total


def address_points(vdd, bit, start_ns):
    """rd_addr bit waveform stepping through the 16 cells from start.

    One slot of cell 1 comes first, so the logic wrapper sends every output again before the
    first one is read."""
    points = [(0.0, 0.0)]
    level = 0.0
    for slot, cell in enumerate([1] + list(range(measure.CELLS))):
        want = vdd if (cell >> bit) & 1 else 0.0
        at = start_ns + (slot - 1) * ADDRESS_SLOT_NS
        if want != level:
            points += [(at, level), (at + EDGE_NS, want)]
            level = want
    return points


def readout_measures(prefix, start_ns):
    lines = []
    for cell in range(measure.CELLS):
        at = start_ns + cell * ADDRESS_SLOT_NS + ADDRESS_SLOT_NS / 2
        for bit in range(measure.CODE_BITS):
            lines.append(f"meas tran {prefix}_c{cell}_b{bit} find v(rd_code{bit}) at={at:.3f}n")
    at = start_ns + ADDRESS_SLOT_NS / 2
    for bit in range(4):
        lines.append(f"meas tran {prefix}_trig_b{bit} find v(trig_cell{bit}) at={at:.3f}n")
    lines.append(f"meas tran {prefix}_valid find v(valid) at={at:.3f}n")
    lines.append(f"meas tran {prefix}_done find v(done) at={at:.3f}n")
    return lines


def count_clock_file(folder, stop_ns):
    """Counter clock as events for the logic: 500 MHz from 0.5 ns."""
    lines = ["0 0s"]
    time_ns = 0.5
    while time_ns < stop_ns:
        lines.append(f"{time_ns * 1e-9:.12e} 1s")
        lines.append(f"{(time_ns + COUNT_PERIOD_NS / 2) * 1e-9:.12e} 0s")
        time_ns += COUNT_PERIOD_NS
    path = folder / "count_clock.txt"
    path.write_text("\n".join(lines) + "\n")
    return path.name


class Timing:
    """Instants of one record, in ns. A record that is not converted ends once the cells have been read."""

    def __init__(self, turns, trigger_after_arm_ns=None, convert=True):
        self.convert = convert
        self.arm = 2.0 + LOCK_CYCLES * PERIOD_NS
        self.trigger = self.arm + (turns * PERIOD_NS if trigger_after_arm_ns is None else trigger_after_arm_ns)
        self.held = self.trigger + HELD_READ_NS
        self.read = self.trigger + CONVERSION_NS
        if convert:
            self.clock_stop = self.trigger + 5 * PERIOD_NS
            self.stop = self.read + measure.CELLS * ADDRESS_SLOT_NS + 2.0
        else:
            self.clock_stop = self.stop = self.held + 1.0

    def logic_checks(self):
        """Instants at which the control outputs are compared with the logic's log: converting, then idle."""
        return [self.trigger + 150.0, self.read - 1.0]

    def slot(self, cell):
        """Middle of a cell's readout slot."""
        return self.read + cell * ADDRESS_SLOT_NS + ADDRESS_SLOT_NS / 2


def record_deck(env, levels, vctl, vin_points, timing, range10=0):
    """One locked record, its conversion and its readout.

    Every node carries 100 Gohm to ground, without which some mismatch samples find no operating
    point; over a 1.5 us conversion it moves a held cell by under 0.1 mV."""
    vdd = env.vdd
    outputs = " ".join(f"rd_code{k}" for k in range(11, -1, -1)) + " " + " ".join(f"trig_cell{k}" for k in range(3, -1, -1))
    addresses = "\n".join(f"Vaddress{bit} rd_addr{bit} 0 {pwl(address_points(vdd, bit, timing.read))}" for bit in range(4))
    loads = "\n".join(f"XCload_{name} {name} 0 cparasitic c=10f" for name in outputs.split() + ["valid", "done"])
    measures = [f"meas tran s{k} when v(xchannel.ng{k})={vdd / 2} fall=last" for k in range(measure.CELLS)]
    measures += [f"meas tran held{k} find v(xchannel.cell{k}) at={timing.held:.3f}n" for k in range(measure.CELLS)]
    if timing.convert:
        measures += readout_measures("rec", timing.read)
        for index, at in enumerate(timing.logic_checks()):
            measures += [f"meas tran check{index}_{name} find v(xchannel.{name}) at={at:.3f}n" for name in CONTROL_OUTPUTS]
        measures += [f"meas tran ramp_low when v(xchannel.ramp)={RAMP_LOW_V} rise=1",
                     f"meas tran ramp_high when v(xchannel.ramp)={RAMP_HIGH_V} rise=1",
                     f"meas tran t_done when v(done)={vdd / 2} rise=1"]
    saves = " ".join(f"v({name})" for name in outputs.split() + ["valid", "done", "vin", "xchannel.bus", "xchannel.ramp"])
    saves += " " + " ".join(f"v(xchannel.ng{k}) v(xchannel.cell{k})" for k in range(measure.CELLS)) + " i(vdd)"
    saves += " " + " ".join(f"v(xchannel.{name})" for name in CONTROL_OUTPUTS)
    clock_file = count_clock_file(env.folder, timing.stop)
    return f"""* channel record
.include {env.header}
.include {env.netlist}
{levels}
* Solve with KLU, which takes about a third less CPU than the default solver on the whole channel
.option method=gear reltol=1e-3 rshunt=1e11 klu
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* sources through 50 ohm
Vvin vin_source 0 {pwl(vin_points)}
Rvin vin_source vin 50
Vclock clock_source 0 {pwl(clock_points(vdd, 1.0, timing.clock_stop, PERIOD_NS))}
Rclock clock_source clk_ref 50
Vreset reset_source 0 {pwl([(0, 0), (3.0, 0), (3.0 + EDGE_NS, vdd)])}
Rreset reset_source rst_n 50
Vdll_reset dll_rst 0 0
Varm arm_source 0 {pwl(pulse_points(vdd, timing.arm))}
Rarm arm_source arm 50
Vtrigger trigger_source 0 {pwl(pulse_points(vdd, timing.trigger))}
Rtrigger trigger_source trigger 50
Vrange range10 0 {vdd if range10 else 0}
{addresses}
{loads}

* counter clock, an event source because it reaches only the logic
Acount [clk_cnt] count_clock
.model count_clock d_source(input_file="{clock_file}")

Xchannel vin iref clk_ref clk_cnt dll_rst rst_n trigger arm range10 rd_addr3 rd_addr2 rd_addr1 rd_addr0 {outputs} valid done vdd 0 channel

* start locked with every latch defined
.ic v(xchannel.vctl)={vctl:.5f} v(xchannel.xcontrol.runq)=0 v(xchannel.xcontrol.runqb)={vdd}
.save {saves}
.tran 1n {timing.stop:.1f}n
.control
run
rusage time
{chr(10).join(measures)}
wrdata waves v(vin) v(xchannel.bus) i(vdd)
.endc
.end
"""


class Record:
    """Readout and waveforms of one record."""

    def __init__(self, env, figures, timing, every_cell_closed=True):
        self.timing = timing
        self.codes, self.trigger_cell, self.valid, self.done = measure.read_record(figures, "rec", env.vdd)
        instants = [f"s{k}" for k in range(measure.CELLS)] if every_cell_closed else []
        missing = [name for name in instants + ["ramp_low", "ramp_high", "t_done"] if name not in figures]
        if missing:
            raise SystemExit(f"channel_bench: measures missing: {', '.join(missing)}")
        self.instants_ns = [figures[name] * 1e9 for name in instants]
        self.held = held_voltages(figures)
        self.done_ns = figures["t_done"] * 1e9
        self.ramp_v_per_us = (RAMP_HIGH_V - RAMP_LOW_V) / ((figures["ramp_high"] - figures["ramp_low"]) * 1e6)
        self.time, (self.vin, self.bus, self.supply) = measure.read_waves(env.folder / "waves")
        if not self.done:
            raise SystemExit("channel_bench: the conversion had not ended at readout")
        check_logic(env, figures, timing, self)

    def ordered_instants(self):
        return measure.unroll(self.instants_ns, self.trigger_cell)

    def mv_per_code(self):
        return self.ramp_v_per_us * COUNT_PERIOD_NS


def check_logic(env, figures, timing, record):
    """Fail the bench when an output read at its analog node differs from what the logic drove."""
    log = measure.read_logic_log(env.folder / "logic_outputs.txt")
    misses = []

    def compare(name, seen, at_ns):
        driven = measure.logic_value(log, name, (at_ns - LOGIC_LAG_NS) * 1e-9)
        if seen != driven:
            misses.append(f"{name} read {seen} at {at_ns:.1f} ns, the logic drove {driven}")

    for cell in range(measure.CELLS):
        compare("rd_code", record.codes[cell], timing.slot(cell))
    compare("trig_cell", record.trigger_cell, timing.slot(0))
    compare("valid", record.valid, timing.slot(0))
    compare("done", record.done, timing.slot(0))
    for index, at in enumerate(timing.logic_checks()):
        for name in CONTROL_OUTPUTS:
            key = f"check{index}_{name}"
            if key not in figures:
                raise SystemExit(f"channel_bench: measure {key} missing")
            compare(name, measure.logic_level(figures[key], env.vdd), at)
    if misses:
        raise SystemExit("channel_bench: logic outputs lost between the logic and ngspice: " + "; ".join(misses))


def held_voltages(figures):
    missing = [f"held{k}" for k in range(measure.CELLS) if f"held{k}" not in figures]
    if missing:
        raise SystemExit(f"channel_bench: measures missing: {', '.join(missing)}")
    return [figures[f"held{k}"] for k in range(measure.CELLS)]


def run_held(env, levels, vctl, name, vin_points):
    """A record that is stopped and read at the cells, without conversion: held voltages and gate instants.

    It is timed as a converted record up to the read, so its cells sit beside the converted records' cells."""
    figures, cpu = run_ngspice(env, name, record_deck(env, levels, vctl, vin_points, Timing(RECORD_TURNS, convert=False)))
    missing = [f"s{k}" for k in range(measure.CELLS) if f"s{k}" not in figures]
    if missing:
        raise SystemExit(f"channel_bench: measures missing: {', '.join(missing)}")
    progress(f"{name} record held at the cells, {cpu:.0f} s of CPU")
    return held_voltages(figures), [figures[f"s{k}"] * 1e9 for k in range(measure.CELLS)], cpu


def run_record(env, levels, vctl, name, vin_points, turns=RECORD_TURNS, range10=0, trigger_after_arm_ns=None):
    """One converted record. A trigger soon after arm leaves some cells unopened, so their closing measures fail."""
    timing = Timing(turns, trigger_after_arm_ns)
    every_cell_closed = trigger_after_arm_ns is None
    figures, cpu = run_ngspice(env, name, record_deck(env, levels, vctl, vin_points, timing, range10),
                               measures_may_fail=not every_cell_closed)
    record = Record(env, figures, timing, every_cell_closed)
    report(f"{name}_cosim_time_reversals", figures["cosim_time_reversals"])
    progress(f"{name} record: trigger cell {record.trigger_cell}, valid {record.valid}, "
             f"codes {min(record.codes)} to {max(record.codes)}, {cpu:.0f} s of CPU")
    return record, cpu


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def vin_flat(level):
    return [(0.0, level)]


def vin_pulse(rise_50_ns, base=SPAN_BOTTOM, top=SPAN_TOP):
    """300 ps (10 to 90 %) edges and a 1.2 ns top, rising through half height at the given time."""
    edge = PULSE_EDGE_NS / 0.8
    start = rise_50_ns - edge / 2
    return [(0.0, base), (start, base), (start + edge, top),
            (start + edge + PULSE_TOP_NS, top), (start + 2 * edge + PULSE_TOP_NS, base)]


def vin_ramp(start_ns, stop_ns, low=RAMP_START_V, high=RAMP_STOP_V, lead_ns=1.0):
    """A ramp through low at start and high at stop, begun a nanosecond early so that the
    follower has left the ramp's corner behind before the oldest sample."""
    slope = (high - low) / (stop_ns - start_ns)
    begin = start_ns - lead_ns
    end = stop_ns + lead_ns / 2
    return [(0.0, low - slope * lead_ns), (begin, low - slope * lead_ns), (end, high + slope * lead_ns / 2)]


def bench_pulse(env, levels, vctl):
    flat, cpu_flat = run_record(env, levels, vctl, "flat", vin_flat(SPAN_BOTTOM))
    # Put each half-height point 90 ps after a sample, so both neighbours lie on the edge
    ordered = flat.ordered_instants()
    rise_50 = ordered[4] + 0.09 - FOLLOWER_DELAY_NS
    pulse, cpu_pulse = run_record(env, levels, vctl, "pulse", vin_pulse(rise_50))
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


def bench_linearity(env, levels, vctl):
    """The ramp record's codes against a line (the linearity row), and from the same records the
    placement figures: the settled top cells beside bottom cells, and each cell's sampling instant at the pin."""
    bottom, middle, top = PLACEMENT_LEVELS
    flat, cpu = run_record(run_folder(env, "flat"), levels, vctl, "flat", vin_flat(middle))
    ordered = flat.ordered_instants()
    # Cross the span over the 16 instants as seen at the cells, and step it between the middle two
    start = ordered[0] - FOLLOWER_DELAY_NS
    stop = ordered[-1] - FOLLOWER_DELAY_NS
    step = (ordered[7] + ordered[8]) / 2 - FOLLOWER_DELAY_NS
    jobs = {"ramp": lambda folder: run_record(folder, levels, vctl, "ramp", vin_ramp(start, stop)),
            "top": lambda folder: run_record(folder, levels, vctl, "top", vin_flat(top)),
            "mixed": lambda folder: run_record(folder, levels, vctl, "mixed", vin_step(step, bottom, top)),
            "bottom": lambda folder: run_held(folder, levels, vctl, "bottom", vin_flat(bottom))}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(job, run_folder(env, name)) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    ramp, ramp_cpu = results["ramp"]
    flat_top, top_cpu = results["top"]
    mixed, mixed_cpu = results["mixed"]
    held_bottom, bottom_instants, bottom_cpu = results["bottom"]
    cpu += ramp_cpu + top_cpu + mixed_cpu + bottom_cpu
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
    return cpu


def bench_pedestal(env, levels, vctl):
    flat, cpu = run_record(env, levels, vctl, "flat", vin_flat((SPAN_BOTTOM + SPAN_TOP) / 2))
    report("spread_mv", measure.rms_spread(flat.codes) * flat.mv_per_code())
    report("spread_codes", measure.rms_spread(flat.codes))
    report("mean_code", sum(flat.codes) / len(flat.codes))
    report("mv_per_code", flat.mv_per_code())
    report("valid", flat.valid)
    return cpu


def bench_power(env, levels, vctl):
    record, cpu = run_record(env, levels, vctl, "record", vin_flat((SPAN_BOTTOM + SPAN_TOP) / 2), turns=POWER_TURNS)
    timing = record.timing
    report("avg_mw", measure.average_power_mw(record.time, record.supply, env.vdd, timing.arm * 1e-9, record.done_ns * 1e-9))
    report("recording_mw", measure.average_power_mw(record.time, record.supply, env.vdd, timing.arm * 1e-9, timing.trigger * 1e-9))
    report("converting_mw", measure.average_power_mw(record.time, record.supply, env.vdd,
                                                     (timing.trigger + 100) * 1e-9, record.done_ns * 1e-9))
    report("conversion_ns", record.done_ns - timing.trigger)
    return cpu


def vin_step(at_ns, low, high, edge_ns=0.1):
    return [(0.0, low), (at_ns - edge_ns / 2, low), (at_ns + edge_ns / 2, high)]


def run_folder(env, name):
    """An environment whose runs go to a folder of their own, so records can run side by side."""
    folder = env.folder / name
    folder.mkdir(exist_ok=True)
    link_logic(folder)
    sub = Environment.__new__(Environment)
    sub.__dict__.update(env.__dict__)
    sub.folder = folder
    return sub


def gate_order(instants):
    return sorted(range(measure.CELLS), key=lambda cell: instants[cell])


def bench_early_trigger(env, levels, vctl):
    """A trigger 2 ns after arm: the record converts and reads out, and is flagged."""
    record, cpu = run_record(env, levels, vctl, "early", vin_flat((SPAN_BOTTOM + SPAN_TOP) / 2),
                             trigger_after_arm_ns=EARLY_TRIGGER_NS)
    report("valid", record.valid)
    report("done", record.done)
    report("converted_cells", measure.converted_cells(record.codes))
    report("trigger_cell", record.trigger_cell)
    return cpu


BENCHES = {"pulse": bench_pulse, "linearity": bench_linearity, "pedestal": bench_pedestal, "power": bench_power,
           "early_trigger": bench_early_trigger}


def main(argv):
    if len(argv) != 2 or argv[1] not in list(BENCHES) + ["lock"]:
        raise SystemExit("usage: channel_bench.py " + "|".join(list(BENCHES) + ["lock"]))
    bench = argv[1]
    env = Environment()
    levels = level_text()
    link_logic(env.folder)
    progress(f"{bench} at {env.corner}: finding the locked control voltage")
    vctl, cpu = find_lock_voltage(env, levels)
    progress(f"locked control voltage {vctl:.4f} V after {cpu:.0f} s of CPU")
    report("vctl_lock_v", vctl)
    if bench != "lock":
        try:
            cpu += BENCHES[bench](env, levels, vctl)
        except measure.MeasureError as error:
            raise SystemExit(f"channel_bench: {error}") from None
    report("cpu_s", cpu, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

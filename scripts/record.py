"""One locked record of the channel: its deck, its readout and the check of the logic's outputs."""

from spice_run import progress, report, run_ngspice
import measure
from stimuli import (ADDRESS_SLOT_NS, COUNT_PERIOD_NS, EDGE_NS, PERIOD_NS, TAPS, TRIM, TRIM_BITS, address_points,
                     clock_points, count_clock_file, pulse_points, pwl, trim_sources)

# The logic's output reaches its analog node through d_cosim's 10 ps and the bridge's 50 ps edge
LOGIC_LAG_NS = 0.1
# Closed-loop cycles before arm: from the open-loop state at slow, a strobe run's line ran 7 to 12 ps long over its cycles 2 to 6
LOCK_CYCLES = 8
RECORD_TURNS = 4
# The top of the span converts in up to 1.35 us at fast
CONVERSION_NS = 1450.0
RAMP_LOW_V = 0.1
RAMP_HIGH_V = 0.3
CONTROL_OUTPUTS = ("line_en", "conv_en", "ramp_rst")
# Cells are read 5 ns after the trigger, after the last window has closed and before conv_en rises
HELD_READ_NS = 5.0
# The logic's wrapper reads this file in its run folder and starts the search locked on that code
LOCKED_TRIM_FILE = "locked_trim.txt"
# A record from dll_rst holds it for the first 10 ns
DLL_RESET_NS = 10.0


def strobe_fixture(env, state, stop_ns, trigger_ns=None):
    """The locked line, strobe control, strobe gates and switches of a strobe deck, armed at 1.5 ns.

    The bus is held at mid-span through 50 ohm, and line_en gates the clock for the first half
    nanosecond, so the phase detector starts in reset. The trim lines hold the locked code and
    arm_ready is high, as the logic drives them while idle and locked."""
    en = " ".join(f"en{k}" for k in range(16))
    captured = " ".join(f"captured{k}" for k in range(16))
    ng = " ".join(f"ng{k}" for k in range(16))
    pg = " ".join(f"pg{k}" for k in range(16))
    cells = " ".join(f"cell{k}" for k in range(16))
    trigger = "0" if trigger_ns is None else pwl(pulse_points(env.vdd, trigger_ns, 1.0))
    return f"""Vdd vdd 0 {env.vdd}
Vclock clock_source 0 {pwl(clock_points(env.vdd, 1.0, stop_ns, PERIOD_NS))}
Rclock clock_source clk_ref 50
Varm arm_source 0 {pwl(pulse_points(env.vdd, 1.5, 1.0))}
Rarm arm_source arm 50
Vtrigger trigger_source 0 {trigger}
Rtrigger trigger_source trigger 50
Vreset rst_n 0 {env.vdd}
Vready arm_ready 0 {env.vdd}
{trim_sources(env.vdd, state.code)}
Vline_en line_en 0 {pwl([(0, 0), (0.5, 0), (0.5 + EDGE_NS, env.vdd)])}
Vdll_reset dll_rst 0 0
Vbus bus_source 0 0.35
Rbus bus_source bus 50
Xcontrol arm arm_ready trigger rst_n dll_rst clk_ref line_en {en} run clk_line hold {captured} stop_late vdd 0 strobe_control
Xline clk_line dll_rst hold {TRIM} {TAPS} vctl late vdd 0 dll
Xstrobe {TAPS} run {en} {ng} {pg} vctl stop_late vdd 0 strobe
Xcells bus {ng} {pg} {cells} vdd 0 sca_array
{strobe_start(env.vdd, state.vctl)}"""


def strobe_start(vdd, vctl):
    """Initial conditions of a strobe deck: the locked control voltage, run cleared, capture latches low."""
    fixed = [f"v(vctl)={vctl:.5f}", "v(xcontrol.runq)=0", f"v(xcontrol.runqb)={vdd}"]
    fixed += [f"v(xcontrol.cq{k}_b)={vdd}" for k in range(16)]
    return "\n".join(".ic " + " ".join(fixed[index:index + 8]) for index in range(0, len(fixed), 8))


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


class Timing:
    """Instants of one record, in ns. A record that is not converted ends once the cells have been read."""

    def __init__(self, turns, trigger_after_arm_ns=None, convert=True, arm_ns=None):
        self.convert = convert
        self.arm = 2.0 + LOCK_CYCLES * PERIOD_NS if arm_ns is None else arm_ns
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


def record_deck(env, levels, state, vin_points, timing, range10=0):
    """One record, its conversion and its readout: from the locked state, or from dll_rst with no
    initial condition on the line when state is None.

    Every node carries 100 Gohm to ground, without which some mismatch samples find no operating
    point; over a 1.5 us conversion it moves a held cell by under 0.1 mV."""
    vdd = env.vdd
    locked_trim = env.folder / LOCKED_TRIM_FILE
    if state is None:
        if locked_trim.exists():
            locked_trim.unlink()
        dll_reset = pwl([(0, vdd), (DLL_RESET_NS, vdd), (DLL_RESET_NS + EDGE_NS, 0)])
        start = f".ic v(xchannel.xcontrol.runq)=0 v(xchannel.xcontrol.runqb)={vdd}"
    else:
        locked_trim.write_text(f"{state.code}\n")
        dll_reset = "0"
        start = f".ic v(xchannel.vctl)={state.vctl:.5f} v(xchannel.xcontrol.runq)=0 v(xchannel.xcontrol.runqb)={vdd}"
    outputs = " ".join(f"rd_code{k}" for k in range(11, -1, -1)) + " " + " ".join(f"trig_cell{k}" for k in range(3, -1, -1))
    addresses = "\n".join(f"Vaddress{bit} rd_addr{bit} 0 {pwl(address_points(vdd, bit, timing.read))}" for bit in range(4))
    loads = "\n".join(f"XCload_{name} {name} 0 cparasitic c=10f" for name in outputs.split() + ["valid", "done", "locked"])
    measures = [f"meas tran s{k} when v(xchannel.ng{k})={vdd / 2} fall=last" for k in range(measure.CELLS)]
    measures += [f"meas tran held{k} find v(xchannel.cell{k}) at={timing.held:.3f}n" for k in range(measure.CELLS)]
    measures += [f"meas tran locked_at when v(locked)={vdd / 2} rise=1"]
    measures += [f"meas tran arm_trim{bit} find v(xchannel.trim{bit}) at={timing.arm - 1.0:.3f}n" for bit in range(TRIM_BITS)]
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
    saves += " v(locked) " + " ".join(f"v(xchannel.trim{bit})" for bit in range(TRIM_BITS))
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
Vdll_reset dll_reset_source 0 {dll_reset}
Rdll_reset dll_reset_source dll_rst 50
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

Xchannel vin iref clk_ref clk_cnt dll_rst rst_n trigger arm range10 rd_addr3 rd_addr2 rd_addr1 rd_addr0 {outputs} valid done locked vdd 0 channel

* start with every latch defined
{start}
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
    """Readout and waveforms of one record, and the trim code and lock that the logic held at arm."""

    def __init__(self, env, figures, timing, every_cell_closed=True):
        self.timing = timing
        self.locked_ns, self.code = locked_at_arm(env, figures, timing)
        self.codes, self.trigger_cell, self.valid, self.done = measure.read_record(figures, "rec", env.vdd)
        instants = [f"s{k}" for k in range(measure.CELLS)] if every_cell_closed else []
        missing = [name for name in instants + ["ramp_low", "ramp_high", "t_done"] if name not in figures]
        if missing:
            raise SystemExit(f"record: measures missing: {', '.join(missing)}")
        self.instants_ns = [figures[name] * 1e9 for name in instants]
        self.held = held_voltages(figures)
        self.done_ns = figures["t_done"] * 1e9
        self.ramp_v_per_us = (RAMP_HIGH_V - RAMP_LOW_V) / ((figures["ramp_high"] - figures["ramp_low"]) * 1e6)
        self.time, (self.vin, self.bus, self.supply) = measure.read_waves(env.folder / "waves")
        if not self.done:
            raise SystemExit("record: the conversion had not ended at readout")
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
                raise SystemExit(f"record: measure {key} missing")
            compare(name, measure.logic_level(figures[key], env.vdd), at)
    if misses:
        raise SystemExit("record: logic outputs lost between the logic and ngspice: " + "; ".join(misses))


def locked_at_arm(env, figures, timing):
    """When locked rose, and the trim code read at the line's trim nodes before arm, checked against the
    logic's log. A record armed before locked would be ignored, so that fails the bench."""
    missing = [name for name in ["locked_at"] + [f"arm_trim{bit}" for bit in range(TRIM_BITS)] if name not in figures]
    if missing:
        raise SystemExit(f"record: measures missing: {', '.join(missing)} (locked never rose?)")
    locked_ns = figures["locked_at"] * 1e9
    if locked_ns >= timing.arm:
        raise SystemExit(f"record: locked rose at {locked_ns:.1f} ns, after arm at {timing.arm:.1f} ns")
    code = sum(measure.logic_level(figures[f"arm_trim{bit}"], env.vdd) << bit for bit in range(TRIM_BITS))
    log = measure.read_logic_log(env.folder / "logic_outputs.txt")
    driven = measure.logic_value(log, "trim", (timing.arm - 1.0 - LOGIC_LAG_NS) * 1e-9)
    if driven != code:
        raise SystemExit(f"record: the trim nodes read {code} before arm, the logic drove {driven}")
    return locked_ns, code


def check_code(state, code):
    if state is not None and code != state.code:
        raise SystemExit(f"record: the logic held trim code {code} at arm, not the locked code {state.code}")


def held_voltages(figures):
    missing = [f"held{k}" for k in range(measure.CELLS) if f"held{k}" not in figures]
    if missing:
        raise SystemExit(f"record: measures missing: {', '.join(missing)}")
    return [figures[f"held{k}"] for k in range(measure.CELLS)]


def run_held(env, levels, state, name, vin_points):
    """A record that is stopped and read at the cells, without conversion: held voltages and gate instants.

    It is timed as a converted record up to the read, so its cells sit beside the converted records' cells."""
    timing = Timing(RECORD_TURNS, convert=False)
    figures, cpu = run_ngspice(env, name, record_deck(env, levels, state, vin_points, timing))
    check_code(state, locked_at_arm(env, figures, timing)[1])
    missing = [f"s{k}" for k in range(measure.CELLS) if f"s{k}" not in figures]
    if missing:
        raise SystemExit(f"record: measures missing: {', '.join(missing)}")
    progress(f"{name} record held at the cells, {cpu:.0f} s of CPU")
    return held_voltages(figures), [figures[f"s{k}"] * 1e9 for k in range(measure.CELLS)], cpu


def run_record(env, levels, state, name, vin_points, turns=RECORD_TURNS, range10=0, trigger_after_arm_ns=None,
               shared=False):
    """One converted record. A trigger soon after arm leaves some cells unopened, so their closing measures fail.

    shared: another bench makes the same record at this corner, so it is simulated once (shared_runs)."""
    timing = Timing(turns, trigger_after_arm_ns)
    every_cell_closed = trigger_after_arm_ns is None
    figures, cpu = run_ngspice(env, name, record_deck(env, levels, state, vin_points, timing, range10),
                               measures_may_fail=not every_cell_closed, shared=shared)
    record = Record(env, figures, timing, every_cell_closed)
    check_code(state, record.code)
    report(f"{name}_cosim_time_reversals", figures["cosim_time_reversals"])
    progress(f"{name} record: trigger cell {record.trigger_cell}, valid {record.valid}, "
             f"codes {min(record.codes)} to {max(record.codes)}, {cpu:.0f} s of CPU")
    return record, cpu


def gate_order(instants):
    return sorted(range(measure.CELLS), key=lambda cell: instants[cell])



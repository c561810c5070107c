"""The locked state, found open loop: the control voltage on the line alone, then the trim code."""

from collections import namedtuple

from spice_run import level_text, progress, run_ngspice
from stimuli import (BENCH_INVERTER, EDGE_NS, PERIOD_NS, TAPS, TRIM_BITS, pwl, tap_loads,
                     trim_sources)

LockedState = namedtuple("LockedState", "vctl code")
# The search's decks hold the line level alone, which is all that they place: a change to another
# level, as a planted fault makes, leaves them and their shared runs as they are
LINE_LEVEL = ["spice/dll.sp"]
MID_CODE = 2 ** (TRIM_BITS - 1)
# The clock's rising edges in the charge deck; the detector leaves hold before the first
CHARGE_CLOCK_NS = 1.0
CHARGE_HOLD_NS = 0.5
# Ref edge 1 is blanked, so ref edge 2 meets feedback edge 1; the second compared cycle is integrated
CHARGE_FROM_NS = CHARGE_CLOCK_NS + 2 * PERIOD_NS - 1.0
CHARGE_TO_NS = CHARGE_FROM_NS + PERIOD_NS


class SearchError(Exception):
    pass


def held_line(env, levels, vctl, code, clock, hold, reltol):
    """The dll level with its control voltage forced by a source, its clock through two inverters,
    each tap loaded by its estimated strobe load."""
    return f""".include {env.header}
.include {env.netlist}
{levels}
.option method=gear reltol={reltol} rshunt=1e12 klu
Vdd vdd 0 {env.vdd}
Vclock clock_source 0 {pwl(clock)}
Rclock clock_source clock 50
Xdriver1 clock clock_b vdd 0 bench_inverter
Xdriver2 clock_b clk_line vdd 0 bench_inverter
Vhold hold 0 {hold}
Vreset dll_rst 0 0
Vcontrol vctl 0 {vctl:.5f}
{trim_sources(env.vdd, code)}
Xline clk_line dll_rst hold trim0 trim1 trim2 trim3 trim4 trim5 {TAPS} vctl late vdd 0 dll
{tap_loads()}
{BENCH_INVERTER}
"""


def line_deck(env, levels, vctl):
    """The line alone, held open, with the control voltage forced.

    Solved at reltol 1e-3 with steps of at most 5 ps: at tt the delay moved by 0.005 ps against
    1e-4, for a quarter less CPU."""
    return f"""* line delay at a forced control voltage
{held_line(env, levels, vctl, MID_CODE, [(0.0, 0.0), (1.0, 0.0), (1.0 + EDGE_NS, env.vdd)], str(env.vdd), "1e-3")}.save v(tap0) v(tap16)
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


def charge_deck(env, levels, vctl, code):
    """Line, detector and pump at a held control voltage: the net charge into vctl over one compared
    cycle, positive when the pump raises vctl (up, toward a shorter line).

    It stays at reltol 1e-4: at 1e-3 the charge at tt moved by 0.077 fC, half a trim code."""
    stop = CHARGE_TO_NS + 0.5
    clock = []
    time_ns = CHARGE_CLOCK_NS
    while time_ns < stop:
        clock += [(time_ns, 0.0), (time_ns + EDGE_NS, env.vdd),
                  (time_ns + PERIOD_NS / 2, env.vdd), (time_ns + PERIOD_NS / 2 + EDGE_NS, 0.0)]
        time_ns += PERIOD_NS
    return f"""* pump charge at trim code {code}
{held_line(env, levels, vctl, code, [(0.0, 0.0)] + clock, pwl([(0.0, env.vdd), (CHARGE_HOLD_NS, env.vdd), (CHARGE_HOLD_NS + EDGE_NS, 0.0)]), "1e-4")}.save v(tap0) v(tap16) i(vcontrol)
.tran 5p {stop:.2f}n
.control
run
meas tran charge integ i(vcontrol) from={CHARGE_FROM_NS:.2f}n to={CHARGE_TO_NS:.2f}n
let charge_fc = charge * 1e15
print charge_fc
.endc
.end
"""


def search_voltage(delay_at, low, high, period_ns=PERIOD_NS, steps=10, tolerance_ns=0.002):
    """Control voltage for one period of line delay, by regula falsi (Illinois) on the line's rate.

    The rate, the inverse of the delay, is nearly linear in the control voltage; an edge that does
    not arrive within the run counts as rate zero. A search that ends outside the tolerance fails."""
    def rate_error(delay):
        return (0.0 if delay is None else 1.0 / delay) - 1.0 / period_ns

    delay_high, delay_low = delay_at(high), delay_at(low)
    error_high, error_low = rate_error(delay_high), rate_error(delay_low)
    progress(f"line delay at {high:.3f} V: {delay_high} ns; at {low:.3f} V: {delay_low} ns")
    if error_high <= 0 or error_low >= 0:
        raise SearchError("one period lies outside the line's delay range")
    side = 0
    for step in range(steps):
        vctl = low - error_low * (high - low) / (error_high - error_low)
        delay = delay_at(vctl)
        progress(f"search step {step + 1}: {vctl:.4f} V gives {delay} ns")
        if delay is not None and abs(delay - period_ns) < tolerance_ns:
            return vctl
        error = rate_error(delay)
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
    raise SearchError(f"no control voltage within {tolerance_ns * 1e3:.0f} ps of one period after {steps} steps")


def search_code(charge_at, bits=TRIM_BITS, runs=12):
    """Trim code whose net pump charge at one period of line delay lies nearest zero.

    A larger code delays the reference more, so the charge falls with the code, nearly on a
    straight line (about 0.1 to 0.2 fC a code). Zero is first bracketed between a code of
    positive charge (the loop would settle short) and one of zero or negative charge: mid-code,
    then the quarter code on the side that its sign points to, then the end code if the
    bracket is still open. The search then steps to where the straight line through the
    bracket's two ends crosses zero (regula falsi on whole codes, with the Illinois halving of
    an end that is kept twice), until the two ends are neighbouring codes, and takes the
    nearer one. On a straight line that is three or four charge runs, against six for
    successive approximation. A search that needs more than `runs` charge runs fails."""
    top = 2 ** bits - 1
    middle = 2 ** (bits - 1)
    charges = {}

    def charge(code):
        if code not in charges:
            if len(charges) == runs:
                raise SearchError(f"no two neighbouring codes bracket zero charge after {runs} charge runs")
            charges[code] = charge_at(code)
        return charges[code]

    # Bracket zero: low has positive charge, high zero or negative
    low = high = None
    for code in (middle, middle + middle // 2 if charge(middle) > 0 else middle - middle // 2):
        if charge(code) > 0:
            low = code if low is None else max(low, code)
        else:
            high = code if high is None else min(high, code)
    if low is None:
        if charge(0) <= 0:
            raise SearchError("the net charge is negative already at code 0")
        low = 0
    if high is None:
        if charge(top) > 0:
            raise SearchError(f"the net charge stays positive up to code {top}")
        high = top

    # Close it on whole codes
    low_weight, high_weight, kept = charge(low), charge(high), None
    while high - low > 1:
        crossing = low + (high - low) * low_weight / (low_weight - high_weight)
        code = min(max(round(crossing), low + 1), high - 1)
        if charge(code) > 0:
            low, low_weight = code, charge(code)
            if kept == "high":
                high_weight /= 2
            kept = "high"
        else:
            high, high_weight = code, charge(code)
            if kept == "low":
                low_weight /= 2
            kept = "low"
    return low if abs(charge(low)) <= abs(charge(high)) else high


def find_locked_state(env):
    """Bisect the control voltage on the line alone, then the trim code at that voltage."""
    levels = level_text(LINE_LEVEL)
    cpu = {"total": 0.0}

    def delay_at(vctl):
        figures, used = run_ngspice(env, "line", line_deck(env, levels, vctl), measures_may_fail=True,
                                    shared=True)
        cpu["total"] += used
        return figures.get("line_delay_ns")

    def charge_at(code):
        figures, used = run_ngspice(env, "charge", charge_deck(env, levels, vctl, code), shared=True)
        cpu["total"] += used
        if "charge_fc" not in figures:
            raise SearchError(f"the charge deck at code {code} printed no charge")
        progress(f"trim code {code}: net pump charge {figures['charge_fc']:+.3f} fC")
        return figures["charge_fc"]

    try:
        vctl = search_voltage(delay_at, 0.45, env.vdd)
        code = search_code(charge_at)
    except SearchError as error:
        raise SystemExit(f"lock_search: {error}") from None
    progress(f"locked state: {vctl:.4f} V, trim code {code}, {cpu['total']:.0f} s of CPU")
    return LockedState(vctl, code), cpu["total"]

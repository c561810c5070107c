"""Sources, clocks and input waveforms of the channel benches."""

import measure

PERIOD_NS = 4.0
COUNT_PERIOD_NS = 2.0
EDGE_NS = 0.05
SPAN_BOTTOM = 0.75
SPAN_TOP = 1.05
RAMP_START_V = 0.76
RAMP_STOP_V = 1.04
PULSE_EDGE_NS = 0.3
PULSE_TOP_NS = 1.2
ADDRESS_SLOT_NS = 2.0
TRIM_BITS = 6
BENCH_INVERTER = """.subckt bench_inverter a y vdd vss
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends"""
# Three strobe_gate inputs and their wire stand in for the strobe on every tap
TAP_LOAD_FF = 20
TAPS = " ".join(f"tap{k}" for k in range(17))
TRIM = " ".join(f"trim{k}" for k in range(TRIM_BITS))


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4f}n {v:.5g}" for t, v in points) + ")"


def clock_points(vdd, start_ns, stop_ns, period_ns=PERIOD_NS):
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


def trim_sources(vdd, code):
    """Static trim lines at one code, as the logic's bridges would drive them."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} out of range")
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(TRIM_BITS))


def tap_loads():
    return "\n".join(f"XCtap{k} tap{k} 0 cparasitic c={TAP_LOAD_FF}f" for k in range(17))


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


def vin_step(at_ns, low, high, edge_ns=0.1):
    return [(0.0, low), (at_ns - edge_ns / 2, low), (at_ns + edge_ns / 2, high)]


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

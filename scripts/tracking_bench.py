# Tracking bench of the drawn array

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["spice/bias_gen.sp", "spice/input_buffer.sp"]
CELLS = 16
TRACKING = (12, 13, 14, 15)
FARTHEST = 15
PIN_LEVELS = {"bottom": 0.75, "middle": 0.9, "top": 1.05}
PROBE_HZ = 100e6
WIRE_ESTIMATE_FF = 60.0
COMPARATOR_FF = 5
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def capacitance_on(netlist, net, cell="sca_array"):
    """Sum the capacitors of one subcircuit that touch a net, in fF."""
    inside = found = False
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"capacitor without a value: {line!r}")
            if net in (words[1].lower(), words[2].lower()):
                total += spice_number(words[3])
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return total * 1e15


def block_text(path):
    # Drop the title line, which a .include would read as an element
    return "\n".join(Path(path).read_text().splitlines()[1:])


def lowest_bandwidth(figures):
    names = [f"bw_{level}_mhz" for level in PIN_LEVELS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the log")
    return min(figures[name] for name in names)


def level_control(level, pin):
    farthest = f"v(cell{FARTHEST})"
    delays = "\n".join(
        f"let delay = -deriv(cph(v(cell{cell}) / v(source))) / (2 * pi)\n"
        f"meas ac delay{cell}_s find delay at={PROBE_HZ:g}\n"
        f"let group_delay{cell}_{level}_ps = delay{cell}_s * 1e12\n"
        f"print group_delay{cell}_{level}_ps" for cell in TRACKING)
    return f"""
* take buffer output admittance, pin at the {level} of the span
alterparam pin = {pin}
reset
alter vsignal acmag=0
alter ibuffer_probe acmag=1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let admittance = 1 / v(buffer_out)
let source_r_ohm = 1 / real(admittance)
let source_c_f = imag(admittance) / (2 * pi * {PROBE_HZ:g})
let source_r_{level}_ohm = source_r_ohm
let source_c_{level}_ff = source_c_f * 1e15
print source_r_{level}_ohm source_c_{level}_ff

* sweep source to the farthest tracking cell
alter ibuffer_probe acmag=0
alter vsignal acmag=1
alter rsource = source_r_ohm
alter csource = source_c_f
ac dec 40 1e6 2e10
let gain = abs({farthest} / v(source))
let edge = gain[0] / sqrt(2)
meas ac bw_{level}_hz when gain=$&edge fall=1
let bw_{level}_mhz = bw_{level}_hz / 1e6
print bw_{level}_mhz
{delays}
"""


def deck(header, netlist, blocks):
    gates = []
    for cell in range(CELLS):
        tracking = cell in TRACKING
        gates.append(f"Rng{cell} {'track_n' if tracking else 'hold_n'} ng{cell} 1k")
        gates.append(f"Rpg{cell} {'track_p' if tracking else 'hold_p'} pg{cell} 1k")
    loads = [f"XCcomparator{cell} cell{cell} 0 cparasitic c={COMPARATOR_FF}f" for cell in range(CELLS)]
    keepers = [f"Rkeep{cell} keep cell{cell} 1G" for cell in range(CELLS) if cell not in TRACKING]
    ports = " ".join(["bus"] + [f"ng{cell}" for cell in range(CELLS)] + [f"pg{cell}" for cell in range(CELLS)]
                     + [f"cell{cell}" for cell in range(CELLS)] + ["vdd", "0"])
    held = " ".join(f"v(cell{cell})=0.3" for cell in range(CELLS) if cell not in TRACKING)
    saved = " ".join(f"v(cell{cell})" for cell in TRACKING)
    levels = "".join(level_control(level, pin) for level, pin in PIN_LEVELS.items())
    return f"""* tracking bandwidth of the drawn array
.include {header}
.include {netlist}
{blocks}

.param boost={{1.2*vdd}}
.param pin=1.05
* shunt every node with 10 Gohm because the held cells float at DC
* With 1 Tohm the operating point fell back to a transient one at tt and 85 C; 10 Gohm on 150 fF sits near 100 Hz, far below the sweep.
.option method=gear reltol=1e-4 rshunt=1e10 itl1=500

Vsupply vdd 0 {{vdd}}

* bias buffer as in the bandwidth bench
Iref vdd iref 10u
Xbias iref ibias icmp iramp vdd 0 bias_gen
Vpin signal 0 dc {{pin}}
Rpin signal vin 50
Vconv conv_source 0 0
Rconv conv_source conv 50
Xbuffer vin buffer_out ibias conv vdd 0 input_buffer
Ibuffer_probe 0 buffer_out dc 0 ac 0

* drive the bus end through the buffer's output impedance
* The copy carries the buffer's output level, so the array sits at the operating point of each pin level.
Ecopy copy 0 buffer_out 0 1
Vsignal source copy dc 0 ac 1
Rsource source bus 30
Csource bus 0 300f
Ibus_probe 0 bus dc 0 ac 0

* set strobe gates, far cells tracking
Vtrack_n track_n 0 {{boost}}
Vtrack_p track_p 0 0
Vhold_n hold_n 0 0
Vhold_p hold_p 0 {{vdd}}
{chr(10).join(gates)}

* load cells with comparator inputs
{chr(10).join(loads)}

* keep held cells near mid-span against the shunt
Vkeep keep 0 0.33
{chr(10).join(keepers)}

Xarray {ports} sca_array

.nodeset {held}
.nodeset v(bus)=0.3 v(buffer_out)=0.3 v(xbuffer.sink_gate)=0.45

.control
set num_threads=1
save v(buffer_out) v(source) v(bus) {saved}
{levels}
* take bus capacitance with every cell holding
let supply_v = @vhold_p[dc]
alter vtrack_n dc=0
alter vtrack_p dc=$&supply_v
alter rsource = 1e12
alter csource = 1e-18
alter vsignal acmag=0
alter ibus_probe acmag=1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let bus_cap_ff = 1e15 * imag(1 / v(bus)) / (2 * pi * {PROBE_HZ:g})
print bus_cap_ff
.endc

.end
"""


def error_lines(text):
    # Refuse an operating point that fell back to a transient one, since it sets every switch's bias
    return [line for line in text.lower().splitlines()
            if line.startswith("error") or "fatal" in line or "cannot open" in line or "transient op started" in line]


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"tracking_bench: {missing} is not set; run it through signoff") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    temperature = os.environ.get("SIGNOFF_TEMP", "unknown")

    try:
        # Sum the extracted wire capacitance on the bus
        wire_ff = capacitance_on(netlist.read_text(), "bus")
        progress(f"tracking at {corner}, {temperature} C: {wire_ff:.1f} fF of extracted wire on the bus")

        # Run the buffer and the array in one deck
        blocks = "\n".join(block_text(ROOT / name) for name in BLOCKS)
        deck_path = folder / "tracking.sp"
        log_path = folder / "tracking.log"
        deck_path.write_text(deck(header, netlist, blocks))
        started = child_cpu_seconds()
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT, check=False)
        cpu = child_cpu_seconds() - started
        text = log_path.read_text()
        errors = error_lines(text)
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed on {deck_path} ({errors[:1]}); see {log_path}")
        figures = measure.read_figures(text)
        bandwidth = lowest_bandwidth(figures)
        for name in ["bus_cap_ff"] + [f"group_delay{cell}_top_ps" for cell in TRACKING]:
            if name not in figures:
                raise BenchError(f"no figure {name} in {log_path}")
    except (BenchError, measure.MeasureError, OSError) as error:
        raise SystemExit(f"tracking_bench: {error}") from None

    # Print figures
    for name, value in figures.items():
        if name.startswith(("source_", "bw_", "group_delay", "bus_cap")) and not name.endswith("_hz"):
            print(f"{name} = {value:.6g}")
    print(f"bw_mhz = {bandwidth:.6g}")
    print(f"bus_wire_ff = {wire_ff:.4g}")
    print(f"bus_wire_estimate_ff = {WIRE_ESTIMATE_FF:g}")
    print(f"cpu_s = {cpu:.3g}")
    progress(f"tracking at {corner}, {temperature} C: {bandwidth:.0f} MHz to cell {FARTHEST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

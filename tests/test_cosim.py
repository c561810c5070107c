"""Tests of the logic as the channel benches run it inside ngspice."""

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import spice_run  # noqa: E402

VDD = 1.2
# Port order of the logic after clk_cnt; clk_line comes from a source of its own
INPUTS = (["d_rst_n", "d_dll_rst", "d_arm", "d_run", "d_clk_line", "d_late"] + [f"d_cmp{k}" for k in range(15, -1, -1)]
          + [f"d_captured{k}" for k in range(15, -1, -1)] + [f"d_rd_addr{k}" for k in range(3, -1, -1)])
STIMULI = [name for name in INPUTS if name != "d_clk_line"]
OUTPUTS = (["line_en", "conv_en", "ramp_rst", "arm_ready", "locked"] + [f"trim{k}" for k in range(5, -1, -1)]
           + [f"rd_code{k}" for k in range(11, -1, -1)] + [f"trig_cell{k}" for k in range(3, -1, -1)] + ["valid", "done"])
RECORDS = 3
LOCKED_TRIM = 37


def bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def stimulus(seed=5):
    """Records with enable words that settle a bit at a time, scattered comparator edges and a jumping address."""
    generator = random.Random(seed)
    state = {"rst_n": 0, "dll_rst": 0, "arm": 0, "run": 0, "late": 0, "cmp": 0, "captured": 0, "rd_addr": 0}
    lines = []

    def emit(time):
        row = [state["rst_n"], state["dll_rst"], state["arm"], state["run"], state["late"]]
        row += bits(state["cmp"], 16) + bits(state["captured"], 16) + bits(state["rd_addr"], 4)
        lines.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in row))

    time = 0.0
    emit(time)
    time = 3e-9
    state["rst_n"] = 1
    emit(time)
    # Leave time for the locked start to reach arm_ready
    time += 12e-9
    for _ in range(RECORDS):
        time += 5e-9
        state.update(arm=1, run=1)
        emit(time)
        time += 2e-9
        state["arm"] = 0
        emit(time)
        time += 23e-9
        state["run"] = 0
        emit(time)
        word = generator.getrandbits(16)
        for bit in generator.sample(range(16), 16):
            time += generator.choice([1e-12, 5e-12, 20e-12, 100e-12])
            state["captured"] = (state["captured"] & ~(1 << bit)) | (((word >> bit) & 1) << bit)
            emit(time)
        time += 240e-9
        for bit in generator.sample(range(16), 16):
            time += generator.uniform(1e-9, 30e-9)
            state["cmp"] |= 1 << bit
            emit(time)
        time += 20e-9
        for _ in range(40):
            time += generator.choice([0.3e-9, 1e-9, 2e-9])
            state["rd_addr"] = generator.randrange(16)
            emit(time)
        time += 5e-9
        state["cmp"] = 0
        emit(time)
    return "\n".join(lines) + "\n", time


def clock(stop, start, period):
    lines = ["0 0s"]
    time = start
    while time < stop:
        lines += [f"{time:.6e} 1s", f"{time + period / 2:.6e} 0s"]
        time += period
    return "\n".join(lines) + "\n"


def edge_deck(stop, sim_args='"logic.vvp"'):
    """The logic between event sources and dac bridges, each output loading a steep nonlinear stage."""
    inputs = " ".join(INPUTS)
    driven = " ".join(f"d_{name}" for name in OUTPUTS)
    stages = "\n".join(f"B{name} stage_{name} 0 V={VDD / 2}*(1-tanh(40*(v({name})-{VDD / 2})))\n"
                       f"R{name} stage_{name} load_{name} 100\nC{name} load_{name} 0 50f\n"
                       f"C_{name} {name} 0 10f" for name in OUTPUTS)
    return f"""logic edges through d_cosim
Astimulus [{" ".join(STIMULI)}] stimulus
.model stimulus d_source(input_file="stimulus.txt")
Acount [clk_cnt] count_clock
.model count_clock d_source(input_file="count_clock.txt")
Aline [d_clk_line] line_clock
.model line_clock d_source(input_file="line_clock.txt")
Alogic [clk_cnt {inputs}] [{driven}] null logic
.model logic d_cosim simulation="ivlng" sim_args=[{sim_args}] delay=10p
Aout [{driven}] [{" ".join(OUTPUTS)}] bridge
.model bridge dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=50p t_fall=50p)
{stages}
.option method=gear reltol=1e-4
.tran 10p {stop:.4e}
.control
run
wrdata outputs {" ".join(f"v({name})" for name in OUTPUTS)}
.endc
.end
"""


def run_edge_deck(folder, stop, sim_args='"logic.vvp"'):
    """Run the logic between event sources and bridges in a folder, and return ngspice's output."""
    if not spice_run.LOGIC.is_file():
        pytest.fail(f"{spice_run.LOGIC} is missing; run make rtl first")
    (folder / "count_clock.txt").write_text(clock(stop, 0.5e-9, 2e-9))
    (folder / "line_clock.txt").write_text(clock(stop, 1.1e-9, 4e-9))
    (folder / "edges.sp").write_text(edge_deck(stop, sim_args))
    spice_run.link_logic(folder)
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, capture_output=True, text=True, check=False)
    return result, result.stdout + result.stderr


def test_every_logic_edge_reaches_its_node(tmp_path):
    print("driving the logic through multi-bit output changes in ngspice, started locked", flush=True)
    text, stop = stimulus()
    (tmp_path / "stimulus.txt").write_text(text)
    result, output = run_edge_deck(tmp_path, stop, f'"logic.vvp", "+locked_trim={LOCKED_TRIM}"')
    assert result.returncode == 0, output[-2000:]
    assert not spice_run.error_lines(output, False)

    time, columns = measure.read_waves(tmp_path / "outputs")
    log = measure.read_logic_log(tmp_path / "logic_outputs.txt")
    widths = dict(measure.LOGIC_FIELDS)
    checked = 0
    misses = []
    for index, (start, _) in enumerate(log):
        end = log[index + 1][0] if index + 1 < len(log) else time[-1]
        if end - start < 0.5e-9:
            continue
        at = start + 0.3e-9
        sample = next(position for position, instant in enumerate(time) if instant >= at)
        column = 0
        for name, width in measure.LOGIC_FIELDS:
            driven = log[index][1][name]
            for bit in range(width):
                level = columns[column][sample] > VDD / 2
                if driven is not None:
                    checked += 1
                    if level != bool((driven >> (width - 1 - bit)) & 1):
                        misses.append(f"{OUTPUTS[column]} at {at * 1e9:.3f} ns")
                column += 1
    assert widths["rd_code"] == 12 and widths["trim"] == 6
    print(f"{checked} output bits compared, {len(misses)} differ", flush=True)
    assert checked > 2000
    assert not misses, misses[:10]

    # The plusarg started the logic locked, so every record was taken and converted
    assert {values["trim"] for _, values in log} == {LOCKED_TRIM}
    assert measure.logic_value(log, "locked", stop) == 1
    assert sum(1 for index in range(1, len(log)) if log[index][1]["done"] == 1 and log[index - 1][1]["done"] == 0) == RECORDS


def short_stimulus():
    """rst_n released at 3 ns with the arbiter early, and nothing else."""
    row = ["0s"] * len(STIMULI)
    release = list(row)
    release[0] = "1s"
    return f"0 {' '.join(row)}\n3e-9 {' '.join(release)}\n"


@pytest.mark.parametrize("start", ["file", "none", "bad"])
def test_logic_start_through_d_cosim(tmp_path, start):
    """locked_trim.txt starts the logic locked, no code lets it search, and a bad code stops the run."""
    print(f"starting the logic in ngspice with {start} code", flush=True)
    (tmp_path / "stimulus.txt").write_text(short_stimulus())
    sim_args = '"logic.vvp", "+locked_trim=64"' if start == "bad" else '"logic.vvp"'
    if start == "file":
        (tmp_path / "locked_trim.txt").write_text("12\n")
    stop = 40e-9
    result, output = run_edge_deck(tmp_path, stop, sim_args)
    if start == "bad":
        assert result.returncode != 0 or spice_run.error_lines(output, False)
        return
    assert result.returncode == 0, output[-2000:]
    assert not spice_run.error_lines(output, False)
    log = measure.read_logic_log(tmp_path / "logic_outputs.txt")
    time, columns = measure.read_waves(tmp_path / "outputs")
    trim_nodes = [columns[OUTPUTS.index(f"trim{bit}")][-1] > VDD / 2 for bit in range(5, -1, -1)]
    code = int("".join("1" if level else "0" for level in trim_nodes), 2)
    if start == "file":
        assert measure.logic_value(log, "trim", 0.0) == 12
        assert measure.logic_value(log, "locked", 4e-9) == 1
        assert measure.logic_value(log, "arm_ready", stop) == 1
        assert code == 12
    else:
        assert measure.logic_value(log, "trim", stop) == 32
        assert measure.logic_value(log, "locked", stop) == 0
        assert measure.logic_value(log, "arm_ready", stop) == 0
        assert code == 32


def test_channel_logic_runs_under_a_capitalised_folder(tmp_path):
    """A checkout under a folder with capitals: ngspice lowercases the netlist, paths included."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not pdk.is_dir():
        pytest.fail(f"{pdk} is missing")
    folder = tmp_path / "Checkout" / "Run"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(f".lib {pdk}/cornerMOSlv.lib mos_tt\n.lib {pdk}/cornerRES.lib res_typ\n"
                      f".lib {pdk}/cornerCAP.lib cap_typ\n.param vdd={VDD}\n")
    # Take every leaf block, dropping each file's title line
    levels = {Path(name).name for name in spice_run.LEVELS}
    cells = "".join("* " + path.read_text() + "\n" for path in sorted((ROOT / "spice").glob("*.sp"))
                    if path.name not in levels)
    # Load the kit's compiled device models, as ngspice reads .spiceinit from its working folder
    osdi = sorted((pdk.parent / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    spice_run.link_logic(folder)
    outputs = " ".join(f"rd_code{k}" for k in range(11, -1, -1)) + " " + " ".join(f"trig_cell{k}" for k in range(3, -1, -1))
    deck = f"""* channel logic under capitals
.include {header}
.include {netlist}
{spice_run.level_text()}
.option method=gear reltol=1e-3 rshunt=1e11
Vdd vdd 0 {VDD}
Iref vdd iref 10u
Vvin vin 0 0.9
Vclock clk_ref 0 0
Vcount clk_cnt_source 0 0
Vreset rst_n 0 PWL(0 {VDD} 0.3n {VDD} 0.35n 0)
Vdll_reset dll_rst 0 {VDD}
Varm arm 0 0
Vtrigger trigger 0 0
Vrange range10 0 0
Vaddress3 rd_addr3 0 0
Vaddress2 rd_addr2 0 0
Vaddress1 rd_addr1 0 0
Vaddress0 rd_addr0 0 0
Acount [clk_cnt_source] [clk_cnt] count_bridge
.model count_bridge adc_bridge(in_low=0.6 in_high=0.6)
Xchannel vin iref clk_ref clk_cnt dll_rst rst_n trigger arm range10 rd_addr3 rd_addr2 rd_addr1 rd_addr0 {outputs} valid done locked vdd 0 channel
.save v(xchannel.line_en) v(xchannel.ramp_rst)
.tran 10p 2n
.control
run
meas tran line_en_end find v(xchannel.line_en) at=1.9n
meas tran ramp_rst_end find v(xchannel.ramp_rst) at=1.9n
.endc
.end
"""
    environment = type("Run", (), {"folder": folder})()
    print(f"running a short channel deck in {folder}", flush=True)
    figures, _ = spice_run.run_ngspice(environment, "capitals", deck)

    # Reset drives line_en and ramp_rst high, which only a running logic does
    assert figures["line_en_end"] > 0.9 * VDD
    assert figures["ramp_rst_end"] > 0.9 * VDD
    assert measure.read_logic_log(folder / "logic_outputs.txt")


def test_channel_deck_without_its_logic_fails(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    deck = """* logic that cannot be opened
Alogic [a] [b] null logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
Va a_source 0 0
Aa [a_source] [a] bridge
.model bridge adc_bridge(in_low=0.6 in_high=0.6)
.tran 10p 1n
.end
"""
    environment = type("Run", (), {"folder": folder})()
    with pytest.raises(SystemExit):
        spice_run.run_ngspice(environment, "nologic", deck)

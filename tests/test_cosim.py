"""Tests of the logic as the channel benches run it inside ngspice."""

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import channel_bench  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
INPUTS = (["d_rst_n", "d_arm", "d_run", "d_clk_line"] + [f"d_cmp{k}" for k in range(15, -1, -1)]
          + [f"d_captured{k}" for k in range(15, -1, -1)] + [f"d_rd_addr{k}" for k in range(3, -1, -1)])
OUTPUTS = (["line_en", "conv_en", "ramp_rst"] + [f"rd_code{k}" for k in range(11, -1, -1)]
           + [f"trig_cell{k}" for k in range(3, -1, -1)] + ["valid", "done"])
RECORDS = 3


def bits(value, width):
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


def stimulus(seed=5):
    """Records with enable words that settle a bit at a time, scattered comparator edges and a jumping address."""
    generator = random.Random(seed)
    state = {"rst_n": 0, "arm": 0, "run": 0, "clk_line": 0, "cmp": 0, "captured": 0, "rd_addr": 0}
    lines = []

    def emit(time):
        row = [state["rst_n"], state["arm"], state["run"], state["clk_line"]]
        row += bits(state["cmp"], 16) + bits(state["captured"], 16) + bits(state["rd_addr"], 4)
        lines.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in row))

    time = 0.0
    emit(time)
    time = 3e-9
    state["rst_n"] = 1
    emit(time)
    for _ in range(RECORDS):
        time += 5e-9
        state.update(arm=1, run=1)
        emit(time)
        time += 1e-9
        state["arm"] = 0
        emit(time)
        for _ in range(6):
            for level in (1, 0):
                time += 2e-9
                state["clk_line"] = level
                emit(time)
        time += 1e-9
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


def count_clock(stop):
    lines = ["0 0s"]
    time = 0.5e-9
    while time < stop:
        lines += [f"{time:.6e} 1s", f"{time + 1e-9:.6e} 0s"]
        time += 2e-9
    return "\n".join(lines) + "\n"


def edge_deck(stop):
    """The logic between event sources and dac bridges, each output loading a steep nonlinear stage."""
    inputs = " ".join(INPUTS)
    driven = " ".join(f"d_{name}" for name in OUTPUTS)
    stages = "\n".join(f"B{name} stage_{name} 0 V={VDD / 2}*(1-tanh(40*(v({name})-{VDD / 2})))\n"
                       f"R{name} stage_{name} load_{name} 100\nC{name} load_{name} 0 50f\n"
                       f"C_{name} {name} 0 10f" for name in OUTPUTS)
    return f"""logic edges through d_cosim
Astimulus [{inputs}] stimulus
.model stimulus d_source(input_file="stimulus.txt")
Aclock [clk_cnt] count_clock
.model count_clock d_source(input_file="count_clock.txt")
Alogic [clk_cnt {inputs}] [{driven}] null logic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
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


def test_every_logic_edge_reaches_its_node(tmp_path):
    if not channel_bench.LOGIC.is_file():
        pytest.fail(f"{channel_bench.LOGIC} is missing; run make rtl first")
    print("driving the logic through multi-bit output changes in ngspice", flush=True)
    text, stop = stimulus()
    (tmp_path / "stimulus.txt").write_text(text)
    (tmp_path / "count_clock.txt").write_text(count_clock(stop))
    (tmp_path / "edges.sp").write_text(edge_deck(stop))
    channel_bench.link_logic(tmp_path)
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-2000:]
    assert not channel_bench._error_lines(result.stdout + result.stderr, False)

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
    assert widths["rd_code"] == 12
    print(f"{checked} output bits compared, {len(misses)} differ", flush=True)
    assert checked > 2000
    assert not misses, misses[:10]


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
    levels = {Path(name).name for name in channel_bench.LEVELS}
    cells = "".join("* " + path.read_text() + "\n" for path in sorted((ROOT / "spice").glob("*.sp"))
                    if path.name not in levels)
    # Load the kit's compiled device models, as ngspice reads .spiceinit from its working folder
    osdi = sorted((pdk.parent / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    channel_bench.link_logic(folder)
    outputs = " ".join(f"rd_code{k}" for k in range(11, -1, -1)) + " " + " ".join(f"trig_cell{k}" for k in range(3, -1, -1))
    deck = f"""* channel logic under capitals
.include {header}
.include {netlist}
{channel_bench.level_text()}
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
Xchannel vin iref clk_ref clk_cnt dll_rst rst_n trigger arm range10 rd_addr3 rd_addr2 rd_addr1 rd_addr0 {outputs} valid done vdd 0 channel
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
    figures, _ = channel_bench.run_ngspice(environment, "capitals", deck)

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
        channel_bench.run_ngspice(environment, "nologic", deck)

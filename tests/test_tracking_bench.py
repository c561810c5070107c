# Tests of the tracking bench

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import tracking_bench  # noqa: E402


def test_reads_spice_numbers():
    print("reading SPICE numbers")
    assert tracking_bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert tracking_bench.spice_number("2meg") == pytest.approx(2e6)
    assert tracking_bench.spice_number("3.2e-15") == pytest.approx(3.2e-15)
    assert tracking_bench.spice_number("10u") == pytest.approx(1e-5)
    with pytest.raises(tracking_bench.BenchError):
        tracking_bench.spice_number("c=5f")


def test_sums_bus_wire_of_the_array_only():
    print("summing the capacitors on the bus")
    netlist = (CASES / "tracking_netlist.spice").read_text()
    assert tracking_bench.capacitance_on(netlist, "bus") == pytest.approx(51.5, rel=1e-6)
    assert tracking_bench.capacitance_on(netlist, "cell0") == pytest.approx(5.1, rel=1e-6)


def test_refuses_netlist_without_the_array():
    print("refusing a netlist without sca_array")
    netlist = (CASES / "tracking_netlist.spice").read_text().replace("sca_array", "nokit_array")
    with pytest.raises(tracking_bench.BenchError):
        tracking_bench.capacitance_on(netlist, "bus")


def test_refuses_capacitor_without_value():
    print("refusing a capacitor without a value")
    netlist = (CASES / "tracking_netlist.spice").read_text().replace("Cw2 bus vss 49.5f", "Cw2 bus vss")
    with pytest.raises(tracking_bench.BenchError):
        tracking_bench.capacitance_on(netlist, "bus")


def test_takes_lowest_bandwidth_of_three_levels():
    print("taking the lowest of three pin levels")
    figures = measure.read_figures((CASES / "tracking_log.txt").read_text())
    assert tracking_bench.lowest_bandwidth(figures) == pytest.approx(1802.1)


def test_lowest_bandwidth_in_either_order():
    print("taking the lowest bandwidth whichever level carries it")
    names = [f"bw_{level}_mhz" for level in tracking_bench.PIN_LEVELS]
    rising = {name: 1000.0 + 100.0 * index for index, name in enumerate(names)}
    falling = {name: 1000.0 + 100.0 * (len(names) - 1 - index) for index, name in enumerate(names)}
    assert tracking_bench.lowest_bandwidth(rising) == pytest.approx(1000.0)
    assert tracking_bench.lowest_bandwidth(falling) == pytest.approx(1000.0)
    assert min(rising, key=rising.get) != min(falling, key=falling.get)


def test_refuses_log_without_a_level():
    print("refusing a log that lacks the top level")
    figures = measure.read_figures((CASES / "tracking_log.txt").read_text())
    del figures["bw_top_mhz"]
    with pytest.raises(tracking_bench.BenchError):
        tracking_bench.lowest_bandwidth(figures)


def test_refuses_garbled_log():
    print("refusing a garbled log")
    text = (CASES / "tracking_garbled_log.txt").read_text()
    assert tracking_bench.error_lines(text)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text)


def test_refuses_transient_operating_point():
    print("refusing an operating point that fell back to a transient one")
    text = (CASES / "tracking_log.txt").read_text()
    assert not tracking_bench.error_lines(text)
    assert tracking_bench.error_lines(text + "Warning: source stepping failed\nNote: Transient op started\n")


def test_deck_tracks_the_far_cells_only():
    print("checking the strobe gates of the deck")
    deck = tracking_bench.deck("header.spice", "cells.spice", "")
    for cell in range(tracking_bench.CELLS):
        gate = "track" if cell in (12, 13, 14, 15) else "hold"
        assert f"Rng{cell} {gate}_n ng{cell} 1k" in deck
        assert f"Rpg{cell} {gate}_p pg{cell} 1k" in deck
    assert "gain = abs(v(cell15) / v(source))" in deck
    assert "v(bus) / v(source)" not in deck


def test_drops_block_titles():
    print("dropping the title lines of the blocks")
    text = tracking_bench.block_text(ROOT / "spice/bias_gen.sp")
    assert text.lstrip().startswith(("*", ".subckt"))
    assert ".subckt bias_gen" in text


def test_fails_outside_signoff():
    print("running the bench without signoff's settings")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/tracking_bench.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, check=False)
    assert result.returncode != 0
    assert "run it through signoff" in result.stderr

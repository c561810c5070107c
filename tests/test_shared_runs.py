import pathlib
import shutil
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import shared_runs  # noqa: E402
import spice_run  # noqa: E402

RC_DECK = """* rc step
.include {header}
.include {netlist}
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 {cap}
.control
tran 10p 5n
meas tran t_half when v(out)=0.5 rise=1
wrdata {folder}/rc_out v(out)
.endc
.end
"""


def bench(tmp_path, name, header_text="* header\n", netlist_text="* netlist\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    return types.SimpleNamespace(folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice", vdd=1.2)


def rc_deck(env, cap="1p"):
    return RC_DECK.format(header=env.header, netlist=env.netlist, folder=env.folder, cap=cap)


@pytest.fixture
def store(tmp_path, monkeypatch):
    path = tmp_path / "store"
    monkeypatch.setattr(shared_runs, "STORE", path)
    return path


def test_key_equal_in_two_folders(tmp_path):
    one, two = bench(tmp_path, "one"), bench(tmp_path, "two")
    assert shared_runs.run_key(one, rc_deck(one)) == shared_runs.run_key(two, rc_deck(two))


def test_key_follows_deck_header_and_netlist(tmp_path):
    base = bench(tmp_path, "base")
    key = shared_runs.run_key(base, rc_deck(base))
    assert shared_runs.run_key(base, rc_deck(base, cap="2p")) != key
    other_header = bench(tmp_path, "header", header_text="* header\n.temp 85\n")
    assert shared_runs.run_key(other_header, rc_deck(other_header)) != key
    other_netlist = bench(tmp_path, "netlist", netlist_text="* netlist\n.subckt x a\n.ends\n")
    assert shared_runs.run_key(other_netlist, rc_deck(other_netlist)) != key


def test_key_ignores_comment_lines_of_includes(tmp_path):
    one = bench(tmp_path, "one", header_text="* tt\n.temp 27\n", netlist_text="* The cells of bench pulse\nR1 a b 1k\n")
    two = bench(tmp_path, "two", header_text="* tt\n.temp 27\n", netlist_text="* The cells of bench model\nR1 a b 1k\n")
    three = bench(tmp_path, "three", header_text="* tt\n.temp 27\n", netlist_text="* The cells of bench model\nR1 a b 2k\n")
    assert shared_runs.run_key(one, rc_deck(one)) == shared_runs.run_key(two, rc_deck(two))
    assert shared_runs.run_key(two, rc_deck(two)) != shared_runs.run_key(three, rc_deck(three))


def test_key_follows_named_input_file(tmp_path):
    one, two = bench(tmp_path, "one"), bench(tmp_path, "two")
    deck = 'A1 [c] src\n.model src d_source(input_file="{folder}/clock.txt")\n'
    (one.folder / "clock.txt").write_text("0 0s\n1n 1s\n")
    (two.folder / "clock.txt").write_text("0 0s\n2n 1s\n")
    assert shared_runs.run_key(one, deck.format(folder=one.folder)) != shared_runs.run_key(two, deck.format(folder=two.folder))
    (two.folder / "clock.txt").write_text("0 0s\n1n 1s\n")
    assert shared_runs.run_key(one, deck.format(folder=one.folder)) == shared_runs.run_key(two, deck.format(folder=two.folder))


def test_key_follows_locked_trim_and_logic(tmp_path):
    one, two = bench(tmp_path, "one"), bench(tmp_path, "two")
    deck = '.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]\n'
    for env in (one, two):
        (env.folder / "logic.vvp").write_text("compiled\n")
        (env.folder / "locked_trim.txt").write_text("28\n")
    assert shared_runs.run_key(one, deck) == shared_runs.run_key(two, deck)
    (two.folder / "locked_trim.txt").write_text("29\n")
    assert shared_runs.run_key(one, deck) != shared_runs.run_key(two, deck)
    (two.folder / "locked_trim.txt").write_text("28\n")
    (two.folder / "logic.vvp").write_text("compiled again\n")
    assert shared_runs.run_key(one, deck) != shared_runs.run_key(two, deck)


def test_key_follows_signoff_spiceinit(tmp_path, monkeypatch):
    env = bench(tmp_path, "one")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("osdi one.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    key = shared_runs.run_key(env, rc_deck(env))
    (init / ".spiceinit").write_text("osdi two.osdi\n")
    assert shared_runs.run_key(env, rc_deck(env)) != key
    # The project's root on the source path does not part a copy's runs from the project's
    (init / ".spiceinit").write_text(f"osdi one.osdi\nsetcs sourcepath = ( $sourcepath '{shared_runs.ROOT}' )\n")
    here = shared_runs.run_key(env, rc_deck(env))
    monkeypatch.setattr(shared_runs, "ROOT", tmp_path / "copy")
    (init / ".spiceinit").write_text(f"osdi one.osdi\nsetcs sourcepath = ( $sourcepath '{tmp_path / 'copy'}' )\n")
    assert shared_runs.run_key(env, rc_deck(env)) == here


def test_key_tells_missing_logic(tmp_path):
    one, two = bench(tmp_path, "one"), bench(tmp_path, "two")
    deck = '.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"]\n'
    (two.folder / "logic.vvp").write_text("compiled\n")
    assert shared_runs.run_key(one, deck) != shared_runs.run_key(two, deck)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_second_bench_takes_the_run(tmp_path, store):
    one, two = bench(tmp_path, "one"), bench(tmp_path, "two")
    figures_one, cpu_one = spice_run.run_ngspice(one, "rc", rc_deck(one), shared=True)
    figures_two, cpu_two = spice_run.run_ngspice(two, "rc", rc_deck(two), shared=True)
    # 1 kohm and 1 pF driven by a 1 ns ramp reach half height 0.5 ns + 0.69 ns later, less the ramp's lag
    assert 1.0e-9 < figures_one["t_half"] < 1.3e-9
    assert figures_two["t_half"] == figures_one["t_half"]
    assert cpu_two == 0.0
    assert (two.folder / "rc_out").read_text() == (one.folder / "rc_out").read_text()
    assert (two.folder / "rc.sp").is_file() and (two.folder / "rc.log").is_file()
    # A changed deck is simulated again
    figures_three, _ = spice_run.run_ngspice(two, "rc", rc_deck(two, cap="2p"), shared=True)
    assert figures_three["t_half"] > figures_one["t_half"] + 0.4e-9


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_run_is_not_kept(tmp_path, store):
    one = bench(tmp_path, "one")
    broken = rc_deck(one).replace("R1 in out 1k", "R1 in out")
    with pytest.raises(SystemExit):
        spice_run.run_ngspice(one, "rc", broken, shared=True)
    assert not any(path.is_dir() for path in store.iterdir())


def test_stored_log_without_files_fails(tmp_path, store):
    one = bench(tmp_path, "one")
    key = shared_runs.run_key(one, rc_deck(one))
    (store / key).mkdir(parents=True)
    (store / key / "log").write_text("t_half = 1e-9\n")
    with pytest.raises(SystemExit):
        spice_run.run_ngspice(one, "rc", rc_deck(one), shared=True)


def test_written_files_are_new_or_changed():
    before = {"a": (1, 10), "b": (2, 20), "deck.sp": (3, 30)}
    after = {"a": (1, 10), "b": (2, 25), "c": (4, 40), "deck.sp": (3, 35)}
    assert shared_runs.written_files(before, after, {"deck.sp"}) == ["b", "c"]

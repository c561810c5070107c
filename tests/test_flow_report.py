"""Tests of the flow bench's report parsing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_known_report():
    text = (CASES / "flow_report_slow.txt").read_text()
    assert run.worst_slack(text, "setup") == pytest.approx(-0.1671)
    assert run.worst_slack(text, "hold") == pytest.approx(0.1224)
    assert run.unrouted_nets(text) == 2
    assert run.check_warnings(text) == []
    assert run.total_power_mw(text) == pytest.approx(2.5522)


def report(*slacks):
    lines = ["== setup"]
    for slack in slacks:
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines += ["Path Group: clk_cnt", f"   {slack:.4f}   slack ({verdict})", ""]
    return "\n".join(lines + ["== hold"])


@pytest.mark.parametrize("slacks", [(-0.25, 0.40), (0.40, -0.25), (0.31, 0.07, 0.52)])
def test_takes_worst_in_any_order(slacks):
    assert run.worst_slack(report(*slacks), "setup") == pytest.approx(min(slacks))


def test_counts_drc_violations():
    assert run.drc_violations((CASES / "flow_drc.rpt").read_text()) == 3
    assert run.drc_violations("") == 0


def assert_each_fails(calls):
    for call in calls:
        with pytest.raises(run.FlowError):
            call()


def test_garbled_report_fails():
    text = (CASES / "flow_report_garbled.txt").read_text()
    assert_each_fails([
        lambda: run.worst_slack(text, "setup"),
        lambda: run.worst_slack(text, "hold"),
        lambda: run.unrouted_nets(text),
        lambda: run.total_power_mw(text),
        lambda: run.drc_violations((CASES / "flow_drc_garbled.rpt").read_text()),
    ])


def test_missing_sections_fail():
    text = (CASES / "flow_report_slow.txt").read_text()
    setup_only = text.split("== hold")[0]
    assert_each_fails([
        lambda: run.worst_slack(setup_only, "hold"),
        lambda: run.check_warnings(setup_only),
        lambda: run.total_power_mw(setup_only),
        lambda: run.unrouted_nets(setup_only),
        lambda: run.worst_slack("== setup\nNo paths found.\n== hold\n", "setup"),
    ])


def test_reports_check_setup_warnings():
    text = "== checks\nWarning: There is 1 unclocked register/latch pin.\n  turns[0]/CLK\n== routing\n"
    assert len(run.check_warnings(text)) == 2


def test_power_terms_must_add_up():
    text = (CASES / "flow_report_slow.txt").read_text().replace("2.5522e-03 100.0%", "5.1044e-03 100.0%")
    with pytest.raises(run.FlowError):
        run.total_power_mw(text)

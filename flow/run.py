# Flow bench of the conversion control

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
STAGE = "ihp-sg13g2/conversion_control/base"
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A flow or report that gives no figure."""


def section(text, name):
    """Return the lines of a report between '== name' and the next '== '."""
    lines = text.splitlines()
    try:
        start = lines.index(f"== {name}") + 1
    except ValueError:
        raise FlowError(f"report has no {name} section") from None
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("== ")), len(lines))
    return lines[start:end]


def worst_slack(text, name):
    """Smallest slack of every path group in one section, in ns."""
    slacks = []
    for line in section(text, name):
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unreadable slack line: {line!r}")
            try:
                slack = float(match.group(1))
            except ValueError:
                raise FlowError(f"unreadable slack line: {line!r}") from None
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack sign disagrees with its verdict: {line!r}")
            slacks.append(slack)
    if not slacks:
        raise FlowError(f"no paths in the {name} section")
    return min(slacks)


def check_warnings(text):
    """Warnings of check_setup, which must be none."""
    return [line.strip() for line in section(text, "checks") if line.strip()]


def unrouted_nets(text):
    """Signal nets with two or more pins and no wire."""
    for line in section(text, "routing"):
        match = re.fullmatch(r"unrouted nets: (\d+)", line.strip())
        if match:
            return int(match.group(1))
    raise FlowError("no unrouted net count in the routing section")


def total_power_mw(text):
    """Total power of report_power, in mW."""
    lines = section(text, "power")
    if not any("(Watts)" in line for line in lines):
        raise FlowError("power report has no unit line")
    for line in lines:
        if line.startswith("Total"):
            match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%", line.strip())
            if not match:
                raise FlowError(f"unreadable power line: {line!r}")
            internal, switching, leakage, total = (float(value) for value in match.groups())
            if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
                raise FlowError(f"power terms do not add up: {line!r}")
            return total * 1e3
    raise FlowError("power report has no Total line")


def drc_violations(text):
    """Violations listed in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if line.strip().startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unreadable DRC report line: {line!r}")
    return count


def run_flow():
    """Run the stock flow from synthesis to the final database."""
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "finish"]
    with open(WORK / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (WORK / "make.log").read_text().splitlines()[-15:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def report(corner):
    """Report the final database at one corner in its own session."""
    results = WORK / "results" / STAGE
    environment = dict(os.environ,
                       FLOW_CORNER=corner,
                       FLOW_LIB=str(LIBRARY / LIBERTY[corner]),
                       FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_RCX=str(FLOW_HOME / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules"),
                       FLOW_SDC=str(FLOW / "constraints.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "report.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    (WORK / f"report_{corner}.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "[ERROR" in result.stdout:
        raise FlowError(f"the {corner} report failed, see {WORK / f'report_{corner}.txt'}")
    return result.stdout


def main():
    print("flow: running the stock flow in build/flow", flush=True)
    start = time.monotonic()
    run_flow()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: done in {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)

    figures = {}
    for corner in ("slow", "fast"):
        print(f"flow: timing the final database at {corner}", flush=True)
        text = report(corner)
        warnings = check_warnings(text)
        if warnings:
            raise FlowError(f"check_setup at {corner}: " + "; ".join(warnings))
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "setup")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "hold")

    print("flow: counting violations and power at typical", flush=True)
    text = report("typ")
    drc_report = WORK / "reports" / STAGE / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    figures["violations"] = drc_violations(drc_report.read_text()) + unrouted_nets(text)
    figures["logic_power_mw"] = total_power_mw(text)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

"""Flow bench: the sequencer through the kit's stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sequencer"
PLATFORM = "sky130hd"
CORNERS = ["slow", "fast"]
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}

SECTION = re.compile(r"^== (\w+) (\w+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*$")


class FlowError(Exception):
    """A flow step that failed, or a report that can't give a figure."""


def corner_slacks(text, corners=CORNERS):
    """Worst slack of each check at each corner, from the per-corner report that the flow writes."""
    slacks = {}
    section = None
    for line in text.splitlines():
        heading = SECTION.match(line)
        if heading:
            section = heading.groups()
            if section[0] not in CHECKS or section[1] not in corners:
                raise FlowError(f"unexpected section '{line.strip()}'")
            if section in slacks:
                raise FlowError(f"section '{line.strip()}' appears twice")
            slacks[section] = None
            continue
        if "slack" in line and section is not None and "No paths found" not in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed slack line '{line.strip()}'")
            value = float(match.group(1))
            if slacks[section] is None or value < slacks[section]:
                slacks[section] = value
    for check in CHECKS:
        for corner in corners:
            if (check, corner) not in slacks:
                raise FlowError(f"no {check} section for the {corner} corner")
            if slacks[(check, corner)] is None:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return slacks


def worst_slacks(slacks):
    """The worst setup and hold slack over the corners, under their figure names."""
    return {figure: min(value for (name, _), value in slacks.items() if name == check)
            for check, figure in CHECKS.items()}


def last_count(pattern, tag, text, what):
    """The count on the last line that carries tag; every such line must parse."""
    count = None
    for line in text.splitlines():
        if tag in line:
            match = pattern.search(line)
            if not match:
                raise FlowError(f"unparsed {what} line '{line.strip()}'")
            count = int(match.group(1))
    if count is None:
        raise FlowError(f"the route log gives no {what} count")
    return count


def violations(route_log, drc_report):
    """Routing DRC markers and antenna nets after detailed routing.

    The router's last count must agree with the markers in its DRC report, which is empty when clean.
    """
    routing = last_count(ROUTE_VIOLATIONS, "DRT-0199", route_log, "routing violation")
    markers = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if markers != routing:
        raise FlowError(f"the router counts {routing} violations and its report holds {markers}")
    antennas = last_count(ANTENNA_NETS, "ANT-0002", route_log, "antenna violation")
    return routing, antennas


def cell_counts(report_log):
    """Instances of each type in the routed design, from the final report's cell type table."""
    counts = {}
    inside = False
    for line in report_log.splitlines():
        if line.startswith("Cell type report:"):
            inside = True
            counts = {}
            continue
        if inside:
            match = CELL_ROW.match(line)
            if not match:
                break
            counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise FlowError("the final report has no cell type table with a total")
    return counts


def environment(folder):
    """The flow's environment: short TMPDIR, a terminal type and a home folder."""
    env = dict(os.environ)
    # Yosys's abc hangs with a long TMPDIR and TERM unset or dumb
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"
    if not env.get("HOME"):
        env["HOME"] = str(folder)
    return env


def run_flow(folder):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")

    # Start from an empty run folder
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    log = folder / "flow.log"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}"]
    print(f"flow: {' '.join(command)} in {work}, log {log}")
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment(folder), stdout=output,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with code {result.returncode} after {seconds:.0f} s, see {log}")
    print(f"flow: finished in {seconds:.0f} s")
    return work


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    for (check, corner), value in sorted(slacks.items()):
        print(f"flow: {check} slack at the {corner} corner {value:.3f} ns")
    routing, antennas = violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    print(f"flow: {routing} routing violations, {antennas} antenna nets")
    counts = cell_counts(read(logs / "6_report.log"))
    placed = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    print(f"flow: {counts['Total']} cells, {placed} of them neither fill nor tap")
    results = worst_slacks(slacks)
    results["violations"] = routing + antennas
    return results


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise FlowError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        results = figures(run_flow(folder))
        # Skip the flow's make lvs, which fails as installed because its deck can't read a resistor of the cells' CDL
        print("flow: note: the flow's LVS is not run, since its deck can't read a resistor of the cells' CDL")
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

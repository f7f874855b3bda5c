# ----------------------------------------------------------------------------
# flow.py  Search logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Run the search logic through the kit's stock flow and print its figures.

    python3 -m taflo.flow [WORK]

WORK defaults to $SIGNOFF_DIR/flow and holds every file that the flow
writes. The flow routes the block and runs its KLayout DRC on the GDS, and
the figures are read from its own reports. A missing report,
a line that does not parse or a flow that stops ends the run with a
non-zero status and prints no figure.
"""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = os.path.join("sky130hd", "taflo_search", "base")
NUM_CORES = 2
SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

# The timer reports a slack of 1e30 s where no path is constrained.
UNCONSTRAINED_NS = 1e6

SLACK_LINE = re.compile(r"(\w+) (setup|hold) (-?\d+\.\d+)")
DRC_HEADER = re.compile(r"violation type: \S.*")
ANTENNA_PIN = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ANTENNA_NET = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DESIGN_AREA = re.compile(r"Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.")
CELL_TOTAL = re.compile(r"\s*Total\s+(\d+)\s+(\d+(?:\.\d+)?)")
CELL_ROW = re.compile(r"\s*(Tap cell|Fill cell)\s+(\d+)\s+(\d+(?:\.\d+)?)")


class FlowError(Exception):
    """The flow stopped, or one of its reports is missing or garbled."""


def read(path):
    """Text of a report, which must exist."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def corner_slack(text):
    """Worst slack in ns by (corner, check) from flow/corner_slack.tcl's report."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"slack report: cannot read '{line}'")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise FlowError(f"slack report: {key[0]} {key[1]} given twice")
        value = float(match.group(3))
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"slack report: {key[0]} {key[1]} has no constrained path")
        slack[key] = value
    for key in ((SETUP_CORNER, "setup"), (HOLD_CORNER, "hold")):
        if key not in slack:
            raise FlowError(f"slack report: no {key[1]} slack at the {key[0]} corner")
    return slack


def drc_violations(text):
    """Violations in the detailed router's DRC report, which is empty when clean."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if DRC_HEADER.fullmatch(line.rstrip()):
            count += 1
        elif not (line[0].isspace() and count):
            raise FlowError(f"DRC report: cannot read '{line}'")
    return count


def gds_drc_violations(text):
    """Items in KLayout's DRC report database of the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"GDS DRC report: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("GDS DRC report: no item list")
    return len(items.findall("item"))


def antenna_violations(text):
    """Pin and net antenna violations of the last check in a routing log."""
    pins = ANTENNA_PIN.findall(text)
    nets = ANTENNA_NET.findall(text)
    if not pins or not nets:
        raise FlowError("routing log: no antenna check found")
    return int(pins[-1]), int(nets[-1])


def design_area(text):
    """Cell area in um^2 and utilisation in % of the last area report in a log."""
    found = DESIGN_AREA.findall(text)
    if not found:
        raise FlowError("final log: no design area found")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def cell_count(text):
    """Cells of the final cell usage report, less taps and fillers."""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise FlowError("final log: no cell type report found")
    total = None
    physical = 0
    for line in text[start:].splitlines()[1:]:
        row = CELL_ROW.match(line)
        if row:
            physical += int(row.group(2))
            continue
        match = CELL_TOTAL.match(line)
        if match:
            total = int(match.group(1))
            break
    if total is None:
        raise FlowError("final log: the cell type report has no total")
    return total - physical


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    """Take the logic from RTL to a routed, extracted block in WORK."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    os.makedirs(work, exist_ok=True)
    work = os.path.abspath(work)

    # Yosys's abc hangs with a long TMPDIR and no TERM
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=work)
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "all", "drc"]
    log = os.path.join(work, "make.log")
    with open(log, "w", encoding="utf-8") as output:
        status = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False).returncode
    if status:
        raise FlowError(f"the flow stopped with status {status}, see {log}")
    return work


def figures(work):
    """Figures of a finished flow in WORK, by name."""
    reports = os.path.join(work, "reports", DESIGN)
    logs = os.path.join(work, "logs", DESIGN)

    slack = corner_slack(read(os.path.join(reports, "6_corner_slack.rpt")))
    drc = drc_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    gds_drc = gds_drc_violations(read(os.path.join(reports, "6_drc.lyrdb")))
    antenna_pins, antenna_nets = antenna_violations(read(os.path.join(logs, "5_2_route.log")))
    final = read(os.path.join(logs, "6_report.log"))
    area, utilisation = design_area(final)

    return {
        "setup_slack_ns": slack[(SETUP_CORNER, "setup")],
        "hold_slack_ns": slack[(HOLD_CORNER, "hold")],
        "route_violations": drc + gds_drc + antenna_pins,
        "drc_violations": drc,
        "gds_drc_violations": gds_drc,
        "antenna_violations": antenna_pins,
        "antenna_nets": antenna_nets,
        "cells": cell_count(final),
        "area_um2": area,
        "utilisation_pct": utilisation,
    }


def main(arguments):
    if arguments:
        work = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    else:
        print("flow: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values = figures(run_flow(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

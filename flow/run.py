#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"
CORNERS = ("slow", "fast")
NUM_CORES = 2

SLACKS = ("setup_slack_ns", "hold_slack_ns")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
LAYOUT = ("antenna_nets", "unrouted_nets")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def corner_figures(text):
    names = SLACKS + ELECTRICAL + LAYOUT
    printed = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in printed:
            raise FlowError(f"{name} printed twice")
        printed[name] = value

    figures = {}
    for name in names:
        if name not in printed:
            raise FlowError(f"the timing session printed no {name}")
        try:
            number = float(printed[name])
        except ValueError:
            raise FlowError(f"{name} = {printed[name]} is not a number") from None

        # OpenSTA gives 1e30 as the slack of a design with no constrained path.
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise FlowError(f"{name} = {printed[name]}, so nothing was timed")
        if name in SLACKS:
            figures[name] = number
        elif number < 0 or number != int(number):
            raise FlowError(f"{name} = {printed[name]} is not a count")
        else:
            figures[name] = int(number)
    return figures


def worst_slack(figures):
    return min(figures[name] for name in SLACKS)


def route_violations(report, log):
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and listed == 0:
        raise FlowError("the routing DRC report lists no violation in a form that is read")

    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the routing log ends at {counts[-1]} violations, its report lists {listed}")
    return listed


def violations(corners, route_count):
    # Counted: the detailed router's DRC markers, nets that break the antenna rule, unrouted nets,
    # and max slew, capacitance and fanout violators at each corner. Antennas and unrouted nets
    # come from one database, so they are taken once.
    total = route_count + sum(figures[name] for figures in corners.values() for name in ELECTRICAL)
    for name in LAYOUT:
        counts = {figures[name] for figures in corners.values()}
        if len(counts) != 1:
            raise FlowError(f"{name} differs between corners: {sorted(counts)}")
        total += counts.pop()
    return total


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # WORK FOLDER
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]

    # STOCK FLOW
    # Every tool runs in the work folder, so files that they write beside them stay out of the tree.
    names = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OPENROAD_EXE") + tuple(
        f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
    settings = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names],
                              cwd=work, capture_output=True, text=True)
    setting = dict(line.split(": ", 1) for line in settings.stdout.splitlines() if ": " in line)
    if settings.returncode != 0 or not all(setting.get(name) for name in names):
        raise FlowError(f"the flow's settings could not be read: {settings.stderr.strip()}")

    openroad = setting["OPENROAD_EXE"]
    if not os.access(openroad, os.X_OK):
        raise FlowError(f"openroad is not installed at '{openroad}'")
    for corner in CORNERS:
        library = setting[f"{corner.upper()}_LIB_FILES"]
        if len(library.split()) != 1 or not Path(library).is_file():
            raise FlowError(f"the {corner} Liberty '{library}' is missing")

    run(make, work / "make.log", work)

    results = work / setting["RESULTS_DIR"]
    logs = work / setting["LOG_DIR"]
    reports = work / setting["REPORTS_DIR"]
    for needed in (results / "6_final.odb", results / "6_final.spef",
                   reports / "5_route_drc.rpt", logs / "5_2_route.log"):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}")
    route_count = route_violations((reports / "5_route_drc.rpt").read_text(),
                                   (logs / "5_2_route.log").read_text())

    # ONE CORNER AT A TIME
    corners = {}
    for corner in CORNERS:
        session = dict(os.environ, CORNER_LIB=setting[f"{corner.upper()}_LIB_FILES"],
                       FLOW_RESULTS=str(results), FLOW_SDC=str(SDC))
        text = run([openroad, "-exit", "-no_init", "-threads", "1", str(CORNER_SCRIPT)],
                   work / f"corner_{corner}.log", work, session)
        corners[corner] = corner_figures(text)

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(corners[corner]):.4f}")
    print(f"violations = {violations(corners, route_count)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

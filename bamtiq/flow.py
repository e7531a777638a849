# ----------------------------------------------------------------------------
# flow.py : search logic through the OpenROAD flow
# ----------------------------------------------------------------------------
"""Command bench flow.

The kit's stock OpenROAD-flow-scripts synthesise rtl/bamtiq_cal.sv with
read_slang and place and route it on sg13g2_stdcell at 100 MHz, with the
settings in flow/config.mk, in a run folder under $SIGNOFF_DIR. OpenROAD's
OpenSTA then times the routed design once for each of the kit's slow and fast
Liberty corners, with parasitics extracted from the routed wires and the 5%
derates of flow/constraint.sdc. The bench prints the router's DRC markers
after detailed routing and the worst setup and hold slack of both corners.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from bamtiq.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "bamtiq_cal"
CORNERS = ("slow", "fast")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)
FIGURE = re.compile(r"^(timed_endpoints|setup_slack|hold_slack) = (\S+)\s*$", re.MULTILINE)

# OpenSTA prints a huge slack where nothing is constrained.
UNCONSTRAINED_NS = 1.0e6


def router_violations(log_text, report_text):
    """DRC markers left by the detailed router.

    The last count in the router's log is the final one, and the marker
    report must agree with it where it exists.
    """
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise MeasurementError("no violation count in the detailed router's log")
    count = int(counts[-1])
    if report_text is not None:
        markers = len(MARKER.findall(report_text))
        if markers != count:
            raise MeasurementError(f"router log gives {count} violations, its report {markers}")
    return count


def corner_slack(text):
    """(setup slack, hold slack) in ns from one timing session's log."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise MeasurementError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name} unreadable: {value}") from error
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{name} is not finite: {value}")
    for name in ("timed_endpoints", "setup_slack", "hold_slack"):
        if name not in figures:
            raise MeasurementError(f"{name} missing from the timing log")
    if figures["timed_endpoints"] < 1:
        raise MeasurementError("no timed endpoints")
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) >= UNCONSTRAINED_NS:
            raise MeasurementError(f"{name} is unconstrained")
    return figures["setup_slack"], figures["hold_slack"]


def worst_slack(slacks):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise MeasurementError(f"no timing at corner {', '.join(missing)}")
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)
    return setup, hold


def flow_environment(work):
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise MeasurementError(f"${name} is not set")
    environment["BAMTIQ_ROOT"] = str(ROOT)
    environment["WORK_HOME"] = str(work)
    environment["DESIGN_CONFIG"] = str(ROOT / "flow" / "config.mk")
    return environment


def run_flow(work, environment):
    """Synthesis to detailed routing; raises if a step fails."""
    command = ["make", "-C", environment["FLOW_HOME"],
               f"DESIGN_CONFIG={environment['DESIGN_CONFIG']}",
               f"WORK_HOME={work}", "route"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"flow failed with code {result.returncode}, see {work / 'flow.log'}")


def time_corner(work, environment, corner, results):
    """One OpenSTA session at one Liberty corner; returns its log text."""
    variables = config_variables(environment)
    session = dict(environment)
    session["BAMTIQ_LIBERTY"] = variables[f"{corner.upper()}_LIB_FILES"]
    session["BAMTIQ_ROUTED"] = str(results / "5_route.odb")
    session["BAMTIQ_SDC"] = str(ROOT / "flow" / "constraint.sdc")
    session["RCX_RULES"] = variables["RCX_RULES"]
    log_path = work / f"timing_{corner}.log"
    command = ["openroad", "-no_init", "-exit", "-threads", "1",
               str(ROOT / "flow" / "timing.tcl")]
    with open(log_path, "w") as log:
        result = subprocess.run(command, env=session, stdout=log,
                                stderr=subprocess.STDOUT, check=False, cwd=work)
    text = log_path.read_text()
    if result.returncode != 0 or "[ERROR" in text:
        raise MeasurementError(f"timing at {corner} failed, see {log_path}")
    return text


def config_variables(environment):
    """Liberty lists and extraction rules as the flow's make files set them."""
    command = ["make", "-s", "-C", environment["FLOW_HOME"],
               f"DESIGN_CONFIG={environment['DESIGN_CONFIG']}",
               f"WORK_HOME={environment['WORK_HOME']}",
               "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-RCX_RULES"]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"flow variables unreadable: {result.stderr.strip()}")
    variables = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if value.strip():
            variables[name.strip()] = value.strip()
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES"):
        if not variables.get(name):
            raise MeasurementError(f"flow variable {name} is empty")
    return variables


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    environment = flow_environment(work)
    run_flow(work, environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        raise MeasurementError(f"no detailed router log at {route_log}")
    report = reports / "5_route_drc.rpt"
    report_text = report.read_text() if report.exists() else None
    violations = router_violations(route_log.read_text(), report_text)

    slacks = {}
    for corner in CORNERS:
        slacks[corner] = corner_slack(time_corner(work, environment, corner, results))
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    setup, hold = worst_slack(slacks)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

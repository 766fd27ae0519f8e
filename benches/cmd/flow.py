#!/usr/bin/env python3
# ==========================================================================
#  flow.py   OpenROAD flow of dg_trim, its slack and violations
# ==========================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["flow/config.mk", "flow/dg_trim.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
           "flow/post_cts.tcl", "flow/timing.tcl", "rtl/dg_trim.sv"]
CORES = 2
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ORFS_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


# --------------------------------------------------------------------------
#  Report parsing
# --------------------------------------------------------------------------

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
DRC_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def path_slacks(text, corner, delay, name):
    """Slack of every path in an OpenSTA path report of one corner and one delay type."""
    slacks, corners, types, starts = [], [], [], 0
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            starts += 1
        elif line.startswith(("Corner:", "Path Type:")):
            match = CORNER.match(line) or PATH_TYPE.match(line)
            if match is None:
                raise FlowError(f"{name}: unparsed line '{line.strip()}'")
            (corners if match.re is CORNER else types).append(match[1])
        elif "slack" in line:
            match = SLACK.match(line)
            if match is None:
                raise FlowError(f"{name}: unparsed slack line '{line.strip()}'")
            value = float(match[1])
            if (value < 0) != (match[2] == "VIOLATED"):
                raise FlowError(f"{name}: slack {value} marked {match[2]}")
            slacks.append(value)
    if not slacks:
        raise FlowError(f"{name} holds no timed path")
    if not starts == len(corners) == len(types) == len(slacks):
        raise FlowError(f"{name}: {starts} paths, {len(corners)} corner lines, {len(types)} "
                        f"path types and {len(slacks)} slacks")
    if set(corners) != {corner} or set(types) != {delay}:
        raise FlowError(f"{name} holds corners {sorted(set(corners))} and path types {sorted(set(types))}, "
                        f"not {corner} and {delay}")
    return slacks


def worst_slacks(reports):
    """Worst setup and hold slack over every corner, from reports named CHECK_CORNER.rpt."""
    worst = {}
    for check, delay in CHECKS.items():
        slacks = []
        for corner in CORNERS:
            path = reports / f"{check}_{corner}.rpt"
            if not path.is_file():
                raise FlowError(f"{path} is missing")
            slacks += path_slacks(path.read_text(), corner, delay, path.name)
        worst[check] = min(slacks)
    return worst


def check_setup_clean(report):
    """check_setup lists unclocked registers, unconstrained endpoints and loops, and must list none."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    findings = [line.strip() for line in report.read_text().splitlines() if line.strip()]
    if findings:
        raise FlowError(f"{report.name} is not clean: {'; '.join(findings[:5])}")


def route_violations(drc_report, route_log):
    """Detailed-route violations in the router's report, checked against its last count in the log."""
    if not drc_report.is_file():
        raise FlowError(f"{drc_report} is missing")
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    listed = sum(line.startswith("violation type:") for line in drc_report.read_text().splitlines())
    counts = DRC_VIOLATIONS.findall(route_log.read_text())
    if not counts:
        raise FlowError(f"{route_log.name} gives no count of route violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"{drc_report.name} lists {listed} violations, {route_log.name} counts {counts[-1]}")
    return listed


def antenna_violations(route_log):
    """Nets that break an antenna rule at the last check of the routed design."""
    counts = ANTENNA_NETS.findall(route_log.read_text()) if route_log.is_file() else []
    if not counts:
        raise FlowError(f"{route_log} gives no antenna check")
    return int(counts[-1])


# --------------------------------------------------------------------------
#  Flow
# --------------------------------------------------------------------------

def run(command, work, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    lines = log.read_text().splitlines(keepends=True)
    errors = [line for line in lines if line.startswith("[ERROR")]
    if result.returncode != 0 or errors:
        raise FlowError(f"{' '.join(map(str, command[:2]))} failed with code {result.returncode}, "
                        f"see {log}\n{''.join(errors or lines[-20:])}")


def orfs_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"ORFS variables unreadable: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"ORFS gives no value for {', '.join(missing)}")
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an ORFS flow folder")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # work folder
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    for source in SOURCES:
        (work / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, work / source)

    make = ["make", f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={work}/flow/config.mk",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    places = orfs_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                                   "FAST_LIB_FILES", "RCX_RULES", "TRIM_SDC"])
    results, reports, logs = (Path(places[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # synthesis to detailed route
    start = time.monotonic()
    run(make + [f"{results}/5_2_route.odb"], work, work / "flow.log")

    # timing of the routed design
    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    environment = dict(os.environ, TIMING_REPORTS=str(timing), ROUTED_ODB=str(results / "5_2_route.odb"),
                       **{name: places[name] for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES",
                                                          "TRIM_SDC")})
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES), str(work / "flow/timing.tcl")],
        work, timing / "timing.log", environment)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # figures
    check_setup_clean(timing / "check_setup.rpt")
    slacks = worst_slacks(timing)
    route_log = logs / "5_2_route.log"
    violations = route_violations(reports / "5_route_drc.rpt", route_log) + antenna_violations(route_log)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.1f} s, wall time {wall:.1f} s, {CORES} threads")
    print(f"setup_slack_ns = {slacks['setup']:.3f}")
    print(f"hold_slack_ns = {slacks['hold']:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)

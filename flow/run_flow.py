#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "flow/config.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "kr_seq" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# REPORT PARSERS
def last_count(text, pattern, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} found")
    return int(matches[-1])


def number(raw, what):
    try:
        value = float(raw)
    except ValueError:
        raise FlowError(f"{what}: cannot read {raw!r}") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{what}: {raw} is not a finite figure")
    return value


def routing_violations(route_log, drc_report):
    logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        "detailed routing violation count in the route log")
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations, the route log {logged}")
    return logged


def antenna_violations(route_log):
    return last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                      "check_antennas net count in the route log")


def worst_slack(report, kind):
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    return number(found[0], f"worst slack {kind}")


def cell_usage(report_log):
    tables = report_log.split("Cell type report:")
    if len(tables) < 2:
        raise FlowError("no cell type report in the final report log")
    rows = {}
    for line in tables[-1].splitlines()[1:]:
        match = re.match(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+\S+\s*$", line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    for name in ("Fill cell", "Tap cell", "Total"):
        if name not in rows:
            raise FlowError(f"the cell type report has no '{name}' row")
    return rows["Total"] - rows["Fill cell"] - rows["Tap cell"]


def design_area(report_log):
    found = re.findall(r"^Design area (\S+) um\^2 ", report_log, re.MULTILINE)
    if not found:
        raise FlowError("no design area in the final report log")
    return number(found[-1], "design area")


def total_power(finish_report, corner):
    section = finish_report.split("report_power", 1)
    if len(section) < 2:
        raise FlowError("no report_power section in the final report")
    match = re.search(rf"^Corner: {corner}\n(.*?)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section[1],
                      re.MULTILINE | re.DOTALL)
    if not match or "Corner:" in match.group(1):
        raise FlowError(f"no total power at the {corner} corner in the final report")
    return number(match.group(2), f"total power at {corner}") * 1e6


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(logs, reports):
    route_log = read(logs / "5_2_route.log")
    report_log = read(logs / "6_report.log")
    finish_report = read(reports / "6_finish.rpt")
    slack = {}
    for corner in CORNERS:
        text = read(reports / f"6_corner_{corner}.rpt")
        slack["setup", corner] = worst_slack(text, "max")
        slack["hold", corner] = worst_slack(text, "min")

    result = {
        "violations": routing_violations(route_log, read(reports / "5_route_drc.rpt"))
                      + antenna_violations(route_log),
    }
    for check in ("setup", "hold"):
        result[f"{check}_slack_ns"] = min(slack[check, corner] for corner in CORNERS)
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = slack[check, corner]
    result["cells_without_fill_tap"] = cell_usage(report_log)
    result["area_um2"] = design_area(report_log)
    for corner in CORNERS:
        result[f"power_{corner}_uw"] = total_power(finish_report, corner)
    return result


# FLOW RUN
def orfs(arguments, cores, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # abc in Yosys writes its scratch files under TMPDIR.
    environment["TMPDIR"] = "/tmp"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", *arguments]
    with open(log, "a") as output:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(arguments) or 'the flow'} failed with status {status}, "
                        f"see {log}\n{tail}")


def run_flow(cores):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    orfs([], cores, log)
    for corner in CORNERS:
        orfs(["run", "RUN_SCRIPT=flow/corner_slack.tcl", f"RUN_LOG_NAME_STEM=6_corner_{corner}",
              f"SLACK_CORNER={corner}"], cores, log)
    return figures(WORK / "logs" / STAGE, WORK / "reports" / STAGE)


def main():
    parser = argparse.ArgumentParser(description="kr_seq through the OpenROAD flow on sky130hd")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of the last run without running the flow")
    options = parser.parse_args()
    try:
        if options.reports_only:
            result = figures(WORK / "logs" / STAGE, WORK / "reports" / STAGE)
        else:
            result = run_flow(options.cores)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

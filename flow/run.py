#!/usr/bin/env python3
"""TERM_CAL through the stock OpenROAD flow, with its routed slack and violations as figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow" / "term_cal"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives 1e30 for a check that has no constrained path
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def environment():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    # Yosys's abc hangs on a long TMPDIR
    env["TMPDIR"] = "/tmp"
    return env


def make(work, arguments, log=None):
    env = environment()
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", *arguments]
    if log is None:
        return subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT, text=True)


def flow_variables(work, names):
    result = make(work, [f"print-{name}" for name in names])
    if result.returncode != 0:
        raise ReportError(f"the flow's variables cannot be read:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow does not set {', '.join(missing)}")
    return values


# Report parsers

def read_slacks(text):
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"slack (\w+) (\w+) (\S+)", line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"slack of {corner} {check} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
            raise ReportError(f"slack of {corner} {check} is {value}, so no path is constrained")
        slacks[corner, check] = number
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slacks


def read_drc_report(text):
    # The router leaves the report empty when it is clean
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("the routing DRC report has text but no violation in it")
    return count


def read_route_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the routing metrics are not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"the routing metrics give no count for {key}")
        counts[key] = value
    return counts["detailedroute__route__drc_errors"], counts["detailedroute__antenna__violating__nets"]


def read_violations(reports, logs):
    drc_report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for path in (drc_report, metrics, reports / "drt_antennas.log"):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    drc = read_drc_report(drc_report.read_text())
    drc_metric, antenna = read_route_metrics(metrics.read_text())
    if drc != drc_metric:
        raise ReportError(f"the DRC report lists {drc} violations and the metrics {drc_metric}")
    return drc, antenna


def read_design(logs):
    path = logs / "6_report.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    metrics = json.loads(path.read_text())
    return (metrics.get("finish__design__instance__count__stdcell"),
            metrics.get("finish__design__instance__area__stdcell"))


# Flow and timing

def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()
    result = make(work, [], log=work / "make.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = (work / "make.log").read_text().splitlines()[-30:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU")


def run_timing(work, variables):
    env = environment()
    env.update(SLOW_LIB=variables["SLOW_LIB_FILES"], FAST_LIB=variables["FAST_LIB_FILES"],
               RESULTS=str(work / variables["RESULTS_DIR"]), SDC=variables["SDC_FILE"])
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)],
                            cwd=work, env=env, capture_output=True, text=True)
    (work / "timing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReportError(f"timing failed, see {work / 'timing.log'}")
    return read_slacks(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the last run's results instead of running the flow")
    arguments = parser.parse_args()

    try:
        if arguments.reports_only:
            if not WORK.is_dir():
                raise ReportError(f"{WORK} holds no run")
        else:
            run_flow(WORK)

        variables = flow_variables(WORK, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
                                          "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])
        slacks = run_timing(WORK, variables)
        drc, antenna = read_violations(WORK / variables["REPORTS_DIR"], WORK / variables["LOG_DIR"])
        cells, area = read_design(WORK / variables["LOG_DIR"])
    except (ReportError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[corner, 'setup']:.3f} ns, hold slack {slacks[corner, 'hold']:.3f} ns")
    print(f"routing: {drc} DRC violations, {antenna} antenna violations")
    print(f"design: {cells} cells, {area} um2 of cells")

    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

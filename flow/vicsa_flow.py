#!/usr/bin/env python3
"""Calibration logic through the stock flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CORNERS = ("slow", "fast")
VARIANT = os.path.join("sky130hd", "vicsa_cal", "base")

PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
VIOLATION = "violation type:"
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    """The flow failed, or left a report that is missing or cannot be read"""


def worst_slacks(text):
    """Worst setup and hold slack, in ns, of a report_checks report that
    holds max paths and min paths."""
    worst = {}
    path_type = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match or path_type:
                raise FlowError(f"line {number}: unexpected path type: {line}")
            path_type = match.group(1)
        elif "slack" in line:
            match = SLACK.match(line)
            if not match or not path_type:
                raise FlowError(f"line {number}: unreadable slack: {line.strip()}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0):
                raise FlowError(f"line {number}: slack and verdict disagree: {line.strip()}")
            worst[path_type] = min(value, worst.get(path_type, value))
            path_type = None
    if path_type:
        raise FlowError(f"a {path_type} path has no slack")
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowError(f"no {kind} path in the report")
    return worst["max"], worst["min"]


def route_violations(report, metrics):
    """Violations left by detailed routing. Its report lists each one and is
    empty when there are none, so the flow's own count must agree."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith(VIOLATION):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"line {number}: unreadable route report line: {line.strip()}")
    try:
        recorded = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {ROUTE_METRIC} in the route metrics: {error}") from error
    if recorded != count:
        raise FlowError(f"the route report lists {count} violations and the metrics {recorded}")
    return count


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def figures(work):
    """The printed figures, from the reports under the flow's WORK_HOME."""
    reports = os.path.join(work, "reports", VARIANT)
    logs = os.path.join(work, "logs", VARIANT)
    found = []
    for corner in CORNERS:
        setup, hold = worst_slacks(read(os.path.join(reports, f"6_final_{corner}.rpt")))
        found += [(f"setup_slack_{corner}_ns", f"{setup:.4f}"), (f"hold_slack_{corner}_ns", f"{hold:.4f}")]
    violations = route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                  read(os.path.join(logs, "5_2_route.json")))
    found.append(("route_violations", str(violations)))
    return found


def step(what, command, log, env):
    print(f"flow: {what}, log in {log}", file=sys.stderr, flush=True)
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                              cwd=os.path.dirname(log)).returncode
    if code:
        raise FlowError(f"{command[0]} exited with {code}; see {log}")


def main():
    run = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    work = os.path.join(run, "orfs")
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
               PYTHONDONTWRITEBYTECODE="1")

    # Start from an empty WORK_HOME, so no stale step is reused
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}"]

    try:
        # Run the stock flow up to its final report, short of LVS
        step("synthesis to final report", make + ["finish"], os.path.join(run, "flow.log"), env)

        # Time each corner alone on the routed result. The flow's run target
        # pipes openroad through tee, which hides its exit status, so the
        # corner script writes its report only once the report is whole.
        for corner in CORNERS:
            timing = ["run", f"RUN_SCRIPT={os.path.join(FLOW, 'corner.tcl')}",
                      f"TIMING_CORNER={corner}", f"RUN_LOG_NAME_STEM=6_final_{corner}"]
            step(f"timing at {corner}", make + timing, os.path.join(run, f"timing_{corner}.log"), env)

        found = figures(work)
    except FlowError as error:
        found = []
        print(f"flow: {error}", file=sys.stderr)

    # Log the tools' CPU time in the form that the benches' tally reads
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    if not found:
        return 1

    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

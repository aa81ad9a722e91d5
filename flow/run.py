#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
RUN = Path("ihp-sg13g2", "tafra_seq", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(\.\d+)?([eE][-+]?\d+)?"

# Per-corner worst slacks are written with 4 digits, the flow's metrics with 6.
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


# FLOW
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # make runs inside the work folder too, because the final report's extraction writes to the current folder.
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    # The run ends at the finish target. The flow's own lvs target fails as installed, so it is never called,
    # and sign-off's checks do not need it.
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={orfs}", "NUM_CORES=2", "finish"]
    # Settings of the project's own make, when it calls this script, are not passed on to the flow's make.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=orfs, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with exit status {status} (log: {log_path})")
    return log_path


def stage_times(log_path):
    lines = log_path.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Log ") and "Elapsed/s" in line]
    if not starts:
        return []
    table = []
    for line in lines[starts[-1]:]:
        table.append(line)
        if line.startswith("Total "):
            break
    return table


# REPORTS
def read_metrics(path, keys):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} has no number under {key}")
        values[key] = float(value)
    return values


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def corner_slacks(path):
    slacks = {}
    current = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(words) == 3 and words[0] == "corner" and words[1] in CORNERS and words[2] in CHECKS:
            current = (words[1], words[2])
            if current in slacks:
                raise FlowError(f"{path}:{number}: {words[2]} at {words[1]} is reported twice")
            slacks[current] = []
            continue
        if current and len(words) == 2 and re.fullmatch(NUMBER, words[1]):
            slacks[current].append(float(words[1]))
            continue
        raise FlowError(f"{path}:{number}: cannot read '{line.strip()}'")

    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise FlowError(f"{path} gives no {check} slack at the {corner} corner")
    return {check: min(min(slacks[corner, check]) for corner in CORNERS) for check in CHECKS}


def drc_count(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if text.startswith("violation type:"):
            count += 1
        elif text and not text.startswith(("srcs:", "bbox", "comment:")):
            raise FlowError(f"{path}:{number}: cannot read '{text}'")
    return count


def figures(orfs):
    reports = orfs / "reports" / RUN
    logs = orfs / "logs" / RUN

    # Slack: corners.tcl writes 6_finish_corners.rpt in the flow's final report session, after its extraction.
    # The worst over both corners must match the flow's own finish metrics in logs/.../6_report.json.
    worst = corner_slacks(reports / "6_finish_corners.rpt")
    finish = read_metrics(logs / "6_report.json", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for check in CHECKS:
        flow_value = finish[f"finish__timing__{check}__ws"]
        if abs(worst[check] - flow_value) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack over the corners is {worst[check]} ns, "
                            f"the flow's finish metric {flow_value} ns")

    # Routing: reports/.../5_route_drc.rpt from the detailed router, against its metric in logs/.../5_2_route.json.
    violations = drc_count(reports / "5_route_drc.rpt")
    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    if violations != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"5_route_drc.rpt lists {violations} violations, the router's metric "
                        f"{route['detailedroute__route__drc_errors']:g}")

    return worst["setup"], worst["hold"], violations


def main():
    parser = argparse.ArgumentParser(description="Runs the stock OpenROAD flow on tafra_seq and prints its figures.")
    parser.add_argument("work", type=Path, help="folder that receives everything the flow writes")
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run in WORK")
    args = parser.parse_args()
    work = args.work.resolve()

    try:
        if not args.read_only:
            work.mkdir(parents=True, exist_ok=True)
            for line in stage_times(run_flow(work)):
                print(line)
        setup, hold, violations = figures(work / "orfs")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # signoff names each figure after its bench, so flow.setup_slack_ns is printed as setup_slack_ns.
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

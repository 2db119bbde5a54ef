#!/usr/bin/env python3
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "calsearch" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "calsearch" / "base"
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    """A step of the flow or its timing did not run, or its report cannot be read."""


def figure(text, name):
    """The value of one 'name = value' line; a missing or garbled line is an error."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"'{name} = ...' appears {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{name} is no number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} is {found[0]}")
    return value


def worst_slack(text, check):
    """The smaller slack of the slow and fast corners for check 'setup' or 'hold', in ns."""
    slacks = [figure(text, f"{check}_slack_ns_{corner}") for corner in CORNERS]
    # OpenSTA gives an unconstrained check a slack of about 1e30
    if max(abs(s) for s in slacks) > 1e3:
        raise FlowError(f"{check} slack {slacks}: a corner has no constrained path")
    return min(slacks)


def drc_count(report):
    """Violations in the detailed router's DRC report, which holds one 'violation type' a marker."""
    if report is None:
        raise FlowError("the detailed router wrote no DRC report")
    return len(re.findall(r"^\s*violation type:", report, re.M))


def main():
    start = time.time()
    run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if run.returncode:
        raise FlowError(f"flow/run.sh ended with status {run.returncode}; see {WORK / 'flow.log'}")

    drc_report = REPORTS / "5_route_drc.rpt"
    drc = drc_count(drc_report.read_text() if drc_report.exists() else None)
    antenna = figure((WORK / "antenna.log").read_text(), "antenna_violations")
    sta = (WORK / "sta.log").read_text()
    electrical = sum(figure(sta, f"electrical_violations_{corner}") for corner in CORNERS)

    print(f"violations = {int(drc + antenna + electrical)}")
    print(f"setup_slack_ns = {worst_slack(sta, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(sta, 'hold'):.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {int(antenna)}")
    print(f"slew_cap_violations = {int(electrical)}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_ns_{corner} = {figure(sta, f'{check}_slack_ns_{corner}'):.4f}")
    print(f"minutes_run = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        raise SystemExit(1)

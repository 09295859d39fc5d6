import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE_PATH = "ihp-sg13g2/bigilt_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
OUTPUT_FOLDERS = ("logs", "objects", "reports", "results")

# OpenSTA gives a corner with no timed path a slack near 1e30, which must never pass as a margin.
LARGEST_SLACK_NS = 1000.0
# The corner report and the flow's own worst slack are both rounded to 0.1 ps or finer.
AGREEMENT_NS = 0.002


class FlowError(Exception):
    pass


# REPORTS

def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def count_metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"metric {key} is missing or not a count: {value!r}")
    return value


def route_violations(metrics_text, drc_report_text):
    """Detailed router's remaining DRC errors plus the nets that break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a table")
    drc = count_metric(metrics, "detailedroute__route__drc_errors")
    antenna = count_metric(metrics, "detailedroute__antenna__violating__nets")

    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the route metrics {drc}")
    return drc + antenna


def corner_slack(text):
    """Worst setup and worst hold slack in ns over every corner of the report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"slack report line {number} is garbled: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"slack report line {number} is garbled: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{fields[0]} {fields[1]} slack {fields[2]} ns belongs to no timed path")
        if (fields[0], fields[1]) in slack:
            raise FlowError(f"slack report gives {fields[0]} {fields[1]} twice")
        slack[fields[0], fields[1]] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return tuple(min(slack[corner, check] for corner in CORNERS) for check in CHECKS)


def check_final_slack(metrics_text, setup, hold):
    """The flow's own worst slack over its corners must match the corner report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    for key, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        reported = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(reported, bool) or not isinstance(reported, (int, float)):
            raise FlowError(f"metric {key} is missing or not a number: {reported!r}")
        if abs(reported - value) > AGREEMENT_NS:
            raise FlowError(f"metric {key} is {reported} ns, the corner report {value} ns")


def figures(work):
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    violations = route_violations(read_text(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))
    setup, hold = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    check_final_slack(read_text(logs / "6_report.json"), setup, hold)
    return violations, setup, hold


# FLOW

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def run_flow(work):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FlowError(f"no RTL in {ROOT / 'rtl'}")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts in {FLOW_HOME}")

    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUT_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    command = ["make", "-C", str(FLOW_HOME), "finish",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               f"BIGILT_ROOT={ROOT}", "NUM_CORES=2"]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed, see {}:\n{}".format(log_path, "\n".join(tail)))


def main():
    work = work_folder()
    try:
        run_flow(work)
        violations, setup, hold = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}", flush=True)


if __name__ == "__main__":
    main()

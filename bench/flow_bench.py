#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "bench" / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "wacod_sar"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_TIMEOUT_S = 1800
NO_PATH_NS = 1e9  # OpenSTA gives an infinite slack where no path is timed
DERATES = {"early": 0.95, "late": 1.05}


class FlowError(Exception):
    pass


# REPORT READING
def corner_slacks(text):
    """{corner: {"max": ns, "min": ns}} from the flow's 6_corner_slack.rpt."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = re.fullmatch(r"Corner:\s*(\S+)", line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise FlowError(f"corner {corner} is reported twice")
            slacks[corner] = {}
            continue
        figure = re.fullmatch(r"worst slack (max|min)\s+(\S+)", line)
        if not figure or corner is None:
            raise FlowError(f"line {number} of the slack report is not understood: {line!r}")
        try:
            value = float(figure.group(2))
        except ValueError:
            raise FlowError(f"line {number} of the slack report has no number: {line!r}") from None
        if value != value or abs(value) >= NO_PATH_NS:
            raise FlowError(f"corner {corner} has no timed {figure.group(1)} path")
        slacks[corner][figure.group(1)] = value
    return slacks


def worst_slack(slacks, side):
    """Worst slack of one side (max for setup, min for hold) over the slow and fast corners."""
    values = []
    for corner in CORNERS:
        if side not in slacks.get(corner, {}):
            raise FlowError(f"the slack report lacks the {side} slack of corner {corner}")
        values.append(slacks[corner][side])
    return min(values)


def drc_violations(report_text, route_log):
    """Violations in the detailed router's report, checked against its last count in the log."""
    listed = len(re.findall(r"(?m)^violation type:", report_text))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the route log has no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the route report lists {listed} violations, its log counts {counts[-1]}")
    return listed


def antenna_violations(route_log):
    """Pin violations of the flow's last antenna check after detailed routing."""
    counts = re.findall(r"ANT-0001\] Found (\d+) pin violations", route_log)
    if not counts:
        raise FlowError("the route log has no antenna check")
    return int(counts[-1])


def check_derates(sdc_text):
    for side, factor in DERATES.items():
        found = re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", sdc_text)
        if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
            raise FlowError(f"the routed design's SDC lacks the {side} derate of {factor}")


# FLOW RUN
def run_flow(folder):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow took over {FLOW_TIMEOUT_S} s (log {log_path})") from None
    if result.returncode != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"the flow failed with status {result.returncode} (log {log_path}):\n{tail}")
    return work


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    stage = pathlib.Path(PLATFORM) / DESIGN / "base"
    reports = work / "reports" / stage
    logs = work / "logs" / stage
    results = work / "results" / stage

    check_derates(read(results / "6_1_fill.sdc"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    violations = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    violations += antenna_violations(route_log)
    return {
        "setup_slack_ns": worst_slack(slacks, "max"),
        "hold_slack_ns": worst_slack(slacks, "min"),
        "violations": violations,
    }


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    results = figures(run_flow(folder))
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"violations = {results['violations']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)

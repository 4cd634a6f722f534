#!/usr/bin/env python3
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
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def make_command(flow_home, *targets):
    return ["make", "--no-print-directory", "-C", str(WORK), "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def run_logged(step, command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{step} exited with {result.returncode}, log {log_path}:\n" + "\n".join(tail))


def flow_directories(flow_home):
    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
    result = subprocess.run(make_command(flow_home, *(f"print-{name}" for name in names)),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("the flow's variables can't be read:\n" + result.stderr)
    directories = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names and value:
            directories[name] = Path(value.strip())
    missing = [name for name in names if name not in directories]
    if missing:
        raise FlowError(f"the flow did not name {', '.join(missing)}")
    return directories


def read_timing(path):
    if not path.is_file():
        raise FlowError(f"timing figures missing: {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" ")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"unreadable line in {path}: {line}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            if name not in figures:
                raise FlowError(f"{name} missing from {path}")
            # an endpoint-free corner reports an infinite slack
            if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
                raise FlowError(f"{name} is {figures[name]}: no path was timed")
    return figures


def read_route_violations(drc_report, metrics_path):
    if not drc_report.is_file():
        raise FlowError(f"detailed-routing DRC report missing: {drc_report}")
    violations = sum(1 for line in drc_report.read_text().splitlines()
                     if line.startswith("violation type:"))

    try:
        metrics = json.loads(metrics_path.read_text())
        counted = int(metrics["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"routing metrics can't be read from {metrics_path}: {error}")
    if counted != violations:
        raise FlowError(f"{drc_report} lists {violations} violations, {metrics_path} counts {counted}")
    return violations


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT must be set")
    start = time.monotonic()

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    directories = flow_directories(flow_home)

    # synthesis to the routed and filled design
    run_logged("the flow", make_command(flow_home, "finish"), WORK / "flow.log")

    # timing of the routed design at both corners
    figures_path = WORK / "timing_figures.txt"
    env = dict(os.environ, TIMING_FIGURES=str(figures_path))
    run_logged("timing", make_command(flow_home, "run", f"RUN_SCRIPT={TIMING_SCRIPT}", "RUN_LOG_NAME_STEM=timing"),
               WORK / "timing.log", env)
    timing_log = (WORK / "timing.log").read_text(errors="replace")
    # unmatched SDC names and check_setup findings are only warnings to OpenSTA
    complaints = [line for line in timing_log.splitlines() if re.match(r"\[(ERROR|WARNING STA)|Warning:", line)]
    if complaints:
        raise FlowError("timing run reported:\n" + "\n".join(complaints))
    figures = read_timing(figures_path)

    violations = read_route_violations(directories["REPORTS_DIR"] / "5_route_drc.rpt",
                                       directories["LOG_DIR"] / "5_2_route.json")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.3f}")
    print(f"route_violations = {violations}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

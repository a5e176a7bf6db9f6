#!/usr/bin/env python3
# ==============================================================================
# run.py                 pll_ctrl through the OpenROAD flow, with figures
# ==============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "flow" / "config.mk"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
WORK      = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = "ihp-sg13g2"
DESIGN    = "pll_ctrl"
VARIANT   = "base"
NUM_CORES = int(os.environ.get("NUM_CORES", "4"))
CORNERS   = ("slow", "fast")

# Routing DRC and antenna figures of detailed routing
ROUTE_KEYS = {
    "route_drc_errors": "detailedroute__route__drc_errors",
    "antenna_nets":     "detailedroute__antenna__violating__nets",
    "antenna_pins":     "detailedroute__antenna__violating__pins",
}

# Electrical rule figures of the finished layout
DRV_KEYS = {
    "max_slew_violations":   "finish__timing__drv__max_slew",
    "max_cap_violations":    "finish__timing__drv__max_cap",
    "max_fanout_violations": "finish__timing__drv__max_fanout",
}

# Size figures of the finished layout
SIZE_KEYS = {
    "core_area_um2":         "finish__design__core__area",
    "die_area_um2":          "finish__design__die__area",
    "design_area_um2":       "finish__design__instance__area__stdcell",
    "utilization":           "finish__design__instance__utilization",
    "instance_count":        "finish__design__instance__count__stdcell",
    "sequential_count":      "finish__design__instance__count__class:sequential_cell",
    "clock_buffer_count":    "finish__design__instance__count__class:clock_buffer",
    "repair_buffer_count":   "finish__design__instance__count__class:timing_repair_buffer",
    "flow_setup_slack_ns":   "finish__timing__setup__ws",
    "flow_hold_slack_ns":    "finish__timing__hold__ws",
}

SLACK_LINE = re.compile(r"^slack\s+(\S+)\s+(setup|hold)\s+(\S+)\s*$")


class FlowError(Exception):
    pass


def say(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def read_metrics(path, keys):
    """Figures named by keys (figure name to JSON key) from one metrics file."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: report missing")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")

    figures = {}
    for name, key in keys.items():
        if key not in data:
            raise FlowError(f"{path}: no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is {value!r}, not a number")
        figures[name] = value
    return figures


def parse_slack(text):
    """Setup and hold slack per corner from the output of slack.tcl."""
    slack = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        corner, check, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack of {corner} {check} is {value!r}")
        # OpenSTA gives an infinite slack when nothing is constrained.
        if not math.isfinite(number) or abs(number) > 1e3:
            raise FlowError(f"slack of {corner} {check} is {value}, no path timed")
        if (corner, check) in slack:
            raise FlowError(f"slack of {corner} {check} given twice")
        slack[(corner, check)] = number

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"no {check} slack for corner {corner}")
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def violation_figures(route, drv):
    figures = dict(route)
    figures.update(drv)
    figures["violations"] = sum(figures.values())
    return figures


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------

def make_command(*targets):
    return ["make", "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", *targets]


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc hangs with a long TMPDIR or a dumb terminal.
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    environment["FLOW_HOME"] = str(FLOW_HOME)
    return environment


def flow_variable(name):
    result = subprocess.run(make_command(f"print-{name}"), cwd=WORK, env=flow_environment(),
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}:"):
            return line.split(":", 1)[1].split()
    raise FlowError(f"the flow does not give {name}")


def run_flow(log):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    say(f"flow: make in {WORK}, log {log}")
    with open(log, "w") as stream:
        result = subprocess.run(make_command(), cwd=WORK, env=flow_environment(),
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed (make exit {result.returncode}), see {log}")


def run_slack(results, log):
    slow = flow_variable("SLOW_LIB_FILES")
    fast = flow_variable("FAST_LIB_FILES")
    if len(slow) != 1 or len(fast) != 1:
        raise FlowError(f"expected one Liberty file a corner, got {slow} and {fast}")

    environment = dict(os.environ, SLOW_LIB=slow[0], FAST_LIB=fast[0],
                       RESULTS=str(results), DESIGN=DESIGN)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SLACK_TCL)],
                            cwd=WORK, env=environment, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"OpenSTA failed (exit {result.returncode}), see {log}")
    return parse_slack(result.stdout)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    WORK.mkdir(parents=True, exist_ok=True)
    logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT
    results = WORK / "results" / PLATFORM / DESIGN / VARIANT

    start = time.monotonic()
    run_flow(WORK / "flow.log")
    slack = run_slack(results, WORK / "slack.log")
    minutes = (time.monotonic() - start) / 60

    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    drv = read_metrics(logs / "6_report.json", DRV_KEYS)
    size = read_metrics(logs / "6_report.json", SIZE_KEYS)

    figures = violation_figures(route, drv)
    figures["setup_slack_ns"] = worst_slack(slack, "setup")
    figures["hold_slack_ns"] = worst_slack(slack, "hold")
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")]
        figures[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")]
    figures.update(size)
    figures["minutes"] = minutes

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        say(f"flow: {error}")
        sys.exit(1)

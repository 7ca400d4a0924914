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
FLOW = ROOT / "flow"
THREADS = 2
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
DRC_METRIC = "detailedroute__route__drc_errors"

_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_SLACK = re.compile(rf"^(setup_slack|hold_slack) ({_NUMBER}) (\S+)$")
_SWITCH_LINE = re.compile(r"^switch_line (\S+)$")
_ARRIVAL = re.compile(rf"^arrival (\S+) (rise|fall) (max|min) ({_NUMBER})$")
_POWER = re.compile(rf"^power_w ({_NUMBER})$")


class FlowError(Exception):
    pass


# REPORTS
def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[-1] != "end":
        raise FlowError(f"{path} does not end with its closing line")
    return lines[:-1]


def read_route(path):
    """DRC violations left by the detailed router, from the stage's metrics."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        value = json.loads(path.read_text())[DRC_METRIC]
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise FlowError(f"{path} has no {DRC_METRIC}") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {DRC_METRIC} is {value!r}, not a count")
    return value


def read_timing(path):
    """Worst slacks and clock-to-output arrivals of one corner's report from sta.tcl."""
    slack = {}
    arrivals = {}
    for line in _lines(path):
        if line.startswith("check_setup "):
            raise FlowError(f"{path}: check_setup reports '{line[12:].strip()}'")
        if line.startswith("unannotated "):
            raise FlowError(f"{path}: the driver {line[12:]} has no parasitics")
        if match := _SLACK.match(line):
            if match[1] in slack:
                raise FlowError(f"{path}: {match[1]} appears twice")
            slack[match[1]] = float(match[2])
        elif match := _SWITCH_LINE.match(line):
            arrivals.setdefault(match[1], {"max": [], "min": []})
        elif match := _ARRIVAL.match(line):
            if match[1] not in arrivals:
                raise FlowError(f"{path}: arrival at {match[1]}, which is not a switch line")
            arrivals[match[1]][match[3]].append(float(match[4]))
        else:
            raise FlowError(f"{path}: cannot read '{line}'")

    for name in ("setup_slack", "hold_slack"):
        if name not in slack:
            raise FlowError(f"{path} has no {name}")
        if not math.isfinite(slack[name]) or abs(slack[name]) > 1e6:
            raise FlowError(f"{path}: {name} of {slack[name]} ns is no constrained path")
    if not arrivals:
        raise FlowError(f"{path} names no switch line")
    for name, found in arrivals.items():
        if not found["max"] or not found["min"]:
            raise FlowError(f"{path}: {name} lacks a max or a min arrival")

    latest = max(value for found in arrivals.values() for value in found["max"])
    earliest = min(value for found in arrivals.values() for value in found["min"])
    return {
        "setup_slack_ns": slack["setup_slack"],
        "hold_slack_ns": slack["hold_slack"],
        "output_delay_ns": latest,
        "output_skew_ns": latest - earliest,
    }


def read_power(path):
    """Total logic power in uW from sta.tcl's power report."""
    lines = _lines(path)
    if len(lines) != 1 or not (match := _POWER.match(lines[0])):
        raise FlowError(f"{path}: cannot read '{' / '.join(lines)}'")
    watts = float(match[1])
    if not 0 < watts < 1:
        raise FlowError(f"{path}: a total of {watts} W is not a logic power")
    return watts * 1e6


def figures(violations, slow, fast, power_uw):
    """The bench's figures: slack is the worse corner's, arrivals are the slow corner's."""
    return {
        "route_violations": violations,
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "logic_power_uw": power_uw,
        "output_skew_ns": slow["output_skew_ns"],
        "output_delay_ns": slow["output_delay_ns"],
    }


# FLOW
def _run(command, log, env=None):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise FlowError(f"{command[0]} cannot start: {error}") from None
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} stopped with code {done.returncode} ({log})\n" + "\n".join(tail))


def run_flow(work, flow_home):
    work.mkdir(parents=True)
    _run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
          f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "flow.log")
    return work / "results/ihp-sg13g2/bowsar_ctrl/base", work / "logs/ihp-sg13g2/bowsar_ctrl/base"


def run_sta(work, flow_home, results, corner, task):
    report = work / f"sta_{corner}.rpt"
    env = dict(os.environ,
               FLOW_LIB=str(flow_home / "platforms/ihp-sg13g2/lib" / LIBRARIES[corner]),
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_REPORT=str(report),
               FLOW_TASK=task)
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{env[name]} is missing")
    _run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
         work / f"sta_{corner}.log", env)
    return report


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow") / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    start = time.monotonic()
    results, logs = run_flow(work, flow_home)
    slow = read_timing(run_sta(work, flow_home, results, "slow", "timing"))
    fast = read_timing(run_sta(work, flow_home, results, "fast", "timing"))
    power = read_power(run_sta(work, flow_home, results, "typ", "power"))
    found = figures(read_route(logs / "5_2_route.json"), slow, fast, power)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["flow_wall_seconds"] = time.monotonic() - start
    found["flow_cpu_seconds"] = children.ru_utime + children.ru_stime
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")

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
WORK = ROOT / "build" / "flow"

DESIGN = "simtrode_ctrl"
PLATFORM = "ihp-sg13g2"

# OpenSTA's derates are set in timing.tcl, one Liberty per session
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

RESULTS = ("setup_slack_ns", "hold_slack_ns", "antenna_nets")

DUMMY_LOAD = re.compile(r"clkload\d+/\w+")


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(command, log_path, env=None):
    with open(log_path, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return log_path.read_text()


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at an OpenROAD-flow-scripts flow folder")
    return Path(home)


def run_flow(home):
    # ORFS runs one thread, as every bench here does
    command = [
        "make", "-C", str(home),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={WORK}",
        "NUM_CORES=1",
        "finish",
    ]
    start_wall = time.monotonic()
    start_cpu = child_cpu_seconds()
    run(command, WORK / "make.log")
    return time.monotonic() - start_wall, child_cpu_seconds() - start_cpu


def routing_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no routing DRC report at {report}")
    listed = sum(1 for line in report.read_text().splitlines() if line.lstrip().startswith("violation type:"))

    # the router's own count must agree with its report
    metrics = json.loads((logs / "5_2_route.json").read_text())
    counted = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(counted, int):
        raise FlowError("the route metrics have no DRC count")
    if counted != listed:
        raise FlowError(f"the router counted {counted} DRC errors but its report lists {listed}")
    return listed


def unannotated_drivers(text):
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?: .*\n)*)Found (\d+) partially unannotated drivers\.",
                      text, re.MULTILINE)
    if not match:
        raise FlowError("no parasitic annotation report")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise FlowError("the parasitic annotation report lists a different number of drivers")

    # the tree's dummy loads drive no net
    real = [pin for pin in pins if not DUMMY_LOAD.fullmatch(pin)]
    return len(real) + int(match.group(3))


def time_corner(home, corner, liberty, results):
    env = dict(os.environ)
    env.update(
        FLOW_ODB=str(results / "6_final.odb"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_LIBERTY=str(home / "platforms" / PLATFORM / "lib" / liberty),
        FLOW_SDC=str(FLOW / "constraint.sdc"),
    )
    for key in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not Path(env[key]).is_file():
            raise FlowError(f"missing {env[key]}")

    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")]
    text = run(command, WORK / f"timing_{corner}.log", env)

    missing = unannotated_drivers(text)
    if missing:
        raise FlowError(f"{missing} drivers at {corner} have no parasitics from the SPEF")
    return read_results(text, corner)


def read_results(text, corner):
    found = {}
    for name, value in re.findall(r"^result (\w+) (\S+)$", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {name} at {corner}: {value}")
    for name in RESULTS:
        if name not in found or not math.isfinite(found[name]):
            raise FlowError(f"no finite {name} at {corner}")
    return found


def worst(corners):
    return {
        "setup_slack_ns": min(found["setup_slack_ns"] for found in corners.values()),
        "hold_slack_ns": min(found["hold_slack_ns"] for found in corners.values()),
        "antenna_nets": max(int(found["antenna_nets"]) for found in corners.values()),
    }


def summary(logs):
    metrics = json.loads((logs / "6_report.json").read_text())
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "fill_cells": "finish__design__instance__count__class:fill_cell",
        "flip_flops": "finish__design__instance__count__class:sequential_cell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "fill_area_um2": "finish__design__instance__area__class:fill_cell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
    }
    return {name: metrics.get(key) for name, key in keys.items()}


def main():
    home = flow_home()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    wall, cpu = run_flow(home)
    log(f"OpenROAD flow took {wall:.0f} s of wall time and {cpu:.0f} s of CPU time")

    subpath = Path(PLATFORM) / DESIGN / "base"
    results = WORK / "results" / subpath
    reports = WORK / "reports" / subpath
    logs = WORK / "logs" / subpath

    drc = routing_violations(reports, logs)
    corners = {corner: time_corner(home, corner, liberty, results) for corner, liberty in CORNERS.items()}
    figures = worst(corners)

    for corner, found in corners.items():
        log(f"{corner}: setup slack {found['setup_slack_ns']:.3f} ns, hold slack {found['hold_slack_ns']:.3f} ns")
    log(f"routing DRC errors {drc}, antenna nets {figures['antenna_nets']}")
    log(" ".join(f"{name} {value}" for name, value in summary(logs).items()))

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {drc + figures['antenna_nets']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, KeyError) as error:
        log(f"failed: {error}")
        sys.exit(1)

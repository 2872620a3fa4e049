#!/usr/bin/env python3
"""Stock OpenROAD flow on cal_sar (sky130hd), and its routing and timing figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK_HOME = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STAGE_PATH = Path("sky130hd") / "cal_sar" / "base"

CORNERS = ("slow", "fast")
CORNER_LIBS = ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
DERATES = {"early": 0.95, "late": 1.05}

# the flow prints its metrics to a few digits, the corner report to four
METRIC_TOLERANCE_NS = 0.002


class FlowError(Exception):
    pass


def read_metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: missing")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def read_route_violations(path):
    count = read_metric(path, "detailedroute__route__drc_errors")
    if count < 0 or count != int(count):
        raise FlowError(f"{path}: {count} is not a violation count")
    return int(count)


def read_corner_slacks(path):
    """Reads 'CORNER setup|hold SLACK' lines into {(corner, check): slack}; every corner must give both."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing")

    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(\S+)\s*", line)
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: {value!r} is not a number")
        # OpenSTA gives 1e30 where nothing is constrained
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise FlowError(f"{path}:{number}: no constrained path at {corner} ({check} {value})")
        if (corner, check) in slacks:
            raise FlowError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = slack

    found = sorted({corner for corner, _ in slacks})
    if found != sorted(CORNERS):
        raise FlowError(f"{path}: corners {found}, expected {list(CORNERS)}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path}: no {check} slack at {corner}")
    return slacks


def worst_slack(slacks, check):
    return min(slack for (_, kind), slack in slacks.items() if kind == check)


def check_derates(path):
    """The final SDC must still carry the 5% derate, late and early."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path}: missing")
    for side, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", text, re.M)
        if len(found) != 1 or float(found[0]) != factor:
            raise FlowError(f"{path}: expected one 'set_timing_derate -{side} {factor}', found {found}")


def collect(work_home):
    logs = Path(work_home) / "logs" / STAGE_PATH
    reports = Path(work_home) / "reports" / STAGE_PATH
    results = Path(work_home) / "results" / STAGE_PATH

    check_derates(results / "6_final.sdc")
    slacks = read_corner_slacks(reports / "6_finish_corners.rpt")
    figures = {
        "route_violations": read_route_violations(logs / "5_2_route.json"),
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
    }

    # the corner report and the flow's own worst over all corners must agree
    for check, figure in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")):
        metric = read_metric(logs / "6_report.json", f"finish__timing__{check}__ws")
        if abs(metric - figures[figure]) > METRIC_TOLERANCE_NS:
            raise FlowError(f"{check}: corner report gives {figures[figure]}, flow metric {metric}")

    for (corner, check), slack in sorted(slacks.items()):
        print(f"{corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    return figures


def check_tools():
    missing = [tool for tool in ("openroad", "yosys", "klayout", "make") if shutil.which(tool) is None]
    if not (FLOW_HOME / "Makefile").is_file():
        missing.append(f"ORFS ({FLOW_HOME}/Makefile)")
    lib_dir = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    missing += [str(lib_dir / lib) for lib in CORNER_LIBS if not (lib_dir / lib).is_file()]
    if missing:
        raise FlowError("missing: " + ", ".join(missing))


def run_flow(work_home, cores):
    # A fresh work area every time, so a stale result can never stand in for this run. Make runs from inside it
    # because the flow writes scratch files into its working folder.
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"FLOW_HOME={FLOW_HOME}",
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work_home}",
        f"PDK_ROOT={PDK_ROOT}",
        f"NUM_CORES={cores}",
        "finish",
    ]
    log = work_home / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work_home, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow failed (exit {done.returncode}), see {log}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--work-home", type=Path, default=WORK_HOME)
    parser.add_argument("--report-only", action="store_true", help="read the figures of the last run")
    args = parser.parse_args()
    work_home = args.work_home.resolve()

    try:
        if not args.report_only:
            check_tools()
            run_flow(work_home, args.cores)
        figures = collect(work_home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Stock OpenROAD flow on the sinc3 decimator, then OpenSTA on the routed layout at the slow and fast corners."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/sinc3.sdc"
CORNERS = ("slow", "fast")
THREADS = 2

# One session a corner, so that no figure mixes the two Liberty views. rst_n is asynchronous and has no input
# delay on purpose, so check_setup leaves that one test out.
STA_SCRIPT = """
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"
puts "figure antenna_violations [check_antennas]"

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "figure area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts "figure cells $cells"
"""

STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_violations", "area_um2", "cells")


class FlowError(Exception):
    pass


def parse_sta(text):
    """Figures of one STA session's log; any timing warning, missing or repeated figure fails."""
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise FlowError("timing setup: " + "; ".join(warnings))
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if not match or match[1] not in STA_FIGURES:
            raise FlowError(f"unreadable figure line: {line!r}")
        name, value = match[1], match[2]
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} = {value} means nothing was timed")
        found[name] = number
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise FlowError("missing figures: " + ", ".join(missing))
    return found


def parse_route_metrics(text):
    """Detailed-route DRC count from the flow's route metrics."""
    try:
        count = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error!r}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route DRC count is not a count: {count!r}")
    return count


def combine(corners, drc_count):
    """The printed figures: worst slack over the corners, violations, and the layout's size."""
    if set(corners) != set(CORNERS):
        raise FlowError(f"corners timed: {sorted(corners)}")
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners.values()),
        "violations": drc_count + max(int(corner["antenna_violations"]) for corner in corners.values()),
        "area_um2": corners["slow"]["area_um2"],
        "cells": int(corners["slow"]["cells"]),
    }


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed ({done.returncode}), see {log}")


def make(work, *targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", *targets]
    run(command, log)
    return Path(log).read_text()


def liberty(work, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    text = make(work, f"print-{variable}", log=work / f"{corner}_liberty.log")
    match = re.search(rf"^{variable}: (\S+)\s*$", text, re.MULTILINE)
    if not match or not Path(match[1]).is_file():
        raise FlowError(f"{variable} names no single Liberty file")
    return match[1]


def main():
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    if work == Path(os.environ["FLOW_HOME"]).resolve() or Path(os.environ["FLOW_HOME"]).resolve() in work.parents:
        raise FlowError("the build folder must lie outside FLOW_HOME")

    # fresh build, so that make reuses nothing from an earlier RTL or SDC
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make(work, log=work / "flow.log")

    results = work / "results/sky130hd/sinc3/base"
    route_metrics = work / "logs/sky130hd/sinc3/base/5_2_route.json"
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds", route_metrics):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    script = work / "sta.tcl"
    script.write_text(STA_SCRIPT)
    corners = {}
    for corner in CORNERS:
        session = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_LIBERTY=liberty(work, corner),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)], log, env=session)
        corners[corner] = parse_sta(log.read_text())

    figures = combine(corners, parse_route_metrics(route_metrics.read_text()))
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"violations = {figures['violations']}")
    print(f"area_um2 = {figures['area_um2']:.0f}")
    print(f"cells = {figures['cells']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

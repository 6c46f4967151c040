import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def session(setup=8.5, hold=0.25, antenna=0, area=23612.6, cells=1143, extra=""):
    return (
        "[INFO ODB-0227] LEF file: merged.lef\n"
        "Startpoint: q (input port clocked by clk)\n"
        f"{extra}"
        f"figure setup_slack_ns {setup}\n"
        f"figure hold_slack_ns {hold}\n"
        "[INFO ANT-0002] Found 0 net violations.\n"
        f"figure antenna_violations {antenna}\n"
        f"figure area_um2 {area}\n"
        f"figure cells {cells}\n"
    )


# STA log
def test_session_figures_are_read():
    figures = flow.parse_sta(session(setup=52.6, hold=-0.125, antenna=3))
    assert figures == {"setup_slack_ns": 52.6, "hold_slack_ns": -0.125, "antenna_violations": 3.0,
                       "area_um2": 23612.6, "cells": 1143.0}


@pytest.mark.parametrize("text", [
    session().replace("figure hold_slack_ns 0.25\n", ""),
    session().replace("figure cells 1143", "figure cells"),
    session().replace("figure setup_slack_ns 8.5", "figure setup_slack_ns 8.5ns"),
    session(extra="figure setup_slack_ns 9.0\n"),
    session(setup=1e30),
    session(hold="nan"),
    session(extra="figure max_slew 0.2\n"),
    session(extra="Warning: There is 1 input port missing set_input_delay.\n"),
    "",
])
def test_bad_session_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


# route metrics
def test_route_count_is_read():
    assert flow.parse_route_metrics(json.dumps({"detailedroute__route__drc_errors": 7})) == 7


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors__iter:3": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)


# worst over the corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    tight, loose = order
    corners = {tight: flow.parse_sta(session(setup=3.0, hold=0.5, antenna=2)),
               loose: flow.parse_sta(session(setup=40.0, hold=-0.2, antenna=1))}
    figures = flow.combine(corners, drc_count=3)
    assert figures["setup_slack_ns"] == 3.0
    assert figures["hold_slack_ns"] == -0.2
    assert figures["violations"] == 5
    assert figures["area_um2"] == 23612.6
    assert figures["cells"] == 1143


def test_one_corner_alone_fails():
    with pytest.raises(flow.FlowError):
        flow.combine({"slow": flow.parse_sta(session())}, drc_count=0)


# whole script
def test_failed_flow_prints_no_figure(tmp_path):
    empty_flow = tmp_path / "nokit"
    empty_flow.mkdir()
    environment = dict(os.environ, FLOW_HOME=str(empty_flow), PDK_ROOT=str(tmp_path),
                       SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_missing_flow_home_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == ""

import json
import os
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def hursd2():
    return datasheet.read_config(ROOT / "signoff/hursd2.toml", ROOT)


def row(name, **limits):
    return dict(name=name, about=f"{name} row. The reason", figure=f"bench.{name}", unit="mV", **limits)


# Source tags from the decks

def test_tags_follow_the_decks():
    sources = datasheet.bench_sources(hursd2(), ROOT)
    for bench in ("mod", "pd", "pm1", "pm2", "noise1", "offset1", "bias_start", "comp", "dacdrv"):
        assert sources[bench] == "extracted cells", bench
    assert sources["decim"] == "logic simulation"
    assert sources["decim_flow"] == "routed layout"
    assert sources["model"] == "model"
    assert sources["mod.density_gap"] == "model and extracted cells"
    core = datasheet.read_config(ROOT / "signoff/core.toml", ROOT)
    assert set(datasheet.bench_sources(core, ROOT).values()) == {"extracted"}


def test_tag_through_an_include_and_not_a_comment(tmp_path):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog/top.spice").write_text(".subckt top a b\nxi1 a b integ1\n.ends\n")
    (tmp_path / "analog/integ1.spice").write_text(".subckt integ1 a b\nxota a b ota1\n.ends\n")
    (tmp_path / "rig.inc").write_text("* xcomment a b ota1\nxdut a b top\n")
    (tmp_path / "deep.sp").write_text("deep\n.include rig.inc\n.end\n")
    (tmp_path / "plain.sp").write_text("plain\n* xota a b ota1\nxota a b ota2 $ not ota1\n.end\n")
    config = {"kind": "models", "library": {}, "cell": [{"name": "ota1", "layout": "x.gds"}],
              "bench": [{"name": "deep", "deck": "deep.sp"}, {"name": "plain", "deck": "plain.sp"}]}
    sources = datasheet.bench_sources(config, tmp_path)
    assert sources["deep"] == "extracted cells"
    assert sources["plain"] == "schematic"

    config["bench"].append({"name": "trim", "command": "true"})
    with pytest.raises(DatasheetError, match="trim"):
        datasheet.bench_sources(config, tmp_path)


# Worst value

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    high = [("tt", 1.0), ("ff", 3.0)][::order]
    assert datasheet.worst(row("a", max=5.0), high) == ("ff", 3.0)
    assert datasheet.worst(row("a", min=0.0), high) == ("tt", 1.0)
    bounds = [("lower", -2.46), ("upper", 2.38)][::order]
    assert datasheet.worst(row("a", min=-9.0, max=9.0), bounds) == ("lower", -2.46)
    flipped = [("lower", -2.38), ("upper", 2.46)][::order]
    assert datasheet.worst(row("a", min=-9.0, max=9.0), flipped) == ("upper", 2.46)


def test_table_marks_unmet_stretch_and_pending():
    rows = [row("met", max=5.0), row("missed", min=55.0), row("reach", max=1.0, stretch=True), row("open", max=1.0)]
    values = {"met": [("tt", 4.0)], "missed": [("ss", 54.9)], "reach": [("ff", 2.0)]}
    sources = {"bench": "schematic"}
    reasons = {"hursd2:spec:open": "the bench is not built yet"}
    lines = datasheet.row_table(rows, values, sources, reasons, "hursd2", "abc123").splitlines()
    assert lines[2].endswith("| 4.000 | mV | tt | schematic | abc123 | met |")
    assert lines[3].endswith("| 54.90 | mV | ss | schematic | abc123 | unmet |")
    assert lines[4].endswith("| unmet, stretch |")
    assert "not measured (the bench is not built yet)" in lines[5]
    assert lines[2].startswith("| met row | ≤ 5 mV |")


def test_model_figure_of_a_transistor_bench_names_both():
    rows = [dict(name="gap", about="gap", figure="mod.density_gap", max=0.02),
            dict(name="density", about="density", figure="mod.density_error", max=0.02)]
    values = {"gap": [("tt", 0.0078)], "density": [("tt", 0.0)]}
    sources = {"mod": "schematic", "mod.density_gap": "model and schematic"}
    lines = datasheet.row_table(rows, values, sources, {}, "hursd2", "abc123").splitlines()
    assert "| model and schematic |" in lines[2]
    assert "| schematic |" in lines[3] and "model" not in lines[3]


# values.csv

def test_values_fixture_reads():
    values = datasheet.read_values(CASES / "hursd2_values.csv", hursd2()["spec"])
    assert values["pm_ota1"][2] == ("ff", 72.9927)
    assert datasheet.offset_sigma(values["offset_ota1"]) == pytest.approx(0.8073, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\npm_ota1,tt,76.7,deg\n", "header"),
    ("row,where,value,unit,netlist\npm_ota1,tt,seventy,deg,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\npm_ota9,tt,76.7,deg,schematic\n", "pm_ota9"),
    ("row,where,value,unit,netlist\npm_ota1,tt,76.7,rad,schematic\n", "unit"),
    ("row,where,value,unit,netlist\npm_ota1,tt,76.7\n", "fields"),
    ("", "header"),
])
def test_values_garbled(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, hursd2()["spec"])


def test_values_missing(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        datasheet.read_values(tmp_path / "values.csv", hursd2()["spec"])


# Loop gain

def test_crossover_known_answer():
    # fu/(jf) with a 5 ns delay: unity gain at fu, margin 90 - 360 fu tau
    frequency = np.logspace(5, 9, 161)
    fu = 13e6
    magnitude = 20 * np.log10(fu / frequency)
    phase = -90 - 360 * frequency * 5e-9
    unity, phase_margin = datasheet.crossover(frequency, magnitude, phase)
    assert unity == pytest.approx(fu, rel=1e-3)
    assert phase_margin == pytest.approx(90 - 360 * fu * 5e-9, abs=0.3)

    with pytest.raises(DatasheetError, match="never falls"):
        datasheet.crossover(frequency, magnitude - 200, phase)


def test_loop_gain_file(tmp_path):
    frequency, magnitude, phase = datasheet.read_loop_gain(CASES / "pm_loop.dat")
    assert datasheet.crossover(frequency, magnitude, phase) == pytest.approx((1e7, 72.0), rel=1e-6)

    three = tmp_path / "three.dat"
    three.write_text("1e5 40 -90\n" * 20)
    with pytest.raises(DatasheetError, match="4 columns"):
        datasheet.read_loop_gain(three)
    lines = (CASES / "pm_loop.dat").read_text().splitlines()
    skewed = tmp_path / "skewed.dat"
    skewed.write_text("\n".join(lines[:5] + [lines[6].replace("e+05", "e+04", 1)] + lines[6:]) + "\n")
    with pytest.raises(DatasheetError, match="frequency"):
        datasheet.read_loop_gain(skewed)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_loop_gain(tmp_path / "pm_loop.dat")


# Plots

def test_plots(tmp_path):
    datasheet.plot_spectrum(CASES / "spectrum.csv", tmp_path / "spectrum.png", "test")
    datasheet.plot_sndr(CASES / "sweep.csv", tmp_path / "sndr.png", "test", 74.0)
    unity, phase_margin = datasheet.plot_loop_gain(CASES / "pm_loop.dat", tmp_path / "loop.png", "test")
    assert phase_margin == pytest.approx(72.0, abs=1e-6)
    for name in ("spectrum.png", "sndr.png", "loop.png"):
        size = (tmp_path / name).stat().st_size
        assert 5_000 < size < 100_000, name


def test_plot_inputs_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError, match="spectrum.csv is missing"):
        datasheet.plot_spectrum(tmp_path / "spectrum.csv", tmp_path / "out.png", "test")
    swapped = tmp_path / "sweep.csv"
    swapped.write_text("sndr_db,amplitude_dbfs\n70,-6\n20,-60\n40,-40\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.plot_sndr(swapped, tmp_path / "out.png", "test", 74.0)
    bad = tmp_path / "bad.csv"
    bad.write_text("amplitude_dbfs,sndr_db\n-6,70\n-20,nan\n-40,40\n")
    with pytest.raises(DatasheetError, match="bad.csv:3"):
        datasheet.plot_sndr(bad, tmp_path / "out.png", "test", 74.0)


# Area

def test_device_area(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a b\nxm1 a b a b sky130_fd_pr__nfet_01v8 w=2 l=3 ad=1 as=1 pd=1 ps=1\n"
                    "xr1 a b b sky130_fd_pr__res_high_po w=1 l=245.15\nxsub a b other\n.ends\n")
    assert datasheet.device_area(cell) == pytest.approx(251.15)
    cell.write_text("xr1 a b b sky130_fd_pr__res_high_po w=1\n")
    with pytest.raises(DatasheetError, match="w and l"):
        datasheet.device_area(cell)


def test_area_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("setup_slack_ns = 7.758\narea_um2 = 17537\ncells = 1145\n")
    assert datasheet.read_area_figure(log) == 17537
    log.write_text("area_um2 = 17537\narea_um2 = 17000\n")
    with pytest.raises(DatasheetError, match="2 area_um2"):
        datasheet.read_area_figure(log)


# Whole datasheet

CORNER_LOGS = {
    "pm1": {"dm_deg": 76.7, "cm_deg": 67.0, "ugf_mhz": 25.0, "iota_ua": 166.0, "ibias_ua": 5.07},
    "pm2": {"dm_deg": 80.8, "cm_deg": 78.3, "iota_ua": 100.0},
    "noise1": {"in_uv": 17.3},
    "comp": {"decision_ns": 2.47, "kickback_mv": 0.93},
    "dacdrv": {"edge_skew_ns": 0.012, "charge_skew_ns": 0.069, "duty_skew_ns": 0.002},
    "pd": {"idd_ua": 0.0017},
}
PD_INPUT_UA = {"ss": 1.0, "tt": 1.2, "ff": 1.5}


def signoff_tree(build, sndr=True):
    """A build folder as make signoff leaves it, from the fixtures and a few made-up logs."""
    signoff = build / "signoff"
    signoff.mkdir(parents=True)
    (signoff / "run.txt").write_text("commit abc1234\ndate 2026-01-01 00:00 UTC\ncommand make signoff\n")
    os.utime(signoff / "run.txt", (1, 1))
    for name in datasheet.CONFIGS:
        (signoff / name / "spec").mkdir(parents=True)
        shutil.copy(CASES / f"{name}_values.csv", signoff / name / "spec/values.csv")
    spec = signoff / "hursd2/spec"
    if sndr:
        with (spec / "values.csv").open("a") as stream:
            stream.write("sndr,tt,77.0,dB,schematic\nsndr,ss,75.5,dB,schematic\n")
        (spec / "model/ss").mkdir(parents=True)
        shutil.copy(CASES / "spectrum.csv", spec / "model/ss/spectrum.csv")
        shutil.copy(CASES / "sweep.csv", spec / "model/ss/sweep.csv")
    for bench, figures in CORNER_LOGS.items():
        for corner in datasheet.CORNERS:
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value}" for name, value in figures.items()]
            if bench == "pd":
                lines.append(f"iin_ua = {PD_INPUT_UA[corner]}")
            (folder / "run.log").write_text("\n".join(["Circuit: made up"] + lines) + "\n")
    (spec / "noise1/tt/post.log").write_text("ota1_nv = 25.9\n")
    (spec / "noise1/ss/post.log").write_text("ota1_nv = 25.7\n")
    (spec / "noise1/ff/post.log").write_text("ota1_nv = 25.3\n")
    shutil.copy(CASES / "pm_loop.dat", spec / "pm1/tt/pm_loop.dat")
    (spec / "decim_flow/tt").mkdir(parents=True)
    (spec / "decim_flow/tt/command.log").write_text("area_um2 = 17537\n")
    areas = {"ota1": 43738.76, "ota2": 25490.0, "rnet1": 42561.843, "rnet2": 41024.0, "comp": 2500.0}
    core = tomllib.loads((ROOT / "signoff/core.toml").read_text())
    areas.update({cell: 1000.0 for cell in datasheet.drawn_cells(core) if cell not in areas})
    (signoff / "core/report.json").write_text(json.dumps({"figures": {f"{cell}.area_um2": area
                                                                      for cell, area in areas.items()}}))
    (signoff / "top/report.json").write_text(json.dumps({"figures": {"mod2.area_um2": 232133.0}}))
    for corner, (average, peak, charge) in TOP_CURRENTS.items():
        folder = signoff / f"top/spec/mod/{corner}_vin_fs_0.5"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"density = 0.507812\nsupply_ma = {average}\npeak_supply_ma = {peak}\n"
                                            f"edge_charge_pc = {charge}\n")
    return signoff


TOP_CURRENTS = {"ss": (0.21, 4.1, 1.9), "tt": (0.296, 5.71, 2.26), "ff": (0.419, 7.75, 2.75)}


def test_whole_datasheet(tmp_path):
    signoff_tree(tmp_path / "build")
    datasheet.build(ROOT, tmp_path / "build", tmp_path / "doc")
    text = (tmp_path / "doc/datasheet.md").read_text()
    assert text.splitlines()[0].startswith("Generated by `make datasheet` from the sign-off run of commit abc1234")
    assert "estimate from .noise" in text
    assert "| 75.50 | dB | ss | model | abc1234 | met |" in text
    assert "| 72.99 | deg | ff | extracted cells | abc1234 | met |" in text
    assert "| 78.66 | deg | ff | extracted cells | abc1234 | met |" in text
    assert "| ota1 | 43,739 | drawn" in text
    assert "| sinc3 decimator | 17,537 |" in text
    # 0.24 V over 1.5 uA is 160 kohm at ff, which is 160 * 160 / 224 = 114 kohm running
    assert "240, 200 and 160 kohm at ss, tt and ff" in text
    assert "about 114 to 171 kohm from ff to ss" in text
    # rows with no value in the fixture print as not measured; their reason comes from the live pending list
    assert "not measured" in text
    for name in ("model_spectrum.png", "model_sndr.png", "ota1_loop_gain.png"):
        assert (tmp_path / "doc" / name).is_file()


def test_decoupling_known_answer(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top vdd vss a\nxc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20\n"
                       "xc2 vss vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ either way round\n"
                       "xc3 a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n.ends\n")
    # tt: 2.0 fF/um2 over 225 um2 and 0.19 fF/um over 80 um of edge
    assert datasheet.decoupling_pf(netlist, "tt") == (2, pytest.approx((2.0 * 225 + 0.19 * 80) / 1000))
    assert datasheet.decoupling_pf(netlist, "ff")[1] == pytest.approx((1.778 * 225 + 0.03 * 80) / 1000)
    assert datasheet.decoupling_pf(netlist, "ss")[1] > datasheet.decoupling_pf(netlist, "tt")[1]


@pytest.mark.parametrize("text, message", [
    ("xc1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=10\n", "no w and l"),
    ("xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n", "no sky130_fd_pr__cap_mim_m3_1 between vdd and vss"),
])
def test_decoupling_garbled(tmp_path, text, message):
    netlist = tmp_path / "top.spice"
    netlist.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.decoupling_pf(netlist)


def test_top_table_takes_each_corner_its_own(tmp_path):
    signoff = signoff_tree(tmp_path / "build")
    table = datasheet.top_table(signoff / "top", ROOT / "analog/mod2.spice", "abc1234")
    assert "| Area of mod2, the drawn modulator (um2) | | 232,133 |" in table
    assert "| 0.210 | 0.296 | 0.419 |" in table
    assert "| 1.90 | 2.26 | 2.75 |" in table
    assert "| 76.4 | 68.3 | 60.6 |" in table
    # droop is the corner's charge over the corner's decoupling, so it rises from ss to ff here
    droop = next(line for line in table.splitlines() if line.startswith("| Supply droop"))
    values = [float(cell) for cell in droop.split("|")[2:5]]
    assert values[0] < values[1] < values[2]


def test_top_table_missing_figure_fails(tmp_path):
    signoff = signoff_tree(tmp_path / "build")
    (signoff / "top/spec/mod/ff_vin_fs_0.5/command.log").write_text("supply_ma = 0.4\n")
    with pytest.raises(DatasheetError, match="peak_supply_ma, edge_charge_pc"):
        datasheet.top_table(signoff / "top", ROOT / "analog/mod2.spice", "abc1234")


def test_missing_model_names_the_file(tmp_path):
    signoff_tree(tmp_path / "build", sndr=False)
    with pytest.raises(DatasheetError, match=r"model/<corner>/spectrum.csv"):
        datasheet.build(ROOT, tmp_path / "build", tmp_path / "doc")
    assert not (tmp_path / "doc/datasheet.md").exists()


def test_missing_spectrum_names_the_file(tmp_path):
    signoff = signoff_tree(tmp_path / "build")
    (signoff / "hursd2/spec/model/ss/spectrum.csv").unlink()
    with pytest.raises(DatasheetError, match=r"model/ss/spectrum.csv is missing"):
        datasheet.build(ROOT, tmp_path / "build", tmp_path / "doc")


def test_input_older_than_the_run_fails(tmp_path):
    signoff = signoff_tree(tmp_path / "build")
    os.utime(signoff / "run.txt", (100, 100))
    os.utime(signoff / "core/spec/values.csv", (99, 99))
    with pytest.raises(DatasheetError, match="core/spec/values.csv is older"):
        datasheet.build(ROOT, tmp_path / "build", tmp_path / "doc")


@pytest.mark.parametrize("text", ["", "commit abc\ndate today\n", "commit abc\ncommit def\ndate x\ncommand y\n",
                                  "commit abc\ndate today\ncommand\n"])
def test_run_record_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_run(path)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_run(tmp_path / "none.txt")


SINE_RECORD = """Generated by `make sine` (scripts/sine_compare.py) on commit 1a2b3c4. Do not edit by hand.

| Figure | Transistors | Model | Difference |
|---|---|---|---|
| sndr_db | 77.00 | 79.00 | +2.00 |
"""


def test_sine_record_names_its_run(tmp_path):
    path = tmp_path / "sine_compare.md"
    path.write_text(SINE_RECORD)
    text = datasheet.sine_record(path)
    assert text.startswith("| Figure |") and "| sndr_db | 77.00 |" in text
    assert text.endswith("Recorded by `make sine` on commit 1a2b3c4, outside CI.")


@pytest.mark.parametrize("text", ["", SINE_RECORD.replace("make sine", "make model"),
                                  SINE_RECORD.replace("| sndr_db |", "| snr_db |")])
def test_sine_record_garbled(tmp_path, text):
    path = tmp_path / "sine_compare.md"
    path.write_text(text)
    with pytest.raises(DatasheetError, match="not a record"):
        datasheet.sine_record(path)


def test_sine_record_missing(tmp_path):
    with pytest.raises(DatasheetError, match="make sine"):
        datasheet.sine_record(tmp_path / "sine_compare.md")

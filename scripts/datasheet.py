#!/usr/bin/env python3
"""doc/datasheet.md and its plots, from the tables and run folders of the last `make signoff`."""
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import string
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

CONFIGS = ("hursd2", "crossing", "core", "top")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("ss", "tt", "ff")
BAND_HZ = 20e3
SNDR_AMPLITUDE_DBFS = -6.0

# Command benches hold no deck to read, so their source is written here, or read from the deck they run.
COMMAND_SOURCES = {
    "model": "model",
    "decim": "logic simulation",
    "decim_reset": "logic simulation",
    "decim_flow": "routed layout",
}
COMMAND_DECKS = {"mod": "benches/mod.sp"}

# Figures of a bench that come from the model beside its transistors
MODEL_FIGURES = {"mod.density_gap"}

# Per-corner figures printed by the benches: label, bench, figures joined by " / "
CORNER_FIGURES = [
    ("OTA1 phase margin, differential / common mode (deg)", "pm1", ("dm_deg", "cm_deg")),
    ("OTA1 unity-gain frequency in its integrator (MHz)", "pm1", ("ugf_mhz",)),
    ("OTA1 supply current (uA)", "pm1", ("iota_ua",)),
    ("OTA2 phase margin, differential / common mode (deg)", "pm2", ("dm_deg", "cm_deg")),
    ("OTA2 supply current (uA)", "pm2", ("iota_ua",)),
    ("Input noise, 20 Hz to 20 kHz, flicker included, .noise estimate (uV rms)", "noise1", ("in_uv",)),
    ("OTA1 noise at its input, averaged over the band, .noise estimate (nV/rtHz)", "noise1", ("ota1_nv",)),
    ("Bias output current (uA)", "pm1", ("ibias_ua",)),
    ("Comparator decision time, 1 mV input (ns)", "comp", ("decision_ns",)),
    ("Comparator kickback on x2 (mV)", "comp", ("kickback_mv",)),
    ("DAC pulse edge error (ns)", "dacdrv", ("edge_skew_ns",)),
    ("DAC1 charge width against the clock low time (ns)", "dacdrv", ("charge_skew_ns",)),
    ("Clock low-time change through the buffer (ns)", "dacdrv", ("duty_skew_ns",)),
    ("Power-down supply current (uA)", "pd", ("idd_ua",)),
    ("Input current in power-down, 0.3 of full scale (uA)", "pd", ("iin_ua",)),
]

# Input impedance, from the power-down input current at 0.3 of full scale
PD_INPUT_V = 0.24
RUNNING_KOHM = 160.0
PD_NOMINAL_KOHM = 224.0

# An undrawn cell's area is estimated from its device area and the drawn cell most like it.
ESTIMATE_LIKE = {"dacdrv": "comp", "clkbuf": "comp", "wake": "comp"}
ESTIMATE_DEFAULT = "ota1"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
# The kit's MIM capacitance (sky130 cap_mim_m3_1: camimc in fF/um2, cpmimc in fF/um) at each corner's cap
# setting in signoff/top.toml: high at ss, typical at tt, low at ff
MIM_CAP = {"ss": (2.231, 0.35), "tt": (2.00, 0.19), "ff": (1.778, 0.03)}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# the top-level rows' input, whose run folders hold the supply currents
TOP_VIN_FS = 0.5


class DatasheetError(Exception):
    pass


# Configurations

def read_config(path, root):
    """A signoff configuration with its includes, each [[spec]] row tagged with the file that holds it."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"kind": data.get("kind"), "spec": [], "bench": [], "cell": [], "library": dict(data.get("library", {}))}
    for row in data.get("spec", []):
        merged["spec"].append(dict(row, source_file=path.name))
    merged["bench"] += data.get("bench", [])
    merged["cell"] += data.get("cell", [])

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        part = read_config(Path(root) / include, root)
        merged["kind"] = merged["kind"] or part["kind"]
        merged["spec"] += part["spec"]
        merged["bench"] += part["bench"]
        merged["cell"] += part["cell"]
        for key, value in part["library"].items():
            merged["library"].setdefault(key, value)
    return merged


def drawn_cells(config):
    if config["library"].get("layout"):
        return set(config["library"].get("cells", []))
    return {cell["name"] for cell in config["cell"] if cell.get("layout")}


def read_pending(path):
    """Reasons from signoff/pending, by key (NAME:CHECK:ITEM, with * allowed)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    reasons = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        reasons[parts[0]] = parts[1].strip()
    return reasons


def pending_reason(reasons, config_name, row_name):
    for key, reason in reasons.items():
        if fnmatch.fnmatchcase(f"{config_name}:spec:{row_name}", key):
            return reason
    return None


# Source of each figure, from the decks

def _spice_lines(path):
    """Logical lines of a SPICE file: comments dropped, continuation lines joined, .control blocks left out."""
    lines = []
    in_control = False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".control"):
            in_control = True
            continue
        if stripped.lower().startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _instance_model(line):
    names = [token for token in line.split()[1:] if "=" not in token]
    return names[-1].lower() if names else None


def read_spice(path, seen=None):
    """Top-level instances and subcircuit bodies of a SPICE file and everything it includes."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return set(), {}
    seen.add(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")

    top, subcircuits, current = set(), {}, None
    for line in _spice_lines(path):
        word = line.split()[0].lower()
        if word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            inner_top, inner_subcircuits = read_spice(path.parent / name, seen)
            top |= inner_top
            subcircuits.update(inner_subcircuits)
        elif word == ".subckt":
            current = line.split()[1].lower()
            subcircuits[current] = set()
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            model = _instance_model(line)
            if model:
                (subcircuits[current] if current else top).add(model)
    return top, subcircuits


def cell_library(analog_dir):
    subcircuits = {}
    for path in sorted(Path(analog_dir).glob("*.spice")):
        subcircuits.update(read_spice(path)[1])
    return subcircuits


def holds(instances, subcircuits, drawn, seen=None):
    """True when any instance is a drawn cell or a subcircuit that holds one."""
    seen = set() if seen is None else seen
    for name in instances:
        if name in drawn:
            return True
        if name in subcircuits and name not in seen:
            seen.add(name)
            if holds(subcircuits[name], subcircuits, drawn, seen):
                return True
    return False


def bench_sources(config, root):
    """Source tag of every bench a configuration names, and of the command benches it may name later."""
    if config["kind"] == "analog":
        return {bench["name"]: "extracted" for bench in config["bench"]}
    drawn = {name.lower() for name in drawn_cells(config)}
    library = cell_library(Path(root) / "analog")
    sources = dict(COMMAND_SOURCES)
    for bench in config["bench"]:
        deck = bench.get("deck", COMMAND_DECKS.get(bench["name"]))
        if deck:
            top, subcircuits = read_spice(Path(root) / deck)
            known = dict(library, **subcircuits)
            sources[bench["name"]] = "extracted cells" if holds(top, known, drawn) else "schematic"
        elif bench["name"] not in COMMAND_SOURCES:
            raise DatasheetError(f"command bench {bench['name']} has no source in COMMAND_SOURCES")
    for figure in MODEL_FIGURES:
        bench = figure.split(".")[0]
        if bench in sources:
            sources[figure] = f"model and {sources[bench]}"
    return sources


# Values

def read_values(path, rows):
    """values.csv by row name, each a list of (where, value), checked against the rows' names and units."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; has `make signoff` run?")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
        for number, record in enumerate(reader, 2):
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(record)} fields")
            name, where, text, unit, _ = record
            if name not in units:
                raise DatasheetError(f"{path}:{number}: no row named {name!r} in the configuration")
            if unit != units[name]:
                raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row's is {units[name]!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text!r}")
            values.setdefault(name, []).append((where, value))
    return values


def margin(row, value):
    """Distance to the nearer limit, negative when the limit is missed."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(margins)


def worst(row, values):
    """The (where, value) with the least margin; the first one on a tie."""
    if not values:
        raise DatasheetError(f"row {row['name']} has no values")
    return min(values, key=lambda item: margin(row, item[1]))


def format_number(value, digits=4):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def format_limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"≥ {row['min']:g}")
    else:
        parts.append(f"≤ {row['max']:g}")
    return " ".join(parts + ([unit] if unit else []))


def describe(row):
    """The row's first sentence; the rest of its about is the reason behind the limit."""
    return row.get("about", row["name"]).split(". ")[0].rstrip(".")


def row_table(rows, values, sources, reasons, config_name, run):
    lines = ["| Row | Limit | Worst | Unit | Where | Source | Run | Status |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in sources:
            raise DatasheetError(f"row {row['name']}: bench {bench} is neither a deck nor a known command bench")
        unit = row.get("unit", "")
        if row["name"] in values:
            where, value = worst(row, values[row["name"]])
            shown = format_number(value)
            status = "met" if margin(row, value) >= 0 else "unmet"
        else:
            reason = pending_reason(reasons, config_name, row["name"])
            shown, where, status = "not measured" + (f" ({reason})" if reason else ""), "", "not measured"
        if row.get("stretch"):
            status += ", stretch"
        source = sources.get(row["figure"], sources[bench])
        lines.append(f"| {describe(row)} | {format_limit(row)} | {shown} | {unit} | {where} | {source} "
                     f"| {run} | {status} |")
    return "\n".join(lines)


# Run logs

def run_figures(folder, names=("run.log", "post.log")):
    """Every "name = number" line of a run folder's logs (a deck's run.log and post.log, or a command's log)."""
    folder = Path(folder)
    logs = [folder / name for name in names if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}/{names[0]} is missing")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise DatasheetError(f"{log}: {line.strip()!r} is not a number") from None
    return figures


def corner_table(spec_dir, sources, run):
    lines = ["| Figure | ss | tt | ff | Bench | Source | Run |", "|---|---|---|---|---|---|---|"]
    for label, bench, names in CORNER_FIGURES:
        cells = []
        for corner in CORNERS:
            folder = Path(spec_dir) / bench / corner
            figures = run_figures(folder)
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"{folder}: no {', '.join(missing)} in its logs")
            cells.append(" / ".join(format_number(figures[name], 3) for name in names))
        lines.append(f"| {label} | {' | '.join(cells)} | `{bench}` | {sources[bench]} | {run} |")
    return "\n".join(lines)


def offset_sigma(values):
    """Sigma of a 3sigma row, whose two values are the mean less and plus three sigma."""
    if len(values) != 2:
        raise DatasheetError(f"offset_ota1 has {len(values)} values, expected the two 3 sigma bounds")
    low, high = sorted(value for _, value in values)
    return (high - low) / 6


def impedances(spec_dir):
    """Power-down and running input impedance at each corner, from pd's input current."""
    powered_down, running = {}, {}
    for corner in CORNERS:
        folder = Path(spec_dir) / "pd" / corner
        figures = run_figures(folder)
        if "iin_ua" not in figures:
            raise DatasheetError(f"{folder}: no iin_ua in its logs")
        if figures["iin_ua"] <= 0:
            raise DatasheetError(f"{folder}: iin_ua = {figures['iin_ua']}, so no impedance")
        powered_down[corner] = PD_INPUT_V / figures["iin_ua"] * 1e3
        running[corner] = RUNNING_KOHM * powered_down[corner] / PD_NOMINAL_KOHM
    return powered_down, running


# Area

def device_area(path):
    """Sum of W times L over a cell's kit devices, in um2."""
    total = 0.0
    for line in _spice_lines(path):
        if not line.lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        parameters = dict(re.findall(r"(\w+)=(\S+)", line))
        try:
            total += float(parameters["w"]) * float(parameters["l"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: no numeric w and l in {line!r}") from None
    return total


def read_area_figure(log, name="area_um2"):
    log = Path(log)
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = [match[1] for match in re.finditer(rf"^{name} = (\S+)\s*$", log.read_text(), re.MULTILINE)]
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} {name} lines, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[0]!r}") from None


def area_table(core_report, flow_log, config, root, run):
    report_path = Path(core_report)
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing")
    figures = json.loads(report_path.read_text()).get("figures", {})
    drawn = sorted(drawn_cells(config))
    measured = {}
    for cell in drawn:
        key = f"{cell}.area_um2"
        if not isinstance(figures.get(key), (int, float)) or figures[key] <= 0:
            raise DatasheetError(f"{report_path}: no {key}")
        measured[cell] = figures[key]

    lines = ["| Block | Area (um2) | Source | Run |", "|---|---|---|---|"]
    for cell in drawn:
        lines.append(f"| {cell} | {measured[cell]:,.0f} | drawn, LVS of signoff/core.toml | {run} |")
    decimator = read_area_figure(flow_log)
    lines.append(f"| sinc3 decimator | {decimator:,.0f} | core area of the routed layout (`decim_flow`) | {run} |")

    analog = Path(root) / "analog"
    ratios = {cell: measured[cell] / device_area(analog / f"{cell}.spice") for cell in drawn}
    estimated = 0.0
    for cell in config["library"]["cells"]:
        if cell in measured:
            continue
        like = ESTIMATE_LIKE.get(cell, ESTIMATE_DEFAULT)
        area = device_area(analog / f"{cell}.spice") * ratios[like]
        estimated += area
        lines.append(f"| {cell} | {area:,.0f} | estimate, device area times {ratios[like]:.1f} ({like}) | |")
    total = sum(measured.values()) + decimator + estimated
    if len(measured) == len(config["library"]["cells"]):
        lines.append(f"| Total | {total:,.0f} | drawn and routed, without the wiring between blocks | |")
        return "\n".join(lines), "The total leaves out the wiring between blocks."
    lines.append(f"| Total | {total:,.0f} | drawn, routed and estimated together | |")

    note = ("An undrawn block is estimated as the sum of W times L over its transistors, resistors and capacitors, "
            "multiplied by the ratio of drawn area to that sum in the drawn cell most like it "
            f"({', '.join(f'{cell} {ratios[cell]:.1f}' for cell in drawn)}). "
            "The small-device blocks (dacdrv, clkbuf and wake) take the comparator's ratio, "
            "because their contacts, wells and spacing outweigh their gates as its do. "
            "The estimate leaves out the wiring between blocks.")
    return "\n".join(lines), note


def decoupling_pf(path, corner="tt"):
    """Number and capacitance (pF) at a corner of the MIMs between vdd and vss in a netlist."""
    per_um2, per_um = MIM_CAP[corner]
    count, total_ff = 0, 0.0
    for line in _spice_lines(path):
        words = line.split()
        if len(words) < 4 or words[3].lower() != MIM_MODEL or {words[1], words[2]} != {"vdd", "vss"}:
            continue
        size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        try:
            w, l = float(size["w"]), float(size["l"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: {words[0]} has no w and l") from None
        count += 1
        total_ff += per_um2 * w * l + per_um * 2 * (w + l)
    if not count:
        raise DatasheetError(f"{path}: no {MIM_MODEL} between vdd and vss")
    return count, total_ff / 1000


def top_table(top_dir, netlist, run):
    """The whole modulator: mod2's area, its supply current at each corner, and its decoupling."""
    top_dir = Path(top_dir)
    report_path = top_dir / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing")
    area = json.loads(report_path.read_text()).get("figures", {}).get("mod2.area_um2")
    if not isinstance(area, (int, float)) or area <= 0:
        raise DatasheetError(f"{report_path}: no mod2.area_um2")
    currents = {}
    for corner in CORNERS:
        folder = top_dir / "spec" / "mod" / f"{corner}_vin_fs_{TOP_VIN_FS}"
        figures = run_figures(folder, names=("command.log",))
        missing = [name for name in ("supply_ma", "peak_supply_ma", "edge_charge_pc") if name not in figures]
        if missing:
            raise DatasheetError(f"{folder}: no {', '.join(missing)} in its log")
        currents[corner] = figures
    decoupling = {corner: decoupling_pf(netlist, corner) for corner in CORNERS}
    lines = ["| Figure | ss | tt | ff | Source | Run |", "|---|---|---|---|---|---|",
             f"| Area of mod2, the drawn modulator (um2) | | {area:,.0f} | | LVS of signoff/top.toml | {run} |"]
    source = f"`mod` on mod2 extracted whole, {TOP_VIN_FS:+} of full scale"
    for label, name in (("Supply current, average over the density window (mA)", "supply_ma"),
                        ("Supply current, largest sample at a clock edge (mA)", "peak_supply_ma"),
                        ("Charge drawn above the average at a rising clock edge, largest (pC)", "edge_charge_pc")):
        cells = " | ".join(format_number(currents[corner][name], 3) for corner in CORNERS)
        lines.append(f"| {label} | {cells} | {source} | {run} |")
    count = decoupling["tt"][0]
    cells = " | ".join(format_number(decoupling[corner][1], 3) for corner in CORNERS)
    lines.append(f"| Decoupling between vdd and vss, {count} MIMs (pF) | {cells} | "
                 f"{Path(netlist).name}, which LVS matches to the layout, at the corner's MIM capacitance | {run} |")
    droop = " | ".join(format_number(currents[corner]["edge_charge_pc"] / decoupling[corner][1] * 1e3, 3)
                       for corner in CORNERS)
    lines.append(f"| Supply droop at that edge if the supply pins give none of its charge (mV) | {droop} | "
                 f"edge charge over decoupling | {run} |")
    return "\n".join(lines)


# Plots

def read_columns(path, names, count=None):
    """Named CSV columns as float arrays; a missing file, a wrong header or a bad number fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or [field.strip() for field in header] != list(names):
            raise DatasheetError(f"{path}: header {header}, expected {list(names)}")
        rows = []
        for number, record in enumerate(reader, 2):
            try:
                numbers = [float(field) for field in record]
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number in {record}") from None
            if len(numbers) != len(names) or not all(math.isfinite(value) for value in numbers):
                raise DatasheetError(f"{path}:{number}: {record}")
            rows.append(numbers)
    if len(rows) < (count or 2):
        raise DatasheetError(f"{path}: {len(rows)} data lines")
    return np.array(rows).T


def read_loop_gain(path):
    """Frequency, magnitude (dB) and phase (deg) from wrdata, which repeats the frequency before each vector."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise DatasheetError(f"{path}: {data.shape[0]} lines of {data.shape[1]} columns, expected 4 columns")
    if not np.array_equal(data[:, 0], data[:, 2]) or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: the frequency columns differ or do not rise")
    return data[:, 0], data[:, 1], data[:, 3]


def crossover(frequency, magnitude_db, phase_deg):
    """The last fall of the loop gain through 0 dB, interpolated in log frequency, and the phase margin there."""
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(falls) == 0:
        raise DatasheetError("the loop gain never falls through 0 dB")
    index = falls[-1]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, 180.0 + phase


def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 2.2 + 1.6 * rows), sharex=True, squeeze=False)
    return pyplot, figure, axes[:, 0]


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def plot_spectrum(csv_path, png_path, label):
    frequency, power = read_columns(csv_path, ("frequency_hz", "power_dbfs"), count=16)
    if np.any(frequency < 0):
        raise DatasheetError(f"{csv_path}: negative frequency")
    shown = frequency > 0   # the DC bin has no place on a log axis
    pyplot, figure, (axis,) = _figure()
    axis.semilogx(frequency[shown], power[shown], linewidth=0.6)
    axis.axvline(BAND_HZ, color="tab:red", linestyle="--", linewidth=0.8, label="band edge, 20 kHz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(f"Model output spectrum at {SNDR_AMPLITUDE_DBFS:g} dBFS, {label}", fontsize=10)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    _save(pyplot, figure, png_path)


def plot_sndr(csv_path, png_path, label, limit_db):
    amplitude, sndr = read_columns(csv_path, ("amplitude_dbfs", "sndr_db"), count=3)
    order = np.argsort(amplitude)
    pyplot, figure, (axis,) = _figure()
    axis.plot(amplitude[order], sndr[order], marker="o", markersize=3, linewidth=0.8)
    axis.axhline(limit_db, color="tab:red", linestyle="--", linewidth=0.8, label=f"specification, {limit_db:g} dB")
    axis.axvline(SNDR_AMPLITUDE_DBFS, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 20 kHz (dB)")
    axis.set_title(f"Model SNDR against amplitude, {label}", fontsize=10)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, linewidth=0.3)
    _save(pyplot, figure, png_path)


def plot_loop_gain(dat_path, png_path, label):
    frequency, magnitude, phase = read_loop_gain(dat_path)
    unity_hz, phase_margin = crossover(frequency, magnitude, phase)
    pyplot, figure, (top, bottom) = _figure(rows=2)
    top.semilogx(frequency, magnitude, linewidth=0.9)
    top.axhline(0, color="gray", linewidth=0.6)
    top.set_ylabel("Magnitude (dB)")
    top.set_title(f"OTA1 differential loop gain, {label}", fontsize=10)
    bottom.semilogx(frequency, phase, linewidth=0.9)
    bottom.axhline(-180, color="gray", linewidth=0.6)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(unity_hz, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    bottom.annotate(f"{phase_margin:.1f} deg margin at {unity_hz / 1e6:.1f} MHz", (unity_hz, phase_margin - 180),
                    xytext=(8, 8), textcoords="offset points", fontsize=8)
    _save(pyplot, figure, png_path)
    return unity_hz, phase_margin


# Run record

def read_run(path):
    """commit, date and command from build/signoff/run.txt."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; `make signoff` writes it before its runs")
    run = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split(None, 1)
        if len(parts) != 2 or parts[0] not in ("commit", "date", "command") or parts[0] in run:
            raise DatasheetError(f"{path}:{number}: unreadable line {line!r}")
        run[parts[0]] = parts[1].strip()
    if set(run) != {"commit", "date", "command"}:
        raise DatasheetError(f"{path}: expected commit, date and command lines")
    return run


def check_after_run(paths, run_path):
    """Every input must be newer than run.txt, so that all of them come from the run it names."""
    start = Path(run_path).stat().st_mtime
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        if path.stat().st_mtime < start:
            raise DatasheetError(f"{path} is older than {run_path}, so it is not from that run")


def sine_record(path):
    """The committed record of `make sine`, its generator line turned into the run it names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; `make sine` writes it")
    text = path.read_text()
    lines = text.splitlines()
    match = re.fullmatch(r"Generated by `make sine` \(scripts/sine_compare\.py\) on commit (\S+)\. Do not edit by hand\.",
                         lines[0] if lines else "")
    if not match or "| sndr_db |" not in text:
        raise DatasheetError(f"{path} is not a record written by `make sine`")
    return "\n".join(lines[1:]).strip() + f"\n\nRecorded by `make sine` on commit {match[1]}, outside CI."


# Datasheet

def model_folder(spec_dir, values):
    """The model's run folder at the corner with the lowest SNDR."""
    if not values.get("sndr"):
        raise DatasheetError(f"{spec_dir}/values.csv holds no sndr figure, so "
                             f"{spec_dir}/model/<corner>/spectrum.csv and sweep.csv are missing")
    where = min(values["sndr"], key=lambda item: item[1])[0]
    return Path(spec_dir) / "model" / re.sub(r"[ =]", "_", where), where


def build(root, build_dir, out_dir):
    root, build_dir, out_dir = Path(root), Path(build_dir), Path(out_dir)
    signoff_dir = build_dir / "signoff"
    run_path = signoff_dir / "run.txt"
    run = read_run(run_path)
    run_label = run["commit"]
    reasons = read_pending(root / "signoff/pending")

    configs, values, sources = {}, {}, {}
    for name in CONFIGS:
        configs[name] = read_config(root / f"signoff/{name}.toml", root)
        values[name] = read_values(signoff_dir / name / "spec/values.csv", configs[name]["spec"])
        sources[name] = bench_sources(configs[name], root)

    spec_dir = signoff_dir / "hursd2/spec"
    model_dir, model_where = model_folder(spec_dir, values["hursd2"])
    loop_gain = spec_dir / "pm1/tt/pm_loop.dat"
    core_report = signoff_dir / "core/report.json"
    top_dir = signoff_dir / "top"
    flow_log = spec_dir / "decim_flow/tt/command.log"
    inputs = [signoff_dir / name / "spec/values.csv" for name in CONFIGS]
    inputs += [model_dir / "spectrum.csv", model_dir / "sweep.csv", loop_gain, core_report, flow_log]
    inputs += [top_dir / "report.json"]
    inputs += [top_dir / "spec/mod" / f"{corner}_vin_fs_{TOP_VIN_FS}" / "command.log" for corner in CORNERS]
    inputs += [spec_dir / bench / corner / "run.log" for _, bench, _ in CORNER_FIGURES for corner in CORNERS]
    check_after_run(inputs, run_path)

    hursd2_rows = configs["hursd2"]["spec"]
    sndr_row = next(row for row in hursd2_rows if row["name"] == "sndr")
    tables = {
        "spec_rows": row_table([row for row in hursd2_rows if row["source_file"].endswith(".limits.toml")],
                               values["hursd2"], sources["hursd2"], reasons, "hursd2", run_label),
        "project_rows": row_table([row for row in hursd2_rows if row["source_file"] == "hursd2.toml"],
                                  values["hursd2"], sources["hursd2"], reasons, "hursd2", run_label),
        "crossing_rows": row_table(configs["crossing"]["spec"], values["crossing"], sources["crossing"], reasons,
                                   "crossing", run_label),
        "core_rows": row_table(configs["core"]["spec"], values["core"], sources["core"], reasons, "core",
                               run_label),
        "top_rows": row_table(configs["top"]["spec"], values["top"], sources["top"], reasons, "top", run_label),
    }
    tables["top_level"] = top_table(top_dir, root / "analog/mod2.spice", run_label)
    sigma = offset_sigma(values["hursd2"].get("offset_ota1", []))
    tables["corner_rows"] = (corner_table(spec_dir, sources["hursd2"], run_label) + "\n"
                             f"| OTA1 input offset, sigma over 50 samples (mV) | | {format_number(sigma, 3)} | "
                             f"| `offset1` | {sources['hursd2']['offset1']} | {run_label} |")

    powered_down, running = impedances(spec_dir)
    tables["running_impedance"] = (f"about {running['ff']:.0f} to {running['ss']:.0f} kohm from ff to ss")
    tables["pd_impedance"] = ", ".join(f"{powered_down[corner]:.0f}" for corner in CORNERS[:-1])
    tables["pd_impedance"] += f" and {powered_down[CORNERS[-1]]:.0f} kohm at ss, tt and ff"
    tables["pd_source"] = f"in run {run_label}, {sources['hursd2']['pd']}"
    tables["area_rows"], tables["area_note"] = area_table(core_report, flow_log, configs["hursd2"], root,
                                                          run_label)
    tables["sine_record"] = (sine_record(root / "doc/sine_compare.md") + "\n\nThe earlier record, with ota1 and rnet1 "
                             "drawn and the other blocks on their schematics:\n\n"
                             + sine_record(root / "doc/sine_compare_core.md"))
    tables["generated"] = (f"Generated by `make datasheet` from the sign-off run of commit {run['commit']} on "
                           f"{run['date']} (`{run['command']}`). Do not edit by hand.")

    template_path = root / "doc/datasheet.md.in"
    if not template_path.is_file():
        raise DatasheetError(f"{template_path} is missing")
    try:
        text = string.Template(template_path.read_text()).substitute(tables)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{template_path}: placeholder {error}") from None

    out_dir.mkdir(parents=True, exist_ok=True)
    plot_spectrum(model_dir / "spectrum.csv", out_dir / "model_spectrum.png", f"model, {model_where}")
    plot_sndr(model_dir / "sweep.csv", out_dir / "model_sndr.png", f"model, {model_where}", sndr_row["min"])
    plot_loop_gain(loop_gain, out_dir / "ota1_loop_gain.png", f"extracted cells, tt, run {run_label}")
    (out_dir / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=ROOT / "build", help="build folder holding signoff/ (default build)")
    parser.add_argument("--out", default=ROOT / "doc", help="folder for datasheet.md and the plots (default doc)")
    options = parser.parse_args(argv)
    try:
        build(ROOT, options.build, options.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

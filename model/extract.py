#!/usr/bin/env python3
"""Model parameters from block simulations at the run's corner, written as a model parameter file."""
import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 195.3125e-9
ERROR_X = np.arange(-1.2, 1.2001, 0.05)        # must match the model's error table
ERROR_CURRENTS = np.array([-20e-6, -10e-6, 0.0, 10e-6, 20e-6])
RAMP_START = 25e-6                               # the drive's first rising ramp
RAMP = 50e-6                                     # each ramp's length
SETTLE = 2e-6                                    # left out after each turn of the drive
BEYOND_SLOPE = 1.0                               # V/V of input error past the output's reach


class ExtractError(Exception):
    pass


# simulation

def compose(deck, header, netlist):
    """The deck with the corner's header, its cells and the levels above them, in one file."""
    text = (ROOT / "model" / deck).read_text().replace(".include ../", f".include {ROOT}/")
    lines = [f"* {deck} at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'analog' / 'integ1.spice'}", f".include {ROOT / 'analog' / 'integ2.spice'}"]
    # The control language can't read a netlist parameter, so the supply comes in as a variable.
    text = text.replace(".control\n", f".control\nset supply = {os.environ.get('SIGNOFF_VDD', '')}\n", 1)
    return "\n".join(lines) + "\n" + text + "\n.end\n"


def run_deck(text, name, folder):
    """Write a whole deck into folder and run it there; return its log, or raise when ngspice reports
    an error anywhere in it."""
    path = Path(folder) / name
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / (name + ".log")).write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(r"Error|ERROR|Fatal|error:|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or bad:
        raise ExtractError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    return log


def simulate(deck, folder, header, netlist):
    """Run one block deck of model/ in folder at the corner of header and netlist; return its log."""
    return run_deck(compose(deck, header, netlist), deck, folder)


def read_table(path, columns):
    """Rows of a wrdata file with a header line, as an array of the given column count."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    lines = path.read_text().strip().split("\n")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ExtractError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise ExtractError(f"{path}: expected {columns} finite columns")
    return rows


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    if len(found) != 1:
        raise ExtractError(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ExtractError(f"{name}: unreadable value {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise ExtractError(f"{name} = {value}")
    return value


# fits

def resistor_law(across, current):
    """R0, vc1, vc2 of R(V) = R0 (1 + vc1 V + vc2 V^2) from currents at voltages V across it."""
    keep = np.abs(across) > 0.02
    resistance = across[keep] / current[keep]
    if np.any(resistance <= 0):
        raise ExtractError("a resistor conducts against its voltage")
    c2, c1, c0 = np.polyfit(across[keep], resistance, 2)
    return c0, c1 / c0, c2 / c0


def leg_law(node, current, reference, vcm):
    """Resistance of a DAC leg at the voltage across it with the summing node at vcm, and its slope."""
    across = reference - node
    with np.errstate(divide="ignore", invalid="ignore"):
        resistance = across / current
    if not np.all(np.isfinite(resistance)):
        raise ExtractError("a DAC leg does not conduct")
    if np.any(resistance <= 0):
        raise ExtractError("a DAC leg conducts against its voltage")
    slope, at_vcm = np.polyfit(across - (reference - vcm), resistance, 1)
    return at_vcm, slope


def ramp_inverse(x, e):
    """Input error against output along one ramp, kept where the output still rises."""
    order = np.argsort(x, kind="stable")
    x, e = x[order], e[order]
    keep = np.concatenate(([True], np.diff(x) > 1e-6))
    return x[keep], e[keep]


def error_table(time, output, error, currents):
    """Input error at each point of ERROR_X for each output current, and the unity-gain frequency,
    from an OTA's driven ramps.

    Each current has a rising ramp of the output over RAMP seconds from its start and a falling one
    after it. On them the input is e(x) + (dx/dt)/w, with w the unity-gain frequency in rad/s. The
    mean of the two ramps gives e(x), and half their difference over the ramp's slope gives w. Past
    the output's reach the error grows at BEYOND_SLOPE, which clips the output there.
    """
    rows, rates = [], []
    for index in range(len(currents)):
        start = RAMP_START + 2 * RAMP * index
        ramps, slopes = [], []
        for first, last in ((start + SETTLE, start + RAMP), (start + RAMP + SETTLE, start + 2 * RAMP)):
            inside = (time >= first) & (time <= last)
            if np.count_nonzero(inside) < 20:
                raise ExtractError(f"only {np.count_nonzero(inside)} points on a ramp at {first * 1e6:.0f} us")
            linear = inside & (np.abs(output) < 0.4)
            slopes.append(np.polyfit(time[linear], output[linear], 1)[0] if np.count_nonzero(linear) >= 5 else 0.0)
            ramps.append(ramp_inverse(output[inside], error[inside]))
        if min(len(x) for x, _ in ramps) < 2:
            raise ExtractError(f"an OTA's output does not move at {currents[index] * 1e6:.0f} uA")

        # Where the output can't carry the current through its whole range, the row holds what it
        # reaches, and the error past that clips the model's output as the OTA's is clipped.
        low = max(ramp[0][0] for ramp in ramps)
        high = min(ramp[0][-1] for ramp in ramps)
        if high <= low:
            low = high = np.mean([ramp[0][-1] for ramp in ramps])
        grid = np.clip(ERROR_X, low, high)
        rising, falling = (np.interp(grid, x, e) for x, e in ramps)
        rows.append((rising + falling) / 2 + BEYOND_SLOPE * (ERROR_X - grid))

        # the slew term, from currents at which the output follows the drive through its middle
        middle = np.abs(ERROR_X) < 0.3
        if low < -0.3 and high > 0.3 and slopes[0] > 0 and slopes[1] < 0:
            lag = np.mean((rising - falling)[middle]) / 2
            if lag > 0:
                rates.append((slopes[0] - slopes[1]) / 2 / lag)
    if len(rates) == 0 or not np.all(np.isfinite(rows)):
        raise ExtractError("no ramp gave the OTA's unity-gain frequency")
    return rows, float(np.median(rates)) / (2 * math.pi)


def dc_gain(row):
    """Gain at zero output from a row of the error table."""
    slope = np.polyfit(ERROR_X[np.abs(ERROR_X) <= 0.2], row[np.abs(ERROR_X) <= 0.2], 1)[0]
    if slope <= 0:
        raise ExtractError("the input error does not rise with the output")
    return 1 / slope


def capacitance(frequency, current, at=100e3):
    k = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[k] - at) > 0.01 * at or not abs(current[k]) > 0:
        raise ExtractError(f"no capacitor current at {at / 1e3:.0f} kHz")
    return abs(current[k]) / (2 * math.pi * frequency[k])


def comparator(table, first_edge=0.4e-6, period=50e-9, decisions=9):
    """Offset added to x2 before the sign, from decisions on a rising staircase, and the delay from the
    buffered clock's rising edge to q at half supply where q flips (columns time, q, ck, x2)."""
    time, q, x2 = table[:, 0], table[:, 1], table[:, 3]
    supply = max(q.max(), 1e-3)
    samples = first_edge + period * np.arange(decisions) + 20e-9
    bits = np.interp(samples, time, q) > supply / 2
    inputs = np.interp(samples, time, x2)
    flips = np.nonzero(np.diff(bits.astype(int)))[0]
    if len(flips) != 1 or bits[0] or not bits[-1]:
        raise ExtractError(f"comparator decisions {bits.astype(int).tolist()} do not flip once from 0 to 1 on the staircase")
    threshold = (inputs[flips[0]] + inputs[flips[0] + 1]) / 2
    edge = first_edge + period * (flips[0] + 1)
    clock = clock_edges(time, table[:, 2], rising=True)
    output = clock_edges(time, q, rising=True)
    clock, output = clock[clock > edge - 5e-9], output[output > edge - 5e-9]
    if len(clock) == 0 or len(output) == 0 or output[0] < clock[0] or output[0] > clock[0] + period / 2:
        raise ExtractError("q does not rise within half a period of the clock edge where it flips")
    return -threshold, (output[0] - clock[0]) * 1e9


def pulse_timing(table, falls, rises):
    """Delay of a DAC1 pulse's equivalent edges after the clock's falling edge, and its width less the
    clock low time, for each pulse and side (columns time, clk, i(vsump), i(vsumn)).

    The equivalent pulse has the settled current, the same charge and the same first moment in time.
    """
    time = table[:, 0]
    results = []
    for fall, rise in zip(falls, rises):
        for column in (2, 3):
            current = table[:, column]
            base = np.mean(current[(time > fall - 40e-9) & (time < fall - 5e-9)])
            level = np.mean(current[(time > fall + 60e-9) & (time < rise - 5e-9)]) - base
            if abs(level) < 1e-6:
                raise ExtractError(f"no DAC1 pulse after the falling edge at {fall * 1e9:.1f} ns")
            window = (time >= fall - 5e-9) & (time <= rise + 40e-9)
            t, i = time[window], (current[window] - base) / level
            charge = np.trapezoid(i, t)
            centre = np.trapezoid(i * t, t) / charge
            start = centre - charge / 2
            results.append((start - fall, charge - (rise - fall)))
    return results


def clock_edges(time, clock, rising):
    half = (clock.max() + clock.min()) / 2
    above = clock > half
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    return time[index] + (half - clock[index]) / (clock[index + 1] - clock[index]) * (time[index + 1] - time[index])


DECKS = ["blocks_ota1.sp", "blocks_ota2.sp", "blocks_rnet.sp", "blocks_noise.sp", "blocks_comp.sp", "blocks_dac.sp"]


def parameters(folder, vcm, vrefp, vrefn):
    """Every model parameter from the decks' results in folder, as an ordered dict of values or lists."""
    folder = Path(folder)
    found = {}

    # loop networks
    for stage in (1, 2):
        rin = read_table(folder / f"rin{stage}.dat", 3)
        found[f"rin{stage}_ohm"], found[f"rin{stage}_vc1"], found[f"rin{stage}_vc2"] = resistor_law(rin[:, 1] - vcm, rin[:, 2])
    caps = read_table(folder / "caps.dat", 5)
    found["c1_f"] = capacitance(caps[:, 0], caps[:, 1] + 1j * caps[:, 2])
    found["c2_f"] = capacitance(caps[:, 0], caps[:, 3] + 1j * caps[:, 4])

    # DAC legs, p and n sides averaged
    for stage in (1, 2):
        fits = {"refp": [], "refn": []}
        for state, reference_p, reference_n in (("q1", vrefn, vrefp), ("q0", vrefp, vrefn)):
            for side, reference in (("sp", reference_p), ("sn", reference_n)):
                leg = read_table(folder / f"leg_{state}_{side}_l{stage}", 2)
                fits["refp" if reference == vrefp else "refn"].append(leg_law(leg[:, 0], leg[:, 1], reference, vcm))
        for name, chosen in fits.items():
            found[f"dac{stage}_{name}_ohm"] = float(np.mean([fit[0] for fit in chosen]))
            found[f"dac{stage}_{name}_ohm_per_v"] = float(np.mean([fit[1] for fit in chosen]))
        leg = read_table(folder / f"leg_cm_sp_l{stage}", 2)
        slope = np.polyfit(leg[:, 0], leg[:, 1], 1)[0]
        if slope >= 0:
            raise ExtractError(f"the vcm leg of DAC{stage} does not conduct")
        found[f"dac{stage}_cm_ohm"] = -1 / slope

    # OTAs: input error tables, gain and unity-gain frequency in their integrators
    log = (folder / "blocks_noise.sp.log").read_text()
    for stage in (1, 2):
        error = read_table(folder / f"ota{stage}_error.dat", 3)
        rows, found[f"ota{stage}_ugf_hz"] = error_table(error[:, 0], error[:, 1], error[:, 2], ERROR_CURRENTS)
        for row, values in enumerate(rows):
            found[f"ota{stage}_error_v_{row}"] = list(values)
        found[f"ota{stage}_gain"] = dc_gain(rows[len(rows) // 2])
        found[f"ota{stage}_ideal"] = 0
        found[f"noise{stage}_vrms"] = echoed(log, f"noise{stage}_vrms")

    # DAC pulse timing and the comparator
    pulses = read_table(folder / "dac_pulses.dat", 4)
    falls = clock_edges(pulses[:, 0], pulses[:, 1], rising=False)
    rises = clock_edges(pulses[:, 0], pulses[:, 1], rising=True)
    if len(falls) < 3 or len(rises) < 4:
        raise ExtractError("the DAC deck's clock has too few edges")
    timing = pulse_timing(pulses, falls[1:3], [rise for rise in rises if rise > falls[1]][:2])
    found["dac_delay_ns"] = float(np.mean([delay for delay, _ in timing])) * 1e9
    found["dac_width_error_q1_ns"] = float(np.mean([width for _, width in timing[:2]])) * 1e9
    found["dac_width_error_q0_ns"] = float(np.mean([width for _, width in timing[2:]])) * 1e9
    found["comp_offset_v"], found["comp_delay_ns"] = comparator(read_table(folder / "comp_steps.dat", 4))
    return found


def write_parameters(found, path):
    lines = [f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}, written by model/extract.py"]
    for name, value in found.items():
        if isinstance(value, list):
            lines.append(f"{name} = " + " ".join(f"{item:.9g}" for item in value))
        else:
            lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# Every mod run at a corner and the model bench there take the same block parameters, so the decks run once
# a corner into a store under build/, named by a digest of all that bears on them, and each run copies the
# parameters from there. A lock lets one run simulate while the others at that corner wait.
STORE = ROOT / "build" / "model" / "blocks"
BEARING = ["model/blocks_*.sp", "model/extract.py", "benches/*.inc", "analog/*.spice", "tests/cases/*.inc"]


def corner_digest(header, netlist):
    """Digest of the corner's header and cells and of every file the decks read. Comment lines go, and the
    header's input level, which the block decks never read."""
    digest = hashlib.sha256()
    for path in (header, netlist):
        for line in Path(path).read_text().split("\n"):
            if not line.startswith("*") and not line.startswith(".param vin_fs="):
                digest.update(line.encode() + b"\n")
    for name in ("CORNER", "VDD", "VCM", "VREFP", "VREFN"):
        digest.update(f"{name}={os.environ.get(f'SIGNOFF_{name}', '')}\n".encode())
    for pattern in BEARING:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode() + b"\n" + path.read_bytes())
    return digest.hexdigest()[:20]


def run(folder, store=None):
    """Model parameters at the signoff corner in folder/model.params: the block decks' results from the
    store, or the decks simulated in the store first. Returns them as an ordered dict."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ExtractError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    place = Path(store or STORE) / corner_digest(header, netlist)
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = place / "found.json"
        if result.exists():
            print(f"block parameters from {place}, where this corner's decks ran")
        else:
            for deck in DECKS:
                simulate(deck, place, header, netlist)
            found = parameters(place, *(float(os.environ[f"SIGNOFF_{name}"]) for name in ("VCM", "VREFP", "VREFN")))
            write_parameters(found, place / "model.params")
            partial = place / "found.json.partial"
            partial.write_text(json.dumps(found))
            partial.rename(result)
            print(f"block decks simulated in {place}")
        found = json.loads(result.read_text())
        (Path(folder) / "model.params").write_text((place / "model.params").read_text())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--parse-only", action="store_true", help="read the results already in the folder")
    args = parser.parse_args(argv)
    try:
        if args.parse_only:
            found = parameters(args.folder, *(float(os.environ.get(f"SIGNOFF_{name}", default))
                                               for name, default in (("VCM", 0.7), ("VREFP", 1.1), ("VREFN", 0.3))))
            write_parameters(found, Path(args.folder) / "model.params")
        else:
            found = run(args.folder)
    except (ExtractError, KeyError, OSError) as error:
        sys.exit(f"model parameters: {error}")
    for name, value in found.items():
        if not isinstance(value, list):
            print(f"{name}: {value:.6g}")


if __name__ == "__main__":
    main()

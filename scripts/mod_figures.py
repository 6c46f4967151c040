#!/usr/bin/env python3
"""Figures of the modulator bench: density, density_error, wake_us, active_mw, the corrected input estimate, and
the supply current with the charge drawn at each clock edge."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

CLOCKS = 256          # density window
WINDOW_DELAY = 4e-6   # window opens this long after the measured wake
BIAS_TOLERANCE = 0.01
CM_TOLERANCE = 10e-3
FINAL_PERIODS = 20    # periods averaged for a final value
EDGE_BEFORE = 1e-9    # edge charge: from this long before a rising clock edge
EDGE_AFTER = 5e-9     # to this long after it, where the supply current is back near its average
K1_NOMINAL = 2 / 7    # T/(Rin C1)


class BenchError(Exception):
    pass


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file; did the simulation run?")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: the first line is not a wrdata header of vector names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise BenchError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: {len(rows)} rows, or rows of the wrong length for {len(names)} columns")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: time runs backwards or a value is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise BenchError(f"vector {name} is missing from the data (have: {', '.join(data)})")
    return data[name]


def crossings(time, value, level, rising):
    """Times where value crosses level in the given direction, linearly interpolated."""
    above = value > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def running_integral(time, value):
    """Integral of value from the first sample to each sample (trapezoidal)."""
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))


def period_means(time, value, edges):
    """Mean of value over each interval between consecutive edges (trapezoidal)."""
    area = np.interp(edges, time, running_integral(time, value))
    return np.diff(area) / np.diff(edges)


def measured_wake(data, supply):
    rises = crossings(column(data, "time"), column(data, "v(en)"), supply / 2, rising=True)
    if len(rises) == 0:
        raise BenchError("en never rises")
    return rises[-1]


def density(data, supply, wake):
    """Mean of q as +-1, sampled at the clock's falling edges, over the window after the wake."""
    time = column(data, "time")
    falls = crossings(time, column(data, "v(clk)"), supply / 2, rising=False)
    falls = falls[falls >= wake + WINDOW_DELAY][:CLOCKS]
    if len(falls) < CLOCKS:
        raise BenchError(f"only {len(falls)} of {CLOCKS} clock periods after the window opens")
    bits = np.interp(falls, time, column(data, "v(q)")) > supply / 2
    return 2 * bits.mean() - 1, falls


def input_fs(data, window):
    time = column(data, "time")
    inside = (time >= window[0]) & (time <= window[-1])
    differential = column(data, "v(inp_src)")[inside] - column(data, "v(inn_src)")[inside]
    full_scale = column(data, "v(vrefp_src)")[inside] - column(data, "v(vrefn_src)")[inside]
    if np.any(full_scale <= 0):
        raise BenchError("vrefp is not above vrefn")
    return float(np.mean(differential / full_scale))


def input_estimate(data, supply, falls):
    """Input in full-scale units from the bits and the first integrator's change across the window.

    Over each clock period x1 steps by k1 (u - d), so u = mean(d) + (x1 end - x1 start) / (N k1). k1 moves
    with the RC corner, so it is fitted from the same steps against d.
    """
    time = column(data, "time")
    bits = np.where(np.interp(falls, time, column(data, "v(q)")) > supply / 2, 1.0, -1.0)
    inside = (time >= falls[0]) & (time <= falls[-1])
    full_scale = np.mean(column(data, "v(vrefp_src)")[inside] - column(data, "v(vrefn_src)")[inside])
    x1 = (np.interp(falls, time, column(data, "v(xdut.x1p)"))
          - np.interp(falls, time, column(data, "v(xdut.x1n)"))) / full_scale

    # x1 is sampled where the pulse of bit k starts, so step k holds bit k's charge. The last bit has no
    # sample after its pulse, so N is one less than the window.
    steps = np.diff(x1)
    pulses = bits[:-1]
    if np.all(pulses == pulses[0]):
        raise BenchError("q never changes in the window, so the first integrator's gain can't be fitted")
    fit = np.linalg.lstsq(np.column_stack([np.ones_like(pulses), pulses]), steps, rcond=None)[0]
    k1 = -fit[1]
    if not 0.5 * K1_NOMINAL < k1 < 2 * K1_NOMINAL:
        raise BenchError(f"fitted k1 = {k1:.4g} against {K1_NOMINAL:.4g} nominal; x1 has the wrong sign or scale")
    return float(pulses.mean() + (x1[-1] - x1[0]) / (len(steps) * k1)), float(k1)


def wake_time(data, supply, wake, bias_ua):
    """Time from the wake until the bias current and both output common modes stay settled, per clock period."""
    time = column(data, "time")
    edges = crossings(time, column(data, "v(clk)"), supply / 2, rising=True)
    edges = edges[(edges >= wake) & (edges <= time[-1])]
    if len(edges) < FINAL_PERIODS + 2:
        raise BenchError("too few clock periods after the wake")
    bias = period_means(time, np.abs(column(data, "ibias")), edges)
    cm1 = period_means(time, (column(data, "v(xdut.x1p)") + column(data, "v(xdut.x1n)")) / 2, edges)
    cm2 = period_means(time, (column(data, "v(xdut.x2p)") + column(data, "v(xdut.x2n)")) / 2, edges)
    final = slice(-FINAL_PERIODS, None)
    bias_final = bias[final].mean()
    if bias_final < 0.5 * bias_ua * 1e-6:
        return None, bias_final
    bad = (np.abs(bias / bias_final - 1) > BIAS_TOLERANCE) \
        | (np.abs(cm1 - cm1[final].mean()) > CM_TOLERANCE) \
        | (np.abs(cm2 - cm2[final].mean()) > CM_TOLERANCE)
    if bad[final].any():
        raise BenchError("the final periods themselves are not settled; the run is too short")
    failing = np.nonzero(bad)[0]
    settled = edges[failing[-1] + 1] if len(failing) else edges[0]
    return max(settled - wake, 0.0), bias_final


def active_power(data, window):
    time = column(data, "time")
    power = column(data, "v(vdd)") * -column(data, "i(vdd)")
    return float(period_means(time, power, np.array([window[0], window[-1]]))[0])


def supply_current(data, window):
    """Average and peak of the current drawn from vdd over the window. The peak comes at the clock
    edges, where the step near each edge is a fraction of a nanosecond."""
    time = column(data, "time")
    drawn = -column(data, "i(vdd)")
    inside = (time >= window[0]) & (time <= window[-1])
    average = float(period_means(time, drawn, np.array([window[0], window[-1]]))[0])
    return average, float(drawn[inside].max())


def edge_charge(data, supply, window, average):
    """Largest charge drawn above the average current from 1 ns before to 5 ns after a rising clock edge
    of the window: what the decoupling must give where the supply pins give none of it."""
    time = column(data, "time")
    drawn = -column(data, "i(vdd)")
    rises = crossings(time, column(data, "v(clk)"), supply / 2, rising=True)
    rises = rises[(rises - EDGE_BEFORE >= window[0]) & (rises + EDGE_AFTER <= window[-1])]
    if not len(rises):
        raise BenchError("no rising clock edge inside the density window")
    # The net charge, not its positive part: the current rings by a few mA from sample to sample at the
    # edge (the integration method's, since the supply is ideal), and the swings cancel.
    cumulative = running_integral(time, drawn - average)
    charge = np.interp(rises + EDGE_AFTER, time, cumulative) - np.interp(rises - EDGE_BEFORE, time, cumulative)
    return float(charge.max())


def design_current(path):
    """The bias reference's design current in uA, from the .csparam line that the benches include."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    found = re.findall(r"^\.csparam\s+bias_design_ua\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one line '.csparam bias_design_ua = VALUE', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: bias_design_ua is not a number ({found[0]})") from None
    if not 0 < value < 1e3:
        raise BenchError(f"{path}: bias_design_ua = {value} is not a current in uA")
    return value


def supply_and_wake(data):
    """The supply voltage and the time of the last rise of en."""
    supply = float(np.median(column(data, "v(vdd)")))
    return supply, measured_wake(data, supply)


def figures(data, bias_ua):
    supply, wake = supply_and_wake(data)
    value, window = density(data, supply, wake)
    target = input_fs(data, window)
    estimate, k1 = input_estimate(data, supply, window)
    settle, bias_final = wake_time(data, supply, wake, bias_ua)
    result = {"density": value, "density_error": abs(value - target), "vin_fs_measured": target,
              "input_estimate": estimate, "estimate_error": abs(estimate - target), "dc_error": estimate - target,
              "k1": k1,
              "active_mw": active_power(data, window) * 1e3, "bias_ua_final": bias_final * 1e6}
    average, peak = supply_current(data, window)
    result["supply_ma"], result["peak_supply_ma"] = average * 1e3, peak * 1e3
    result["edge_charge_pc"] = edge_charge(data, supply, window, average) * 1e12
    if settle is not None:
        result["wake_us"] = settle * 1e6
    return result


def report(result):
    """Print the figures as the benches print them, and say why wake_us is missing where it is."""
    if "wake_us" not in result:
        print(f"final bias current {result['bias_ua_final']:.3g} uA is under half its design value, a failed start,"
              " so no wake_us")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file that benches/mod.sp writes (mod.dat)")
    parser.add_argument("--bias-include", default="benches/bias.inc", help="include that holds bias_design_ua")
    args = parser.parse_args(argv)
    try:
        result = figures(read_wrdata(args.data), design_current(args.bias_include))
    except BenchError as error:
        print(f"mod_figures: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

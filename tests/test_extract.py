import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

VCM, VREFP, VREFN = 0.7, 1.1, 0.3
SUPPLY = 1.8


def write_table(path, names, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def pwl(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


# OTA ramps, as the error decks drive them

TIME_STEP = 0.1e-6
DRIVE_SLOPE = 3.0 / extract.RAMP


def drive(time):
    corners = [(0.0, 0.0)] + [(extract.RAMP_START + extract.RAMP * k, 1.5 if k % 2 else -1.5) for k in range(11)]
    return pwl(time, corners)


def soft_clip(level, knee, span):
    """Output that follows level up to knee and saturates span above it, with its slope."""
    over = np.maximum(level - knee, 0.0)
    output = np.where(level > knee, knee + span * (1 - np.exp(-over / span)), level)
    slope = np.where(level > knee, np.exp(-over / span), 1.0)
    return output, slope


def static_error(x, current, gain, cubic, per_amp):
    return x / gain + cubic * x ** 3 + per_amp * current


def ota_ramps(gain=800.0, cubic=0.004, per_amp=60.0, ugf=15e6, clipped=4, knee=0.9, span=0.15, stuck=None):
    """Output and input error along the five driven ramps, from dx/dt = w (e_in - e(x, i))."""
    time = np.arange(5251) * TIME_STEP
    level = drive(time)
    direction = np.sign(np.gradient(level))
    output, error = level.copy(), np.zeros_like(level)
    for index, current in enumerate(extract.ERROR_CURRENTS):
        start = extract.RAMP_START + 2 * extract.RAMP * index
        section = (time >= start - TIME_STEP / 2) & (time < start + 2 * extract.RAMP + TIME_STEP / 2)
        x, slope = soft_clip(level, knee, span) if index == clipped else (level, np.ones_like(level))
        rate = slope * direction * DRIVE_SLOPE
        if index == stuck:
            x, rate = np.zeros_like(level), np.zeros_like(level)
        output[section] = x[section]
        error[section] = static_error(x, current, gain, cubic, per_amp)[section] + rate[section] / (2 * math.pi * ugf)
    return time, output, error


def test_error_table_recovers_error_and_ugf():
    time, output, error = ota_ramps()
    rows, ugf = extract.error_table(time, output, error, extract.ERROR_CURRENTS)

    assert ugf == pytest.approx(15e6, rel=2e-3)
    assert len(rows) == 5 and all(len(row) == 49 for row in rows)
    for index in range(4):
        expected = static_error(extract.ERROR_X, extract.ERROR_CURRENTS[index], 800.0, 0.004, 60.0)
        np.testing.assert_allclose(rows[index], expected, atol=2e-6)


def test_error_table_clipped_row():
    time, output, error = ota_ramps(clipped=4)
    rows, _ = extract.error_table(time, output, error, extract.ERROR_CURRENTS)
    row = rows[4]
    reach = extract.ERROR_X <= 1.0
    beyond = extract.ERROR_X >= 1.1
    expected = static_error(extract.ERROR_X, 20e-6, 800.0, 0.004, 60.0)
    np.testing.assert_allclose(row[reach], expected[reach], atol=2e-6)

    # The falling ramp starts 2 us after the turn, at a drive of 1.38 V.
    top, _ = soft_clip(np.array([1.38]), 0.9, 0.15)
    np.testing.assert_allclose(np.diff(row[beyond]) / 0.05, 1.0, rtol=1e-9)
    assert row[-1] == pytest.approx(static_error(top[0], 20e-6, 800.0, 0.004, 60.0) + 1.2 - top[0], abs=5e-4)


def test_error_table_ugf_scales():
    time, output, error = ota_ramps(ugf=30e6, gain=400.0, cubic=0.0)
    rows, ugf = extract.error_table(time, output, error, extract.ERROR_CURRENTS)
    assert ugf == pytest.approx(30e6, rel=2e-3)
    assert extract.dc_gain(rows[2]) == pytest.approx(400.0, rel=1e-3)


def test_error_table_stuck_output_fails():
    time, output, error = ota_ramps(stuck=2)
    with pytest.raises(ExtractError, match="does not move"):
        extract.error_table(time, output, error, extract.ERROR_CURRENTS)


def test_error_table_short_record_fails():
    time, output, error = ota_ramps()
    keep = time < 300e-6
    with pytest.raises(ExtractError, match="points on a ramp"):
        extract.error_table(time[keep], output[keep], error[keep], extract.ERROR_CURRENTS)


def test_error_table_reversed_slew_fails():
    time, output, error = ota_ramps()
    mirrored = 2 * static_error(output, 0.0, 800.0, 0.004, 60.0) - error
    with pytest.raises(ExtractError, match="unity-gain"):
        extract.error_table(time, output, mirrored, extract.ERROR_CURRENTS)


# fits

@pytest.mark.parametrize("vc1, vc2", [(0.004, -0.01), (-0.004, 0.03)])
def test_resistor_law(vc1, vc2):
    across = np.arange(0.2, 1.2001, 0.05) - VCM
    current = across / (80e3 * (1 + vc1 * across + vc2 * across ** 2))
    r0, fitted_vc1, fitted_vc2 = extract.resistor_law(across, current)
    assert r0 == pytest.approx(80e3, rel=1e-9)
    assert fitted_vc1 == pytest.approx(vc1, abs=1e-9)
    assert fitted_vc2 == pytest.approx(vc2, abs=1e-9)


def test_resistor_law_against_voltage_fails():
    across = np.arange(0.2, 1.2001, 0.05) - VCM
    with pytest.raises(ExtractError):
        extract.resistor_law(across, -across / 80e3)


@pytest.mark.parametrize("reference, ohm, slope", [(VREFP, 40.5e3, 800.0), (VREFN, 39.5e3, -600.0)])
def test_leg_law(reference, ohm, slope):
    node = np.arange(0.6, 0.8001, 0.02)
    across = reference - node
    current = across / (ohm + slope * (across - (reference - VCM)))
    at_vcm, fitted_slope = extract.leg_law(node, current, reference, VCM)
    assert at_vcm == pytest.approx(ohm, rel=1e-9)
    assert fitted_slope == pytest.approx(slope, rel=1e-6)


def test_leg_law_against_voltage_fails():
    node = np.arange(0.6, 0.8001, 0.02)
    with pytest.raises(ExtractError):
        extract.leg_law(node, (node - VREFP) / 40e3, VREFP, VCM)


@pytest.mark.parametrize("reference", [VREFP, VREFN])
def test_leg_law_open_leg_fails(reference):
    node = np.arange(0.6, 0.8001, 0.02)
    with pytest.raises(ExtractError):
        extract.leg_law(node, np.zeros_like(node), reference, VCM)


def test_dc_gain():
    assert extract.dc_gain(extract.ERROR_X / 1234.0 + 3e-4) == pytest.approx(1234.0, rel=1e-9)
    with pytest.raises(ExtractError):
        extract.dc_gain(-extract.ERROR_X / 1234.0)


def test_capacitance_at_100khz():
    frequency = np.array([1e3, 1e5, 1e7])
    current = 2j * math.pi * frequency * 8.5e-12
    current[[0, 2]] *= 3
    assert extract.capacitance(frequency, current) == pytest.approx(8.5e-12, rel=1e-9)


@pytest.mark.parametrize("frequency, current", [(1e3, 2j * math.pi * 1e3 * 8.5e-12), (1e5, 0j)])
def test_capacitance_without_a_measure_fails(frequency, current):
    with pytest.raises(ExtractError):
        extract.capacitance(np.array([frequency]), np.array([current]))


# comparator staircase, one step a decision

def comparator_table(offset, delay=3.7e-9, bits=None, clock_delay=1e-9):
    """Columns time, q, ck, x2; q = (x2 + offset > 0) at each rising ck edge, delay after it."""
    time = np.arange(3500, 8601) * 1e-10
    rises = 0.4e-6 + clock_delay + 50e-9 * np.arange(10)
    clock_points = [(0.0, 0.0)]
    for rise in rises:
        clock_points += [(rise - 0.1e-9, 0.0), (rise + 0.1e-9, SUPPLY), (rise + 24.9e-9, SUPPLY), (rise + 25.1e-9, 0.0)]
    clock = pwl(time, clock_points)
    x2 = -0.8e-3 + 0.2e-3 * np.clip(np.floor((time - 0.375e-6) / 50e-9 + 1e-6), 0, 8)
    if bits is None:
        bits = [1 if -0.8e-3 + 0.2e-3 * k + offset > 0 else 0 for k in range(9)]
    q_points, level = [(0.0, 0.0)], 0.0
    for rise, bit in zip(rises, bits):
        q_points += [(rise + delay - 0.1e-9, level), (rise + delay + 0.1e-9, bit * SUPPLY)]
        level = bit * SUPPLY
    return np.column_stack([time, pwl(time, q_points), clock, x2])


@pytest.mark.parametrize("offset", [-0.3e-3, 0.5e-3])
def test_comparator_offset_sign_and_delay(offset):
    fitted_offset, delay_ns = extract.comparator(comparator_table(offset, delay=3.7e-9))
    assert fitted_offset == pytest.approx(offset, abs=1e-9)
    assert delay_ns == pytest.approx(3.7, abs=0.02)


def test_comparator_delay_from_the_buffered_clock():
    _, delay_ns = extract.comparator(comparator_table(0.1e-3, delay=6.2e-9, clock_delay=2.5e-9))
    assert delay_ns == pytest.approx(6.2, abs=0.02)


@pytest.mark.parametrize("bits", [[0] * 9, [1] * 9, [0, 0, 0, 1, 1, 0, 1, 1, 1], [1, 1, 1, 1, 0, 0, 0, 0, 0]])
def test_comparator_without_one_flip_fails(bits):
    with pytest.raises(ExtractError):
        extract.comparator(comparator_table(0.0, bits=bits))


# DAC1 pulses of both signs

PERIOD = extract.PERIOD
FIRST_RISE = 50e-9


def pulse_table(delay=(1.2e-9, 1.6e-9), width_error=(-0.7e-9, 0.4e-9), level=10e-6, base=0.3e-6):
    """Columns time, clk, i(vsump), i(vsumn); q is 1 for the pulse after the second falling edge
    and 0 for the third. delay is per side (p, n), width_error per decision (q = 1, q = 0)."""
    time = np.arange(65001) * 10e-12
    rises = FIRST_RISE + PERIOD * np.arange(4)
    falls = rises[:3] + PERIOD / 2
    clock_points = [(0.0, 0.0)]
    for rise, fall in zip(rises, list(falls) + [None]):
        clock_points += [(rise - 0.1e-9, 0.0), (rise + 0.1e-9, SUPPLY)]
        if fall is not None:
            clock_points += [(fall - 0.1e-9, SUPPLY), (fall + 0.1e-9, 0.0)]
    clock = pwl(time, clock_points)
    sides = []
    for side, sign in ((0, 1.0), (1, -1.0)):
        current = np.full_like(time, base)
        for fall, rise, q in zip(falls, rises[1:], (0, 1, 0)):
            start = fall + delay[side]
            end = rise + delay[side] + width_error[0 if q else 1]
            shape = np.clip((time - start) / 0.2e-9 + 0.5, 0, 1) - np.clip((time - end) / 0.2e-9 + 0.5, 0, 1)
            current += sign * (1 if q else -1) * level * shape
        sides.append(current)
    return np.column_stack([time, clock] + sides), falls, rises


def test_clock_edges_interpolate():
    time = np.arange(0, 100e-9, 1e-9)
    clock = pwl(time, [(0, 0), (9.3e-9, 0), (11.3e-9, 1.8), (39.7e-9, 1.8), (41.7e-9, 0)])
    np.testing.assert_allclose(extract.clock_edges(time, clock, rising=True), [10.3e-9], atol=1e-15)
    np.testing.assert_allclose(extract.clock_edges(time, clock, rising=False), [40.7e-9], atol=1e-15)


def test_pulse_timing_both_polarities():
    table, falls, rises = pulse_table()
    results = extract.pulse_timing(table, falls[1:3], rises[2:4])
    expected = [(1.2e-9, -0.7e-9), (1.6e-9, -0.7e-9), (1.2e-9, 0.4e-9), (1.6e-9, 0.4e-9)]
    assert len(results) == 4
    for (start, width), (start_expected, width_expected) in zip(results, expected):
        assert start == pytest.approx(start_expected, abs=5e-12)
        assert width == pytest.approx(width_expected, abs=5e-12)


def test_pulse_timing_from_the_clock_table():
    table, _, _ = pulse_table(delay=(2.0e-9, 2.0e-9), width_error=(0.9e-9, -1.1e-9))
    falls = extract.clock_edges(table[:, 0], table[:, 1], rising=False)
    rises = extract.clock_edges(table[:, 0], table[:, 1], rising=True)
    results = extract.pulse_timing(table, falls[1:3], [rise for rise in rises if rise > falls[1]][:2])
    np.testing.assert_allclose([start for start, _ in results], 2.0e-9, atol=5e-12)
    np.testing.assert_allclose([width for _, width in results], [0.9e-9, 0.9e-9, -1.1e-9, -1.1e-9], atol=5e-12)


def test_pulse_timing_without_a_pulse_fails():
    table, falls, rises = pulse_table(level=0.0)
    with pytest.raises(ExtractError, match="no DAC1 pulse"):
        extract.pulse_timing(table, falls[1:3], rises[2:4])


# reading results

def test_read_table(tmp_path):
    write_table(tmp_path / "rin1.dat", ["v-sweep", "v(ip_c1)", "i(vsp_c1)"], [[0.2, 0.25], [0.2, 0.25], [-6e-6, -5e-6]])
    rows = extract.read_table(tmp_path / "rin1.dat", 3)
    np.testing.assert_allclose(rows, [[0.2, 0.2, -6e-6], [0.25, 0.25, -5e-6]])


@pytest.mark.parametrize("text", [
    "",
    " v-sweep i(v)\n",
    " v-sweep i(v)\n 6.0e-01 1.0e-06\n 6.2e-01 abc\n",
    " v-sweep i(v)\n 6.0e-01 1.0e-06\n 6.2e-01\n",
    " v-sweep i(v)\n 6.0e-01 1.0e-06 2.0e-06\n 6.2e-01 1.0e-06 2.0e-06\n",
    " v-sweep i(v)\n 6.0e-01 nan\n",
    " v-sweep i(v)\n 6.0e-01 -inf\n",
])
def test_read_table_bad_input_fails(tmp_path, text):
    (tmp_path / "leg").write_text(text)
    with pytest.raises(ExtractError):
        extract.read_table(tmp_path / "leg", 2)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extract.read_table(tmp_path / "absent.dat", 2)


def test_echoed():
    log = "Circuit: blocks_noise\nnoise1_vrms = 3.25e-06\nnoise2_vrms = 1.5e-06\n"
    assert extract.echoed(log, "noise1_vrms") == 3.25e-6
    assert extract.echoed(log, "noise2_vrms") == 1.5e-6


@pytest.mark.parametrize("log", [
    "noise2_vrms = 1e-06\n",
    "noise1_vrms = 1e-06\nnoise1_vrms = 2e-06\n",
    "noise1_vrms = nan\n",
    "noise1_vrms = inf\n",
    "noise1_vrms = 0\n",
    "noise1_vrms = -1e-06\n",
    "noise1_vrms = 3.2e-06,\n",
    "noise1_vrms = $&total\n",
])
def test_echoed_bad_input_fails(log):
    with pytest.raises(ExtractError):
        extract.echoed(log, "noise1_vrms")


# a whole folder of results

STAGES = {
    1: dict(rin=(80e3, 0.004, -0.01), cap=8.5e-12, refp=(40.5e3, 800.0), refn=(39.5e3, -600.0), cm=41e3,
            ota=dict(gain=800.0, cubic=0.0, ugf=15e6), noise=3.25e-6),
    2: dict(rin=(81e3, -0.003, 0.02), cap=7.3e-12, refp=(80.8e3, 1500.0), refn=(79.1e3, -1100.0), cm=82e3,
            ota=dict(gain=300.0, cubic=0.0, ugf=22e6), noise=1.5e-6),
}


def result_folder(folder):
    for stage, values in STAGES.items():
        sweep = np.arange(0.2, 1.2001, 0.05)
        r0, vc1, vc2 = values["rin"]
        across = sweep - VCM
        write_table(folder / f"rin{stage}.dat", ["v-sweep", f"v(ip_c{stage})", f"i(vsp_c{stage})"],
                    [sweep, sweep, across / (r0 * (1 + vc1 * across + vc2 * across ** 2))])

        # The two sides differ by 200 ohm and the extraction averages them.
        node = np.arange(0.6, 0.8001, 0.02)
        for state, references in (("q1", (VREFN, VREFP)), ("q0", (VREFP, VREFN))):
            for side, reference, shift in (("sp", references[0], 100.0), ("sn", references[1], -100.0)):
                ohm, slope = values["refp" if reference == VREFP else "refn"]
                across = reference - node
                write_table(folder / f"leg_{state}_{side}_l{stage}", ["v-sweep", f"i(v{side}_l{stage})"],
                            [node, across / (ohm + shift + slope * (across - (reference - VCM)))])
        write_table(folder / f"leg_cm_sp_l{stage}", ["v-sweep", f"i(vsp_l{stage})"], [node, (VCM - node) / values["cm"]])

        time, output, error = ota_ramps(**values["ota"])
        write_table(folder / f"ota{stage}_error.dat", ["time", "v(op,on)", "v(sp,sn)"], [time, output, error])

    currents = [2j * math.pi * 1e5 * STAGES[stage]["cap"] for stage in (1, 2)]
    write_table(folder / "caps.dat", ["frequency", "i(vsn_c1)", "i(vsn_c1)", "i(vsn_c2)", "i(vsn_c2)"],
                [[1e5], [0.0], [currents[0].imag], [0.0], [currents[1].imag]])
    (folder / "blocks_noise.sp.log").write_text(
        "Circuit: * blocks_noise.sp at tt\nNo. of Data Rows : 61\nnoise1_vrms = 3.25e-06\nNo. of Data Rows : 61\n"
        "noise2_vrms = 1.5e-06\n")
    table, _, _ = pulse_table()
    write_table(folder / "dac_pulses.dat", ["time", "v(clk)", "i(vsump)", "i(vsumn)"], table.T)
    write_table(folder / "comp_steps.dat", ["time", "v(q)", "v(ck)", "v(x2p,x2n)"], comparator_table(-0.3e-3).T)


def model_names():
    """Names of model/ideal.params, which the model reads as a complete set, and the error rows."""
    names = [line.split("=")[0].strip() for line in (ROOT / "model" / "ideal.params").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    return names, [f"ota{stage}_error_v_{row}" for stage in (1, 2) for row in range(5)]


def test_parameters_values(tmp_path):
    result_folder(tmp_path)
    found = extract.parameters(tmp_path, VCM, VREFP, VREFN)

    for stage, values in STAGES.items():
        r0, vc1, vc2 = values["rin"]
        assert found[f"rin{stage}_ohm"] == pytest.approx(r0, rel=1e-6)
        assert found[f"rin{stage}_vc1"] == pytest.approx(vc1, abs=1e-6)
        assert found[f"rin{stage}_vc2"] == pytest.approx(vc2, abs=1e-6)
        assert found[f"c{stage}_f"] == pytest.approx(values["cap"], rel=1e-6)
        for name in ("refp", "refn"):
            ohm, slope = values[name]
            assert found[f"dac{stage}_{name}_ohm"] == pytest.approx(ohm, rel=1e-6)
            assert found[f"dac{stage}_{name}_ohm_per_v"] == pytest.approx(slope, rel=1e-3)
        assert found[f"dac{stage}_cm_ohm"] == pytest.approx(values["cm"], rel=1e-6)
        assert found[f"ota{stage}_gain"] == pytest.approx(values["ota"]["gain"], rel=1e-3)
        assert found[f"ota{stage}_ugf_hz"] == pytest.approx(values["ota"]["ugf"], rel=2e-3)
        assert found[f"noise{stage}_vrms"] == values["noise"]
        assert found[f"ota{stage}_ideal"] == 0

    assert found["dac_delay_ns"] == pytest.approx(1.4, abs=0.01)
    assert found["dac_width_error_q1_ns"] == pytest.approx(-0.7, abs=0.01)
    assert found["dac_width_error_q0_ns"] == pytest.approx(0.4, abs=0.01)
    assert found["comp_offset_v"] == pytest.approx(-0.3e-3, abs=1e-9)
    assert found["comp_delay_ns"] == pytest.approx(3.7, abs=0.02)


def test_write_parameters_complete(tmp_path):
    result_folder(tmp_path)
    found = extract.parameters(tmp_path, VCM, VREFP, VREFN)
    extract.write_parameters(found, tmp_path / "model.params")

    # read as the model reads it: a name, an optional "=", then values
    written = {}
    for line in (tmp_path / "model.params").read_text().splitlines():
        words = [word for word in line.split() if word != "="]
        if not words or words[0].startswith("#"):
            continue
        assert words[0] not in written
        written[words[0]] = [float(word) for word in words[1:]]

    scalars, tables = model_names()
    assert set(scalars) | set(tables) <= set(written)
    assert all(len(written[name]) == 1 and math.isfinite(written[name][0]) for name in scalars)
    assert all(len(written[name]) == 49 and np.all(np.isfinite(written[name])) for name in tables)
    assert written["c1_f"][0] == pytest.approx(8.5e-12, rel=1e-8)


@pytest.mark.parametrize("name", ["rin2.dat", "caps.dat", "leg_q0_sn_l2", "ota1_error.dat", "dac_pulses.dat",
                                  "comp_steps.dat"])
def test_parameters_missing_result_fails(tmp_path, name):
    result_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ExtractError):
        extract.parameters(tmp_path, VCM, VREFP, VREFN)


def test_parameters_missing_noise_fails(tmp_path):
    result_folder(tmp_path)
    log = tmp_path / "blocks_noise.sp.log"
    log.write_text(log.read_text().replace("noise2_vrms", "noise2"))
    with pytest.raises(ExtractError):
        extract.parameters(tmp_path, VCM, VREFP, VREFN)


# the store of block parameters, one a corner

def store_case(tmp_path, monkeypatch, calls, fail=False):
    """run() with the decks and their reading replaced: each simulate is counted, and the parameters
    carry the header's temperature so that a wrong store entry shows."""
    def simulate(deck, folder, header, netlist):
        if fail:
            raise ExtractError(f"{deck}: ngspice failed (1)")
        calls.append((deck, Path(folder)))

    def parameters(folder, vcm, vrefp, vrefn):
        temp = [line for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().split("\n") if line.startswith(".temp")]
        return {"temp": float(temp[0].split()[1]), "vcm": vcm, "ota1_error_v_0": [0.5, -0.25]}

    monkeypatch.setattr(extract, "simulate", simulate)
    monkeypatch.setattr(extract, "parameters", parameters)
    for name, value in (("CORNER", "tt"), ("VDD", "1.8"), ("VCM", "0.7"), ("VREFP", "1.1"), ("VREFN", "0.3")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def write_corner(folder, comment, vin_fs, temp):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {comment}\n.temp {temp}\n.param vin_fs={vin_fs}\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {comment}\n.subckt comp a b\n.ends\n")
    return folder


def point_at(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))


def test_store_runs_decks_once_a_corner(tmp_path, monkeypatch):
    calls = []
    store_case(tmp_path, monkeypatch, calls)
    first = write_corner(tmp_path / "mod_0.5", "mod vin_fs=0.5", 0.5, 27)
    second = write_corner(tmp_path / "model", "model", 0.0, 27)
    point_at(monkeypatch, first)
    found = extract.run(first, store=tmp_path / "store")
    assert [deck for deck, _ in calls] == extract.DECKS
    point_at(monkeypatch, second)
    again = extract.run(second, store=tmp_path / "store")
    assert len(calls) == len(extract.DECKS)
    assert again == found == {"temp": 27.0, "vcm": 0.7, "ota1_error_v_0": [0.5, -0.25]}
    assert (first / "model.params").read_text() == (second / "model.params").read_text()
    assert "ota1_error_v_0 = 0.5 -0.25" in (second / "model.params").read_text()


def test_store_tells_corners_apart(tmp_path, monkeypatch):
    calls = []
    store_case(tmp_path, monkeypatch, calls)
    cold = write_corner(tmp_path / "cold", "cold", 0.0, -40)
    hot = write_corner(tmp_path / "hot", "hot", 0.0, 85)
    point_at(monkeypatch, hot)
    assert extract.run(hot, store=tmp_path / "store")["temp"] == 85.0
    point_at(monkeypatch, cold)
    assert extract.run(cold, store=tmp_path / "store")["temp"] == -40.0
    assert len(calls) == 2 * len(extract.DECKS)
    # a cell changed at the same corner is another entry too
    (hot / "cells.spice").write_text("* The cells of bench hot\n.subckt comp a b c\n.ends\n")
    point_at(monkeypatch, hot)
    extract.run(hot, store=tmp_path / "store")
    assert len(calls) == 3 * len(extract.DECKS)


def test_store_failed_deck_leaves_nothing_behind(tmp_path, monkeypatch):
    calls = []
    store_case(tmp_path, monkeypatch, calls, fail=True)
    folder = write_corner(tmp_path / "mod", "mod", 0.0, 27)
    point_at(monkeypatch, folder)
    with pytest.raises(ExtractError, match="ngspice failed"):
        extract.run(folder, store=tmp_path / "store")
    assert not (folder / "model.params").exists()
    store_case(tmp_path, monkeypatch, calls)
    extract.run(folder, store=tmp_path / "store")
    assert len(calls) == len(extract.DECKS)


def test_store_without_header_fails(tmp_path, monkeypatch):
    store_case(tmp_path, monkeypatch, [])
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ExtractError, match="SIGNOFF_HEADER"):
        extract.run(tmp_path, store=tmp_path / "store")

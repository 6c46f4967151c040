import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mod_figures  # noqa: E402

PERIOD = 1 / 5.12e6
SUPPLY = 1.8
WAKE = 6.1e-6
STEP = 1e-9
COLUMNS = ["time", "v(q)", "v(clk)", "v(en)", "v(vdd)", "i(vdd)", "v(inp_src)", "v(inn_src)", "v(vrefp_src)",
           "v(vrefn_src)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "ibias"]
BIAS_UA = 5.0


def settle(time, start, end, before, after):
    """A straight ramp from before to after between start and end."""
    return np.interp(time, [start, end], [before, after])


def first_integrator(time, rises, bits, u, k1):
    """Differential x1 in full-scale units for dx1/dt = (u - 2d)/tau1, bit k's pulse 3 ns after fall k to 3 ns
    after rise k + 1."""
    starts = rises + PERIOD / 2 + 3e-9
    pulses = np.asarray(bits, dtype=float)[np.arange(len(rises)) % len(bits)] * 2 - 1
    inside = np.clip(time[:, None] - starts[None, :], 0, PERIOD / 2)
    return k1 / PERIOD * (u * time - 2 * inside @ pulses)


def bench_data(bits, vin_fs, bias_at=1.0e-6, cm1_at=0.5e-6, cm2_at=0.6e-6, current=300e-6, bias_final=5e-6,
               u=None, k1=2 / 7):
    """What the deck would write: bit k of q holds from 3 ns after rising edge k to 3 ns after edge k + 1."""
    time = np.arange(0, 60.2e-6, STEP)
    periods = int(time[-1] / PERIOD) + 2
    rises = 20e-9 + PERIOD * np.arange(periods)
    clock_t = np.concatenate([[0], np.ravel([[r - 0.1e-9, r + 0.1e-9, r + PERIOD / 2 - 0.1e-9, r + PERIOD / 2 + 0.1e-9]
                                             for r in rises])])
    clock_v = np.concatenate([[0], np.tile([0, SUPPLY, SUPPLY, 0], periods)])
    clock = np.interp(time, clock_t, clock_v)
    index = np.clip(np.searchsorted(rises + 3e-9, time) - 1, 0, None)
    q = np.where(np.asarray(bits)[index % len(bits)] > 0, SUPPLY, 0.0)
    en = np.where((time > 0.1e-6) & (time < 3.1e-6) | (time > WAKE), SUPPLY, 0.0)
    cm = 0.7
    x1 = 0.8 * first_integrator(time, rises, bits, vin_fs if u is None else u, k1)
    data = {
        "time": time, "v(q)": q, "v(clk)": clock, "v(en)": en, "v(vdd)": np.full_like(time, SUPPLY),
        "i(vdd)": np.full_like(time, -current), "v(inp_src)": np.full_like(time, 0.7 + 0.4 * vin_fs),
        "v(inn_src)": np.full_like(time, 0.7 - 0.4 * vin_fs), "v(vrefp_src)": np.full_like(time, 1.1),
        "v(vrefn_src)": np.full_like(time, 0.3),
        "v(xdut.x1p)": settle(time, WAKE, WAKE + cm1_at, 0.4, cm) + x1 / 2,
        "v(xdut.x1n)": settle(time, WAKE, WAKE + cm1_at, 0.4, cm) - x1 / 2,
        "v(xdut.x2p)": settle(time, WAKE, WAKE + cm2_at, 0.4, cm) + 0.1,
        "v(xdut.x2n)": settle(time, WAKE, WAKE + cm2_at, 0.4, cm) - 0.1,
        "ibias": settle(time, WAKE, WAKE + bias_at, 0.0, bias_final),
    }
    return data


def write(path, data):
    table = np.column_stack([data[name] for name in COLUMNS])
    np.savetxt(path, table, header=" ".join(COLUMNS), comments="", fmt="%.9e")
    return path


def test_density_of_three_quarters_ones_is_half():
    result = mod_figures.figures(bench_data([1, 1, 1, 0], 0.5), BIAS_UA)
    assert result["density"] == pytest.approx(0.5, abs=1e-9)
    assert result["density_error"] == pytest.approx(0.0, abs=1e-6)


def test_density_sign_follows_q():
    result = mod_figures.figures(bench_data([0, 0, 0, 1], -0.5), BIAS_UA)
    assert result["density"] == pytest.approx(-0.5, abs=1e-9)
    flipped = mod_figures.figures(bench_data([0, 0, 0, 1], 0.5), BIAS_UA)
    assert flipped["density_error"] == pytest.approx(1.0, abs=1e-6)


def test_error_is_a_magnitude_against_the_measured_input():
    result = mod_figures.figures(bench_data([1, 0], 0.25), BIAS_UA)
    assert result["vin_fs_measured"] == pytest.approx(0.25, abs=1e-9)
    assert result["density_error"] == pytest.approx(0.25, abs=1e-6)


def test_q_is_sampled_at_falling_edges_in_the_window():
    data = bench_data([1, 0, 0, 1, 1], 0.0)
    _, samples = mod_figures.density(data, SUPPLY, WAKE)
    rises = 20e-9 + PERIOD * np.arange(400)
    falls = rises + PERIOD / 2
    expected = falls[falls >= WAKE + 4e-6][:256]
    assert np.allclose(samples, expected, atol=1e-9)  # the data grid is 1 ns


def test_wake_is_the_last_of_bias_and_both_common_modes():
    late_bias = mod_figures.figures(bench_data([1, 0], 0.0, bias_at=1.2e-6, cm1_at=0.5e-6, cm2_at=0.3e-6), BIAS_UA)
    late_cm2 = mod_figures.figures(bench_data([1, 0], 0.0, bias_at=0.3e-6, cm1_at=0.5e-6, cm2_at=1.6e-6), BIAS_UA)
    late_cm1 = mod_figures.figures(bench_data([1, 0], 0.0, bias_at=0.3e-6, cm1_at=1.6e-6, cm2_at=0.5e-6), BIAS_UA)
    assert late_bias["wake_us"] == pytest.approx(1.2, abs=0.2)
    assert late_cm2["wake_us"] == pytest.approx(1.6, abs=0.2)
    assert late_cm1["wake_us"] == pytest.approx(1.6, abs=0.2)


def test_failed_bias_start_gives_no_wake():
    result = mod_figures.figures(bench_data([1, 0], 0.0, bias_final=2e-6), BIAS_UA)
    assert "wake_us" not in result
    assert result["bias_ua_final"] == pytest.approx(2.0, rel=1e-3)


def test_active_power():
    result = mod_figures.figures(bench_data([1, 0], 0.0, current=300e-6), BIAS_UA)
    assert result["active_mw"] == pytest.approx(0.54, rel=1e-6)


def test_supply_current_average_and_peak():
    data = bench_data([1, 0], 0.0, current=300e-6)
    time = data["time"]
    drawn = np.full_like(time, 300e-6)
    drawn[np.argmin(abs(time - 20e-6))] = 4e-3      # inside the window
    drawn[np.argmin(abs(time - 30e-6))] = -6e-3     # current back into the supply is no peak
    drawn[np.argmin(abs(time - 3e-6))] = 9e-3       # before the window
    data["i(vdd)"] = -drawn
    result = mod_figures.figures(data, BIAS_UA)
    assert result["peak_supply_ma"] == pytest.approx(4.0, rel=1e-9)
    assert result["supply_ma"] == pytest.approx(0.3, abs=2e-3)


def edge_pulses(data, charges, falling=False):
    """i(vdd) of 0.3 mA with a 2 ns square pulse of the given charges (in turn) starting 0.5 ns after each
    rising clock edge, or each falling edge."""
    time = data["time"]
    drawn = np.full_like(time, 300e-6)
    edges = 20e-9 + PERIOD * np.arange(int(time[-1] / PERIOD) + 1) + (PERIOD / 2 if falling else 0.0)
    for k, edge in enumerate(edges):
        drawn[(time >= edge + 0.5e-9) & (time < edge + 2.5e-9)] += charges[k % len(charges)] / 2e-9
    data["i(vdd)"] = -drawn
    return data


def test_edge_charge_known_answer():
    # 2 pC at each rising edge, less the average's share over the 6 ns counted: the average is 0.3 mA plus
    # 2 pC a period, and only the charge above it counts
    result = mod_figures.figures(edge_pulses(bench_data([1, 0], 0.0), [2e-12]), BIAS_UA)
    assert result["edge_charge_pc"] == pytest.approx(2.0 - 6e-9 * 2e-12 / PERIOD * 1e12, rel=1e-3)


def test_edge_charge_at_falling_edges_is_not_counted():
    result = mod_figures.figures(edge_pulses(bench_data([1, 0], 0.0), [2e-12], falling=True), BIAS_UA)
    assert abs(result["edge_charge_pc"]) < 0.1


def test_edge_charge_nets_out_ringing():
    # +4 mA and -4 mA on two neighbouring samples after each rising edge: no charge
    data = bench_data([1, 0], 0.0)
    time = data["time"]
    drawn = np.full_like(time, 300e-6)
    for edge in 20e-9 + PERIOD * np.arange(int(time[-1] / PERIOD) + 1):
        first = np.searchsorted(time, edge + 1e-9)
        drawn[first], drawn[first + 1] = 4.3e-3, -3.7e-3
    data["i(vdd)"] = -drawn
    assert abs(mod_figures.figures(data, BIAS_UA)["edge_charge_pc"]) < 0.05


@pytest.mark.parametrize("charges", [[1e-12, 3e-12], [3e-12, 1e-12]])
def test_edge_charge_is_the_largest_in_both_orders(charges):
    result = mod_figures.figures(edge_pulses(bench_data([1, 0], 0.0), charges), BIAS_UA)
    assert result["edge_charge_pc"] == pytest.approx(3.0 - 6e-9 * 2e-12 / PERIOD * 1e12, rel=1e-3)


def test_supply_current_needs_its_column():
    data = bench_data([1, 0], 0.0)
    del data["i(vdd)"]
    with pytest.raises(mod_figures.BenchError):
        mod_figures.figures(data, BIAS_UA)


# The 1 ns grid puts the clock edges within about 0.5 ns, which is worth a few 1e-6 of the estimate.
@pytest.mark.parametrize("u, bits", [(0.5031, [1, 1, 1, 0]), (-0.4987, [0, 0, 0, 1]), (0.0004, [1, 0])])
def test_input_estimate_resolves_what_the_count_cannot(u, bits):
    result = mod_figures.figures(bench_data(bits, u), BIAS_UA)
    assert result["input_estimate"] == pytest.approx(u, abs=1e-5)
    assert result["estimate_error"] == pytest.approx(0.0, abs=1e-5)
    assert result["density_error"] > 3e-4


def test_estimate_error_is_the_distance_from_the_applied_input():
    low = mod_figures.figures(bench_data([1, 1, 1, 0], 0.49, u=0.5), BIAS_UA)
    high = mod_figures.figures(bench_data([1, 1, 1, 0], 0.51, u=0.5), BIAS_UA)
    assert low["estimate_error"] == pytest.approx(0.01, abs=1e-5)
    assert high["estimate_error"] == pytest.approx(0.01, abs=1e-5)


def test_dc_error_is_signed_estimate_less_input():
    reads_high = mod_figures.figures(bench_data([1, 1, 1, 0], 0.49, u=0.5), BIAS_UA)
    reads_low = mod_figures.figures(bench_data([1, 1, 1, 0], 0.51, u=0.5), BIAS_UA)
    negative_input = mod_figures.figures(bench_data([0, 0, 0, 1], -0.51, u=-0.5), BIAS_UA)
    assert reads_high["dc_error"] == pytest.approx(0.01, abs=1e-5)
    assert reads_low["dc_error"] == pytest.approx(-0.01, abs=1e-5)
    assert negative_input["dc_error"] == pytest.approx(0.01, abs=1e-5)


@pytest.mark.parametrize("k1", [0.22, 2 / 7, 0.36])
def test_k1_is_fitted_over_the_rc_corners(k1):
    result = mod_figures.figures(bench_data([1, 1, 1, 0], 0.5, u=0.5031, k1=k1), BIAS_UA)
    assert result["k1"] == pytest.approx(k1, rel=1e-3)
    assert result["input_estimate"] == pytest.approx(0.5031, abs=1e-5)


def test_swapped_x1_fails():
    data = bench_data([1, 1, 1, 0], 0.5, u=0.5031)
    data["v(xdut.x1p)"], data["v(xdut.x1n)"] = data["v(xdut.x1n)"], data["v(xdut.x1p)"]
    with pytest.raises(mod_figures.BenchError, match="wrong sign"):
        mod_figures.figures(data, BIAS_UA)


def test_stuck_x1_or_stuck_q_fails():
    data = bench_data([1, 1, 1, 0], 0.5)
    data["v(xdut.x1n)"] = data["v(xdut.x1p)"]
    with pytest.raises(mod_figures.BenchError, match="wrong sign"):
        mod_figures.figures(data, BIAS_UA)
    with pytest.raises(mod_figures.BenchError, match="never changes"):
        mod_figures.figures(bench_data([1], 0.9), BIAS_UA)


def design_include(path, line=f".csparam bias_design_ua = {BIAS_UA}"):
    path.write_text(f"* bias reference\n{line}\n")
    return path


def test_main_prints_figures(tmp_path):
    path = write(tmp_path / "mod.dat", bench_data([1, 1, 1, 0], 0.5))
    include = design_include(tmp_path / "bias.inc")
    done = subprocess.run([sys.executable, mod_figures.__file__, str(path), "--bias-include", str(include)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["density_error"]) < 1e-6
    assert set(printed) >= {"density", "density_error", "wake_us", "active_mw", "input_estimate", "estimate_error",
                            "dc_error"}


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no_column", "no_header"])
def test_bad_input_fails(tmp_path, damage):
    path = tmp_path / "mod.dat"
    data = bench_data([1, 0], 0.0)
    if damage == "no_column":
        del data["ibias"]
        table = np.column_stack([data[name] for name in COLUMNS if name in data])
        np.savetxt(path, table, header=" ".join(name for name in COLUMNS if name in data), comments="")
    elif damage != "missing":
        write(path, data)
        lines = path.read_text().split("\n")
        if damage == "garbled":
            lines[500] = lines[500].replace("e", "x", 1)
        elif damage == "short":
            lines = lines[:20000]
        elif damage == "no_header":
            lines = lines[1:]
        path.write_text("\n".join(lines))
    done = subprocess.run([sys.executable, mod_figures.__file__, str(path), "--bias-include",
                           str(design_include(tmp_path / "bias.inc"))], capture_output=True, text=True)
    assert done.returncode != 0
    assert "mod_figures:" in done.stderr
    assert "density" not in done.stdout


def test_design_current_is_read_from_the_include(tmp_path):
    assert mod_figures.design_current(design_include(tmp_path / "bias.inc", ".csparam bias_design_ua = 2.42")) == 2.42


def test_shipped_include_gives_the_design_current():
    assert mod_figures.design_current(Path(__file__).resolve().parents[1] / "benches/bias.inc") == 2.42


@pytest.mark.parametrize("line", ["", ".csparam bias_design_ua = 2.4x", ".param bias_design_ua = 2.42",
                                  ".csparam bias_design_ua = 2.42\n.csparam bias_design_ua = 2.5",
                                  ".csparam bias_design_ua = -1"])
def test_bad_design_include_fails(tmp_path, line):
    path = write(tmp_path / "mod.dat", bench_data([1, 1, 1, 0], 0.5))
    include = design_include(tmp_path / "bias.inc", line)
    done = subprocess.run([sys.executable, mod_figures.__file__, str(path), "--bias-include", str(include)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "mod_figures:" in done.stderr
    assert "density" not in done.stdout


def test_missing_design_include_fails(tmp_path):
    with pytest.raises(mod_figures.BenchError, match="no such file"):
        mod_figures.design_current(tmp_path / "bias.inc")

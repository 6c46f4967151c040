import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectrum  # noqa: E402

SCRIPT = Path(spectrum.__file__)
CLOCK = 5.12e6
COUNT = 2 ** 16     # 256 bins in 20 kHz
LONG = 2 ** 18      # 1024 bins in 20 kHz


def sine(amplitude, tone_bin, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + phase)


def dithered_bits(amplitude, tone_bin, count=COUNT, seed=1):
    """sign() of a sine plus uniform dither on [-1, 1], whose mean is exactly the sine."""
    dither = np.random.default_rng(seed).uniform(-1, 1, count)
    return np.where(sine(amplitude, tone_bin, count) + dither > 0, 1.0, -1.0)


def second_order(inputs):
    """Ideal second-order modulator in error-feedback form, y = u + (1 - z^-1)^2 e. Returns y and e."""
    output = np.empty_like(inputs)
    error = np.empty_like(inputs)
    last = before = 0.0
    for index, value in enumerate(inputs):
        decision = value - 2 * last + before
        output[index] = 1.0 if decision >= 0 else -1.0
        before, last = last, output[index] - decision
        error[index] = last
    return output, error


def in_band(variance, band=20e3):
    """In-band power of white noise, its variance times the band's share of fs / 2."""
    return variance * band / (CLOCK / 2)


def write_bits(path, stream):
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in stream))
    return path


def figures(output):
    values = {}
    for line in output.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def run(capsys, *args):
    code = spectrum.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Known answers

def test_second_order_modulator(tmp_path, capsys):
    amplitude, tone_bin = 0.5, 31
    inputs = sine(amplitude, tone_bin)
    bits, error = second_order(inputs)
    code, out, err = run(capsys, "bits", write_bits(tmp_path / "bits.txt", bits), "--bin", tone_bin)
    assert code == 0, err
    result = figures(out)
    assert result["signal_dbfs"] == pytest.approx(20 * np.log10(amplitude), abs=0.05)

    # Shaped noise from the recorded error through |NTF|^2 on the plain DFT. The Hann and the plain DFT weigh the
    # bins of one record differently, so the two estimates differ by a few tenths of a dB.
    frequency_bins = np.arange(1, COUNT // 256 + 1)
    shaping = (2 * np.sin(np.pi * frequency_bins / COUNT)) ** 4
    noise = np.sum(2 * np.abs(np.fft.rfft(error)[frequency_bins]) ** 2 * shaping) / COUNT ** 2
    assert result["sndr_db"] == pytest.approx(10 * np.log10(amplitude ** 2 / 2 / noise), abs=1.0)
    assert 80 < result["sndr_db"] < 90


def test_dithered_sign_of_a_sine(tmp_path, capsys):
    amplitude, tone_bin = 0.5, 101
    path = write_bits(tmp_path / "bits.txt", dithered_bits(amplitude, tone_bin, LONG))
    code, out, err = run(capsys, "bits", path, "--bin", tone_bin, "--clocks", LONG)
    assert code == 0, err
    result = figures(out)
    noise = in_band(1 - amplitude ** 2 / 2)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.1)
    assert result["noise_dbfs"] == pytest.approx(10 * np.log10(noise / 0.5), abs=0.5)
    assert result["sndr_db"] == pytest.approx(10 * np.log10(amplitude ** 2 / 2 / noise), abs=0.5)


def test_sine_plus_white_noise():
    noise = np.random.default_rng(2).normal(0, 1e-3, LONG)
    result, notes = spectrum.analyse(sine(0.25, 101, LONG) + noise, 101)
    expected = 10 * np.log10(0.25 ** 2 / 2 / in_band(noise.var()))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["signal_dbfs"] == pytest.approx(20 * np.log10(0.25), abs=0.01)
    assert notes == []


def test_planted_harmonics():
    amplitude, tone_bin = 0.5, 31
    phase = 2 * np.pi * tone_bin * np.arange(COUNT) / COUNT
    noise = np.random.default_rng(3).normal(0, 4e-4, COUNT)
    record = (amplitude * np.sin(phase) + amplitude * 10 ** (-50 / 20) * np.sin(2 * phase + 1.0)
              + amplitude * 10 ** (-62 / 20) * np.sin(3 * phase + 2.0) + noise)
    result, _ = spectrum.analyse(record, tone_bin)
    assert result["h2_dbc"] == pytest.approx(-50, abs=0.1)
    assert result["h3_dbc"] == pytest.approx(-62, abs=0.1)
    signal = amplitude ** 2 / 2
    expected = signal / (in_band(noise.var()) + signal * (10 ** -5 + 10 ** -6.2))
    assert result["sndr_db"] == pytest.approx(10 * np.log10(expected), abs=0.1)


def test_third_harmonic_out_of_band(tmp_path, capsys):
    path = write_bits(tmp_path / "bits.txt", dithered_bits(0.5, 100))
    code, out, err = run(capsys, "bits", path, "--bin", 100)
    assert code == 0, err
    assert "h2_dbc" in figures(out) and "h3_dbc" not in figures(out)
    assert "h3 falls at bin 300, past the band edge at bin 256, so no h3_dbc" in out.splitlines()


def test_plot_reads_amplitude_at_its_bin(tmp_path, capsys):
    frequency, dbfs = spectrum.spectrum_table(sine(0.5, 31))
    assert frequency[31] == pytest.approx(31 * CLOCK / COUNT)
    assert dbfs[31] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert np.argmax(dbfs) == 31

    path = write_bits(tmp_path / "bits.txt", dithered_bits(0.5, 31))
    code, out, err = run(capsys, "bits", path, "--bin", 31, "--csv", tmp_path / "plot.csv")
    assert code == 0, err
    lines = (tmp_path / "plot.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,power_dbfs"
    assert len(lines) == 1 + COUNT // 2 + 1
    assert float(lines[1 + 31].split(",")[0]) == pytest.approx(31 * CLOCK / COUNT)


@pytest.mark.parametrize("offset", [-0.4, 0.4])
def test_lobe_holds_a_tone_off_its_bin(offset):
    record = 0.5 * np.sin(2 * np.pi * (31 + offset) * np.arange(COUNT) / COUNT)
    result, _ = spectrum.analyse(record, 31)
    assert result["signal_dbfs"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


@pytest.mark.parametrize("louder", [40, 60])
def test_tone_is_the_larger_of_two(louder):
    softer = 100 - louder
    record = sine(0.5, louder) + sine(0.1, softer)
    result, _ = spectrum.analyse(record, louder)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(spectrum.BenchError, match=f"tone is at bin {louder}"):
        spectrum.analyse(record, softer)


# Record handling

def test_skip_and_clocks_take_the_window(tmp_path, capsys):
    stream = dithered_bits(0.5, 31)
    padded = np.concatenate([np.ones(100), stream, -np.ones(50)])
    path = write_bits(tmp_path / "padded.txt", padded)
    clean = run(capsys, "bits", write_bits(tmp_path / "clean.txt", stream), "--bin", 31)
    window = run(capsys, "bits", path, "--bin", 31, "--skip", 100, "--clocks", COUNT)
    assert clean[0] == 0 and window == clean


def test_window_bounds():
    assert list(spectrum.window(np.arange(10), 3, 4)) == [3, 4, 5, 6]
    assert list(spectrum.window(np.arange(10), 7, None)) == [7, 8, 9]
    with pytest.raises(spectrum.BenchError):
        spectrum.window(np.arange(10), 3, 8)


@pytest.mark.parametrize("tone_bin", [30, 32, 4, 255])
def test_wrong_bin_fails(tmp_path, capsys, tone_bin):
    path = write_bits(tmp_path / "bits.txt", dithered_bits(0.5, 31))
    code, out, err = run(capsys, "bits", path, "--bin", tone_bin, "--csv", tmp_path / "plot.csv")
    assert code != 0 and "=" not in out and "spectrum:" in err
    assert not (tmp_path / "plot.csv").exists()


@pytest.mark.parametrize("damage", ["missing", "two", "letter", "blank", "pair", "decimal", "short"])
def test_bad_record_fails(tmp_path, capsys, damage):
    lines = ["1" if value > 0 else "0" for value in dithered_bits(0.5, 31)]
    clocks = COUNT
    if damage == "two":
        lines[500] = "2"
    elif damage == "letter":
        lines[500] = "l"
    elif damage == "blank":
        lines[500] = ""
    elif damage == "pair":
        lines[500] = "0 1"
    elif damage == "decimal":
        lines[500] = "1.0"
    elif damage == "short":
        clocks = COUNT + 1
    path = tmp_path / "bits.txt"
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    code, out, err = run(capsys, "bits", path, "--bin", 31, "--clocks", clocks)
    assert code != 0 and "=" not in out and "spectrum:" in err


def test_command_line_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "bits", str(tmp_path / "none.txt"), "--bin", "31"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr and "=" not in done.stdout


# Transistor records

PERIOD = 1 / CLOCK
SUPPLY = 1.7
WAKE = 0.5e-6
WAVE_CLOCKS = 8192   # 32 bins in 20 kHz
WAVE_BIN = 11


def wave_record(path, stream, supply=SUPPLY, extra=30):
    """A wrdata file whose q holds bit k from 3 ns after rising edge k to 3 ns after the next one, with random bits
    outside the window that opens at the first falling edge 4 us after en rises."""
    rises = 20e-9 + PERIOD * np.arange(int((WAKE + 4e-6) / PERIOD) + len(stream) + extra)
    falls = rises + PERIOD / 2
    first = int(np.argmax(falls >= WAKE + 4e-6))
    bits = np.random.default_rng(4).integers(0, 2, len(rises)).astype(float)
    bits[first:first + len(stream)] = stream > 0

    edge = 0.1e-9
    clock_time = np.ravel(np.column_stack([rises - edge, rises + edge, falls - edge, falls + edge]))
    clock_value = np.tile([0, supply, supply, 0], len(rises))
    change = rises + 3e-9
    q_time = np.ravel(np.column_stack([change - edge, change + edge]))
    q_value = supply * np.ravel(np.column_stack([np.roll(bits, 1), bits]))
    time = np.unique(np.concatenate([[0], clock_time, q_time, [WAKE - 1e-9, WAKE + 1e-9], [rises[-1] + PERIOD]]))

    table = np.column_stack([time, np.interp(time, q_time, q_value), np.interp(time, clock_time, clock_value),
                             np.interp(time, [WAKE - 1e-9, WAKE + 1e-9], [0, supply])])
    np.savetxt(path, table, header="time v(q) v(clk) v(en)", comments="", fmt="%.12e")
    return path


@pytest.fixture(scope="module")
def wave_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wave")
    stream = dithered_bits(0.5, WAVE_BIN, WAVE_CLOCKS)
    return folder, stream, wave_record(folder / "mod.dat", stream)


def test_wave_samples_q_at_falling_edges(wave_case, capsys):
    folder, stream, path = wave_case
    # A start one edge off, or a sample at the rising edge, shifts the stream by one clock, which the spectrum
    # alone would not show.
    assert np.array_equal(spectrum.wave_bits(spectrum.read_wrdata(path), WAVE_CLOCKS), stream)

    code, out, err = run(capsys, "wave", path, "--bin", WAVE_BIN, "--clocks", WAVE_CLOCKS)
    assert code == 0, err
    expected = run(capsys, "bits", write_bits(folder / "bits.txt", stream), "--bin", WAVE_BIN)
    assert expected[0] == 0 and out == expected[1]
    assert "h3 falls at bin 33, past the band edge at bin 32, so no h3_dbc" in out


def rewrite(source, target, column, scale):
    table = np.loadtxt(source, skiprows=1)
    table[:, column] *= scale
    np.savetxt(target, table, header="time v(q) v(clk) v(en)", comments="", fmt="%.12e")
    return target


@pytest.mark.parametrize("damage, message", [
    ("none", ""), ("missing", "no such file"), ("long", "falling clock edges"), ("clock", "clock period"),
    ("between", "between levels"), ("no_en", "not high"),
])
def test_bad_wave_fails(wave_case, tmp_path, capsys, damage, message):
    _, _, path = wave_case
    arguments = {"bin": WAVE_BIN, "clocks": WAVE_CLOCKS, "clock": CLOCK}
    if damage == "missing":
        path = tmp_path / "none.dat"
    elif damage == "long":
        arguments["clocks"] = WAVE_CLOCKS + 40
    elif damage == "clock":
        arguments["clock"] = 5e6
    elif damage == "between":
        path = rewrite(path, tmp_path / "mod.dat", 1, 0.55)
    elif damage == "no_en":
        path = rewrite(path, tmp_path / "mod.dat", 3, 0.0)
    code, out, err = run(capsys, "wave", path, *[f"--{name}={value}" for name, value in arguments.items()])
    if damage == "none":
        assert code == 0, err
    else:
        assert code != 0 and "=" not in out and message in err


# Dynamic range

SWEEP = [(-80, 5.4), (-70, 14.6), (-60, 25.2), (-50, 34.8), (-40, 45.0), (-30, 55.1), (-20, 64.9),
         (-10, 72.0), (-6, 74.1), (0, 60.0)]


def write_sweep(path, points, header=True):
    text = "amplitude_dbfs,sndr_db\n" if header else ""
    path.write_text(text + "".join(f"{amplitude},{sndr}\n" for amplitude, sndr in points))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_dynamic_range_of_slope_one_points(tmp_path, capsys, order):
    code, out, err = run(capsys, "range", write_sweep(tmp_path / "sweep.csv", SWEEP[::order], header=order > 0))
    assert code == 0, err
    assert out == "dr_db = 85.000\n"


@pytest.mark.parametrize("points", [
    [(-60, 20.0), (-40, 45.0), (-20, 60.0), (-6, 74.0)],
    [(-20, 65.0), (-10, 72.0), (-6, 74.0)],
    [(-40, 45.0), (-40, 45.2), (-6, 74.0)],
])
def test_sweep_not_noise_limited_fails(tmp_path, capsys, points):
    code, out, err = run(capsys, "range", write_sweep(tmp_path / "sweep.csv", points))
    assert code != 0 and "=" not in out and "spectrum:" in err


@pytest.mark.parametrize("line", ["-40;45", "-40,45,1", "-40,abc", "nan,45", "-40"])
def test_garbled_sweep_fails(tmp_path, capsys, line):
    path = write_sweep(tmp_path / "sweep.csv", SWEEP)
    path.write_text(path.read_text() + line + "\n")
    code, out, err = run(capsys, "range", path)
    assert code != 0 and "=" not in out and "spectrum:" in err


def test_missing_sweep_fails(tmp_path, capsys):
    code, out, err = run(capsys, "range", tmp_path / "none.csv")
    assert code != 0 and "no such file" in err

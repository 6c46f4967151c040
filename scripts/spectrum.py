#!/usr/bin/env python3
"""Spectrum of a modulator bitstream (SNDR, signal, noise and harmonics in band) and the dynamic range of a sweep."""
import argparse
import sys
from pathlib import Path

import numpy as np

from mod_figures import WINDOW_DELAY, BenchError, column, crossings, measured_wake, read_wrdata

CLOCK = 5.12e6
BAND = 20e3
DC_BINS = 3             # a Hann window spreads DC over bins 0..2
LOBE = 2                # tone and harmonics are summed over their bin +-2
MIN_NOISE_BINS = 8
FULL_SCALE_POWER = 0.5  # mean square of a sine of amplitude 1 on the +-1 stream
PERIOD_TOLERANCE = 0.01
LOGIC_MARGIN = 0.2      # q must lie this share of the supply from a rail when sampled
NOISE_LIMITED_DBFS = -20.0
SWEEP_SPREAD_DB = 3.0
FLOOR = 1e-15           # amplitude floor of the plotted spectrum, -300 dBFS


# Bitstream records

def read_bits(path):
    """A record of one bit a line, 0 or 1, as -1 and +1."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    words = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    for number, word in enumerate(words, 1):
        if word not in ("0", "1"):
            raise BenchError(f"{path}:{number}: {word!r} is not 0 or 1")
    return np.array([1.0 if word == "1" else -1.0 for word in words])


def window(stream, skip, clocks):
    if skip < 0:
        raise BenchError(f"skip {skip} is negative")
    available = len(stream) - skip
    if clocks is None:
        clocks = available
    if clocks < 1 or available < clocks:
        raise BenchError(f"the record holds {len(stream)} clocks, fewer than {skip} skipped and {clocks} analysed")
    return stream[skip:skip + clocks]


def wave_bits(data, clocks, clock=CLOCK, late_allowed=0):
    """q as +-1 at each falling clk edge, from the first one WINDOW_DELAY after en rises."""
    time = column(data, "time")
    clk = column(data, "v(clk)")
    supply = float(column(data, "v(en)")[-1])
    if supply < 0.5 * (clk.max() - clk.min()):
        raise BenchError(f"en ends at {supply:.3g} V, so it is not high through the record")

    wake = measured_wake(data, supply)
    falls = crossings(time, clk, supply / 2, rising=False)
    falls = falls[falls >= wake + WINDOW_DELAY][:clocks]
    if len(falls) < clocks:
        raise BenchError(f"only {len(falls)} of {clocks} falling clock edges after the window opens")
    if clocks > 1:
        period = float(np.median(np.diff(falls)))
        if abs(period * clock - 1) > PERIOD_TOLERANCE:
            raise BenchError(f"clock period {period * 1e9:.4g} ns against {1e9 / clock:.4g} ns for --clock")

    level = np.interp(falls, time, column(data, "v(q)")) / supply
    between = np.nonzero(np.abs(level - 0.5) < 0.5 - LOGIC_MARGIN)[0]
    if len(between) > late_allowed:
        raise BenchError(f"q is between levels ({level[between[0]] * supply:.3g} V) at the falling edge at "
                         f"{falls[between[0]] * 1e6:.6g} us")
    # A decision that regenerates for most of a half period lands here. It counts by half supply,
    # as a decimator flop would most likely take it, and is named.
    for index in between:
        print(f"late decision: q at {level[index] * supply:.3g} V at the falling edge at {falls[index] * 1e6:.6g} us")
    return np.where(level > 0.5, 1.0, -1.0)


# Spectrum and figures

def hann(count):
    # Periodic form, so a coherent tone lands in exactly three bins
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def bin_power(samples):
    """Mean-square power per one-sided bin of the Hann-windowed record.

    Dividing by the window's sum of squares applies its noise bandwidth, so white noise reads its own density per
    bin and the bins of a tone's main lobe add up to the tone's power.
    """
    weights = hann(len(samples))
    power = 2 * np.abs(np.fft.rfft(samples * weights)) ** 2 / (len(samples) * np.sum(weights ** 2))
    power[0] /= 2
    return power


def spectrum_table(samples, clock=CLOCK):
    """Frequency and power per bin in dBFS, scaled so that a coherent sine of amplitude 1 reads 0 dBFS at its bin."""
    weights = hann(len(samples))
    amplitude = 2 * np.abs(np.fft.rfft(samples * weights)) / np.sum(weights)
    amplitude[0] /= 2
    frequency = np.arange(len(amplitude)) * clock / len(samples)
    return frequency, 20 * np.log10(np.maximum(amplitude, FLOOR))


def analyse(samples, tone_bin, clock=CLOCK, band=BAND):
    count = len(samples)
    width = band * count / clock
    last = int(np.floor(width + 1e-9))
    if tone_bin - LOBE < DC_BINS or tone_bin + LOBE > last:
        raise BenchError(f"bin {tone_bin} must lie in bins {DC_BINS + LOBE}..{last - LOBE}, the band of "
                         f"{band:g} Hz at {count} clocks")
    power = bin_power(np.asarray(samples, dtype=float))[:last + 1]

    found = DC_BINS + int(np.argmax(power[DC_BINS:]))
    if found != tone_bin:
        raise BenchError(f"the tone is at bin {found}, not {tone_bin}; the record is not the coherent tone expected")

    # A Hann main lobe reaches the nulls two bins either side of a tone, so the tone, and each harmonic, is
    # taken as its bin +-2 and the same bins are left out of the noise.
    left_out = np.zeros(last + 1, dtype=bool)
    left_out[:DC_BINS] = True
    tone = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    left_out[tone] = True
    signal = float(power[tone].sum())

    harmonics = {}
    for order in range(2, last // tone_bin + 1):
        spread = slice(order * tone_bin - LOBE, min(order * tone_bin + LOBE, last) + 1)
        harmonics[order] = (float(power[spread].sum()), spread.stop - spread.start)
        left_out[spread] = True

    if np.count_nonzero(~left_out) < MIN_NOISE_BINS:
        raise BenchError(f"only {np.count_nonzero(~left_out)} noise bins in band; the record is too short")

    # The left-out bins are filled at the mean noise per bin, so white noise reads its whole in-band power. The
    # harmonics' own bins already hold that noise, so it is taken off their sum in the distortion.
    density = float(power[~left_out].mean())
    noise = density * width
    distortion = sum(total - density * bins for total, bins in harmonics.values())
    if not noise > 0 or not signal > 0 or not all(total > 0 for total, _ in harmonics.values()):
        raise BenchError("no power in the signal, noise or harmonic bins")

    result = {
        "sndr_db": 10 * np.log10(signal / (noise + distortion)),
        "signal_dbfs": 10 * np.log10(signal / FULL_SCALE_POWER),
        "noise_dbfs": 10 * np.log10(noise / FULL_SCALE_POWER),
    }
    notes = []
    for order in (2, 3):
        if order in harmonics:
            result[f"h{order}_dbc"] = 10 * np.log10(harmonics[order][0] / signal)
        else:
            notes.append(f"h{order} falls at bin {order * tone_bin}, past the band edge at bin {last}, "
                         f"so no h{order}_dbc")
    return {name: float(value) for name, value in result.items()}, notes


def write_csv(path, samples, clock=CLOCK):
    frequency, dbfs = spectrum_table(samples, clock)
    table = np.column_stack([frequency, dbfs])
    np.savetxt(path, table, delimiter=",", header="frequency_hz,power_dbfs", comments="", fmt="%.8g")


# Amplitude sweep

def read_sweep(path):
    """(amplitude_dbfs, sndr_db) pairs from a CSV, with an optional header line of those two names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    points = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = [field.strip() for field in line.split(",")]
        if fields == [""]:
            continue
        if number == 1 and fields == ["amplitude_dbfs", "sndr_db"]:
            continue
        try:
            amplitude, sndr = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not a pair of numbers") from None
        if not (np.isfinite(amplitude) and np.isfinite(sndr)):
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not finite")
        points.append((amplitude, sndr))
    return points


def dynamic_range(points):
    """Dynamic range in dB: full scale over the input at which the noise-limited points' slope-1 line reaches 0 dB."""
    limited = [(amplitude, sndr) for amplitude, sndr in points if amplitude <= NOISE_LIMITED_DBFS]
    if len({amplitude for amplitude, _ in limited}) < 2:
        raise BenchError(f"{len(limited)} points at or below {NOISE_LIMITED_DBFS:g} dBFS, with fewer than two "
                         "amplitudes; the range needs two")
    margin = np.array([sndr - amplitude for amplitude, sndr in limited])
    if margin.max() - margin.min() > SWEEP_SPREAD_DB:
        raise BenchError(f"SNDR less amplitude spreads {margin.max() - margin.min():.2f} dB over the points at or "
                         f"below {NOISE_LIMITED_DBFS:g} dBFS, more than {SWEEP_SPREAD_DB:g} dB, so the sweep is "
                         "not noise-limited there")
    return float(margin.mean())


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)

    bits = modes.add_parser("bits", help="a record of one bit a line from the model")
    bits.add_argument("file")
    bits.add_argument("--clocks", type=int, help="clocks analysed (default: the rest of the record)")
    bits.add_argument("--skip", type=int, default=0, help="clocks left out at the start")

    wave = modes.add_parser("wave", help="an ngspice wrdata file with time, v(q), v(clk) and v(en)")
    wave.add_argument("file")
    wave.add_argument("--clocks", type=int, required=True, help="clocks analysed")
    wave.add_argument("--late-allowed", type=int, default=0,
                      help="samples of q between levels taken by half supply and named, not failed")

    for mode in (bits, wave):
        mode.add_argument("--bin", type=int, required=True, help="bin of the coherent tone")
        mode.add_argument("--band", type=float, default=BAND, help="band edge in Hz")
        mode.add_argument("--clock", type=float, default=CLOCK, help="sample rate in Hz")
        mode.add_argument("--csv", help="write frequency_hz and power_dbfs for each bin here")

    sweep = modes.add_parser("range", help="a CSV of amplitude_dbfs, sndr_db pairs")
    sweep.add_argument("file")

    args = parser.parse_args(argv)
    try:
        if args.mode == "range":
            print(f"dr_db = {dynamic_range(read_sweep(args.file)):.3f}")
            return 0
        if args.mode == "bits":
            samples = window(read_bits(args.file), args.skip, args.clocks)
        else:
            if args.clocks < 1:
                raise BenchError(f"--clocks {args.clocks} is not a count")
            samples = wave_bits(read_wrdata(args.file), args.clocks, args.clock, args.late_allowed)
        result, notes = analyse(samples, args.bin, args.clock, args.band)
        if args.csv:
            write_csv(args.csv, samples, args.clock)
    except BenchError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())

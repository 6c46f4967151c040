#!/usr/bin/env python3
"""Command benches: the model's SNDR and dynamic range, and the modulator on transistors beside the model."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import extract  # noqa: E402
import mod_figures  # noqa: E402

ROOT = extract.ROOT
BENCH = ROOT / "build" / "model" / "bench" / "mod2_bench"
SNDR_CLOCKS = 65536
SNDR_BIN = 67                  # 5.23 kHz, so the second and third harmonics fall in band
SWEEP_CLOCKS = 16384
SWEEP_BIN = 17                 # 5.31 kHz
SWEEP_DBFS = [-80, -60, -40, -20, -10, -6, -3, -1]
WINDOW_CLOCKS = 256


class RunError(Exception):
    pass


def record(folder, name, params, clocks, extra):
    """Run the model bench and return the path of its bit file."""
    if not BENCH.is_file():
        raise RunError(f"{BENCH} is missing; `make model-bench` builds it")
    bits = Path(folder) / f"{name}.bits"
    done = subprocess.run([str(BENCH), f"+model_params={params}", f"+clocks={clocks}", f"+bits={bits}", *extra],
                          capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not bits.is_file():
        raise RunError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return bits


def spectrum(bits, bin_index, clocks, csv=None):
    """Figures of spectrum.py on a bit file, as a dict."""
    command = [sys.executable, str(ROOT / "scripts" / "spectrum.py"), "bits", str(bits), "--bin", str(bin_index),
               "--clocks", str(clocks)] + (["--csv", str(csv)] if csv else [])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"spectrum of {bits.name}: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    if "sndr_db" not in figures:
        raise RunError(f"spectrum of {bits.name} printed no sndr_db")
    return figures


def sndr(folder):
    found = extract.run(folder)
    params = Path(folder) / "model.params"

    # -6 dBFS, coherent, with the clock jitter and the integrators' noise
    bits = record(folder, "sndr", params, SNDR_CLOCKS, [f"+sine_bin={SNDR_BIN}", "+amplitude_dbfs=-6"])
    main = spectrum(bits, SNDR_BIN, SNDR_CLOCKS, Path(folder) / "spectrum.csv")

    print("The noise in these figures is an estimate from .noise of each integrator, added as white noise of the same in-band power.")
    for name in ("ota1_gain", "ota1_ugf_hz", "ota2_gain", "ota2_ugf_hz", "noise1_vrms", "noise2_vrms",
                 "dac_delay_ns", "comp_offset_v"):
        print(f"parameter {name}: {found[name]:.4g}")
    for name in ("signal_dbfs", "h2_dbc", "h3_dbc"):
        if name in main:
            print(f"{name} = {main[name]:.3f}")
    print(f"sndr_db = {main['sndr_db']:.3f}")
    for line in (Path(folder) / "sndr.log").read_text().split("\n"):
        if line.startswith(("x1_peak_v = ", "x2_peak_v = ")):
            print(line)

    # amplitude sweep on short records
    # A level whose tone can't be told from the noise is left out of the sweep and said so.
    rows = []
    for level in SWEEP_DBFS:
        bits = record(folder, f"sweep{level}", params, SWEEP_CLOCKS, [f"+sine_bin={SWEEP_BIN}", f"+amplitude_dbfs={level}"])
        try:
            rows.append((level, spectrum(bits, SWEEP_BIN, SWEEP_CLOCKS)["sndr_db"]))
        except RunError as error:
            print(f"sweep at {level} dBFS left out: {error}")
    sweep = Path(folder) / "sweep.csv"
    sweep.write_text("amplitude_dbfs,sndr_db\n" + "".join(f"{level},{value:.3f}\n" for level, value in rows))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), "range", str(sweep)],
                          capture_output=True, text=True)
    if done.returncode != 0 or "dr_db = " not in done.stdout:
        print(f"no dynamic range from this sweep: {done.stderr.strip()}")
    else:
        print(done.stdout.strip())


def mod(folder, vin_fs, drawn_top=False):
    """The modulator on transistors, its figures, then the model over the same window after the same wake.

    drawn_top: the configuration's netlist is mod2 extracted whole (signoff/top.toml), so the deck takes
    benches/mod_drawn.inc for the levels above the leaf cells, and the model is not run, since its block
    parameters come from benches on the leaf cells."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # transistors: first wake, power-down, the measured wake and the density window
    deck = (ROOT / "benches" / "mod.sp").read_text()
    for line, value in ((".param vin_fs=0\n", f".param vin_fs={vin_fs}\n"),
                        (".include mod_levels.inc\n", ".include mod_drawn.inc\n" if drawn_top else None)):
        if line not in deck:
            raise RunError(f"benches/mod.sp has no line {line.strip()!r}")
        if value:
            deck = deck.replace(line, value)
    deck = deck.replace(".include ", f".include {ROOT}/benches/")
    lines = deck.split("\n")
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    extract.run_deck(deck, "mod.sp", folder)
    data = mod_figures.read_wrdata(Path(folder) / "mod.dat")
    figures = mod_figures.figures(data, mod_figures.design_current(ROOT / "benches" / "bias.inc"))
    mod_figures.report(figures)
    if drawn_top:
        print("drawn top level: no density_gap, since the model's block parameters come from the leaf cells' benches")
        return

    # The model takes nominal block parameters. In a mismatch sample the offsets push the noise deck's
    # integrators off their operating point, which that deck refuses, so the sample stops at the figures.
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        print(f"mismatch sample {seed}: no density_gap, since the model's block parameters are nominal")
        return

    # the model with this corner's block parameters, woken at the measured wake
    extract.run(folder)
    _, wake = mod_figures.supply_and_wake(data)
    bits = record(folder, "window", Path(folder) / "model.params", WINDOW_CLOCKS,
                  [f"+dc={vin_fs}", f"+wake_ns={wake * 1e9:.3f}", f"+window_ns={mod_figures.WINDOW_DELAY * 1e9:.3f}"])
    values = [int(line) for line in bits.read_text().split()]
    if len(values) != WINDOW_CLOCKS or set(values) - {0, 1}:
        raise RunError("the model's window is not 256 bits of 0 and 1")
    model = 2 * np.mean(values) - 1
    print(f"density, model: {model:.6f}, woken at {wake * 1e6:.4f} us")
    print(f"density_gap = {abs(model - figures['density']):.6f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sndr", "mod"])
    parser.add_argument("--drawn-top", action="store_true", help="mod on mod2 extracted whole (signoff/top.toml)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("model: SIGNOFF_DIR is not set; run through signoff")
    try:
        if args.bench == "sndr":
            sndr(folder)
        else:
            vin_fs = os.environ.get("SIGNOFF_VIN_FS")
            if vin_fs is None:
                raise RunError("SIGNOFF_VIN_FS is not set")
            mod(folder, float(vin_fs), args.drawn_top)
    except (RunError, extract.ExtractError, mod_figures.BenchError, KeyError, OSError) as error:
        sys.exit(f"model {args.bench}: {error}")


if __name__ == "__main__":
    main()

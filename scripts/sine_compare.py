#!/usr/bin/env python3
"""The transistor modulator's sine record beside the model's record of the same length, input and window."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "model" / "bench" / "mod2_bench"
SINE_BIN = 7
CLOCKS = 8192
LATE_ALLOWED = 50             # late decisions named and counted by half supply
NAMES = ("sndr_db", "signal_dbfs", "noise_dbfs", "h2_dbc", "h3_dbc")


def figures(arguments):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"sine compare: spectrum {' '.join(arguments)}: {done.stderr.strip()}")
    found = {}
    for line in done.stdout.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("transistor_run", help="run folder of the sine bench, holding sine.dat")
    parser.add_argument("model_run", help="run folder of the model bench at the same corner, holding model.params")
    parser.add_argument("cpu", help="the time file of the transistor run")
    args = parser.parse_args(argv)
    transistor_run, model_run = Path(args.transistor_run), Path(args.model_run)

    transistors = figures(["wave", str(transistor_run / "sine.dat"), "--bin", str(SINE_BIN), "--clocks", str(CLOCKS),
                           "--late-allowed", str(LATE_ALLOWED)])

    # the model with its noise off, woken when the transistor run wakes
    bits = model_run / "sine_quiet.bits"
    done = subprocess.run([str(BENCH), f"+model_params={model_run / 'model.params'}", f"+clocks={CLOCKS}",
                           f"+sine_bin={SINE_BIN}", "+amplitude_dbfs=-6", "+model_quiet", f"+bits={bits}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"sine compare: the model run failed: {done.stdout[-300:]}{done.stderr[-300:]}")
    model = figures(["bits", str(bits), "--bin", str(SINE_BIN), "--clocks", str(CLOCKS)])

    cpu = Path(args.cpu).read_text().strip() if Path(args.cpu).is_file() else "not recorded"
    lines = [f"Transistor modulator at tt against the model with its noise off: {CLOCKS} clocks, -6 dBFS at bin {SINE_BIN}, "
             "Hann window, 20 kHz band.", "", "| Figure | Transistors | Model | Difference |", "|---|---|---|---|"]
    for name in NAMES:
        if name in transistors and name in model:
            lines.append(f"| {name} | {transistors[name]:.2f} | {model[name]:.2f} | {model[name] - transistors[name]:+.2f} |")
        else:
            lines.append(f"| {name} | {transistors.get(name, 'none')} | {model.get(name, 'none')} | |")
    lines += ["", f"CPU time of the transistor run: {cpu}"]
    text = "\n".join(lines) + "\n"
    (ROOT / "build" / "sine" / "compare.md").write_text(text)
    print(text)
    gap = abs(model["sndr_db"] - transistors["sndr_db"])
    if gap > 3:
        sys.exit(f"sine compare: the model's SNDR is {gap:.1f} dB from the transistors', more than 3 dB")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The model's spectrum at -6 dBFS and its SNDR against amplitude, as PNGs, from one model run folder."""
import argparse
import sys
from pathlib import Path

import datasheet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder, holding spectrum.csv and sweep.csv")
    parser.add_argument("out", help="folder for model_spectrum.png and model_sndr.png")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    label = f"{run.name} corner"
    try:
        datasheet.plot_spectrum(run / "spectrum.csv", out / "model_spectrum.png", label)
        datasheet.plot_sndr(run / "sweep.csv", out / "model_sndr.png", label, 74.0)
    except datasheet.DatasheetError as error:
        sys.exit(f"model plots: {error}")
    print(f"wrote {out / 'model_spectrum.png'} and {out / 'model_sndr.png'}")


if __name__ == "__main__":
    main()

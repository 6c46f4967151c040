#!/usr/bin/env python3
"""Mean and sigma of one figure over the run logs of a set of mismatch samples."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np


class SpreadError(Exception):
    pass


def figure_value(path, name):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(path.read_text(errors="replace"))
    if len(found) != 1:
        raise SpreadError(f"{path}: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"{path}: {name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise SpreadError(f"{path}: {name} = {found[0]} is not finite")
    return value


def spread(paths, name, count):
    if len(paths) != count:
        raise SpreadError(f"{len(paths)} run logs, expected {count}")
    values = np.array([figure_value(path, name) for path in paths])
    return float(values.mean()), float(values.std(ddof=1)), values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="figure, as the bench prints it")
    parser.add_argument("logs", nargs="*", help="one run log a sample")
    parser.add_argument("--count", type=int, required=True, help="number of samples that must be there")
    parser.add_argument("--scale", type=float, default=1.0, help="factor to the printed unit")
    parser.add_argument("--unit", default="", help="unit after scaling")
    args = parser.parse_args(argv)
    if args.count < 2:
        parser.error("a sigma needs at least two samples")
    try:
        mean, sigma, values = spread(args.logs, args.name, args.count)
    except SpreadError as error:
        print(f"mismatch_spread: {error}", file=sys.stderr)
        return 1
    unit = f" {args.unit}" if args.unit else ""
    for path, value in zip(args.logs, values):
        print(f"{path}: {args.name} = {value:.6g}")
    print(f"{args.name} over {len(values)} samples: mean {mean * args.scale:.4g}{unit}, "
          f"sigma {sigma * args.scale:.4g}{unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

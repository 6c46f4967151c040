#!/usr/bin/env python3
"""One block's share of the integrated input noise, from the per-device totals that ngspice's .noise prints."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*inoise_total([._]\S+)?\s*=\s*(\S+)\s*$")
SUM_TOLERANCE = 0.02   # device totals must add up to the printed total


class BenchError(Exception):
    pass


def read_totals(path):
    """The integrated input noise and each device's entry, in V rms, from a `print all` of the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file; did the noise analysis run?")
    total = None
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: unreadable line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable number: {match.group(2)}") from None
        if value < 0:
            raise BenchError(f"{path}:{number}: noise {value} is not a magnitude")
        if match.group(1) is None:
            total = value
        else:
            entries[match.group(1)[1:]] = value
    if total is None or total <= 0:
        raise BenchError(f"{path}: no inoise_total")
    if not entries:
        raise BenchError(f"{path}: no device entries; was .noise run with points per summary?")
    return total, entries


def device_totals(entries):
    """Drop the sub-entries (thermal, flicker and the like) that ngspice prints under each device."""
    return {name: value for name, value in entries.items()
            if not any(name.startswith(other) and len(name) > len(other) and name[len(other)] in "._"
                       for other in entries)}


def block_share(path, instance):
    total, entries = read_totals(path)
    devices = device_totals(entries)
    if not math.isfinite(total) or not all(math.isfinite(value) for value in devices.values()):
        raise BenchError(f"{path}: the total or a device's total is not finite")

    # A fully-on switch at zero drain voltage can give nan channel noise in the BSIM4 model. Its
    # device total then leaves that part out, so such a sub-entry is named and the run goes on.
    for name, value in entries.items():
        if name not in devices and not math.isfinite(value):
            print(f"noise_share: {name} is {value}, so its device's total lacks that part", file=sys.stderr)
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(added - total) > SUM_TOLERANCE * total:
        raise BenchError(f"device entries add up to {added:.4g} V, not to the total of {total:.4g} V")

    # the element letter comes first: m.xota.xm1p..., r.xota.xr3p.rbody
    mine = [value for name, value in devices.items() if name.split(".")[1:2] == [instance]]
    if not mine:
        raise BenchError(f"no device of instance {instance} in the noise entries")
    return total, math.sqrt(sum(value ** 2 for value in mine))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="print all output (default: noise_contributions.txt in $SIGNOFF_DIR)")
    parser.add_argument("--instance", required=True, help="top-level instance of the block, e.g. xota")
    parser.add_argument("--gain", type=float, required=True, help="noise gain from the block's input to the bench input")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"), help="band in Hz")
    parser.add_argument("--name", required=True, help="figure name")
    args = parser.parse_args(argv)
    low, high = args.band
    if args.gain <= 0 or not 0 < low < high:
        parser.error("the gain must be positive and the band must run upward from above 0 Hz")
    path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_contributions.txt"
    try:
        total, share = block_share(path, args.instance)
    except BenchError as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1

    # average density at the block's own input
    density = share / args.gain / math.sqrt(high - low)
    print(f"{args.instance} share of the input noise: {share * 1e6:.4g} uV rms of {total * 1e6:.4g} uV rms")
    print(f"{args.name} = {density * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

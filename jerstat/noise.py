"""Groups the RE noise density of a single-frequency .noise run by block."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
TOTAL = "onoise_spectrum"
SKIPPED = {"frequency", "inoise_spectrum", TOTAL}


class NoiseError(Exception):
    pass


def read_densities(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: unparsed line: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {match.group(2)}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: bad density {value}")
        values[match.group(1)] = value
    if TOTAL not in values:
        raise NoiseError(f"{path}: no {TOTAL}")
    return values


def device_totals(values):
    """Per-device entries; a part such as NAME.1overf or NAME_thermal is left out beside its NAME."""
    names = [name for name in values if name.startswith("onoise") and name not in SKIPPED]
    totals = set(names)
    for name in names:
        for other in names:
            if other != name and other.startswith(name) and other[len(name)] in "._":
                totals.discard(other)
    return {name: values[name] for name in totals}


# The DAC core is one leaf, so its string (resistors) and tree (MOSFETs) are told apart by device kind.
PARTS = {"xdac": {"r": "string", "m": "tree"}}


def block_of(name, instance):
    parts = name.split(".")
    if instance not in parts[:-1]:
        return "bench"
    block = parts[parts.index(instance) + 1]
    if block in PARTS:
        kind = name[len("onoise") + 1]
        if kind not in PARTS[block]:
            raise NoiseError(f"{name}: no part of {block} for a device of kind {kind}")
        return PARTS[block][kind]
    return block


def group(values, instance="xdut"):
    squares = defaultdict(float)
    for name, density in device_totals(values).items():
        squares[block_of(name, instance)] += density ** 2
    total = values[TOTAL]
    summed = math.sqrt(sum(squares.values()))
    if total > 0 and abs(summed - total) > 0.02 * total:
        raise NoiseError(f"devices sum to {summed:.4g} V/rtHz against a total of {total:.4g}")
    return total, {block: math.sqrt(square) for block, square in squares.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("densities", help="ngspice 'print all' of the noise1 plot at one frequency")
    parser.add_argument("--instance", default="xdut")
    args = parser.parse_args(argv)
    try:
        total, blocks = group(read_densities(args.densities), args.instance)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for block in sorted(blocks, key=blocks.get, reverse=True):
        print(f"vn_{block}_nv = {blocks[block] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# noise_parts.py  Output noise shares by device at one frequency
# ------------------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402

TOTAL  = "onoise_spectrum"
PREFIX = "onoise_"


# ------------------------------------------------------------------------------
# ASCII rawfile
# ------------------------------------------------------------------------------
# OSDI devices name their noise sources with spaces ("nr1_body thermal
# noise"), so wrdata's header cannot be split; the rawfile lists one
# tab-separated variable a line.

def read_raw(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = {}
    for index, line in enumerate(lines):
        if line == "Variables:":
            start = index + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if points != 1:
        raise MeasureError(f"{path}: {points} points, one frequency expected")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3 or not fields[1].strip().isdigit():
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])

    try:
        values_at = lines.index("Values:", start + count)
    except ValueError as error:
        raise MeasureError(f"{path}: no Values section") from error
    numbers = []
    for line in lines[values_at + 1:]:
        if line.strip():
            try:
                numbers.append(float(line.split()[-1]))
            except ValueError as error:
                raise MeasureError(f"{path}: garbled value line {line!r}") from error
    if len(numbers) != count:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables")
    return dict(zip(names, numbers))


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def device_of(source):
    """Instance path of the subcircuit or element that holds a noise source."""
    path = source[len(PREFIX):].split(" ")[0]
    element, _, rest = path.partition(".")
    if not rest:
        return element
    parts = rest.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else rest


def shares(values):
    """Share of the output noise power of each device, largest first."""
    if TOTAL not in values or values[TOTAL] <= 0:
        raise MeasureError(f"no positive {TOTAL}")
    sources = [name for name in values if name.startswith(PREFIX) and name != TOTAL]
    if not sources:
        raise MeasureError("no noise sources listed")

    # a device's total is listed beside its parts; count the totals alone
    leaves = [name for name in sources
              if not any(name != other and name.startswith((other + "_", other + " "))
                         for other in sources)]

    power = defaultdict(float)
    for name in leaves:
        power[device_of(name)] += values[name] ** 2
    total = values[TOTAL] ** 2
    if abs(sum(power.values()) / total - 1) > 0.01:
        raise MeasureError("device noise does not add up to the total")
    return sorted(((device, value / total) for device, value in power.items()),
                  key=lambda item: -item[1])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_parts.py",
                                     description="Noise shares by device from an ASCII rawfile")
    parser.add_argument("file", help="rawfile of a one-point .noise with its device sources")
    parser.add_argument("--top", type=int, default=12, help="devices listed (%(default)d)")
    args = parser.parse_args(argv)
    try:
        table = shares(read_raw(args.file))
    except MeasureError as error:
        print(f"noise_parts.py: error: {error}", file=sys.stderr)
        return 1

    # a table, not 'name = number' lines, so none of it is taken as a figure
    print("output noise by device at one frequency")
    for device, share in table[:args.top]:
        print(f"  {100 * share:6.2f} %  {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

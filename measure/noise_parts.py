# ------------------------------------------------------------------------------
# noise_parts.py  Output noise shares by device at one frequency
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, noise, report, wrdata  # noqa: E402

TOTAL  = "onoise_spectrum"
INPUT  = "inoise_spectrum"
PREFIX = "onoise_"
SOURCE = "rs"

FORMATS = {
    "nf_point_db":       "{:.4f}",
    "nf_point_error_db": "{:.4f}",
}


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


def device_powers(values):
    """Output noise power of each device; they must add up to the total."""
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
    if abs(sum(power.values()) / values[TOTAL] ** 2 - 1) > 0.01:
        raise MeasureError("device noise does not add up to the total")
    return power


def shares(values):
    """Share of the output noise power of each device, largest first."""
    power = device_powers(values)
    total = values[TOTAL] ** 2
    return sorted(((device, value / total) for device, value in power.items()),
                  key=lambda item: -item[1])


# ------------------------------------------------------------------------------
# Noise figure from the device parts
# ------------------------------------------------------------------------------
# The amplifier's devices alone, referred to the input by the run's own gain,
# give F by the formula of noise.py. A source resistor that makes noise is left
# out here but not in the band run's inoise, so the two then disagree.

def point_nf_db(values, source=SOURCE, rs=noise.RS, t0=noise.T0):
    power = device_powers(values)
    if values.get(INPUT, 0) <= 0:
        raise MeasureError(f"no positive {INPUT}")
    gain_squared = (values[TOTAL] / values[INPUT]) ** 2

    amplifier = sum(value for device, value in power.items() if device != source)
    density = math.sqrt(amplifier / gain_squared)
    return float(10 * np.log10(noise.noise_factor(density, rs, t0)))


def band_nf_db(path, frequency, rs=noise.RS, t0=noise.T0):
    freq, vectors = wrdata.read(path, scale="frequency")
    inoise = wrdata.column(vectors, "inoise_spectrum")
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{path} spans {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
                           f"not {frequency:.6g} Hz")
    factor = np.interp(frequency, freq, noise.noise_factor(inoise, rs, t0))
    return float(10 * np.log10(factor))


def figures(values, band=None, source=SOURCE):
    result = {"nf_point_db": point_nf_db(values, source)}
    if band is not None:
        if "frequency" not in values:
            raise MeasureError("rawfile holds no frequency")
        nf_band = band_nf_db(band, values["frequency"])
        result["nf_point_error_db"] = abs(result["nf_point_db"] - nf_band)
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_parts.py",
                                     description="Noise shares by device from an ASCII rawfile")
    parser.add_argument("file", help="rawfile of a one-point .noise with its device sources")
    parser.add_argument("--band", metavar="FILE",
                        help="wrdata file of the band run, compared at the same frequency")
    parser.add_argument("--source", default=SOURCE,
                        help="source resistor, left out of the amplifier (%(default)s)")
    parser.add_argument("--top", type=int, default=12, help="devices listed (%(default)d)")
    args = parser.parse_args(argv)
    try:
        values = read_raw(args.file)
        table = shares(values)
    except MeasureError as error:
        print(f"noise_parts.py: error: {error}", file=sys.stderr)
        return 1

    # a table, not 'name = number' lines, so none of it is taken as a figure
    print("output noise by device at one frequency")
    for device, share in table[:args.top]:
        print(f"  {100 * share:6.2f} %  {device}")
    return report.run("noise_parts.py", lambda: figures(values, args.band, args.source), FORMATS)

if __name__ == "__main__":
    sys.exit(main())

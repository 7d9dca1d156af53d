# ------------------------------------------------------------------------------
# twotone.py  Third-order intercept from a two-tone level sweep
# ------------------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, report, tone, wrdata  # noqa: E402

F1         = 5.495e9
F2         = 5.505e9
Z0         = 50.0
SLOPE      = 3.0
SLOPE_TOL  = 0.1
LEVEL_TOL  = 0.01
UNIFORM    = 1e-3
LEVEL      = "level"
VIN        = "rf_in"
VOUT       = "rf_out"

FORMATS = {
    "iip3_dbm": "{:.4f}",
}

# Per tone: available input power, output power at the tone and at its
# neighbouring third-order product (2 f1 - f2 beside f1), and the intercept.
Level = namedtuple("Level", "level_dbm pin_dbm fund_dbm im3_dbm iip3_dbm")


# ------------------------------------------------------------------------------
# Single-bin DFT
# ------------------------------------------------------------------------------

def dbm(amplitude, z0=Z0):
    """Power of a tone of peak amplitude into z0, or available on the incident wave."""
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * z0) / 1e-3)


def amplitudes(values, step, frequencies):
    """Complex peak amplitude of each frequency over a record of whole periods."""
    values = np.asarray(values, dtype=np.float64)
    count = values.size
    found = []
    for frequency in frequencies:
        periods = frequency * count * step
        whole = round(periods)
        if whole < 1 or abs(periods - whole) > tone.SLACK:
            raise MeasureError(f"{count} samples of {step * 1e12:.6g} ps hold {periods:.6f} periods "
                               f"of {frequency / 1e9:.6g} GHz, not a whole number")
        rotation = np.exp(-2j * np.pi * whole * np.arange(count) / count)
        found.append(2 * np.dot(values, rotation) / count)
    return np.array(found)


def uniform_step(time):
    steps = np.diff(time)
    if steps.size == 0:
        raise MeasureError("a level holds a single sample")
    step = (time[-1] - time[0]) / steps.size
    if step <= 0 or np.max(np.abs(steps - step)) > UNIFORM * step:
        raise MeasureError(f"time steps from {time[0] * 1e9:g} ns are not uniform")
    return step


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def level_figures(time, vin, vout, f1=F1, f2=F2, level_dbm=None):
    """Level of one held pair of tones; time in seconds, over whole periods of every product."""
    if f1 == f2:
        raise MeasureError("the two tones share one frequency")
    step = uniform_step(np.asarray(time))
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    pin = dbm(amplitudes(vin, step, (f1, f2)))
    out = dbm(amplitudes(vout, step, (f1, f2, lower, upper)))
    fund, products = out[:2], out[2:]
    if not np.all(np.isfinite(products)) or not np.all(np.isfinite(pin)):
        raise MeasureError(f"no tone or no third-order product from {time[0] * 1e9:g} ns")

    # each product beside its own tone, then averaged
    iip3 = pin + (fund - products) / 2
    if level_dbm is None:
        level_dbm = float(np.mean(pin))
    return Level(level_dbm, float(np.mean(pin)), float(np.mean(fund)), float(np.mean(products)),
                 float(np.mean(iip3)))


def sweep(time, levels, vin, vout, f1=F1, f2=F2):
    """Levels of a record held in runs of equal level, time running on."""
    time, levels = np.asarray(time), np.asarray(levels)
    edges = np.concatenate([[0], np.nonzero(np.diff(levels))[0] + 1, [levels.size]])
    rows = []
    for first, stop in zip(edges[:-1], edges[1:]):
        row = level_figures(time[first:stop], vin[first:stop], vout[first:stop], f1, f2,
                            float(levels[first]))
        if abs(row.pin_dbm - row.level_dbm) > LEVEL_TOL:
            raise MeasureError(f"tones from {time[first] * 1e9:g} ns carry {row.pin_dbm:.4f} dBm, "
                               f"the level column says {row.level_dbm:g} dBm")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} level in the record, need two to take a slope")
    if any(later.level_dbm <= earlier.level_dbm for earlier, later in zip(rows, rows[1:])):
        raise MeasureError("levels do not rise through the record")
    return rows


# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

def slopes(rows):
    """IM3 slope in dB/dB between each pair of adjacent levels."""
    return [(later.im3_dbm - earlier.im3_dbm) / (later.pin_dbm - earlier.pin_dbm)
            for earlier, later in zip(rows, rows[1:])]


def intercept(rows):
    """IIP3 of the lowest adjacent pair whose IM3 rises 3 dB a dB."""
    # Higher in the sweep the fifth-order term bends the slope away from 3
    # and can bring it back through 3 deep in compression, so the search
    # starts at the small-signal end.
    found = slopes(rows)
    for index in range(len(found)):
        if abs(found[index] - SLOPE) <= SLOPE_TOL:
            return (rows[index].iip3_dbm + rows[index + 1].iip3_dbm) / 2
    text = ", ".join(f"{value:.3f}" for value in found)
    raise MeasureError(f"no adjacent levels with an IM3 slope of {SLOPE:g} +/- {SLOPE_TOL:g} dB/dB "
                       f"(slopes {text})")


def read(path, f1=F1, f2=F2):
    time, vectors = wrdata.read(path, scale="time")
    return sweep(time, wrdata.column(vectors, LEVEL), wrdata.column(vectors, VIN),
                 wrdata.column(vectors, VOUT), f1, f2)


def iip3_dbm(path, f1=F1, f2=F2):
    return intercept(read(path, f1, f2))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="twotone.py",
                                     description="two-tone IIP3 from a record of held levels")
    parser.add_argument("file", help=f"record: time {LEVEL} {VIN} {VOUT}, level in dBm per tone")
    parser.add_argument("--f1", type=float, default=F1, metavar="HZ", help="first tone (%(default)g)")
    parser.add_argument("--f2", type=float, default=F2, metavar="HZ", help="second tone (%(default)g)")
    args = parser.parse_args(argv)
    if min(args.f1, args.f2) <= 0:
        parser.error("--f1 and --f2 must be positive")

    return report.run("twotone.py",
                      lambda: {"iip3_dbm": iip3_dbm(args.file, args.f1, args.f2)},
                      FORMATS)


if __name__ == "__main__":
    sys.exit(main())

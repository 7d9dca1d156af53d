# ------------------------------------------------------------------------------
# tone.py  Fundamental fits on uniform whole-period grids
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure import MeasureError

MIN_PER_PERIOD = 16
MAX_PER_PERIOD = 256
SLACK          = 1e-6


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def fundamental(time, values, f0, harmonics=1):
    """Complex amplitude A of values ~ dc + Re(A exp(j 2 pi f0 time)) + harmonics, least squares."""
    # On uneven points the harmonics are not orthogonal to the fundamental,
    # so they must be fitted with it.
    phase = 2 * np.pi * f0 * np.asarray(time)
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    (_, cosine, sine, *_), *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return complex(cosine, -sine)


def envelope(values, per_period):
    """Fundamental magnitude over every run of one period on a uniform grid."""
    # With exactly one period of uniform samples the dc, cosine and sine terms
    # are orthogonal, so this sliding DFT bin equals the least-squares fit.
    rotation = np.exp(-2j * np.pi * np.arange(len(values)) / per_period)
    sums = np.convolve(values * rotation, np.ones(per_period), mode="valid")
    return 2 * np.abs(sums) / per_period


# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

def periods_in(start, stop, f0):
    periods = math.floor((stop - start) * f0 + SLACK)
    if periods < 1:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns "
                           f"holds no whole period at {f0:g} Hz")
    return periods


def grid(time, start, f0, periods):
    """Uniform instants over whole periods from start, at least as fine as the data."""
    period = 1 / f0
    stop = start + periods * period
    slack = SLACK * period
    # coverage
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"data spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                           f"not {start * 1e9:g} to {stop * 1e9:g} ns")

    # data steps across the window
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    steps = np.diff(time[first:last + 1])
    steps = steps[steps > 0]
    if steps.size == 0 or steps.max() > period / MIN_PER_PERIOD * (1 + SLACK):
        raise MeasureError(f"time step in {start * 1e9:g} to {stop * 1e9:g} ns is coarser than "
                           f"1/{MIN_PER_PERIOD} of a period at {f0:g} Hz")

    # grid at least as fine as the data
    per_period = min(max(math.ceil(period / np.median(steps) - SLACK), MIN_PER_PERIOD),
                     MAX_PER_PERIOD)
    return start + np.arange(periods * per_period) / (f0 * per_period)

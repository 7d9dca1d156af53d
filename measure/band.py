# ------------------------------------------------------------------------------
# band.py  Frequency spans and their coverage checks
# ------------------------------------------------------------------------------

import numpy as np

from measure import MeasureError

BAND           = (5.15e9, 5.925e9)
STABILITY      = (0.1e9, 20e9)
WIDE           = (0.1e9, 40e9)
ABOVE_1GHZ     = (1e9, 20e9)
CENTRE         = 5.5e9
EDGE_TOLERANCE = 1e-6


def select(freq, low, high, minimum=3):
    """Mask of the points from low to high inclusive; fails unless the data spans both ends."""
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase from point to point")

    # coverage
    low_edge = low * (1 - EDGE_TOLERANCE)
    high_edge = high * (1 + EDGE_TOLERANCE)
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"data spans {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
                           f"not {low:.6g} to {high:.6g} Hz")

    # points inside
    inside = (freq >= low_edge) & (freq <= high_edge)
    if np.count_nonzero(inside) < minimum:
        raise MeasureError(f"{np.count_nonzero(inside)} points from {low:.6g} to {high:.6g} Hz, "
                           f"need {minimum}")
    return inside

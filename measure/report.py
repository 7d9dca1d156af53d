# ------------------------------------------------------------------------------
# report.py  Figure printing and command exit status
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from measure import MeasureError


def run(program, compute, formats):
    """Print every figure as 'name = number' and return 0, or print none and return 1."""
    try:
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            figures = compute()
        lines = []
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{name} = {formats[name].format(value)}")
    except (MeasureError, ValueError, ArithmeticError, np.linalg.LinAlgError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0

# ------------------------------------------------------------------------------
# noise.py  Noise figure from input-referred noise density
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, band, report, wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23
RS        = 50.0
T0        = 290.0

FORMATS = {
    "nf_max_db": "{:.4f}",
    "nf_mid_db": "{:.4f}",
}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def noise_factor(inoise, rs=RS, t0=T0):
    """Noise factor from the amplifier's own input-referred density, source noiseless."""
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * t0 * rs)


def figures(freq, inoise, rs=RS, t0=T0):
    inside = band.select(freq, *band.BAND)
    if np.any(inoise <= 0):
        raise MeasureError("noise density is not positive")

    factor = noise_factor(inoise, rs, t0)
    return {
        "nf_max_db": float(10 * np.log10(factor[inside].max())),
        "nf_mid_db": float(10 * np.log10(np.interp(band.CENTRE, freq, factor))),
    }


def measure(path, rs=RS, t0=T0):
    freq, vectors = wrdata.read(path, scale="frequency")
    return figures(freq, wrdata.column(vectors, "inoise_spectrum"), rs, t0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise.py",
                                     description="Noise figure from an ngspice wrdata file")
    parser.add_argument("file", help="wrdata file: frequency inoise_spectrum, noiseless source")
    parser.add_argument("--rs", type=float, default=RS, help="source resistance, ohm (%(default)g)")
    parser.add_argument("--t0", type=float, default=T0, help="source temperature, K (%(default)g)")
    args = parser.parse_args(argv)
    if args.rs <= 0 or args.t0 <= 0:
        parser.error("--rs and --t0 must be positive")
    return report.run("noise.py", lambda: measure(args.file, args.rs, args.t0), FORMATS)


if __name__ == "__main__":
    sys.exit(main())

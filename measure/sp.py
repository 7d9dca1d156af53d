# ------------------------------------------------------------------------------
# sp.py  S-parameter gain, match and stability figures
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import band, report, wrdata  # noqa: E402

FORMATS = {
    "s21_min_db":        "{:.4f}",
    "s21_ripple_db":     "{:.4f}",
    "s11_max_db":        "{:.4f}",
    "s22_max_db":        "{:.4f}",
    "s12_max_db":        "{:.4f}",
    "s21_peak_ghz":      "{:.4f}",
    "mu_min":            "{:#.8g}",
    "mu_min_above_1ghz": "{:#.8g}",
    "mu_min_ghz":        "{:.4f}",
    "mu_wide_min":       "{:#.8g}",
    "mu_wide_min_ghz":   "{:.4f}",
    "k_min":             "{:#.8g}",
    "delta_max":         "{:#.8g}",
}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def db(values):
    return 20 * np.log10(np.abs(values))


def determinant(s11, s21, s12, s22):
    return s11 * s22 - s12 * s21


def mu(s11, s21, s12, s22):
    delta = determinant(s11, s21, s12, s22)
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def rollett(s11, s21, s12, s22):
    """Rollett's K; infinite where S12 S21 is zero."""
    delta = determinant(s11, s21, s12, s22)
    with np.errstate(divide="ignore"):
        return ((1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2)
                / (2 * np.abs(s12 * s21)))


def peak_frequency(freq, values_db):
    """Frequency of the highest point, refined by a parabola through it and its neighbours."""
    index = int(np.argmax(values_db))
    if index == 0 or index == len(freq) - 1:
        return float(freq[index])

    # vertex of the parabola through three points
    x = freq[index - 1:index + 2]
    y = values_db[index - 1:index + 2]
    a, b, _ = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(freq[index])
    return float(x[1] - b / (2 * a))


def figures(freq, s11, s21, s12, s22):
    inside = band.select(freq, *band.BAND)
    span = band.select(freq, *band.STABILITY)
    upper = band.select(freq, *band.ABOVE_1GHZ)
    wide = band.select(freq, *band.WIDE)

    s21_db = db(s21[inside])
    stability = mu(s11, s21, s12, s22)
    peak = peak_frequency(freq[span], db(s21[span]))
    least = int(np.argmin(np.where(span, stability, np.inf)))
    least_wide = int(np.argmin(np.where(wide, stability, np.inf)))
    return {
        "s21_min_db":        float(s21_db.min()),
        "s21_ripple_db":     float(s21_db.max() - s21_db.min()),
        "s11_max_db":        float(db(s11[inside]).max()),
        "s22_max_db":        float(db(s22[inside]).max()),
        "s12_max_db":        float(db(s12[inside]).max()),
        "s21_peak_ghz":      peak / 1e9,
        "mu_min":            float(stability[span].min()),
        "mu_min_above_1ghz": float(stability[upper].min()),
        "mu_min_ghz":        float(freq[least]) / 1e9,
        "mu_wide_min":       float(stability[wide].min()),
        "mu_wide_min_ghz":   float(freq[least_wide]) / 1e9,
        "k_min":             float(rollett(s11, s21, s12, s22)[span].min()),
        "delta_max":         float(np.abs(determinant(s11, s21, s12, s22))[span].max()),
    }


def measure(path):
    freq, vectors = wrdata.read(path, scale="frequency")
    s = [wrdata.column(vectors, name, complex_=True)
         for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    return figures(freq, *s)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sp.py",
                                     description="S-parameter figures from an ngspice wrdata file")
    parser.add_argument("file", help="wrdata file: frequency s_1_1 s_2_1 s_1_2 s_2_2")
    args = parser.parse_args(argv)
    return report.run("sp.py", lambda: measure(args.file), FORMATS)


if __name__ == "__main__":
    sys.exit(main())

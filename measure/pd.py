# ------------------------------------------------------------------------------
# pd.py  Power-down figures: isolation and supply current
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, report, tran, wrdata  # noqa: E402

VCC     = "v(vcc)"
PD_HIGH = 0.9

FORMATS = {
    "off_gain_db":    "{:.4f}",
    "off_current_ua": "{:.6g}",
}


def figures(time, vs, vout, pd, vcc, supply, window, f0=tran.F0):
    """Gain and mean supply current over window (start, stop) in seconds."""
    floor = 1e-6 * float(np.abs(vs).max())
    fit = tran.fit_window(time, (vs, vout, pd, supply), window, f0, floor)

    # pd must be held high against the supply the whole window
    inside = (time >= window[0]) & (time <= window[1])
    if float(pd[inside].min()) < PD_HIGH * float(np.median(vcc[inside])):
        raise MeasureError(f"{tran.PD} is not high from {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    return {"off_gain_db": fit.gain_db, "off_current_ua": fit.current * 1e6}


def measure(path, window, f0=tran.F0):
    time, vectors = wrdata.read(path, scale="time")
    names = (tran.VS, tran.VOUT, tran.PD, VCC, tran.SUPPLY)
    return figures(time, *(wrdata.column(vectors, name) for name in names), window, f0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pd.py", description="Power-down figures from an ngspice wrdata file")
    parser.add_argument("file", help=f"wrdata file: time {tran.VS} {tran.VOUT} {tran.PD} {VCC} {tran.SUPPLY}")
    parser.add_argument("--window", type=tran.span_ns, required=True, metavar="START:STOP",
                        help="window in ns with pd high")
    args = parser.parse_args(argv)
    window = (args.window[0] * 1e-9, args.window[1] * 1e-9)
    return report.run("pd.py", lambda: measure(args.file, window), FORMATS)


if __name__ == "__main__":
    sys.exit(main())

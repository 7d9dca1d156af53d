# ------------------------------------------------------------------------------
# kick.py  Ring-down of the output after a kick
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import report, tran, wrdata  # noqa: E402

RING = "v_ring"

FORMATS = {
    "ring_ns":      "{:.4f}",
    "ring_peak_mv": "{:.4g}",
    "ring_tail_db": "{:.1f}",
}


def measure(path, kick):
    time, vectors = wrdata.read(path, scale="time")
    ring, peak, tail = tran.ring_down(time, wrdata.column(vectors, RING), *kick, name=RING)
    return {"ring_ns": ring * 1e9, "ring_peak_mv": peak * 1e3, "ring_tail_db": 20 * np.log10(tail)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kick.py", description="Ring-down from an ngspice wrdata file")
    parser.add_argument("file", help=f"wrdata file: time {RING}")
    parser.add_argument("--kick", type=tran.span_ns, required=True, metavar="START:STOP",
                        help="kick edge and end of its ring-down window in ns")
    args = parser.parse_args(argv)
    kick = (args.kick[0] * 1e-9, args.kick[1] * 1e-9)
    return report.run("kick.py", lambda: measure(args.file, kick), FORMATS)


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# p1db.py  Input 1 dB compression from an amplitude ramp
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, report, tone, wrdata  # noqa: E402

F0             = 5.5e9
CYCLES         = 8
REF_WINDOWS    = 4
RS             = 50.0
RL             = 50.0
COMPRESSION_DB = 1.0
HEADROOM_DB    = 15.0
VS             = "v(vs)"
VOUT           = "v(rfout)"

FORMATS = {
    "ip1db_dbm":  "{:.4f}",
    "op1db_dbm":  "{:.4f}",
    "gain_ss_db": "{:.4f}",
    "vce_peak_v": "{:.6g}",
}


# ------------------------------------------------------------------------------
# Ramp windows
# ------------------------------------------------------------------------------

def window_fundamentals(time, vs, vout, start, f0, cycles):
    count = math.floor((time[-1] - start) * f0 / cycles + tone.SLACK)
    if count < 2:
        raise MeasureError(f"data after {start * 1e9:g} ns holds {count} windows of {cycles} periods")

    instants = tone.grid(time, start, f0, count * cycles).reshape(count, -1)
    vs1 = np.array([tone.fundamental(t, np.interp(t, time, vs), f0) for t in instants])
    vout1 = np.array([tone.fundamental(t, np.interp(t, time, vout), f0) for t in instants])
    return vs1, vout1


def powers_dbm(vs1, vout1, rs=RS, rl=RL):
    """Available input power and load power, dBm, from peak amplitudes."""
    if np.any(np.abs(vs1) == 0) or np.any(np.abs(vout1) == 0):
        raise MeasureError("a ramp window has no tone")
    pin = 10 * np.log10(np.abs(vs1) ** 2 / (8 * rs) / 1e-3)
    pout = 10 * np.log10(np.abs(vout1) ** 2 / (2 * rl) / 1e-3)
    return pin, pout


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def compression(pin, gain, ref_windows=REF_WINDOWS):
    """Return (ip1db, small-signal gain, index of the first window past 1 dB)."""
    if len(gain) <= ref_windows:
        raise MeasureError(f"{len(gain)} ramp windows, need more than the {ref_windows} reference windows")
    gain_ss = float(np.mean(gain[:ref_windows]))

    # The stage may expand first, so the first crossing counts, not the fall from the peak.
    drop = np.asarray(gain) - gain_ss
    past = np.nonzero(drop <= -COMPRESSION_DB)[0]
    if past.size == 0:
        raise MeasureError(f"gain never falls {COMPRESSION_DB:g} dB below {gain_ss:.4f} dB over the ramp")
    index = int(past[0])
    if index < ref_windows:
        raise MeasureError(f"gain is already {COMPRESSION_DB:g} dB down inside the reference windows; "
                           f"start the ramp lower")

    # interpolated crossing
    fraction = (-COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
    ip1db = float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))

    # headroom of the reference windows
    highest = float(np.max(pin[:ref_windows]))
    if highest > ip1db - HEADROOM_DB:
        raise MeasureError(f"reference windows reach {highest:.2f} dBm, within {HEADROOM_DB:g} dB "
                           f"of the {ip1db:.2f} dBm compression point; start the ramp lower")
    return ip1db, gain_ss, index


def vce_peak(time, vce_columns, start, stop):
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasureError(f"no samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    return max(float(values[inside].max()) for values in vce_columns)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(time, vs, vout, vce_columns, start=0.0, cycles=CYCLES, ref_windows=REF_WINDOWS,
            rs=RS, rl=RL, f0=F0):
    """Times in seconds; vce_columns is a list of collector-emitter voltages."""
    if not vce_columns:
        raise MeasureError("no collector-emitter column given")

    # powers per window
    vs1, vout1 = window_fundamentals(time, vs, vout, start, f0, cycles)
    pin, pout = powers_dbm(vs1, vout1, rs, rl)
    ip1db, gain_ss, index = compression(pin, pout - pin, ref_windows)

    # windows straddling the 1 dB point
    length = cycles / f0
    peak = vce_peak(time, vce_columns, start + (index - 1) * length, start + (index + 1) * length)

    return {
        "ip1db_dbm":  ip1db,
        "op1db_dbm":  ip1db + gain_ss - COMPRESSION_DB,
        "gain_ss_db": gain_ss,
        "vce_peak_v": peak,
    }


def measure(path, vce=(), vce_pairs=(), **options):
    time, vectors = wrdata.read(path, scale="time")
    vs = wrdata.column(vectors, VS)
    vout = wrdata.column(vectors, VOUT)

    # collector-emitter voltages
    vce_columns = [wrdata.column(vectors, name) for name in vce]
    for collector, emitter in vce_pairs:
        vce_columns.append(wrdata.column(vectors, collector) - wrdata.column(vectors, emitter))
    return figures(time, vs, vout, vce_columns, **options)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="p1db.py",
                                     description="1 dB compression from an ngspice wrdata ramp")
    parser.add_argument("file", help=f"wrdata file: time {VS} {VOUT} and the vce columns")
    parser.add_argument("--vce", action="extend", nargs="+", default=[], metavar="NAME",
                        help="column holding a collector-emitter voltage")
    parser.add_argument("--vce-pair", action="append", nargs=2, default=[],
                        metavar=("COLLECTOR", "EMITTER"),
                        help="collector and emitter columns, subtracted")
    parser.add_argument("--start", type=float, default=0.0, metavar="NS",
                        help="ignore data before this time (%(default)g)")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help="window length in periods of f0 (%(default)d)")
    parser.add_argument("--ref-windows", type=int, default=REF_WINDOWS,
                        help="windows averaged for the small-signal gain (%(default)d)")
    parser.add_argument("--rs", type=float, default=RS, help="source resistance, ohm (%(default)g)")
    parser.add_argument("--rl", type=float, default=RL, help="load resistance, ohm (%(default)g)")
    parser.add_argument("--f0", type=float, default=F0, metavar="HZ",
                        help="tone frequency (%(default)g)")
    args = parser.parse_args(argv)
    if not args.vce and not args.vce_pair:
        parser.error("give --vce or --vce-pair")
    if args.cycles < 1 or args.ref_windows < 1:
        parser.error("--cycles and --ref-windows must be at least 1")
    if min(args.rs, args.rl, args.f0) <= 0:
        parser.error("--rs, --rl and --f0 must be positive")

    options = dict(start=args.start * 1e-9, cycles=args.cycles, ref_windows=args.ref_windows,
                   rs=args.rs, rl=args.rl, f0=args.f0)
    return report.run("p1db.py",
                      lambda: measure(args.file, args.vce, args.vce_pair, **options),
                      FORMATS)


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# p1db.py  Input 1 dB compression from an amplitude ramp
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from collections import namedtuple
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
SETTLED_DB     = 0.02
HARMONICS      = 7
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
# Held tones
# ------------------------------------------------------------------------------
# One run a level. The first run is the small-signal reference; each run's
# gain comes from its last window, and the window before must agree with it.

Held = namedtuple("Held", "pin_dbm gain_db compression_db drift_db")


def samples_in(time, start, stop, f0):
    """Mask of the simulator's own points over whole periods from start."""
    stop = start + tone.periods_in(start, stop, f0) / f0
    if start < time[0] or stop > time[-1] * (1 + tone.SLACK):
        raise MeasureError(f"data spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                           f"not {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time >= start) & (time < stop)
    steps = np.diff(time[inside])
    if steps.size == 0 or steps.max() > (1 + tone.SLACK) / (f0 * tone.MIN_PER_PERIOD):
        raise MeasureError(f"time step in {start * 1e9:g} to {stop * 1e9:g} ns is coarser than "
                           f"1/{tone.MIN_PER_PERIOD} of a period at {f0:g} Hz")
    return inside


def held_tone(time, vs, vout, windows, f0=F0, rs=RS, rl=RL, harmonics=HARMONICS):
    """Input power and gain in the last window, and the gain change from the one before."""
    # Fitted on the simulator's own points, harmonics included: interpolating a
    # sine onto another grid loses up to 0.04 dB, which would shift the input power.
    first, middle, last = windows
    pins, gains = [], []
    for start, stop in ((first, middle), (middle, last)):
        inside = samples_in(time, start, stop, f0)
        vs1 = tone.fundamental(time[inside], vs[inside], f0, harmonics)
        vout1 = tone.fundamental(time[inside], vout[inside], f0, harmonics)
        pin, pout = powers_dbm(np.array([vs1]), np.array([vout1]), rs, rl)
        pins.append(float(pin[0]))
        gains.append(float(pout[0] - pin[0]))
    return pins[1], gains[1], gains[1] - gains[0]


def held_figures(tones, vce_peaks):
    """tones: (pin, gain, drift) by rising level, the first the reference; vce_peaks alike."""
    if len(tones) < 3 or len(vce_peaks) != len(tones):
        raise MeasureError(f"{len(tones)} held tones, need a reference and two levels")
    pins = np.array([pin for pin, _, _ in tones])
    if np.any(np.diff(pins) <= 0):
        raise MeasureError("held tone levels do not rise from run to run")
    for pin, _, drift in tones:
        if abs(drift) > SETTLED_DB:
            raise MeasureError(f"gain at {pin:.2f} dBm still moves {drift:+.4f} dB between "
                               f"its last two windows; hold the tone longer")

    gain_ss = tones[0][1]
    compression = gain_ss - np.array([gain for _, gain, _ in tones])
    table = [Held(pin, gain, float(drop), drift)
             for (pin, gain, drift), drop in zip(tones, compression)]

    # first level past 1 dB, as in the ramp
    past = np.nonzero(compression[1:] >= COMPRESSION_DB)[0]
    if past.size == 0:
        raise MeasureError(f"gain never falls {COMPRESSION_DB:g} dB below {gain_ss:.4f} dB "
                           f"up to {pins[-1]:.2f} dBm")
    index = int(past[0]) + 1
    if index == 1:
        raise MeasureError(f"the lowest level, {pins[1]:.2f} dBm, is already {compression[1]:.3f} dB "
                           f"compressed; start the levels lower")

    fraction = (COMPRESSION_DB - compression[index - 1]) / (compression[index] - compression[index - 1])
    ip1db = float(pins[index - 1] + fraction * (pins[index] - pins[index - 1]))
    if pins[0] > ip1db - HEADROOM_DB:
        raise MeasureError(f"reference tone at {pins[0]:.2f} dBm lies within {HEADROOM_DB:g} dB "
                           f"of the {ip1db:.2f} dBm compression point")

    return table, {
        "ip1db_dbm":  ip1db,
        "op1db_dbm":  ip1db + gain_ss - COMPRESSION_DB,
        "gain_ss_db": gain_ss,
        "vce_peak_v": max(vce_peaks[index - 1], vce_peaks[index]),
    }


def measure_held(paths, windows, vce=(), f0=F0):
    """Table and figures of one wrdata file a level; windows are three instants in seconds."""
    if not vce:
        raise MeasureError("no collector-emitter column given")
    tones, peaks = [], []
    for path in paths:
        time, vectors = wrdata.read(path, scale="time")
        vs = wrdata.column(vectors, VS)
        vout = wrdata.column(vectors, VOUT)
        tones.append(held_tone(time, vs, vout, windows, f0))
        columns = [wrdata.column(vectors, name) for name in vce]
        peaks.append(vce_peak(time, columns, windows[0], windows[2]))
    return held_figures(tones, peaks)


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

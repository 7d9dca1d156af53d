# ------------------------------------------------------------------------------
# tran.py  Whole-amplifier transient: gain, wake and power-down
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

F0            = 5.5e9
SETTLE_DB     = 1.0
RING_FRACTION = 0.01
RING_FLOOR    = 1e-4
TAIL_FLOOR    = 1e-10
QUIET         = 5e-9
VS            = "v(vs)"
VOUT          = "v(rfout)"
PD            = "v(pd)"
SUPPLY        = "i_vcc"

FORMATS = {
    "gain_db":        "{:.4f}",
    "wake_ns":        "{:.6g}",
    "off_gain_db":    "{:.4f}",
    "off_current_ua": "{:.6g}",
    "on_current_ma":  "{:.6g}",
    "ring_ns":        "{:.4f}",
    "ring_peak_mv":   "{:.4g}",
    "ring_tail_db":   "{:.1f}",
}

Window = namedtuple("Window", "gain_db amplitude current pd_level")


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def fit_window(time, columns, span, f0, floor):
    start, stop = span
    instants = tone.grid(time, start, f0, tone.periods_in(start, stop, f0))
    vs, vout, pd, supply = (np.interp(instants, time, values) for values in columns)

    vs1 = tone.fundamental(instants, vs, f0)
    vout1 = tone.fundamental(instants, vout, f0)
    if abs(vs1) <= floor:
        raise MeasureError(f"no tone on {VS} at {f0:g} Hz in {start * 1e9:g} to {stop * 1e9:g} ns")

    gain = 20 * np.log10(2 * abs(vout1) / abs(vs1))
    return Window(float(gain), abs(vout1), float(supply.mean()), float(np.median(pd)))


def check_levels(on, off, spans):
    high = float(np.mean([window.pd_level for window in off]))
    if high <= on.pd_level:
        raise MeasureError(f"{PD} is not higher in the pd windows than in the on window")

    middle = (high + on.pd_level) / 2
    for window, (start, stop) in zip(off, spans):
        if window.pd_level <= middle:
            raise MeasureError(f"{PD} is not high in {start * 1e9:g} to {stop * 1e9:g} ns")
    return middle


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def falling_edge(time, pd, after, level):
    first = max(np.searchsorted(time, after, side="left") - 1, 0)
    above = pd[first:] > level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError(f"{PD} does not fall through {level:.4g} V after {after * 1e9:g} ns")

    k = first + falls[0]
    return time[k] + (pd[k] - level) / (pd[k] - pd[k + 1]) * (time[k + 1] - time[k])


def wake_time(time, vout, edge, stop, settled, f0):
    start = edge - 0.5 / f0
    periods = tone.periods_in(start, stop, f0)
    instants = tone.grid(time, start, f0, periods)
    per_period = instants.size // periods

    # envelope after the edge
    level = tone.envelope(np.interp(instants, time, vout), per_period)
    centres = instants[:level.size] + (per_period - 1) / (2 * f0 * per_period)
    deviation = np.abs(20 * np.log10(level / settled))
    after = centres >= edge
    centres, deviation = centres[after], deviation[after]

    # A sloping envelope leaks through the 2 f0 image, so the settling moment
    # carries up to 1 / (4 pi f0) of error, 15 ps at 5.5 GHz.
    outside = np.nonzero(deviation > SETTLE_DB)[0]
    if outside.size == 0:
        raise MeasureError(f"{VOUT} is within {SETTLE_DB:g} dB of its settled level already at the pd edge")
    last = outside[-1]
    if last == deviation.size - 1:
        raise MeasureError(f"{VOUT} never settles within {SETTLE_DB:g} dB before the on window ends")

    # entry into the band
    before, inside = deviation[last], deviation[last + 1]
    fraction = (before - SETTLE_DB) / (before - inside) if np.isfinite(before) else 1.0
    return centres[last] + fraction * (centres[last + 1] - centres[last]) - edge


# ------------------------------------------------------------------------------
# Ring-down after a kick
# ------------------------------------------------------------------------------

def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    span, level = time[inside], values[inside]
    area = np.sum(np.diff(span) * (level[1:] + level[:-1]) / 2)
    return float(area / (span[-1] - span[0])), inside


def ring_down(time, vout, kick, stop, fraction=RING_FRACTION, name=VOUT):
    """Return (time to stay below fraction of the peak, peak, tail over peak) after a kick."""
    slack = tone.SLACK * (stop - kick)
    if time[0] > kick - QUIET + slack or time[-1] < stop - slack:
        raise MeasureError(f"data spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                           f"not {(kick - QUIET) * 1e9:g} to {stop * 1e9:g} ns")

    # quiet level before the kick
    baseline, before = mean_over(time, vout, kick - QUIET, kick)
    quiet = float(np.abs(vout[before] - baseline).max())

    # disturbance and its peak
    after = (time >= kick) & (time <= stop)
    instants = time[after]
    size = np.abs(vout[after] - baseline)
    peak = float(size.max())
    if not quiet < fraction * peak:
        raise MeasureError(f"{name} moves {quiet * 1e3:.4g} mV before the kick against a "
                           f"{peak * 1e3:.4g} mV peak after it")

    # The last quarter must lie below the threshold and still be falling,
    # unless it sits far below, where the solver's own error takes over.
    threshold = fraction * peak
    quarter = (stop - kick) / 4
    third = float(size[(instants >= stop - 2 * quarter) & (instants < stop - quarter)].max())
    tail = float(size[instants >= stop - quarter].max())
    if tail >= threshold:
        raise MeasureError(f"{name} is still above {fraction:g} of its kick peak in the last "
                           f"quarter of the window to {stop * 1e9:g} ns")
    if tail > third and tail > RING_FLOOR * peak:
        raise MeasureError(f"{name} grows again in the last quarter of the ring-down window")

    # last fall through the threshold
    last = int(np.nonzero(size >= threshold)[0][-1])
    share = (size[last] - threshold) / (size[last] - size[last + 1])
    settled = instants[last] + share * (instants[last + 1] - instants[last])
    return settled - kick, peak, max(tail / peak, TAIL_FLOOR)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(time, vs, vout, pd, supply, on, release, pd_windows, f0=F0, kick=None):
    """Times in seconds; on, each pd window and kick are (start, stop)."""
    if not pd_windows:
        raise MeasureError("no pd window given")
    if release >= on[0]:
        raise MeasureError("pd release must come before the on window")

    # window fits
    columns = (vs, vout, pd, supply)
    floor = 1e-6 * float(np.abs(vs).max())
    on_window = fit_window(time, columns, on, f0, floor)
    off_windows = [fit_window(time, columns, span, f0, floor) for span in pd_windows]
    if on_window.amplitude == 0:
        raise MeasureError(f"no tone on {VOUT} in the on window")

    # pd edge
    middle = check_levels(on_window, off_windows, pd_windows)
    edge = falling_edge(time, pd, release, middle)
    if edge >= on[0]:
        raise MeasureError(f"{PD} falls at {edge * 1e9:g} ns, inside or after the on window")

    # The gain window must follow the wake-up, or its gain is read on a bias
    # still settling.
    wake = wake_time(time, vout, edge, on[1], on_window.amplitude, f0)
    if edge + wake > on[0]:
        raise MeasureError(f"{VOUT} settles {wake * 1e9:.4g} ns after the pd edge, "
                           f"inside the on window")

    result = {
        "gain_db":        on_window.gain_db,
        "wake_ns":        wake * 1e9,
        "off_gain_db":    max(window.gain_db for window in off_windows),
        "off_current_ua": max(window.current for window in off_windows) * 1e6,
        "on_current_ma":  on_window.current * 1e3,
    }
    if kick is not None:
        ring, peak, tail = ring_down(time, vout, *kick)
        result.update(ring_ns=ring * 1e9, ring_peak_mv=peak * 1e3, ring_tail_db=20 * np.log10(tail))
    return result


def measure(path, on, release, pd_windows, f0=F0, kick=None):
    time, vectors = wrdata.read(path, scale="time")
    columns = [wrdata.column(vectors, name) for name in (VS, VOUT, PD, SUPPLY)]
    return figures(time, *columns, on, release, pd_windows, f0, kick)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def span_ns(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:STOP in ns, got {text!r}") from None
    if not start < stop:
        raise argparse.ArgumentTypeError(f"window {text!r} does not run forward")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tran.py",
                                     description="Transient figures from an ngspice wrdata file")
    parser.add_argument("file", help=f"wrdata file: time {VS} {VOUT} {PD} {SUPPLY}")
    parser.add_argument("--on-start", type=float, required=True, metavar="NS",
                        help="start of the settled on window")
    parser.add_argument("--on-stop", type=float, required=True, metavar="NS",
                        help="end of the settled on window")
    parser.add_argument("--release", type=float, required=True, metavar="NS",
                        help="time pd is released low")
    parser.add_argument("--pd-windows", type=span_ns, nargs="+", required=True,
                        metavar="START:STOP", help="windows in ns where pd is high")
    parser.add_argument("--kick", type=span_ns, metavar="START:STOP",
                        help="kick edge and end of its ring-down window in ns, tone off")
    parser.add_argument("--f0", type=float, default=F0, metavar="HZ",
                        help="tone frequency (%(default)g)")
    args = parser.parse_args(argv)
    if args.on_start >= args.on_stop:
        parser.error("--on-start must come before --on-stop")
    if args.f0 <= 0:
        parser.error("--f0 must be positive")

    on = (args.on_start * 1e-9, args.on_stop * 1e-9)
    spans = [(start * 1e-9, stop * 1e-9) for start, stop in args.pd_windows]
    kick = None if args.kick is None else (args.kick[0] * 1e-9, args.kick[1] * 1e-9)
    return report.run("tran.py",
                      lambda: measure(args.file, on, args.release * 1e-9, spans, args.f0, kick),
                      FORMATS)


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# model_fit.py  Model transfer fitted to the transistor compression curve
# ------------------------------------------------------------------------------

import math

import numpy as np

from measure import MeasureError

Z0            = 50.0
CUBIC_HIGH_DB = 6.0
FIFTH_HIGH_DB = 2.0
FIT_HIGH_DB   = 3.0
LIMIT_END_DB  = 2.0
MIN_POINTS    = 6
ANGLES        = 256
SLOPE_FLOOR   = 0.05
KNEE_STEPS    = 25
SPAN_STEPS    = 61
REFINE        = 3


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------
# f(u) = u + a3 u^3 + a5 u^5 up to the knee, then a tanh limiter that starts
# with the polynomial's value and slope. model/bohvane_lna.sv computes the same.

def amplitude(power_dbm, z0=Z0):
    """Peak incident-wave voltage of a tone of this available power."""
    return np.sqrt(2 * z0 * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def power_dbm(peak, z0=Z0):
    return 10 * np.log10(np.asarray(peak, dtype=float) ** 2 / (2 * z0) / 1e-3)


def transfer(u, a3, a5, knee, span):
    u = np.asarray(u, dtype=float)
    size = np.abs(u)
    polynomial = size + a3 * size ** 3 + a5 * size ** 5
    value = knee + a3 * knee ** 3 + a5 * knee ** 5
    slope = 1 + 3 * a3 * knee ** 2 + 5 * a5 * knee ** 4
    limited = value + slope * span * np.tanh((size - knee) / span)
    return np.sign(u) * np.where(size <= knee, polynomial, limited)


def describing_gain(amplitudes, a3, a5, knee, span, angles=ANGLES):
    """Fundamental output over input amplitude of the odd transfer, one tone."""
    # midpoint rule over a quarter period
    theta = (np.arange(angles) + 0.5) * (np.pi / 2) / angles
    sine = np.sin(theta)
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = transfer(np.outer(amplitudes, sine), a3, a5, knee, span)
    fundamental = (4 / np.pi) * (values @ sine) * (np.pi / 2) / angles
    return fundamental / amplitudes


def monotonic_limit(a3, a5, floor=SLOPE_FLOOR):
    """Largest input up to which the polynomial's slope stays above the floor."""
    # 1 + 3 a3 x + 5 a5 x^2 = floor, x = u^2
    roots = np.roots([5 * a5, 3 * a3, 1 - floor]) if a5 != 0 else (
        np.array([-(1 - floor) / (3 * a3)]) if a3 != 0 else np.array([]))
    positive = [root.real for root in np.atleast_1d(roots)
                if abs(root.imag) < 1e-12 and root.real > 0]
    return math.sqrt(min(positive)) if positive else math.inf


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def check_curve(pin_dbm, gain_db):
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape:
        raise MeasureError("input power and gain must be equal-length lists")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasureError("compression curve holds a value that is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input power does not rise along the compression curve")
    return pin, gain


def fit_polynomial(pin_dbm, gain_db, gain_ss_db, ip1db_dbm):
    """a3 from the ramp's start to 6 dB below P1dB, then a5 up to 2 dB below with a3 held.

    Least squares on the voltage gain, G/g - 1 = 3/4 a3 A^2 + 5/8 a5 A^4.
    """
    pin, gain = check_curve(pin_dbm, gain_db)
    peak = amplitude(pin)
    ratio = 10 ** ((gain - gain_ss_db) / 20) - 1

    cubic = pin <= ip1db_dbm - CUBIC_HIGH_DB
    fifth = (pin > ip1db_dbm - CUBIC_HIGH_DB) & (pin <= ip1db_dbm - FIFTH_HIGH_DB)
    for name, inside, low, high in (("cubic", cubic, pin[0], ip1db_dbm - CUBIC_HIGH_DB),
                                    ("fifth-order", fifth, ip1db_dbm - CUBIC_HIGH_DB,
                                     ip1db_dbm - FIFTH_HIGH_DB)):
        if np.count_nonzero(inside) < MIN_POINTS:
            raise MeasureError(f"{np.count_nonzero(inside)} points from {low:.2f} to {high:.2f} dBm "
                               f"for the {name} term, need {MIN_POINTS}")

    # The cubic term alone takes the small-signal end. Fitted jointly with a5
    # over a wider span, it came out smaller and left the model's two-tone IM3
    # 1 to 2 dB below the transistors'.
    (a3,), *_ = np.linalg.lstsq((0.75 * peak[cubic] ** 2)[:, None], ratio[cubic], rcond=None)
    rest = ratio[fifth] - 0.75 * a3 * peak[fifth] ** 2
    (a5,), *_ = np.linalg.lstsq((0.625 * peak[fifth] ** 4)[:, None], rest, rcond=None)
    return float(a3), float(a5)


def limiting_error(pin, target_db, a3, a5, knee, span):
    model = 20 * np.log10(describing_gain(amplitude(pin), a3, a5, knee, span))
    return float(np.sqrt(np.mean((model - target_db) ** 2)))


def fit_limiting(pin_dbm, gain_db, gain_ss_db, ip1db_dbm, a3, a5):
    """Knee and span of the limiter, fitted from 3 dB below P1dB to the ramp's end."""
    pin, gain = check_curve(pin_dbm, gain_db)
    if pin[-1] < ip1db_dbm + LIMIT_END_DB:
        raise MeasureError(f"the curve ends at {pin[-1]:.2f} dBm, less than {LIMIT_END_DB:g} dB "
                           f"past the {ip1db_dbm:.2f} dBm compression point")
    region = pin >= ip1db_dbm - FIT_HIGH_DB
    pin, target = pin[region], gain[region] - gain_ss_db

    # The knee stays at or above the polynomial's own range, so the fitted
    # part of the curve is the polynomial's, and where the slope holds.
    ceiling = monotonic_limit(a3, a5)
    lowest = min(float(amplitude(ip1db_dbm - FIT_HIGH_DB)), ceiling)
    highest = min(float(amplitude(ip1db_dbm + FIT_HIGH_DB)), ceiling)
    if not lowest > 0:
        raise MeasureError("the fitted polynomial has no rising range")

    knees = np.geomspace(lowest, max(highest, lowest * (1 + 1e-9)), KNEE_STEPS)
    ratios = np.geomspace(0.02, 20.0, SPAN_STEPS)
    best = None
    for _ in range(REFINE):
        for knee in knees:
            for ratio in ratios:
                error = limiting_error(pin, target, a3, a5, knee, knee * ratio)
                if best is None or error < best[0]:
                    best = (error, knee, knee * ratio)

        # finer grid around the best pair
        _, knee, span = best
        knees = np.clip(knee * np.geomspace(0.97, 1.03, KNEE_STEPS), lowest, max(highest, lowest))
        ratios = (span / knee) * np.geomspace(0.8, 1.25, SPAN_STEPS)

    error, knee, span = best
    return float(knee), float(span), error


def predicted_ip1db(a3, a5, knee, span, start_dbm, stop_dbm, step_db=0.01):
    """Input 1 dB compression of the fitted transfer, from its describing function."""
    pin = np.arange(start_dbm, stop_dbm + step_db / 2, step_db)
    drop = 20 * np.log10(describing_gain(amplitude(pin), a3, a5, knee, span))
    past = np.nonzero(drop <= -1.0)[0]
    if past.size == 0 or past[0] == 0:
        raise MeasureError(f"the fitted transfer does not pass 1 dB of compression inside "
                           f"{start_dbm:g} to {stop_dbm:g} dBm")
    k = int(past[0])
    return float(pin[k - 1] + (-1.0 - drop[k - 1]) / (drop[k] - drop[k - 1]) * step_db)


def iip3_from_a3(a3, z0=Z0):
    """Per-tone IIP3 of the cubic term alone, dBm."""
    if a3 == 0:
        raise MeasureError("a3 is zero, so the third-order intercept is unbounded")
    return float(power_dbm(math.sqrt(4 / (3 * abs(a3))), z0))


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
# Dead time, then the step response of two equal poles, 1 - (1 + x) exp(-x)
# with x = (t - dead) / rise. model/bohvane_lna.sv computes the same.

NEAR_DB     = -20.0
RISE_STEPS  = 200
RISE_RANGE  = (0.05, 200.0)


def wake_rise(time_ns, dead_ns, rise_ns):
    x = (np.asarray(time_ns, dtype=float) - dead_ns) / rise_ns
    x = np.maximum(x, 0.0)
    return 1 - (1 + x) * np.exp(-x)


def rise_at(level):
    """x at which the rise reaches this fraction of its final value."""
    low, high = 0.0, 60.0
    for _ in range(80):
        middle = (low + high) / 2
        if 1 - (1 + middle) * math.exp(-middle) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def wake_level(time_ns, dead_ns, rise_ns, leak_db):
    """Gain relative to the on gain, with the pd-high path in phase below the rise."""
    rise = wake_rise(time_ns, dead_ns, rise_ns)
    return rise + (1 - rise) * 10 ** (leak_db / 20)


def fit_wake(time_ns, level_db, leak_db, near_db=NEAR_DB):
    """Dead time and rise time in ns from an envelope relative to the on gain.

    The model crosses near_db where the envelope last rises through it, so it
    never sits near the on gain while the transistors do not. The rise time is
    the least-squares fit in dB over the rest of the envelope.
    """
    time = np.asarray(time_ns, dtype=float)
    level = np.asarray(level_db, dtype=float)
    if time.ndim != 1 or time.shape != level.shape or time.size < 2:
        raise MeasureError("wake envelope: times and levels must be equal-length lists")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))):
        raise MeasureError("wake envelope holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("wake envelope times do not rise")

    below = np.nonzero(level < near_db)[0]
    if below.size == 0:
        raise MeasureError(f"the wake envelope is never more than {-near_db:g} dB below the on gain")
    last = int(below[-1])
    if last == level.size - 1:
        raise MeasureError(f"the wake envelope never rises through {near_db:g} dB")
    fraction = (near_db - level[last]) / (level[last + 1] - level[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    after = time > crossing
    leak = 10 ** (leak_db / 20)
    if not leak < 10 ** (near_db / 20):
        raise MeasureError(f"the pd-high path at {leak_db:.2f} dB is not below {near_db:g} dB")
    x_near = rise_at((10 ** (near_db / 20) - leak) / (1 - leak))

    def error(rise):
        dead = crossing - x_near * rise
        model = 20 * np.log10(wake_level(time[after], dead, rise, leak_db))
        return float(np.sqrt(np.mean((model - level[after]) ** 2)))

    # coarse grid, then a finer one around the best
    rises = np.geomspace(*RISE_RANGE, RISE_STEPS)
    rises = rises[crossing - x_near * rises >= 0]
    if rises.size == 0:
        raise MeasureError(f"the envelope crosses {near_db:g} dB at {crossing:.3g} ns, too soon for a dead time")
    best = min(rises, key=error)
    fine = best * np.geomspace(0.95, 1.05, RISE_STEPS)
    fine = fine[crossing - x_near * fine >= 0]
    best = min(fine, key=error)
    return float(crossing - x_near * best), float(best), error(best)

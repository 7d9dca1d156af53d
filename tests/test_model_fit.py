# ------------------------------------------------------------------------------
# test_model_fit.py  Known answers of the model transfer fit
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import MeasureError, model_fit

# a transfer near the one fitted at tt
KNOWN = dict(a3=-30.0, a5=-5000.0, knee=0.046, span=0.035)
GAIN  = 15.0


def curve(step_db=0.33, start=-40.0, stop=-8.0, **transfer):
    pin = np.arange(start, stop, step_db)
    gain = GAIN + 20 * np.log10(model_fit.describing_gain(model_fit.amplitude(pin), **transfer))
    return pin, gain


# ------------------------------------------------------------------------------
# Transfer and describing function
# ------------------------------------------------------------------------------

def test_linear_transfer_has_unit_gain():
    gain = model_fit.describing_gain([0.01, 0.1, 1.0], 0.0, 0.0, math.inf, 1.0)
    assert np.allclose(gain, 1.0, atol=1e-9)


def test_cubic_describing_gain():
    # G = 1 + 3/4 a3 A^2 for a cubic below the knee
    peak = np.array([0.01, 0.02, 0.03])
    gain = model_fit.describing_gain(peak, -20.0, 0.0, 1.0, 1.0)
    assert np.allclose(gain, 1 - 15.0 * peak ** 2, rtol=0, atol=1e-9)


def test_limiter_is_continuous_in_value_and_slope():
    knee, span = KNOWN["knee"], KNOWN["span"]
    below, at, above = (model_fit.transfer(knee + delta, **KNOWN) for delta in (-1e-7, 0.0, 1e-7))
    assert abs(above - at) == pytest.approx(abs(at - below), rel=1e-3)
    assert model_fit.transfer(-0.2, **KNOWN) == pytest.approx(-model_fit.transfer(0.2, **KNOWN))
    # bounded output
    ceiling = model_fit.transfer(knee, **KNOWN) + (1 + 3 * KNOWN["a3"] * knee ** 2
                                                   + 5 * KNOWN["a5"] * knee ** 4) * span
    assert model_fit.transfer(10.0, **KNOWN) == pytest.approx(ceiling, rel=1e-6)


def test_amplitude_and_power_round_trip():
    # 0 dBm in 50 ohm is 0.3162 V peak
    assert model_fit.amplitude(0.0) == pytest.approx(0.316228, rel=1e-5)
    assert model_fit.power_dbm(model_fit.amplitude(-17.5)) == pytest.approx(-17.5)


def test_iip3_from_a3_either_sign():
    a3 = 4 / (3 * float(model_fit.amplitude(-5.0)) ** 2)
    assert model_fit.iip3_from_a3(-a3) == pytest.approx(-5.0, abs=1e-9)
    assert model_fit.iip3_from_a3(a3) == pytest.approx(-5.0, abs=1e-9)
    with pytest.raises(MeasureError):
        model_fit.iip3_from_a3(0.0)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_fit_recovers_a_cubic_transfer():
    # no fifth-order term: the small-signal end gives a3 exactly
    transfer = dict(a3=-30.0, a5=0.0, knee=0.05, span=0.03)
    pin, gain = curve(**transfer)
    ip1db = model_fit.predicted_ip1db(**transfer, start_dbm=-40, stop_dbm=-5)
    a3, a5 = model_fit.fit_polynomial(pin, gain, GAIN, ip1db)
    assert a3 == pytest.approx(-30.0, rel=0.002)
    assert abs(a5) < 100


def test_cubic_term_takes_up_fifth_order_at_the_small_signal_end():
    # With a fifth-order term as strong as the transistors' at tt, the cubic
    # term alone reads about 8 % larger, and a5 is the rest. The limiter then
    # still lands on the known P1dB.
    pin, gain = curve(**KNOWN)
    ip1db = model_fit.predicted_ip1db(**KNOWN, start_dbm=-40, stop_dbm=-5)
    a3, a5 = model_fit.fit_polynomial(pin, gain, GAIN, ip1db)
    assert -33.0 < a3 < -31.5
    assert -4500.0 < a5 < -2000.0

    knee, span, error = model_fit.fit_limiting(pin, gain, GAIN, ip1db, a3, a5)
    assert error < 0.01
    fitted = model_fit.predicted_ip1db(a3, a5, knee, span, -40, -5)
    assert fitted == pytest.approx(ip1db, abs=0.05)


def test_clamp_at_the_fit_end_reads_low():
    # a limiter that stops the output where the fit ends compresses early
    pin, gain = curve(**KNOWN)
    ip1db = model_fit.predicted_ip1db(**KNOWN, start_dbm=-40, stop_dbm=-5)
    knee = float(model_fit.amplitude(ip1db - model_fit.FIT_HIGH_DB))
    clamped = model_fit.predicted_ip1db(KNOWN["a3"], KNOWN["a5"], knee, 1e-4, -40, -5)
    assert clamped < ip1db - 0.5


def test_expansion_is_fitted_too():
    transfer = dict(a3=+15.0, a5=-9000.0, knee=0.05, span=0.03)
    pin, gain = curve(**transfer)
    ip1db = model_fit.predicted_ip1db(**transfer, start_dbm=-40, stop_dbm=-5)
    a3, _ = model_fit.fit_polynomial(pin, gain, GAIN, ip1db)
    assert a3 > 0

    # expansion at the small-signal end alone
    transfer = dict(a3=+15.0, a5=0.0, knee=0.2, span=0.03)
    pin, gain = curve(stop=0.0, **transfer)
    a3, _ = model_fit.fit_polynomial(pin, gain, GAIN, -8.0)
    assert a3 == pytest.approx(15.0, rel=0.002)


def test_too_few_points_fail():
    pin, gain = curve(step_db=3.0, **KNOWN)
    with pytest.raises(MeasureError, match="points"):
        model_fit.fit_polynomial(pin, gain, GAIN, -14.5)


def test_curve_ending_near_p1db_fails():
    pin, gain = curve(stop=-13.5, **KNOWN)
    with pytest.raises(MeasureError, match="past"):
        model_fit.fit_limiting(pin, gain, GAIN, -14.5, KNOWN["a3"], KNOWN["a5"])


@pytest.mark.parametrize("damage", ["nan", "falling", "short"])
def test_garbled_curves_fail(damage):
    pin, gain = curve(**KNOWN)
    if damage == "nan":
        gain[10] = np.nan
    elif damage == "falling":
        pin = pin[::-1]
    else:
        gain = gain[:-1]
    with pytest.raises(MeasureError):
        model_fit.fit_polynomial(pin, gain, GAIN, -14.5)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_record(dead=51.0, rise=5.5, leak_db=-49.0, stop=170.0):
    time = np.arange(0.0, stop, 0.05)
    return time, 20 * np.log10(model_fit.wake_level(time, dead, rise, leak_db))


def test_rise_reaches_half_and_one_db():
    assert 1 - (1 + model_fit.rise_at(0.5)) * math.exp(-model_fit.rise_at(0.5)) == pytest.approx(0.5)
    assert model_fit.rise_at(10 ** (-1 / 20)) == pytest.approx(3.78, abs=0.01)
    assert model_fit.wake_rise([10.0, 51.0, 56.5], 51.0, 5.5) == pytest.approx([0.0, 0.0, 1 - 2 / math.e])


@pytest.mark.parametrize("dead, rise", [(51.0, 5.5), (35.0, 12.0)])
def test_wake_fit_recovers_dead_and_rise(dead, rise):
    dead_fit, rise_fit, error = model_fit.fit_wake(*wake_record(dead, rise), -49.0)
    assert dead_fit == pytest.approx(dead, abs=0.05)
    assert rise_fit == pytest.approx(rise, rel=0.005)
    assert error < 0.02


def test_wake_fit_never_rises_early():
    # a slow tail after a steep start: the fitted curve stays 20 dB down until
    # the record itself passes -20 dB
    time, level = wake_record(40.0, 3.0)
    level = np.where(time > 50.0, np.maximum(level, -3.0 * np.exp(-(time - 50.0) / 20.0)), level)
    dead, rise, _ = model_fit.fit_wake(time, level, -49.0)
    crossing = time[np.nonzero(level < -20)[0][-1]]
    fitted = 20 * np.log10(model_fit.wake_level(time, dead, rise, -49.0))
    assert np.all(fitted[time < crossing] < -20 + 0.1)


@pytest.mark.parametrize("damage", ["nan", "falling", "never_on", "always_on", "leak"])
def test_garbled_wake_records_fail(damage):
    time, level = wake_record()
    leak = -49.0
    if damage == "nan":
        level[100] = np.nan
    elif damage == "falling":
        time = time[::-1]
    elif damage == "never_on":
        level = np.full_like(level, -45.0)
    elif damage == "always_on":
        level = np.full_like(level, -0.5)
    else:
        leak = -10.0
    with pytest.raises(MeasureError):
        model_fit.fit_wake(time, level, leak)

# ------------------------------------------------------------------------------
# test_measure_twotone.py  Two-tone intercept on closed-form records
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model_fit, twotone, wrdata  # noqa: E402

F1       = 5.495e9
F2       = 5.505e9
STEP     = 1 / (5.5e9 * 32)
HOLD     = 35200
A1       = 5.8
A3       = 25.0
LEVELS   = [-40.0, -35.0, -30.0, -25.0]

# 200 MHz apart, every product repeats in 5 ns, so file tests stay short
WIDE_F1  = 5.4e9
WIDE_F2  = 5.6e9
WIDE_HOLD = 880


def amplitude(pin_dbm):
    return np.sqrt(10 ** (np.asarray(pin_dbm) / 10) * 1e-3 * 2 * 50)


def pin_dbm(u):
    return 10 * np.log10(u ** 2 / (2 * 50) / 1e-3)


def expected_iip3(a1=A1, a3=A3):
    # a1 x + a3 x^3 driven by two tones of U: IM3 3/4 |a3| U^3 meets a1 U at U^2 = 4 a1 / (3 |a3|)
    return pin_dbm(np.sqrt(4 * a1 / (3 * abs(a3))))


def record(shaper, levels=LEVELS, f1=F1, f2=F2, hold=HOLD):
    time = np.arange(len(levels) * hold) * STEP
    level = np.repeat(levels, hold)
    vin = amplitude(level) * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time - 0.7))
    return time, level, vin, shaper(vin)


def cubic(a1=A1, a3=-A3):
    return lambda x: a1 * x + a3 * x ** 3


def write(path, time, level, vin, vout):
    wrdata.write(path, "time", time, {"level": level, "rf_in": vin, "rf_out": vout})
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_cubic_intercept(f1, f2):
    rows = twotone.sweep(*record(cubic()), f1=f1, f2=f2)
    assert [row.level_dbm for row in rows] == LEVELS
    assert [row.pin_dbm for row in rows] == pytest.approx(LEVELS, abs=1e-9)
    assert twotone.slopes(rows) == pytest.approx([3.0] * 3, abs=0.01)
    assert twotone.intercept(rows) == pytest.approx(expected_iip3(), abs=0.05)


def test_compressive_and_expansive_agree():
    compressive = twotone.intercept(twotone.sweep(*record(cubic(a3=-A3))))
    expansive = twotone.intercept(twotone.sweep(*record(cubic(a3=A3))))
    assert compressive == pytest.approx(expected_iip3(), abs=0.05)
    assert expansive == pytest.approx(expected_iip3(), abs=0.05)


def test_output_powers():
    # fundamental a1 U + 9/4 a3 U^3 and product 3/4 a3 U^3 into 50 ohm
    u = amplitude(-30.0)
    row = twotone.sweep(*record(cubic()))[2]
    assert row.fund_dbm == pytest.approx(pin_dbm(A1 * u - 9 / 4 * A3 * u ** 3), abs=1e-6)
    assert row.im3_dbm == pytest.approx(pin_dbm(3 / 4 * A3 * u ** 3), abs=1e-6)


def test_lowest_pair_with_slope_three():
    # a hard limit bends the top levels off the slope of 3
    levels = [-40.0, -35.0, -30.0, -25.0, -10.0, 0.0]
    shaper = lambda x: np.clip(cubic()(x), -0.3, 0.3)
    rows = twotone.sweep(*record(shaper, levels, WIDE_F1, WIDE_F2, WIDE_HOLD), f1=WIDE_F1, f2=WIDE_F2)
    slopes = twotone.slopes(rows)
    assert abs(slopes[-1] - 3) > 0.1 and abs(slopes[-2] - 3) > 0.1
    assert twotone.intercept(rows) == pytest.approx((rows[0].iip3_dbm + rows[1].iip3_dbm) / 2, abs=1e-12)


def test_slope_coming_back_through_three_is_not_taken():
    # The transfer fitted at tt: its IM3 slope climbs past 3.5 near -22 dBm
    # and falls back through 3 deep in compression, where the intercept reads
    # 2 dB low. The figure must stay at the cubic term's own intercept.
    transfer = dict(a3=-29.27, a5=-5518.0, knee=0.0457, span=0.0348)
    levels = [float(level) for level in range(-40, 1)]
    shaper = lambda x: 5.8 * model_fit.transfer(x, **transfer)
    rows = twotone.sweep(*record(shaper, levels, WIDE_F1, WIDE_F2, WIDE_HOLD), f1=WIDE_F1, f2=WIDE_F2)
    assert max(twotone.slopes(rows)) > 3.4
    assert twotone.intercept(rows) == pytest.approx(model_fit.iip3_from_a3(transfer["a3"]), abs=0.05)


def test_file_and_command(tmp_path):
    path = write(tmp_path / "twotone.dat", *record(cubic(), f1=WIDE_F1, f2=WIDE_F2, hold=WIDE_HOLD))
    assert twotone.iip3_dbm(path, WIDE_F1, WIDE_F2) == pytest.approx(expected_iip3(), abs=0.05)

    done = subprocess.run([sys.executable, "measure/twotone.py", str(path), "--f1", str(WIDE_F1),
                           "--f2", str(WIDE_F2)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "iip3_dbm" and float(value) == pytest.approx(expected_iip3(), abs=0.05)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_bad_files_fail(tmp_path):
    wide = dict(f1=WIDE_F1, f2=WIDE_F2, hold=WIDE_HOLD)
    text = write(tmp_path / "good.dat", *record(cubic(), **wide)).read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(text[:50] + ["1e-10 -35 nan-ish 0"] + text[51:]))
    write(tmp_path / "one.dat", *record(cubic(), levels=[-30.0], **wide))

    for name in ("absent.dat", "garbled.dat", "one.dat"):
        with pytest.raises(MeasureError):
            twotone.iip3_dbm(tmp_path / name, WIDE_F1, WIDE_F2)

    done = subprocess.run([sys.executable, "measure/twotone.py", str(tmp_path / "garbled.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "error" in done.stderr


def test_partial_periods_fail():
    # 879 samples a level: 4.994 ns, not whole periods of 200 MHz
    time, level, vin, vout = record(cubic(), f1=WIDE_F1, f2=WIDE_F2, hold=WIDE_HOLD)
    keep = np.arange(time.size) % WIDE_HOLD != 0
    time = np.arange(keep.sum()) * STEP
    with pytest.raises(MeasureError, match="whole number"):
        twotone.sweep(time, level[keep], vin[keep], vout[keep], WIDE_F1, WIDE_F2)


def test_no_third_order_slope_fails():
    # a fifth-order term alone gives IM3 rising 5 dB a dB
    rows = twotone.sweep(*record(lambda x: A1 * x - 2e4 * x ** 5))
    assert twotone.slopes(rows) == pytest.approx([5.0] * 3, abs=0.05)
    with pytest.raises(MeasureError, match="slope"):
        twotone.intercept(rows)


def test_level_column_must_match_tones():
    time, level, vin, vout = record(cubic(), f1=WIDE_F1, f2=WIDE_F2, hold=WIDE_HOLD)
    with pytest.raises(MeasureError, match="level column"):
        twotone.sweep(time, level + 3.0, vin, vout, WIDE_F1, WIDE_F2)

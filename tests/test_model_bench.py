# ------------------------------------------------------------------------------
# test_model_bench.py  Known answers of the model bench's measurements
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model as bench  # noqa: E402
import run as runner  # noqa: E402
from measure import MeasureError, model_fit, noise, wrdata  # noqa: E402

F0   = 5.5e9
STEP = 1 / (F0 * 32)


def tone_record(path, stop, gain_db, amplitude=0.01, envelope=None, pd=None, step=STEP):
    time = np.arange(int(round(stop / step)) + 1) * step
    vs = amplitude * np.sin(2 * np.pi * F0 * time)
    scale = 10 ** (gain_db / 20) / 2 * (np.ones_like(time) if envelope is None else envelope(time))
    vout = scale * amplitude * np.sin(2 * np.pi * F0 * time + 0.4)
    vectors = {"v(vs)": vs, "v(rfout)": vout}
    if pd is not None:
        vectors["v(pd)"] = pd(time)
    wrdata.write(path, "time", time, vectors)
    return path


# ------------------------------------------------------------------------------
# Transistor figures
# ------------------------------------------------------------------------------

def band_record(path, gains_db, stop=bench.SMALL_STOP_NS * 1e-9, amplitude=0.01):
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    vs = np.zeros_like(time)
    vout = np.zeros_like(time)
    for frequency, gain_db, phase in zip(bench.BAND, gains_db, (0.4, -1.1, 2.0)):
        vs += amplitude * np.sin(2 * np.pi * frequency * time)
        vout += 10 ** (gain_db / 20) / 2 * amplitude * np.sin(2 * np.pi * frequency * time + phase)
    wrdata.write(path, "time", time, {"v(vs)": vs, "v(rfout)": vout})
    return path


@pytest.mark.parametrize("gains", [(16.5, 16.3, 15.8), (15.8, 16.3, 16.5)])
def test_small_signal_gain_of_three_tones(tmp_path, gains):
    # rfout carries G times the incident wave, half the source EMF
    path = band_record(tmp_path / "small.dat", gains)
    assert bench.small_gain_db(path) == pytest.approx(list(gains), abs=1e-6)


def test_short_small_signal_record_fails(tmp_path):
    path = band_record(tmp_path / "small.dat", (16.5, 16.3, 15.8), stop=8e-9)
    with pytest.raises(MeasureError, match="before the small-signal window"):
        bench.small_gain_db(path)


def sweep_frequencies():
    return bench.BAND[0] + np.arange(bench.BAND_POINTS) * 25e6


def test_s21_at_band_points(tmp_path):
    frequency = sweep_frequencies()
    s21 = np.full(frequency.size, 1.0 + 0.0j)
    s21[0], s21[14], s21[31] = 3.0 - 4.0j, 6.0 + 8.0j, -2.0j
    path = tmp_path / "sp.dat"
    wrdata.write(path, "frequency", frequency, {"s_2_1": s21})
    assert bench.s21_db(path) == pytest.approx([20 * math.log10(value) for value in (5.0, 10.0, 2.0)])

    # real column, then a sweep that misses 5.5 GHz
    wrdata.write(path, "frequency", frequency, {"s_2_1": np.abs(s21)})
    with pytest.raises(MeasureError):
        bench.s21_db(path)
    wrdata.write(path, "frequency", frequency + 1e6, {"s_2_1": s21})
    with pytest.raises(MeasureError, match="not 5.15e"):
        bench.s21_db(path)
    wrdata.write(path, "frequency", frequency[:31], {"s_2_1": s21[:31]})
    with pytest.raises(MeasureError, match="31 frequencies"):
        bench.s21_db(path)


def test_noise_figure_at_band_points(tmp_path):
    # inoise^2 = (F - 1) 4 k T0 Rs gives F back
    def density(nf_db):
        return math.sqrt((10 ** (nf_db / 10) - 1) * 4 * noise.BOLTZMANN * noise.T0 * noise.RS)

    frequency = sweep_frequencies()
    values = np.full(frequency.size, density(3.0))
    values[0], values[14], values[31] = density(2.2), density(2.4), density(2.7)
    path = tmp_path / "noise.dat"
    wrdata.write(path, "frequency", frequency, {"inoise_spectrum": values})
    assert bench.nf_db(path) == pytest.approx([2.2, 2.4, 2.7], abs=1e-9)

    values[31] = 0.0
    wrdata.write(path, "frequency", frequency, {"inoise_spectrum": values})
    with pytest.raises(MeasureError, match="not positive"):
        bench.nf_db(path)


def test_wake_dead_time_rise_and_isolation(tmp_path):
    # dead time, then two equal poles, on top of the leakage with pd high
    edge, dead, rise, off_db = 10.05e-9, 35e-9, 6e-9, -30.0
    off = 10 ** (off_db / 20)

    def envelope(time):
        return off + (1 - off) * model_fit.wake_rise((time - edge) * 1e9, dead * 1e9, rise * 1e9)

    def pd(time):
        return np.where(time < 10e-9, 1.2, np.where(time > 10.1e-9, 0.0, 1.2 * (10.1e-9 - time) / 0.1e-9))

    # The envelope is read on a grid interpolated from the record, which loses
    # about 0.03 dB at 32 points a period; 128 points a period keep that small.
    path = tone_record(tmp_path / "wake.dat", bench.WAKE_STOP_NS * 1e-9, 0.0, envelope=envelope,
                       pd=pd, step=STEP / 4)
    wake = bench.wake_figures(path)
    entry = dead + rise * model_fit.rise_at((10 ** (-1 / 20) - off) / (1 - off))
    assert wake.wake_ns == pytest.approx(entry * 1e9, abs=0.2)
    assert wake.isolation_db == pytest.approx(off_db, abs=0.05)
    assert wake.dead_ns == pytest.approx(dead * 1e9, abs=0.3)
    assert wake.rise_ns == pytest.approx(rise * 1e9, rel=0.03)

    # check points: shares of the wake time, then of the dead time
    instants = [point[0] for point in wake.points]
    assert instants == pytest.approx([0.25 * wake.wake_ns, 0.5 * wake.wake_ns, 0.75 * wake.wake_ns,
                                      wake.wake_ns, 0.5 * wake.dead_ns, 0.9 * wake.dead_ns])
    assert wake.points[3][1] == pytest.approx(-1.0, abs=0.05)
    assert wake.points[4][1] == pytest.approx(off_db, abs=0.1)


def test_wake_points_file_round_trip(tmp_path):
    points = [(17.5, -49.2), (70.9, -1.0)]
    path = tmp_path / "wake_points.txt"
    bench.write_points(path, points)
    text, count = runner.read_points(path)
    assert count == 2 and "70.9000" in text


@pytest.mark.parametrize("damage, message", [
    ("17.5\n", "expected"),
    ("17.5 -49 3\n", "expected"),
    ("soon -49\n", "not a number"),
    ("-2 -49\n", "before the pd release"),
    ("# only a comment\n", "no wake points"),
])
def test_garbled_wake_points_fail(tmp_path, damage, message):
    path = tmp_path / "wake_points.txt"
    path.write_text(damage)
    with pytest.raises(runner.RunError, match=message):
        runner.read_points(path)
    with pytest.raises(runner.RunError):
        runner.read_points(tmp_path / "absent.txt")


@pytest.mark.parametrize("low, high, worst", [(16.0, 15.5, 0.4), (16.3, 15.2, 0.6)])
def test_edge_error_takes_the_worse_edge(low, high, worst):
    found = {"model_gain_low_db": low, "model_gain_high_db": high}
    assert bench.edge_error(found, 16.4, 15.8) == pytest.approx(worst)


def test_two_tone_level_of_a_cubic(tmp_path):
    # a1 x + a3 x^3 on the incident wave: IIP3 amplitude sqrt(4 a1 / (3 |a3|))
    a1, a3 = 5.8, -29.0
    time = np.arange(int(round((bench.TONES_SETTLE + bench.TONES_HOLD) * F0 * 64)) + 1) / (F0 * 64)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (bench.TONES_DBM / 10))
    incident = amplitude * (np.sin(2 * np.pi * 5.495e9 * time) + np.sin(2 * np.pi * 5.505e9 * time))
    path = tmp_path / "tones.dat"
    wrdata.write(path, "time", time, {"v(vs)": 2 * incident, "v(rfout)": a1 * incident + a3 * incident ** 3})
    level = bench.tones_level(path)
    expected = 10 * math.log10(4 * a1 / (3 * abs(a3)) / (2 * 50) / 1e-3)
    assert level.pin_dbm == pytest.approx(bench.TONES_DBM, abs=1e-3)
    assert level.iip3_dbm == pytest.approx(expected, abs=0.05)


def test_short_two_tone_record_fails(tmp_path):
    path = tone_record(tmp_path / "tones.dat", 100e-9, 15.0)
    with pytest.raises(MeasureError):
        bench.tones_level(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.small_gain_db(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(vs) v(rfout)\n 0 1\n")
    with pytest.raises(MeasureError):
        bench.small_gain_db(garbled)


def test_model_level_must_exist():
    rows = [bench.twotone.Level(-40.0, -40.0, -25.0, -95.0, -5.0)]
    assert bench.model_level(rows, -40.0) is rows[0]
    with pytest.raises(MeasureError):
        bench.model_level(rows, -30.0)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

VALUES = {"GAIN_LOW_DB": 15.5, "GAIN_DB": 15.3, "GAIN_HIGH_DB": 14.8, "NF_LOW_DB": 2.2, "NF_DB": 2.3,
          "NF_HIGH_DB": 2.5, "A3": -29.3, "A5": -5518.5, "KNEE_V": 0.0457, "SPAN_V": 0.0348,
          "DEAD_NS": 51.0, "RISE_NS": 5.6, "ISOLATION_DB": -28.8}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    bench.write_parameters(path, VALUES)
    assert runner.read_parameters(path) == pytest.approx(VALUES)


@pytest.mark.parametrize("damage, message", [
    ("GAIN_DB = 15.3\nGAIN_DB = 15.4\n", "twice"),
    ("GAIN = 15.3\n", "unknown"),
    ("GAIN_DB = fifteen\n", "not a number"),
    ("GAIN_DB 15.3\n", "cannot read"),
    ("GAIN_DB = nan\n", "not finite"),
])
def test_garbled_parameter_files_fail(tmp_path, damage, message):
    path = tmp_path / "model_params.txt"
    rest = "".join(f"{name} = {value}\n" for name, value in VALUES.items() if name != "GAIN_DB")
    path.write_text(damage + rest)
    with pytest.raises(runner.RunError, match=message):
        runner.read_parameters(path)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in VALUES.items() if name != "A5"))
    with pytest.raises(runner.RunError, match="missing A5"):
        runner.read_parameters(path)

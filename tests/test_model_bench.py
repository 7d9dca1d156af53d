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
from measure import MeasureError, noise, wrdata  # noqa: E402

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

def test_small_signal_gain_counts_the_source_half(tmp_path):
    # rfout carries G times the incident wave, half the source EMF
    path = tone_record(tmp_path / "small.dat", 8e-9, 15.3)
    assert bench.small_gain_db(path) == pytest.approx(15.3, abs=1e-6)


def test_s21_from_complex_column(tmp_path):
    path = tmp_path / "sp.dat"
    wrdata.write(path, "frequency", [F0], {"s_2_1": np.array([3.0 - 4.0j])})
    assert bench.s21_db(path) == pytest.approx(20 * math.log10(5.0))

    wrdata.write(path, "frequency", [F0], {"s_2_1": np.array([5.0])})
    with pytest.raises(MeasureError):
        bench.s21_db(path)


def test_noise_figure_from_one_point(tmp_path):
    # inoise^2 = (F - 1) 4 k T0 Rs gives F back
    factor = 10 ** (2.4 / 10)
    density = math.sqrt((factor - 1) * 4 * noise.BOLTZMANN * noise.T0 * noise.RS)
    path = tmp_path / "noise.dat"
    wrdata.write(path, "frequency", [F0], {"inoise_spectrum": [density]})
    assert bench.nf_db(path) == pytest.approx(2.4, abs=1e-9)

    wrdata.write(path, "frequency", [F0, 6e9], {"inoise_spectrum": [density, density]})
    with pytest.raises(MeasureError, match="one positive"):
        bench.nf_db(path)


def test_wake_time_and_isolation(tmp_path):
    # first-order rise from the pd edge, on top of the leakage with pd high
    edge, tau, off_db = 10.05e-9, 15e-9, -30.0
    off = 10 ** (off_db / 20)

    def envelope(time):
        rise = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
        return off + (1 - off) * rise

    def pd(time):
        return np.where(time < 10e-9, 1.2, np.where(time > 10.1e-9, 0.0, 1.2 * (10.1e-9 - time) / 0.1e-9))

    # The envelope is read on a grid interpolated from the record, which loses
    # about 0.03 dB at 32 points a period and moves the 1 dB entry by 0.4 ns;
    # 128 points a period keep that under 0.03 ns.
    path = tone_record(tmp_path / "wake.dat", bench.WAKE_STOP_NS * 1e-9, 0.0, envelope=envelope,
                       pd=pd, step=STEP / 4)
    wake, isolation = bench.wake_figures(path)
    expected = -tau * math.log(1 - (10 ** (-1 / 20) - off) / (1 - off)) * 1e9
    assert wake == pytest.approx(expected, abs=0.2)
    assert isolation == pytest.approx(off_db, abs=0.05)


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

VALUES = {"GAIN_DB": 15.3, "NF_DB": 2.3, "A3": -29.3, "A5": -5518.5, "KNEE_V": 0.0457,
          "SPAN_V": 0.0348, "WAKE_NS": 70.7, "ISOLATION_DB": -28.8}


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

# ------------------------------------------------------------------------------
# test_measure_sp.py  S-parameter figures on known networks
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError, sp, wrdata  # noqa: E402

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def to_40ghz(freq, *s):
    """A sweep that ends at 20 GHz carried on to 40 GHz by one point equal to its last."""
    parts = [np.broadcast_to(np.asarray(values, dtype=complex), np.shape(freq)) for values in s]
    if freq[-1] >= 40e9:
        return freq, parts
    return np.append(freq, 40e9), [np.append(values, values[-1]) for values in parts]


def figures(freq, *s):
    freq, parts = to_40ghz(freq, *s)
    return sp.figures(freq, *parts)


def write(path, freq, s11, s21, s12, s22):
    freq, parts = to_40ghz(freq, s11, s21, s12, s22)
    wrdata.write(path, "frequency", freq, dict(zip(NAMES, parts)))
    return path


def run(capsys, *argv):
    code = sp.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def pad(values, edge):
    return np.concatenate([[edge], values, [edge]])


def sweep(points=400):
    return np.linspace(0.05e9, 25e9, points)


# ------------------------------------------------------------------------------
# Known networks
# ------------------------------------------------------------------------------

def test_series_resistor(tmp_path):
    # 10 ohm in series between 50 ohm ports: S11 = 1/11, S21 = 10/11, mu = 1
    frequency = skrf.Frequency(0.1, 20, 400, unit="GHz")
    network = skrf.media.DefinedGammaZ0(frequency, z0=50).resistor(10)
    s = network.s
    path = write(tmp_path / "sp.txt", frequency.f, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])

    result = sp.measure(path)
    assert result["s21_min_db"] == pytest.approx(20 * np.log10(10 / 11), abs=1e-6)
    assert result["s21_ripple_db"] == pytest.approx(0, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-20 * np.log10(11), abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(-20 * np.log10(11), abs=1e-6)
    assert result["s12_max_db"] == pytest.approx(20 * np.log10(10 / 11), abs=1e-6)
    assert result["mu_min"] == pytest.approx(1.0, abs=1e-7)


def test_mu_general_point():
    s11, s21, s12, s22 = 0.3j, 2.0, 0.1, 0.4
    # delta = -0.2 + 0.12j, S22 - conj(S11) delta = 0.364 - 0.06j
    expected = (1 - 0.09) / (abs(0.364 - 0.06j) + 0.2)
    assert sp.mu(s11, s21, s12, s22) == pytest.approx(expected, rel=1e-12)
    assert abs(sp.mu(s22, s21, s12, s11) - expected) > 0.01


def test_unilateral_mu_is_inverse_s22():
    freq = sweep()
    s22 = 0.5 + 0.3 * (freq - freq[0]) / (freq[-1] - freq[0])
    result = figures(freq, 0.2j + 0 * freq, 4.0 + 0 * freq, 0 * freq + 0j, s22 + 0j)
    inside = (freq >= 0.1e9) & (freq <= 20e9)
    assert result["mu_min"] == pytest.approx(1 / s22[inside].max(), rel=1e-12)


def test_mu_near_one_printed(tmp_path, capsys):
    # S11 = 0.1, S22 = 0.5, S12 S21 = p real: mu = 0.99 / (0.495 + 1.1 p)
    freq = np.linspace(0.1e9, 20e9, 200)
    s12s21 = (0.99 / 1.00004 - 0.495) / 1.1
    path = write(tmp_path / "sp.txt", freq, 0.1, 3.0, s12s21 / 3.0, 0.5)

    code, out, err = run(capsys, path)
    assert code == 0, err
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert list(lines) == ["s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "s12_max_db",
                           "s21_peak_ghz", "mu_min", "mu_min_above_1ghz", "mu_min_ghz", "mu_wide_min",
                           "mu_wide_min_ghz", "k_min", "delta_max"]
    assert lines["mu_min"] == "1.0000400"
    assert lines["s21_min_db"] == "9.5424"


# ------------------------------------------------------------------------------
# Rollett's K and |delta|
# ------------------------------------------------------------------------------

def test_series_resistor_k_is_one(tmp_path):
    # a lone series element has K = 1; delta = S11^2 - S21^2 = -9/11
    frequency = skrf.Frequency(0.1, 20, 400, unit="GHz")
    network = skrf.media.DefinedGammaZ0(frequency, z0=50).resistor(10)
    s = network.s
    result = figures(frequency.f, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
    assert result["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert result["delta_max"] == pytest.approx(9 / 11, abs=1e-9)


def test_matched_attenuator():
    # 6 dB matched pad, S21 = S12 = a = 0.5: K = (1 + a^4) / (2 a^2), |delta| = a^2
    freq = np.linspace(0.1e9, 20e9, 200)
    zero, half = 0 * freq + 0j, 0 * freq + 0.5
    result = figures(freq, zero, half, half, zero)
    assert result["k_min"] == pytest.approx(2.125, rel=1e-12)
    assert result["delta_max"] == pytest.approx(0.25, rel=1e-12)


def test_k_general_point_is_symmetric_in_the_ports():
    s11, s21, s12, s22 = 0.3j, 2.0, 0.1, 0.4
    # |delta|^2 = 0.0544, K = (1 - 0.09 - 0.16 + 0.0544) / (2 x 0.2)
    assert sp.rollett(s11, s21, s12, s22) == pytest.approx(2.011, rel=1e-12)
    assert sp.rollett(s22, s21, s12, s11) == pytest.approx(2.011, rel=1e-12)
    assert abs(sp.determinant(s11, s21, s12, s22)) == pytest.approx(0.0544 ** 0.5, rel=1e-12)


def test_large_delta_with_k_above_one():
    # S21 = 2, S12 = 0.8, matched: K = 3.56 / 3.2 > 1 but |delta| = 1.6, and mu = 1 / 1.6
    freq = np.linspace(0.1e9, 20e9, 200)
    zero = 0 * freq + 0j
    result = figures(freq, zero, zero + 2, zero + 0.8, zero)
    assert result["k_min"] == pytest.approx(1.1125, rel=1e-12)
    assert result["delta_max"] == pytest.approx(1.6, rel=1e-12)
    assert result["mu_min"] == pytest.approx(0.625, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_k_least_and_delta_greatest_in_either_order(rising):
    # matched pad whose S21 = S12 runs from 0.3 to 0.7: K least and |delta| greatest at 0.7
    freq = np.linspace(0.1e9, 20e9, 300)
    through = np.linspace(0.3, 0.7, 300) if rising else np.linspace(0.7, 0.3, 300)
    zero = 0 * freq + 0j
    result = figures(freq, zero, through + 0j, through + 0j, zero)
    assert result["k_min"] == pytest.approx((1 + 0.7 ** 4) / (2 * 0.7 ** 2), rel=1e-12)
    assert result["delta_max"] == pytest.approx(0.49, rel=1e-12)


def test_mu_frequency_at_the_dip():
    freq = np.linspace(0.1e9, 20e9, 797)
    s22 = np.where(np.isclose(freq, 18.75e9, rtol=0, atol=1e6), 0.95, 0.5)
    result = figures(freq, 0 * freq + 0.1j, 0 * freq + 5, 0 * freq + 0.01, s22 + 0j)
    assert result["mu_min_ghz"] == pytest.approx(18.75, abs=1e-9)


@pytest.mark.parametrize("dip_ghz, narrow, wide", [(18.75, 1 / 0.95, 1 / 0.95), (31.5, 2.0, 1 / 0.98)])
def test_mu_wide_sees_a_dip_above_20_ghz(dip_ghz, narrow, wide):
    # unilateral, so mu = 1 / |S22|; a dip above 20 GHz moves only the wide figure
    freq = np.linspace(0.1e9, 40e9, 1597)
    s22 = np.where(np.isclose(freq, dip_ghz * 1e9, rtol=0, atol=1e6), 1 / wide, 0.5)
    result = sp.figures(freq, 0 * freq + 0.1j, 0 * freq + 5, 0 * freq, s22 + 0j)
    assert result["mu_min"] == pytest.approx(narrow, rel=1e-12)
    assert result["mu_wide_min"] == pytest.approx(wide, rel=1e-12)
    assert result["mu_wide_min_ghz"] == pytest.approx(dip_ghz, abs=1e-9)


def test_sweep_short_of_40_ghz_fails():
    freq = np.linspace(0.1e9, 20e9, 797)
    zero = 0 * freq + 0j
    with pytest.raises(MeasureError, match="4e\\+10"):
        sp.figures(freq, zero, zero + 0.5, zero + 0.5, zero)


def test_k_infinite_where_s12_vanishes():
    # a point with S12 = 0 has K infinite, and the least comes from the rest
    freq = np.linspace(0.1e9, 20e9, 300)
    zero = 0 * freq + 0j
    reverse = np.where(np.arange(300) == 10, 0, 0.5) + 0j
    result = figures(freq, zero, zero + 0.5, reverse, zero)
    assert result["k_min"] == pytest.approx(2.125, rel=1e-12)


# ------------------------------------------------------------------------------
# Worst point at either end of the band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_band_worst_at_either_end(rising):
    freq = np.linspace(5.0e9, 6.1e9, 221)
    low, high = 5.15e9, 5.925e9
    slope = (freq - low) / (high - low) if rising else (high - freq) / (high - low)
    s21_db = 14 + 2 * slope
    s11_db = -20 + 5 * slope
    s22_db = -18 + 3 * slope
    s12_db = -34 + 4 * slope

    s21 = 10 ** (s21_db / 20) * np.exp(-1j * freq / 1e9)
    s11 = 10 ** (s11_db / 20) * np.exp(0.5j)
    s22 = 10 ** (s22_db / 20) + 0j
    s12 = 10 ** (s12_db / 20) * np.exp(1j * freq / 1e9)
    # out-of-band points are worse still and must not count
    wide = np.concatenate([[0.1e9], freq, [20e9]])
    result = figures(wide, pad(s11, 0.9), pad(s21, 0.1), pad(s12, 0.5), pad(s22, 0.5))

    assert result["s21_min_db"] == pytest.approx(14, abs=1e-6)
    assert result["s21_ripple_db"] == pytest.approx(2, abs=1e-6)
    assert result["s11_max_db"] == pytest.approx(-15, abs=1e-6)
    assert result["s22_max_db"] == pytest.approx(-15, abs=1e-6)
    assert result["s12_max_db"] == pytest.approx(-30, abs=1e-6)


# ------------------------------------------------------------------------------
# S21 peak frequency
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("centre", [3.0e9, 5.4321e9, 7.7e9])
def test_peak_of_series_resonator(centre):
    # series RLC between the ports peaks exactly at 1 / (2 pi sqrt(L C))
    frequency = skrf.Frequency(0.1, 20, 797, unit="GHz")
    media = skrf.media.DefinedGammaZ0(frequency, z0=50)
    inductance = 5e-9
    capacitance = 1 / ((2 * np.pi * centre) ** 2 * inductance)
    network = media.inductor(inductance) ** media.capacitor(capacitance) ** media.resistor(10)
    s = network.s
    result = figures(frequency.f, s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1])
    assert result["s21_peak_ghz"] == pytest.approx(centre / 1e9, abs=0.002)


def test_peak_refined_between_points():
    # dB parabola with its vertex between two grid points
    freq = np.linspace(0.1e9, 20e9, 797)
    top = 5.4437e9
    s21_db = 15 - 4 * ((freq - top) / 1e9) ** 2
    s21 = 10 ** (s21_db / 20) + 0j
    result = figures(freq, 0 * freq + 0.1, s21, 0 * freq + 0.01, 0 * freq + 0.1)
    assert result["s21_peak_ghz"] == pytest.approx(5.4437, abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_peak_at_an_end_of_the_span(rising):
    freq = np.linspace(0.1e9, 20e9, 797)
    s21_db = 10 + (freq / 1e9 if rising else -freq / 1e9)
    s21 = 10 ** (s21_db / 20) + 0j
    result = figures(freq, 0 * freq + 0.1, s21, 0 * freq + 0.01, 0 * freq + 0.1)
    assert result["s21_peak_ghz"] == pytest.approx(20.0 if rising else 0.1, abs=1e-9)


def test_peak_taken_from_s21_not_s12():
    freq = np.linspace(0.1e9, 20e9, 797)
    s21 = 10 ** ((15 - ((freq - 5.5e9) / 1e9) ** 2) / 20) + 0j
    s12 = 10 ** ((-20 - ((freq - 9e9) / 1e9) ** 2) / 20) + 0j
    result = figures(freq, 0 * freq + 0.1, s21, s12, 0 * freq + 0.1)
    assert result["s21_peak_ghz"] == pytest.approx(5.5, abs=1e-6)
    swapped = figures(freq, 0 * freq + 0.1, s12, s21, 0 * freq + 0.1)
    assert swapped["s21_peak_ghz"] == pytest.approx(9.0, abs=1e-6)


def test_mu_worst_at_either_end_of_span():
    freq = np.linspace(0.1e9, 20e9, 300)
    for s22 in (np.linspace(0.9, 0.5, 300), np.linspace(0.5, 0.9, 300)):
        result = figures(freq, 0 * freq + 0.1j, 0 * freq + 5, 0 * freq + 0j, s22 + 0j)
        assert result["mu_min"] == pytest.approx(1 / 0.9, rel=1e-12)


@pytest.mark.parametrize("dip", [0.5e9, 3e9])
def test_mu_above_1ghz_leaves_the_low_end_out(dip):
    # unilateral, mu = 1 / |S22|: 0.9 at the dip, 0.5 elsewhere
    freq = np.linspace(0.1e9, 20e9, 797)
    s22 = np.where(np.isclose(freq, dip, rtol=0, atol=1e6), 0.9, 0.5)
    assert np.count_nonzero(s22 == 0.9) == 1
    result = figures(freq, 0 * freq + 0.1j, 0 * freq + 5, 0 * freq + 0j, s22 + 0j)
    assert result["mu_min"] == pytest.approx(1 / 0.9, rel=1e-12)
    expected = 1 / 0.9 if dip > 1e9 else 2.0
    assert result["mu_min_above_1ghz"] == pytest.approx(expected, rel=1e-12)


def test_mu_point_at_1ghz_counts():
    freq = np.linspace(0.1e9, 20e9, 797)
    s22 = np.where(np.isclose(freq, 1e9, rtol=0, atol=1e6), 0.8, 0.5)
    assert np.count_nonzero(s22 == 0.8) == 1
    result = figures(freq, 0 * freq + 0.1j, 0 * freq + 5, 0 * freq + 0j, s22 + 0j)
    assert result["mu_min_above_1ghz"] == pytest.approx(1.25, rel=1e-12)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_band_not_covered():
    freq = np.linspace(0.1e9, 5.5e9, 100)
    with pytest.raises(MeasureError, match="5.925"):
        sp.figures(freq, *[0.1 + 0 * freq + 0j] * 4)


def test_span_not_covered():
    freq = np.linspace(0.5e9, 20e9, 500)
    with pytest.raises(MeasureError):
        sp.figures(freq, *[0.1 + 0 * freq + 0j] * 4)


def test_too_few_band_points():
    freq = np.array([0.1e9, 5.2e9, 5.8e9, 20e9])
    with pytest.raises(MeasureError, match="need 3"):
        sp.figures(freq, *[0.1 + 0 * freq + 0j] * 4)


def test_edges_within_tolerance():
    freq = np.array([0.1e9 * (1 + 5e-7), 5.15e9 * (1 + 5e-7), 5.5e9, 5.925e9 * (1 - 5e-7), 20e9 * (1 - 5e-7)])
    result = figures(freq, *[0.1 + 0 * freq + 0j] * 4)
    assert result["s21_ripple_db"] == 0


def test_cli_failures(tmp_path, capsys):
    freq = np.linspace(0.1e9, 20e9, 50)
    good = write(tmp_path / "good.txt", freq, 0.1, 3, 0.01, 0.1)
    text = good.read_text().splitlines()

    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "garbled.txt").write_text("\n".join(text[:5] + [text[5].replace("e", "x", 1)] + text[6:]))
    (tmp_path / "short.txt").write_text("\n".join(text[:4]))
    wrdata.write(tmp_path / "missing.txt", "frequency", freq,
                 {name: 0.1 + 0 * freq + 0j for name in NAMES[:3]})

    for name in ("absent.txt", "empty.txt", "garbled.txt", "short.txt", "missing.txt"):
        code, out, err = run(capsys, tmp_path / name)
        assert code != 0 and out == "" and "error" in err, name


def test_command_from_root(tmp_path):
    freq = np.linspace(0.1e9, 20e9, 200)
    path = write(tmp_path / "sp.txt", freq, 0.1, 3, 0.01, 0.1)
    done = subprocess.run([sys.executable, "measure/sp.py", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "s21_min_db = 9.5424"

    done = subprocess.run([sys.executable, "measure/sp.py", str(tmp_path / "absent.txt")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and done.stderr

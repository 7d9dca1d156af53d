# ------------------------------------------------------------------------------
# test_measure_noise.py  Noise figure from known densities
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError, noise, wrdata  # noqa: E402

BOLTZMANN = 1.380649e-23


def density(factor, rs=50.0, t0=290.0):
    """Amplifier's own input-referred density for noise factor F, source noiseless."""
    return np.sqrt(4 * BOLTZMANN * t0 * rs * (np.asarray(factor) - 1))


def write(path, freq, factor, rs=50.0):
    wrdata.write(path, "frequency", freq, {"inoise_spectrum": density(factor, rs)})
    return path


def run(capsys, *argv):
    code = noise.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------------------
# Known noise factors
# ------------------------------------------------------------------------------

def test_quiet_amplifier_is_near_zero_db():
    freq = np.linspace(5e9, 6e9, 21)
    result = noise.figures(freq, density(1 + 1e-6 + 0 * freq))
    assert result["nf_max_db"] == pytest.approx(10 * np.log10(1 + 1e-6), abs=1e-12)
    assert result["nf_mid_db"] == pytest.approx(10 * np.log10(1 + 1e-6), abs=1e-12)


def test_source_noise_is_added_once():
    # an amplifier as noisy as the 290 K source doubles F: 3.0103 dB, not 0 or 4.77
    freq = np.linspace(5e9, 6e9, 21)
    own = np.sqrt(4 * BOLTZMANN * 290 * 50) + 0 * freq
    assert noise.figures(freq, own)["nf_mid_db"] == pytest.approx(3.0103, abs=1e-4)


def test_factor_two_is_three_db(tmp_path, capsys):
    freq = np.linspace(5e9, 6e9, 21)
    code, out, err = run(capsys, write(tmp_path / "noise.txt", freq, 2 + 0 * freq))
    assert code == 0, err
    assert out.splitlines() == ["nf_max_db = 3.0103", "nf_mid_db = 3.0103"]


@pytest.mark.parametrize("rising", [True, False])
def test_worst_at_either_end_and_mid_interpolated(rising):
    # 5.5 GHz falls between grid points; F is linear in frequency, so
    # interpolating F there is exact
    freq = np.arange(4.93e9, 6.2e9, 0.03e9)
    slope = (freq - 5.15e9) / 0.775e9 if rising else (5.925e9 - freq) / 0.775e9
    factor = 1.5 + slope
    factor[(freq < 5.15e9 * (1 - 1e-6)) | (freq > 5.925e9 * (1 + 1e-6))] = 10

    inside = (freq >= 5.15e9) & (freq <= 5.925e9)
    result = noise.figures(freq, density(factor))
    assert result["nf_max_db"] == pytest.approx(10 * np.log10(factor[inside].max()), abs=1e-9)
    mid = 1.5 + (0.35 if rising else 0.425) / 0.775
    assert result["nf_mid_db"] == pytest.approx(10 * np.log10(mid), abs=1e-9)


def test_source_resistance_and_temperature_options(tmp_path, capsys):
    freq = np.linspace(5e9, 6e9, 21)
    path = tmp_path / "noise.txt"
    wrdata.write(path, "frequency", freq, {"inoise_spectrum": density(2 + 0 * freq, rs=100, t0=300)})
    code, out, err = run(capsys, path, "--rs", 100, "--t0", 300)
    assert code == 0, err
    assert out.splitlines()[0] == "nf_max_db = 3.0103"

    code, out, _ = run(capsys, path)
    assert out.splitlines()[0] == f"nf_max_db = {10 * np.log10(1 + 100 * 300 / (50 * 290)):.4f}"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_band_not_covered():
    freq = np.linspace(5.2e9, 6e9, 21)
    with pytest.raises(MeasureError):
        noise.figures(freq, density(2 + 0 * freq))


def test_zero_density():
    freq = np.linspace(5e9, 6e9, 21)
    with pytest.raises(MeasureError):
        noise.figures(freq, 0 * freq)


def test_cli_failures(tmp_path, capsys):
    freq = np.linspace(5e9, 6e9, 21)
    text = write(tmp_path / "good.txt", freq, 2 + 0 * freq).read_text().splitlines()
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "garbled.txt").write_text("\n".join(text[:3] + ["5.1e9 --"] + text[3:]))
    (tmp_path / "nan.txt").write_text("\n".join(text[:3] + [" 5.11e9 nan"] + text[4:]))
    wrdata.write(tmp_path / "missing.txt", "frequency", freq, {"onoise_spectrum": density(2 + 0 * freq)})
    write(tmp_path / "narrow.txt", np.linspace(5.3e9, 6e9, 21), 2 + 0 * freq)

    for name in ("absent.txt", "empty.txt", "garbled.txt", "nan.txt", "missing.txt", "narrow.txt"):
        code, out, err = run(capsys, tmp_path / name)
        assert code != 0 and out == "" and "error" in err, name


def test_command_from_root(tmp_path):
    freq = np.linspace(5e9, 6e9, 21)
    path = write(tmp_path / "noise.txt", freq, 2 + 0 * freq)
    done = subprocess.run([sys.executable, "measure/noise.py", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "nf_max_db = 3.0103\nnf_mid_db = 3.0103\n"

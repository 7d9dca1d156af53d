# ------------------------------------------------------------------------------
# test_measure_noise_parts.py  Noise shares from a known rawfile
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, noise_parts, wrdata  # noqa: E402

FOUR_KT0_RS = 4 * 1.380649e-23 * 290 * 50


def rawfile(path, values, points=1):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(values) + 1}", f"No. Points: {points}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage-density" for index, name in enumerate(values)]
    lines += ["Values:", f" 0\t5.5e9"] + [f"\t{value!r}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


# three devices with 50, 30 and 20 % of the power; parts carry spaces
KNOWN = {
    "inoise_spectrum": 1e-9,
    "onoise_spectrum": 1.0,
    "onoise_r.xdut.xlb.rw": 0.5 ** 0.5,
    "onoise_q.xdut.xcore.xs1.xq1a.qnpn13g2": 0.3 ** 0.5,
    "onoise_q.xdut.xcore.xs1.xq1a.qnpn13g2_ib": 0.2 ** 0.5,
    "onoise_q.xdut.xcore.xs1.xq1a.qnpn13g2_ic": 0.1 ** 0.5,
    "onoise_n.xdut.xcore.xbias.xrb1.nr1": 0.2 ** 0.5,
    "onoise_n.xdut.xcore.xbias.xrb1.nr1_body thermal noise": 0.2 ** 0.5,
}


def test_known_shares(tmp_path):
    table = noise_parts.shares(noise_parts.read_raw(rawfile(tmp_path / "n.raw", KNOWN)))
    assert [device for device, _ in table] == ["xdut.xlb", "xdut.xcore.xs1.xq1a", "xdut.xcore.xbias.xrb1"]
    assert [round(share, 6) for _, share in table] == [0.5, 0.3, 0.2]


def test_order_follows_size_not_listing(tmp_path):
    swapped = dict(KNOWN)
    swapped["onoise_r.xdut.xlb.rw"] = 0.2 ** 0.5
    swapped["onoise_n.xdut.xcore.xbias.xrb1.nr1"] = 0.5 ** 0.5
    table = noise_parts.shares(noise_parts.read_raw(rawfile(tmp_path / "n.raw", swapped)))
    assert table[0][0] == "xdut.xcore.xbias.xrb1" and table[-1][0] == "xdut.xlb"


def test_parts_that_miss_the_total_fail(tmp_path):
    short = dict(KNOWN)
    short["onoise_r.xdut.xlb.rw"] = 0.25 ** 0.5
    with pytest.raises(MeasureError):
        noise_parts.shares(noise_parts.read_raw(rawfile(tmp_path / "n.raw", short)))


def test_sweep_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        noise_parts.read_raw(rawfile(tmp_path / "n.raw", KNOWN, points=2))


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: 2\nNo. Points: 1\n",
                                  "No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tf\n"
                                  "\t1\tonoise_spectrum\tv\nValues:\n 0\t5e9\n\tgarbage\n"])
def test_garbled_or_short_file_fails(tmp_path, text):
    path = tmp_path / "bad.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        noise_parts.read_raw(path)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure/noise_parts.py"), str(tmp_path / "none.raw")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# ------------------------------------------------------------------------------
# Noise figure from the parts
# ------------------------------------------------------------------------------
# KNOWN refers 1 V^2/Hz of device noise to the input with a gain of 1e9, so
# the amplifier's own density is 1 nV/rtHz.

def band_file(path, nf_db, freq=np.linspace(5.15e9, 5.925e9, 32)):
    own = math.sqrt(FOUR_KT0_RS * (10 ** (nf_db / 10) - 1))
    wrdata.write(path, "frequency", freq, {"inoise_spectrum": own + 0 * freq})
    return path


def known_nf_db(power=1.0):
    return 10 * math.log10(1 + power * 1e-18 / FOUR_KT0_RS)


def test_point_nf_known(tmp_path):
    values = noise_parts.read_raw(rawfile(tmp_path / "n.raw", KNOWN))
    assert noise_parts.point_nf_db(values) == pytest.approx(known_nf_db(), abs=1e-9)
    assert noise_parts.point_nf_db(values) == pytest.approx(3.5195, abs=1e-4)


def test_noisy_source_left_out_of_the_point(tmp_path):
    # the source takes half the output power; the amplifier keeps the other half
    noisy = {name: value * 0.5 ** 0.5 if name.startswith("onoise_") and name != "onoise_spectrum"
             else value for name, value in KNOWN.items()}
    noisy["onoise_rs"] = 0.5 ** 0.5
    values = noise_parts.read_raw(rawfile(tmp_path / "n.raw", noisy))
    assert noise_parts.point_nf_db(values) == pytest.approx(known_nf_db(0.5), abs=1e-9)
    assert noise_parts.shares(values)[0] == ("rs", pytest.approx(0.5))


@pytest.mark.parametrize("offset", [0.0, 0.1, -0.1])
def test_point_against_band(tmp_path, offset):
    values = noise_parts.read_raw(rawfile(tmp_path / "n.raw", KNOWN))
    band = band_file(tmp_path / "band.dat", known_nf_db() + offset)
    result = noise_parts.figures(values, band)
    assert result["nf_point_db"] == pytest.approx(known_nf_db(), abs=1e-9)
    assert result["nf_point_error_db"] == pytest.approx(abs(offset), abs=1e-6)


def test_band_missing_the_point_fails(tmp_path):
    values = noise_parts.read_raw(rawfile(tmp_path / "n.raw", KNOWN))
    band = band_file(tmp_path / "band.dat", 3.0, freq=np.linspace(5.6e9, 5.925e9, 14))
    with pytest.raises(MeasureError, match="spans"):
        noise_parts.figures(values, band)


def test_missing_input_density_fails(tmp_path):
    short = {name: value for name, value in KNOWN.items() if name != "inoise_spectrum"}
    with pytest.raises(MeasureError, match="inoise"):
        noise_parts.point_nf_db(noise_parts.read_raw(rawfile(tmp_path / "n.raw", short)))


def test_command_prints_table_and_figures(tmp_path):
    raw = rawfile(tmp_path / "n.raw", KNOWN)
    band = band_file(tmp_path / "band.dat", known_nf_db() + 0.02)
    done = subprocess.run([sys.executable, "measure/noise_parts.py", str(raw), "--band", str(band)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[1].split() == ["50.00", "%", "xdut.xlb"]
    assert lines[-2:] == ["nf_point_db = 3.5195", "nf_point_error_db = 0.0200"]

    (tmp_path / "garbled.dat").write_text(band.read_text().replace("e+09", "x+09", 1))
    done = subprocess.run([sys.executable, "measure/noise_parts.py", str(raw), "--band",
                           str(tmp_path / "garbled.dat")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "nf_point" not in done.stdout

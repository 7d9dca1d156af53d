# ------------------------------------------------------------------------------
# test_measure_noise_parts.py  Noise shares from a known rawfile
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, noise_parts  # noqa: E402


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

# ------------------------------------------------------------------------------
# test_measure_pd_kick.py  Power-down and ring-down figures on known waves
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, kick, pd, wrdata  # noqa: E402

F0     = 5.5e9
NS     = 1e-9
WINDOW = (4 * NS, 12 * NS)
VDD    = 1.2


def off_waves(gain_db=-25.0, current=3e-6, pd_level=VDD, step=5.6e-12):
    time = np.arange(0, 12 * NS + step / 2, step)
    vs = 0.02 * np.sin(2 * np.pi * F0 * time)
    vout = 0.01 * 10 ** (gain_db / 20) * np.sin(2 * np.pi * F0 * time + 0.7)
    return time, vs, vout, np.full_like(time, pd_level), np.full_like(time, VDD), np.full_like(time, current)


def write_off(path, waves):
    time, *columns = waves
    names = ["v(vs)", "v(rfout)", "v(pd)", "v(vcc)", "i_vcc"]
    wrdata.write(path, "time", time, dict(zip(names, columns)))


# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db, current", [(-25.0, 3e-6), (-19.0, 8e-6)])
def test_off_figures_known(gain_db, current):
    result = pd.figures(*off_waves(gain_db, current), WINDOW)
    assert result["off_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert result["off_current_ua"] == pytest.approx(current * 1e6, rel=1e-6)


def test_pd_low_fails():
    with pytest.raises(MeasureError, match="not high"):
        pd.figures(*off_waves(pd_level=0.3), WINDOW)


def test_pd_command_prints_and_fails(tmp_path):
    path = tmp_path / "pd.dat"
    write_off(path, off_waves())
    done = subprocess.run([sys.executable, str(ROOT / "measure/pd.py"), str(path), "--window", "4:12"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "off_gain_db = -25.0" in done.stdout

    path.write_text("time v(vs)\n0 garbled\n")
    done = subprocess.run([sys.executable, str(ROOT / "measure/pd.py"), str(path), "--window", "4:12"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


# ------------------------------------------------------------------------------
# Ring-down
# ------------------------------------------------------------------------------

def kicked(tau, step=2e-12):
    time = np.arange(0, 18 * NS + step / 2, step)
    since = np.clip(time - 6 * NS, 0, None)
    ring = 0.05 * np.exp(-since / tau) * np.sin(2 * np.pi * 8e9 * since)
    return time, 1.1 + np.where(time >= 6 * NS, ring, 0.0)


@pytest.mark.parametrize("tau", [0.3 * NS, 0.6 * NS])
def test_ring_known(tmp_path, tau):
    time, values = kicked(tau)
    path = tmp_path / "kick.dat"
    wrdata.write(path, "time", time, {"v_ring": values})
    result = kick.measure(path, (6 * NS, 18 * NS))

    # the envelope falls to 1 % after tau ln 100, within a half period
    assert result["ring_ns"] == pytest.approx(tau * np.log(100) / NS, abs=0.07)
    assert result["ring_peak_mv"] == pytest.approx(np.abs(values - 1.1).max() * 1e3, rel=1e-3)


def test_ring_that_lasts_fails(tmp_path):
    time, values = kicked(5 * NS)
    path = tmp_path / "kick.dat"
    wrdata.write(path, "time", time, {"v_ring": values})
    with pytest.raises(MeasureError, match="v_ring is still above"):
        kick.measure(path, (6 * NS, 18 * NS))


def test_ring_missing_vector_fails(tmp_path):
    time, values = kicked(0.3 * NS)
    path = tmp_path / "kick.dat"
    wrdata.write(path, "time", time, {"v(rfout)": values})
    with pytest.raises(MeasureError):
        kick.measure(path, (6 * NS, 18 * NS))

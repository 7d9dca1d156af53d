# ------------------------------------------------------------------------------
# test_measure_tran.py  Transient figures on a synthetic power-up
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError, tone, tran, wrdata  # noqa: E402

F0      = 5.5e9
NS      = 1e-9
EDGE    = 10.05 * NS
DELAY   = 0.5 * NS
TAU     = 1.0 * NS
VS      = 0.2
VOUT    = 0.4
ON      = (40 * NS, 49.9 * NS)
RELEASE = 10 * NS
WINDOWS = [(2 * NS, 10 * NS), (51 * NS, 60 * NS)]
FLAGS   = ["--on-start", "40", "--on-stop", "49.9", "--release", "10", "--pd-windows", "2:10", "51:60"]


def expected_wake(leak):
    # envelope leak + (VOUT - leak)(1 - exp(-x / TAU)) reaches 1 dB below VOUT
    share = (1 - 10 ** (-1 / 20)) * VOUT / (VOUT - leak)
    return DELAY - TAU * np.log(share)


def waves(time, leaks=(1e-3, 3e-3), currents=(3e-6, 7e-6), pd_falls=True, settles=True):
    phase = 2 * np.pi * F0 * time

    # pd: 0.1 ns ramps, falling at 10.0 ns and rising again at 50.0 ns
    fall = np.clip((time - 10 * NS) / (0.1 * NS), 0, 1)
    rise = np.clip((time - 50 * NS) / (0.1 * NS), 0, 1)
    pd = 1.2 * (1 - fall + rise) if pd_falls else 1.2 * (fall - rise)

    # output envelope: leak, then first-order rise after DELAY, leak again after re-assertion
    rising = np.clip(time - EDGE - DELAY, 0, None)
    if settles:
        level = leaks[0] + (VOUT - leaks[0]) * (1 - np.exp(-rising / TAU))
    else:
        level = leaks[0] + (VOUT - leaks[0]) * rising / (45 * NS)
    level = np.where(time > 50.05 * NS, leaks[1], level)

    vs = VS * np.cos(phase) + 0.01
    vout = level * np.cos(phase + 0.7) + 0.02 * np.cos(2 * phase) - 0.05
    supply = np.where(time < EDGE, currents[0], np.where(time > 50.05 * NS, currents[1], 5e-3))
    supply = supply + 1e-4 * np.sin(phase)
    return vs, vout, pd, supply


def uniform_time(per_period=40, stop=60 * NS):
    return np.arange(round(stop * F0 * per_period) + 1) / (F0 * per_period)


def write(path, time, columns):
    wrdata.write(path, "time", time, dict(zip(("v(vs)", "v(rfout)", "v(pd)", "i_vcc"), columns)))
    return path


def run(capsys, *argv):
    code = tran.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------------------
# Shared fit
# ------------------------------------------------------------------------------

def test_fundamental_amplitude_and_sign():
    time = np.arange(400) / (F0 * 50)
    values = 0.3 + 1.5 * np.cos(2 * np.pi * F0 * time - 0.4) + 0.2 * np.sin(6 * np.pi * F0 * time)
    assert tone.fundamental(time, values, F0) == pytest.approx(1.5 * np.exp(-0.4j), abs=1e-12)


def test_envelope_of_steady_tone():
    time = np.arange(200) / (F0 * 40)
    level = tone.envelope(0.7 * np.sin(2 * np.pi * F0 * time + 1) + 0.1, 40)
    assert level.size == 161
    assert np.allclose(level, 0.7)


def test_envelope_follows_a_ramp():
    # the 2 f0 image of a sloping envelope bounds the error to slope / (2 w)
    time = np.arange(400) / (F0 * 32)
    slope = 0.1 / NS
    level = tone.envelope((0.2 + slope * time) * np.cos(2 * np.pi * F0 * time - 2), 32)
    centres = time[:level.size] + 31 / (2 * F0 * 32)
    bound = slope / (4 * np.pi * F0)
    assert np.all(np.abs(level - (0.2 + slope * centres)) <= bound * 1.05)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("leaks, currents", [((1e-3, 3e-3), (3e-6, 7e-6)),
                                             ((3e-3, 1e-3), (7e-6, 3e-6))])
def test_figures(leaks, currents):
    time = uniform_time()
    result = tran.figures(time, *waves(time, leaks, currents), ON, RELEASE, WINDOWS)

    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * VOUT / VS), abs=1e-6)
    assert result["wake_ns"] == pytest.approx(expected_wake(leaks[0]) / NS, abs=0.02)
    assert result["off_gain_db"] == pytest.approx(20 * np.log10(2 * 3e-3 / VS), abs=1e-6)
    assert result["off_current_ua"] == pytest.approx(7, abs=1e-6)
    assert result["on_current_ma"] == pytest.approx(5, abs=1e-6)


def test_uneven_time_steps():
    rng = np.random.default_rng(5)
    steps = rng.uniform(0.5, 1.0, 20000) / (F0 * 32)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= 60 * NS]
    time[-1] = 60 * NS
    result = tran.figures(time, *waves(time), ON, RELEASE, WINDOWS)
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * VOUT / VS), abs=0.01)
    assert result["wake_ns"] == pytest.approx(expected_wake(1e-3) / NS, abs=0.03)
    assert result["on_current_ma"] == pytest.approx(5, abs=1e-3)


def test_command_from_root(tmp_path):
    time = uniform_time()
    path = write(tmp_path / "tran.txt", time, waves(time))
    done = subprocess.run([sys.executable, "measure/tran.py", str(path)] + FLAGS, cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["gain_db", "wake_ns", "off_gain_db", "off_current_ua", "on_current_ma"]
    assert "gain_db = 12.0412" in done.stdout.splitlines()


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_pd_edge_swapped():
    time = uniform_time()
    with pytest.raises(MeasureError, match="not higher"):
        tran.figures(time, *waves(time, pd_falls=False), ON, RELEASE, WINDOWS)


def test_pd_edge_before_release():
    time = uniform_time()
    with pytest.raises(MeasureError, match="does not fall"):
        tran.figures(time, *waves(time), ON, 20 * NS, [(2 * NS, 10 * NS), (51 * NS, 60 * NS)])


def test_pd_window_not_high():
    time = uniform_time()
    with pytest.raises(MeasureError, match="not high"):
        tran.figures(time, *waves(time), ON, RELEASE, [(2 * NS, 10 * NS), (30 * NS, 35 * NS)])


def test_never_settles():
    time = uniform_time()
    with pytest.raises(MeasureError, match="never settles"):
        tran.figures(time, *waves(time, settles=False), ON, RELEASE, WINDOWS)


def test_coarse_steps():
    time = uniform_time(per_period=8)
    with pytest.raises(MeasureError, match="coarser"):
        tran.figures(time, *waves(time), ON, RELEASE, WINDOWS)


def test_cli_failures(tmp_path, capsys):
    time = uniform_time()
    text = write(tmp_path / "good.txt", time, waves(time)).read_text().splitlines()
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "garbled.txt").write_text("\n".join(text[:50] + [text[50][:30]] + text[51:]))
    (tmp_path / "missing.txt").write_text(
        "\n".join(" ".join(line.split()[:4]) for line in text))

    for name in ("absent.txt", "empty.txt", "garbled.txt", "missing.txt"):
        code, out, err = run(capsys, tmp_path / name, *FLAGS)
        assert code != 0 and out == "" and "error" in err, name

    beyond = [flag.replace("51:60", "51:70") for flag in FLAGS]
    code, out, err = run(capsys, tmp_path / "good.txt", *beyond)
    assert code != 0 and out == "" and "data spans" in err

    code, out, err = run(capsys, tmp_path / "good.txt", *FLAGS)
    assert code == 0 and len(out.splitlines()) == 5


# ------------------------------------------------------------------------------
# Ring-down after a kick
# ------------------------------------------------------------------------------
# A sinusoid of 8 GHz decaying with TAU_RING after KICK; its envelope falls to
# 1 % of the first crest after TAU_RING ln(100) less the crest's own delay.

KICK     = 30 * NS
RING_END = 60 * NS
TAU_RING = 0.4 * NS
F_RING   = 8e9


def kicked(time, tau=TAU_RING, amplitude=0.02, offset=-0.01):
    since = np.clip(time - KICK, 0, None)
    ring = amplitude * np.exp(-since / tau) * np.sin(2 * np.pi * F_RING * since)
    return offset + np.where(time >= KICK, ring, 0.0)


def expected_ring(tau=TAU_RING):
    # first crest near a quarter period, where the envelope is exp(-T/4 / tau)
    return tau * np.log(100) - 1 / (4 * F_RING)


def ring_time(per_period=64, stop=RING_END):
    return np.arange(round(stop * F_RING * per_period) + 1) / (F_RING * per_period)


@pytest.mark.parametrize("tau", [0.4 * NS, 2.0 * NS])
def test_decaying_ring_known_time(tau):
    time = ring_time()
    ring, peak, tail = tran.ring_down(time, kicked(time, tau), KICK, RING_END)
    assert ring / NS == pytest.approx(expected_ring(tau) / NS, abs=1 / (2 * F_RING) / NS)
    crest = np.exp(-1 / (4 * F_RING * tau))
    assert peak == pytest.approx(0.02 * crest, rel=1e-3)
    # the last quarter starts 22.5 ns after the kick
    assert tail == pytest.approx(max(np.exp(-22.5 * NS / tau) / crest, 1e-10), rel=0.05)


def test_sign_and_offset_do_not_matter():
    time = ring_time()
    ring, *_ = tran.ring_down(time, -kicked(time, offset=0.3), KICK, RING_END)
    assert ring / NS == pytest.approx(expected_ring() / NS, abs=1 / (2 * F_RING) / NS)


def test_growing_ring_fails():
    time = ring_time()
    with pytest.raises(MeasureError, match="still above"):
        tran.ring_down(time, kicked(time, tau=-20 * NS), KICK, RING_END)


def test_barely_damped_ring_fails():
    time = ring_time()
    with pytest.raises(MeasureError, match="still above"):
        tran.ring_down(time, kicked(time, tau=20 * NS), KICK, RING_END)


def test_late_growth_below_threshold_fails():
    # a well-damped kick with a slow mode growing from 1e-6 of the peak, still
    # under the 1 % threshold at the end
    time = ring_time()
    since = np.clip(time - KICK, 0, None)
    growing = 2e-8 * np.exp(since / (4 * NS)) * np.sin(2 * np.pi * 1e9 * since)
    with pytest.raises(MeasureError, match="grows"):
        tran.ring_down(time, kicked(time) + growing, KICK, RING_END)


def test_no_kick_fails():
    time = ring_time()
    with pytest.raises(MeasureError, match="before the kick"):
        tran.ring_down(time, 1e-4 * np.sin(2 * np.pi * F0 * time), KICK, RING_END)


def test_ring_window_beyond_data_fails():
    time = ring_time(stop=50 * NS)
    with pytest.raises(MeasureError, match="data spans"):
        tran.ring_down(time, kicked(time), KICK, RING_END)


def test_kick_figures_from_the_command(tmp_path, capsys):
    # the power-up waves to 60 ns, with the tone gated off for a kick at 30 ns
    time = uniform_time(per_period=64)
    vs, vout, pd, supply = waves(time)
    gate = (time < 24 * NS) | (time > 45 * NS)
    columns = (vs * gate, np.where(gate, vout, -0.05) + kicked(time, offset=0), pd, supply)
    path = write(tmp_path / "tran.txt", time, columns)

    flags = ["--on-start", "20", "--on-stop", "24", "--release", "10", "--pd-windows", "2:10", "51:60",
             "--kick", "30:45"]
    code, out, err = run(capsys, path, *flags)
    assert code == 0, err
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert list(lines)[-3:] == ["ring_ns", "ring_peak_mv", "ring_tail_db"]
    assert float(lines["ring_ns"]) == pytest.approx(expected_ring() / NS, abs=0.07)
    assert float(lines["ring_tail_db"]) < -100

    missing = tmp_path / "missing.txt"
    wrdata.write(missing, "time", time, dict(zip(("v(vs)", "v(pd)", "i_vcc"), (vs, pd, supply))))
    code, out, err = run(capsys, missing, *flags)
    assert code != 0 and out == "" and "v(rfout)" in err


def test_gain_window_before_wake_fails():
    time = uniform_time()
    with pytest.raises(MeasureError, match="inside the on window"):
        tran.figures(time, *waves(time), (12 * NS, 49.9 * NS), RELEASE, WINDOWS)

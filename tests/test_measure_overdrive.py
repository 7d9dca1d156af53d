# ------------------------------------------------------------------------------
# test_measure_overdrive.py  Overdrive table on known tones and tables
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, overdrive, wrdata  # noqa: E402

F0      = 5.5e9
NS      = 1e-9
WINDOWS = (2 * NS, 4 * NS, 6 * NS)
GAIN    = 5.0
ABOUT   = {"corner": "ff_hot (ff, 1.26 V, 85 C)", "netlist": "schematic with wiring capacitance",
           "run": "build/signoff/overdrive/spec/p1db/ff_hot"}

# signoff reads 'name = number' lines as figures and these as failures
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
FAULT  = re.compile(r"^\s*(error|fatal)\b|Timestep too small|aborted", re.I)


def amplitude(pin_dbm):
    # open-circuit source amplitude for an available power from 50 ohm
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def linear(u):
    return GAIN * u


def held_file(path, pin_dbm, vce1=(1.0, 3.0), vce2=(0.9, 2.0), spike=0.0, seed=1, stage=linear):
    """A stage held at one level on uneven points; vce = offset + slope * input."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.6, 1.0, 5000) / (F0 * 32))])
    time = time[time <= 6.2 * NS]
    u = amplitude(pin_dbm) / 2 * np.cos(2 * np.pi * F0 * time + 0.4)
    bump = spike * np.exp(-((time - 0.5 * NS) / (0.05 * NS)) ** 2)
    wrdata.write(path, "time", time, {"v(vs)": 2 * u, "v(rfout)": stage(u) + 0.02,
                                      "vce1": vce1[0] + vce1[1] * u,
                                      "vce2": vce2[0] + vce2[1] * u + bump})
    return path


def tone(pin, gain, vce1, vce2, onset=None):
    return overdrive.Tone(pin, gain, 0.0, vce1, vce2, onset or max(vce1, vce2))


def table(peaks, failed=()):
    """Rows at -36, then 0 dB steps from -4 dBm, each with the given (vce1, vce2)."""
    results = [(-36.0, "gear", tone(-36.0, 15.0, 1.1, 1.0))]
    for index, (vce1, vce2) in enumerate(peaks):
        level = -4.0 + index
        outcome = "time step too small" if level in failed else tone(level, 14.0 - index, vce1, vce2)
        results.append((level, "gear", outcome))
    return overdrive.build(results)


# ------------------------------------------------------------------------------
# One held tone
# ------------------------------------------------------------------------------

def test_tone_gain_power_and_settled_peaks(tmp_path):
    path = held_file(tmp_path / "tone.dat", -3.0)
    result = overdrive.measure_tone(path, WINDOWS)
    swing = amplitude(-3.0) / 2
    assert result.pin_dbm == pytest.approx(-3.0, abs=1e-6)
    assert result.gain_db == pytest.approx(20 * math.log10(GAIN), abs=1e-6)
    assert result.drift_db == pytest.approx(0, abs=1e-6)
    assert result.vce1_v == pytest.approx(1.0 + 3.0 * swing, rel=1e-3)
    assert result.vce2_v == pytest.approx(0.9 + 2.0 * swing, rel=1e-3)
    assert result.onset_v == pytest.approx(result.vce1_v, abs=1e-12)


def test_clipped_tone_gain(tmp_path):
    # output clipped at 0.2 V: fundamental from a dense uniform period, by quadrature
    clip = lambda u: np.clip(GAIN * u, -0.2, 0.2)
    swing = amplitude(5.0) / 2
    phase = np.linspace(0, 2 * np.pi, 1 << 16, endpoint=False)
    fundamental = 2 * np.mean(clip(swing * np.cos(phase)) * np.cos(phase))
    expected = 20 * math.log10(fundamental / swing)

    result = overdrive.measure_tone(held_file(tmp_path / "tone.dat", 5.0, stage=clip), WINDOWS)
    assert result.gain_db == pytest.approx(expected, abs=0.005)
    assert expected < 20 * math.log10(GAIN) - 10


@pytest.mark.parametrize("swap", [False, True])
def test_onset_peak_outside_windows(tmp_path, swap):
    # a 1.2 V bump at 0.5 ns lies before the windows: onset sees it, settled does not
    first, second = ((1.0, 3.0), (0.9, 2.0))[::-1 if swap else 1]
    path = held_file(tmp_path / "tone.dat", -20.0, vce1=first, vce2=second, spike=1.2)
    result = overdrive.measure_tone(path, WINDOWS)
    swing = amplitude(-20.0) / 2
    assert result.vce2_v == pytest.approx(second[0] + second[1] * swing, rel=1e-3)
    # the tone's own swing rides on the bump, 63 mV at most at -20 dBm
    assert result.onset_v == pytest.approx(second[0] + 1.2, abs=0.07)


def test_missing_and_garbled_tones_fail(tmp_path):
    with pytest.raises(MeasureError):
        overdrive.measure_tone(tmp_path / "absent.dat", WINDOWS)

    path = held_file(tmp_path / "tone.dat", -3.0)
    lines = path.read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:40] + ["0.1e-9 x 0 0 0"] + lines[41:]))
    with pytest.raises(MeasureError, match="garbled.dat"):
        overdrive.measure_tone(tmp_path / "garbled.dat", WINDOWS)

    # a transient that stopped at 3 ns leaves the windows uncovered
    (tmp_path / "short.dat").write_text("\n".join(lines[:len(lines) // 2]))
    with pytest.raises(MeasureError, match="data spans"):
        overdrive.measure_tone(tmp_path / "short.dat", WINDOWS)


# ------------------------------------------------------------------------------
# Simulator stalls
# ------------------------------------------------------------------------------

STALLED = """\
Reference value :  4.11000e-08
doAnalyses: TRAN:  Timestep too small; time = 4.21467e-08, timestep = 1.25e-22: trouble with node "xdut.xcore.xs1.q1a.c"

tran simulation(s) aborted
"""


def test_stall_reason_in_plain_words():
    reason = overdrive.stall_reason(STALLED)
    assert reason == "time step too small at 42.147 ns, trouble with node xdut.xcore.xs1.q1a.c"
    assert not FAULT.search(reason) and not FIGURE.match(reason)


def test_other_failures_and_clean_log():
    assert overdrive.stall_reason("Error: no such vector vce1\n") == "ngspice reported an error"
    assert overdrive.stall_reason("Timestep too small\n") == "time step too small"
    assert overdrive.stall_reason("Reference value :  8.00000e-08\nNo. of Data Rows : 27812\n") is None


# ------------------------------------------------------------------------------
# Table and the rating crossing
# ------------------------------------------------------------------------------

def test_compression_against_reference_and_failed_level():
    rows = table([(1.5, 1.4), (1.55, 1.45), (1.7, 1.5)], failed=(-3.0,))
    assert [row.compression_db for row in rows if not row.failure] == [0.0, 1.0, 3.0]
    failed = rows[2]
    assert failed.failure == "time step too small" and math.isnan(failed.gain_db)


def test_compression_against_own_setting():
    results = [(-36.0, "gear", tone(-36, 15.0, 1.1, 1.0)),
               (-4.0, "gear", tone(-4, 14.0, 1.5, 1.4)),
               (-3.0, "gear-step4", tone(-3, 13.1, 1.6, 1.5)),
               (-2.0, "gear-rshunt", tone(-2, 12.0, 1.7, 1.5))]
    references = {"gear-step4": tone(-36, 15.1, 1.1, 1.0), "gear-rshunt": "time step too small"}
    rows = overdrive.build(results, references)
    assert [row.compression_db for row in rows[:3]] == pytest.approx([0.0, 1.0, 2.0])
    assert rows[3].failure.startswith("no reference tone with gear-rshunt")
    assert overdrive.build(results[:3])[2].failure.startswith("no reference tone with gear-step4")


def test_reference_failure_gives_no_table():
    with pytest.raises(MeasureError, match="reference"):
        overdrive.build([(-36.0, "gear", "time step too small"), (-4.0, "gear", tone(-4, 14, 1.2, 1.1))])


def test_levels_must_rise():
    with pytest.raises(MeasureError, match="do not rise"):
        overdrive.build([(-36.0, "gear", tone(-36, 15, 1.1, 1.0)), (-3.0, "gear", tone(-3, 14, 1.2, 1.1)),
                         (-4.0, "gear", tone(-4, 14, 1.2, 1.1))])


@pytest.mark.parametrize("swap", [False, True])
def test_crossing_interpolated_from_known_table(swap):
    # the higher peak goes 1.50 at -3 dBm to 1.70 at -2 dBm: 1.6 V at -2.5 dBm
    peaks = [(1.40, 1.30), (1.50, 1.45), (1.70, 1.52), (1.80, 1.60)]
    if swap:
        peaks = [(second, first) for first, second in peaks]
    pin, below, above = overdrive.crossing(table(peaks))
    assert pin == pytest.approx(-2.5, abs=1e-12)
    assert (below.level_dbm, above.level_dbm) == (-3.0, -2.0)
    assert overdrive.crossing(table(peaks), column="vce2_v" if swap else "vce1_v")[0] == pytest.approx(-2.5)


def test_crossing_across_a_failed_level():
    # 1.5 V at -4 dBm, -3 dBm failed, 1.7 V at -2 dBm: 1.6 V at -3.0 dBm
    rows = table([(1.5, 1.4), (9.9, 9.9), (1.7, 1.5)], failed=(-3.0,))
    assert overdrive.crossing(rows)[0] == pytest.approx(-3.0, abs=1e-12)
    text = "\n".join(overdrive.lines(ABOUT, rows))
    assert "failed between them: -3 dBm" in text
    assert "-3  failed with gear" in text


def test_crossing_not_reached_and_already_reached():
    low = table([(1.2, 1.1), (1.3, 1.2), (1.59, 1.5)])
    assert overdrive.crossing(low) is None
    assert "stays below 1.6 V up to -2.00 dBm" in "\n".join(overdrive.lines(ABOUT, low))

    high = overdrive.build([(-36.0, "gear", tone(-36, 15, 1.65, 1.0))])
    pin, below, _ = overdrive.crossing(high)
    assert pin == -36.0 and below is None


def test_onset_crossing_is_separate():
    rows = overdrive.build([(-36.0, "gear", tone(-36, 15, 1.1, 1.0)),
                            (-4.0, "gear", tone(-4, 13, 1.3, 1.2, onset=1.5)),
                            (-3.0, "gear", tone(-3, 12, 1.4, 1.3, onset=1.7))])
    assert overdrive.crossing(rows) is None
    assert overdrive.crossing(rows, column="onset_v")[0] == pytest.approx(-3.5)


# ------------------------------------------------------------------------------
# Table file and printing
# ------------------------------------------------------------------------------

def test_file_round_trip_and_printing(tmp_path, capsys):
    rows = table([(1.5, 1.4), (1.55, 1.45), (1.7, 1.5)], failed=(-3.0,))
    path = tmp_path / "overdrive.csv"
    overdrive.write(path, ABOUT, rows)
    about, back = overdrive.read(path)
    assert about == ABOUT
    assert [row.level_dbm for row in back] == [row.level_dbm for row in rows]
    assert back[3].vce1_v == pytest.approx(1.7) and back[2].failure == "time step too small"

    assert overdrive.main([str(path)]) == 0
    out, _ = capsys.readouterr()
    assert "ff_hot" in out and "reaches 1.6 V at" in out
    for line in out.splitlines():
        assert not FIGURE.match(line) and not FAULT.search(line), line


GARBLED = {
    "no header":      lambda text: "\n".join(text.splitlines()[3:]),
    "no columns":     lambda text: "\n".join(text.splitlines()[:3] + text.splitlines()[4:]),
    "not a number":   lambda text: text.replace("1.4,", "1.4x,", 1),
    "short row":      lambda text: text.replace(",gear,\n", ",\n", 1),
    "half a failure": lambda text: text.replace(",time step too small", ",", 1),
    "no levels":      lambda text: "\n".join(text.splitlines()[:4]),
}


@pytest.mark.parametrize("edit", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_file_fails(tmp_path, capsys, edit):
    path = tmp_path / "overdrive.csv"
    overdrive.write(path, ABOUT, table([(1.5, 1.4), (1.55, 1.45)], failed=(-3.0,)))
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError):
        overdrive.read(path)
    assert overdrive.main([str(path)]) == 1


def test_missing_file_fails(tmp_path, capsys):
    good = tmp_path / "good.csv"
    overdrive.write(good, ABOUT, table([(1.5, 1.4)]))
    assert overdrive.main([str(good), str(tmp_path / "absent.csv")]) == 1
    _, err = capsys.readouterr()
    assert "absent.csv" in err


def test_every_corner_once(tmp_path, capsys):
    paths = []
    for corner in ("ff_hot", "ss_cold", "ss_cold"):
        path = tmp_path / f"{corner}_{len(paths)}.csv"
        overdrive.write(path, dict(ABOUT, corner=f"{corner} (a corner)"), table([(1.5, 1.4)]))
        paths.append(str(path))
    assert overdrive.main(["--corners", "ff_hot,ss_cold", *paths[:2]]) == 0
    assert overdrive.main(["--corners", "ff_hot,ss_cold,tt", *paths[:2]]) == 1
    assert overdrive.main(["--corners", "ff_hot,ss_cold", *paths]) == 1
    _, err = capsys.readouterr()
    assert "0 tables for corner tt" in err and "2 tables for corner ss_cold" in err

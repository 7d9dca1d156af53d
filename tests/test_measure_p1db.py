# ------------------------------------------------------------------------------
# test_measure_p1db.py  Compression point on closed-form ramps
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError, p1db, wrdata  # noqa: E402

F0         = 5.5e9
NS         = 1e-9
START      = 2 * NS
CYCLES     = 8
PER_PERIOD = 32
GAIN       = 4.0
A3         = 145.0
ONE_DB     = 10 ** (-1 / 20)


def amplitude(pin_dbm):
    # available power U^2 / (2 Rs) with U = Vs / 2
    return np.sqrt(10 ** (np.asarray(pin_dbm) / 10) * 1e-3 * 2 * 50)


def pin_dbm(u):
    return 10 * np.log10(u ** 2 / (2 * 50) / 1e-3)


def cubic(u):
    return GAIN * (u - A3 * u ** 3)


def ramp(shaper, levels=np.arange(-60, -13.99, 0.25)):
    """Stepped ramp, one level per window after START; a loud lead before START."""
    lead = round(START * F0 * PER_PERIOD)
    length = CYCLES * PER_PERIOD
    count = lead + len(levels) * length
    time = np.arange(count + 1) / (F0 * PER_PERIOD)

    steps = amplitude(levels)
    window = np.clip((np.arange(count + 1) - lead) // length, 0, len(levels) - 1)
    peak = np.where(np.arange(count + 1) < lead, 3 * steps[-1], steps[window])
    u = peak * np.cos(2 * np.pi * F0 * time)
    return time, 2 * u, shaper(u) - 0.1, u, steps


def fundamental_ratio(shaper, u):
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    return np.array([2 * np.mean(shaper(x * np.cos(phase)) * np.cos(phase)) / x for x in u])


def first_past(shaper, steps):
    gain = 20 * np.log10(fundamental_ratio(shaper, steps))
    return int(np.nonzero(gain - gain[:4].mean() <= -1)[0][0])


def run(capsys, *argv):
    code = p1db.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_cubic_closed_form():
    # g (U - 3/4 a3 U^3) is 1 dB low where U^2 = 4 (1 - 10^(-1/20)) / (3 a3)
    expected = pin_dbm(np.sqrt(4 * (1 - ONE_DB) / (3 * A3)))
    time, vs, vout, u, steps = ramp(cubic)
    result = p1db.figures(time, vs, vout, [1.0 + 3 * u], start=START)

    assert result["gain_ss_db"] == pytest.approx(20 * np.log10(GAIN), abs=1e-3)
    assert result["ip1db_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["op1db_dbm"] == pytest.approx(expected + 20 * np.log10(GAIN) - 1, abs=0.01)


def test_expansion_before_compression():
    # g (U + 3/4 b3 U^3 - 5/8 a5 U^5) peaks near +1.5 dB; the 1 dB point
    # solves 5/8 a5 X^2 - 3/4 b3 X - (1 - 10^(-1/20)) = 0 for X = U^2
    b3, a5 = 1005.3, 1.2064e6
    shaper = lambda u: GAIN * (u + b3 * u ** 3 - a5 * u ** 5)
    p, q = 5 / 8 * a5, 3 / 4 * b3
    x = (q + np.sqrt(q ** 2 + 4 * p * (1 - ONE_DB))) / (2 * p)

    time, vs, vout, u, _ = ramp(shaper)
    result = p1db.figures(time, vs, vout, [u], start=START)
    assert result["ip1db_dbm"] == pytest.approx(pin_dbm(np.sqrt(x)), abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_vce_peak_in_straddling_windows(swap):
    time, vs, vout, u, steps = ramp(cubic)
    columns = [1.0 + 3 * u, 0.9 + 2 * u]
    if swap:
        columns.reverse()
    result = p1db.figures(time, vs, vout, columns, start=START)
    assert result["vce_peak_v"] == pytest.approx(1.0 + 3 * steps[first_past(cubic, steps)], abs=1e-9)


def test_options_rescale_powers():
    time, vs, vout, u, _ = ramp(cubic)
    plain = p1db.figures(time, vs, vout, [u], start=START)
    scaled = p1db.figures(time, vs, vout, [u], start=START, rs=100, rl=25, cycles=4, ref_windows=8)
    assert scaled["ip1db_dbm"] == pytest.approx(plain["ip1db_dbm"] - 10 * np.log10(2), abs=0.01)
    assert scaled["gain_ss_db"] == pytest.approx(plain["gain_ss_db"] + 10 * np.log10(4), abs=1e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_ramp_starts_too_high():
    time, vs, vout, u, _ = ramp(cubic, levels=np.arange(-30, -13.99, 0.25))
    with pytest.raises(MeasureError, match="start the ramp lower"):
        p1db.figures(time, vs, vout, [u], start=START)


def test_never_compresses():
    time, vs, vout, u, _ = ramp(lambda u: GAIN * u)
    with pytest.raises(MeasureError, match="never falls"):
        p1db.figures(time, vs, vout, [u], start=START)


def test_start_before_data():
    time, vs, vout, u, _ = ramp(cubic)
    with pytest.raises(MeasureError, match="data spans"):
        p1db.figures(time + 1 * NS, vs, vout, [u], start=0.5 * NS)


def write(path, time, vs, vout, u):
    wrdata.write(path, "time", time, {"v(vs)": vs, "v(rfout)": vout, "v(vce1)": 1.0 + 3 * u,
                                      "v(c2)": 1.4 + 2 * u, "v(e2)": 0.5 + 0 * u})
    return path


def test_cli(tmp_path, capsys):
    time, vs, vout, u, steps = ramp(cubic)
    path = write(tmp_path / "ramp.txt", time, vs, vout, u)
    code, out, err = run(capsys, path, "--vce", "v(vce1)", "--vce-pair", "v(c2)", "v(e2)", "--start", 2)
    assert code == 0, err
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert list(lines) == ["ip1db_dbm", "op1db_dbm", "gain_ss_db", "vce_peak_v"]
    assert float(lines["vce_peak_v"]) == pytest.approx(1.0 + 3 * steps[first_past(cubic, steps)], abs=1e-5)

    text = path.read_text().splitlines()
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "garbled.txt").write_text("\n".join(text[:9] + ["1e-12 0 0 0 0 0"] + text[10:]))
    for name, extra in (("absent.txt", []), ("empty.txt", []), ("garbled.txt", []),
                        ("ramp.txt", ["--vce", "v(vce9)"]), ("ramp.txt", ["--start", 500])):
        code, out, err = run(capsys, tmp_path / name, "--vce", "v(vce1)", "--start", 2, *extra)
        assert code != 0 and out == "" and "error" in err, name


def test_command_from_root(tmp_path):
    path = write(tmp_path / "ramp.txt", *ramp(cubic)[:4])
    done = subprocess.run([sys.executable, "measure/p1db.py", str(path), "--vce", "v(vce1)",
                           "--start", "2"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert len(done.stdout.splitlines()) == 4

    done = subprocess.run([sys.executable, "measure/p1db.py", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""


# ------------------------------------------------------------------------------
# Held tones
# ------------------------------------------------------------------------------
# One file a level, each the cubic stage driven at one amplitude; its points
# come unevenly, as ngspice writes them without linearize.

HELD_LEVELS  = [-36.0] + list(range(-21, -14))
HELD_WINDOWS = (2 * NS, 4 * NS, 6 * NS)


def held_wave(level, shaper=cubic, drift=0.0, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.6, 1.0, 5000) / (F0 * 32)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= 6.2 * NS]
    u = amplitude(level) * np.cos(2 * np.pi * F0 * time - 0.3)
    # a gain drift of `drift` dB a window, to test the settling check
    scale = 10 ** (drift * (time - 4 * NS) / (2 * NS) / 20)
    return time, 2 * u, shaper(u) * scale + 0.05, 1.0 + 3 * u


def held_files(tmp_path, levels=HELD_LEVELS, **options):
    paths = []
    for index, level in enumerate(levels):
        time, vs, vout, vce = held_wave(level, seed=index, **options)
        path = tmp_path / f"held{index}.dat"
        wrdata.write(path, "time", time, {"v(vs)": vs, "v(rfout)": vout, "vce1": vce, "vce2": vce - 0.1})
        paths.append(path)
    return paths


def exact_held(shaper, levels):
    """Compression at each level from the closed-form fundamental, then the same interpolation."""
    ratio = fundamental_ratio(shaper, amplitude(np.array(levels)))
    compression = 20 * np.log10(ratio[0] / ratio)
    index = int(np.nonzero(compression[1:] >= 1)[0][0]) + 1
    share = (1 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return levels[index - 1] + share * (levels[index] - levels[index - 1]), index


def test_held_tone_reads_power_exactly_on_uneven_points():
    time, vs, vout, _ = held_wave(-18.0, shaper=lambda u: GAIN * u)
    pin, gain, drift = p1db.held_tone(time, vs, vout, HELD_WINDOWS)
    assert pin == pytest.approx(-18.0, abs=1e-6)
    assert gain == pytest.approx(20 * np.log10(GAIN), abs=1e-6)
    assert drift == pytest.approx(0, abs=1e-6)


def test_held_known_answer(tmp_path):
    expected, index = exact_held(cubic, HELD_LEVELS)
    table, result = p1db.measure_held(held_files(tmp_path), HELD_WINDOWS, vce=("vce1", "vce2"))
    assert [round(row.pin_dbm, 6) for row in table] == HELD_LEVELS
    assert result["ip1db_dbm"] == pytest.approx(expected, abs=1e-3)
    # the reference at -36 dBm is already 0.024 dB compressed
    gain_ss = 20 * np.log10(fundamental_ratio(cubic, amplitude(np.array([-36.0])))[0])
    assert result["gain_ss_db"] == pytest.approx(gain_ss, abs=1e-4)
    assert result["op1db_dbm"] == pytest.approx(expected + gain_ss - 1, abs=1e-3)
    assert result["vce_peak_v"] == pytest.approx(1.0 + 3 * amplitude(HELD_LEVELS[index]), rel=1e-3)


def test_held_linear_compression_exact():
    # 0.25 dB a dB from -22 dBm: 1 dB exactly at -18 dBm
    tones = [(level, 14.0 - max(0.0, 0.25 * (level + 22)), 0.0) for level in HELD_LEVELS]
    table, result = p1db.held_figures(tones, [1.0 + 0.01 * k for k in range(len(tones))])
    assert result["ip1db_dbm"] == pytest.approx(-18.0, abs=1e-12)
    assert result["vce_peak_v"] == pytest.approx(1.0 + 0.01 * HELD_LEVELS.index(-18), abs=1e-12)
    assert table[-1].compression_db == pytest.approx(1.75)


def test_held_unsettled_fails(tmp_path):
    with pytest.raises(MeasureError, match="hold the tone longer"):
        p1db.measure_held(held_files(tmp_path, drift=0.05), HELD_WINDOWS, vce=("vce1",))


def test_held_levels_out_of_order_fail(tmp_path):
    paths = held_files(tmp_path)
    paths[3], paths[4] = paths[4], paths[3]
    with pytest.raises(MeasureError, match="do not rise"):
        p1db.measure_held(paths, HELD_WINDOWS, vce=("vce1",))


def test_held_never_compresses():
    tones = [(level, 14.0, 0.0) for level in HELD_LEVELS]
    with pytest.raises(MeasureError, match="never falls"):
        p1db.held_figures(tones, [1.0] * len(tones))


def test_held_first_level_already_past():
    tones = [(level, 14.0 - (0 if level < -30 else 1.5), 0.0) for level in HELD_LEVELS]
    with pytest.raises(MeasureError, match="start the levels lower"):
        p1db.held_figures(tones, [1.0] * len(tones))


def test_held_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="vce9"):
        p1db.measure_held(held_files(tmp_path), HELD_WINDOWS, vce=("vce1", "vce9"))

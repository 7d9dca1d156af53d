# ------------------------------------------------------------------------------
# test_datasheet_tables.py  Datasheet tables from a small sign-off run
# ------------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables as tables  # noqa: E402
import numpy as np  # noqa: E402
from measure import wrdata  # noqa: E402
from measure.noise import BOLTZMANN  # noqa: E402

LOCKED  = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORNERS = LOCKED + ["ss_cold_rcbcs"]

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27
""" + "".join(f"""
[[corner]]
name = "{name}"
process = "{name[:2]}"
vdd = {vdd}
temp = {temp}
""" for name, vdd, temp in [("ss_cold", 1.14, -40), ("ss_hot", 1.14, 85),
                           ("ff_cold", 1.26, -40), ("ff_hot", 1.26, 85)]) + """
[[spec]]
name = "s21_min"
figure = "sp.s21_min_db"
min = 11
unit = "dB"
about = "S21, least in band"

[[spec]]
name = "nf_max"
figure = "noise.nf_max_db"
max = 4
unit = "dB"
about = "Noise figure, greatest in band"

[[spec]]
name = "power"
figure = "dc.power_mw"
max = 16
unit = "mW"
corners = ["tt"]
reason = "power is a typical figure"
about = "Supply power"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
about = "Two-tone IIP3, model"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_max_db"
max = 3
unit = "dB"
corners = ["tt"]
stretch = true
about = "Noise figure, typical"
"""

CONFIG = """
include = "signoff/small.limits.toml"

[[corner]]
name = "ss_cold_rcbcs"
process = "ss"
vdd = 1.14
temp = -40

[[spec]]
name = "ic1_spread"
figure = "dc.ic1_ma"
max = 0.06
samples = 3
statistic = "sigma/mean"
corners = ["tt"]
reason = "spread is a typical figure"
about = "Stage-1 current spread"

[[spec]]
name = "ip1db_cold"
figure = "p1db.ip1db_dbm"
min = -18
unit = "dBm"
samples = 2
corners = ["ss_cold"]
reason = "cold"
about = "Input P1dB, mismatch"
"""

S21  = {"tt": 14.8, "ss_cold": 15.7, "ss_hot": 12.5, "ff_cold": 16.8, "ff_hot": 15.0, "ss_cold_rcbcs": 14.9}
NF   = {"tt": 2.4, "ss_cold": 1.9, "ss_hot": 3.5, "ff_cold": 1.8, "ff_hot": 2.6, "ss_cold_rcbcs": 2.0}
IIP3 = {"tt": -7.5, "ss_cold": -8.5, "ss_hot": -7.0, "ff_cold": -8.0, "ff_hot": -6.5, "ss_cold_rcbcs": -9.0}
DC   = {corner: (14.0 + index, 3.5 + index / 10, 7.0 + index / 100) for index, corner in enumerate(CORNERS)}

SP_FREQ    = np.linspace(0.1e9, 40e9, 1597)
NOISE_FREQ = np.linspace(5.15e9, 5.925e9, 32)
S12_DB     = -34.0

PARAMETERS = "# from the transistors\nGAIN_LOW_DB = 15.2\nGAIN_DB = {gain}\nGAIN_HIGH_DB = 14.6\n" \
             "NF_LOW_DB = 2.3\nNF_DB = 2.4\nNF_HIGH_DB = 2.6\nA3 = -0.9\nA5 = 0.25\n" \
             "KNEE_V = 0.31\nSPAN_V = 0.12\nDEAD_NS = 51.0\nRISE_NS = 5.6\nISOLATION_DB = -28.9\n"


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def ramp(freq, low, high):
    """low at 5.15 GHz and high at 5.925 GHz, straight in between and beyond."""
    return low + (high - low) * (freq - 5.15e9) / 0.775e9


def write_sp(folder, s11, s21, s12, s22):
    shape = SP_FREQ.shape
    parts = [np.broadcast_to(np.asarray(s, dtype=complex), shape) for s in (s11, s21, s12, s22)]
    wrdata.write(folder / "sp.dat", "frequency", SP_FREQ, dict(zip(("s_1_1", "s_2_1", "s_1_2", "s_2_2"), parts)))


def write_band(run, corner, gain_db=None, nf_db=None):
    """sp.dat and noise.dat of one corner with S21 and NF in dB given at both band edges."""
    if gain_db:
        folder = run / "spec" / "sp" / corner
        folder.mkdir(parents=True, exist_ok=True)
        write_sp(folder, 0.1, 10 ** (ramp(SP_FREQ, *gain_db) / 20), 10 ** (S12_DB / 20), 0.1)
    if nf_db:
        folder = run / "spec" / "noise" / corner
        folder.mkdir(parents=True, exist_ok=True)
        factor = 10 ** (ramp(NOISE_FREQ, *nf_db) / 10)
        wrdata.write(folder / "noise.dat", "frequency", NOISE_FREQ,
                     {"inoise_spectrum": np.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * 50)})


def make_run(folder, s21=S21, nf=NF):
    """A project with its configuration and one run folder; returns the run folder."""
    write(folder / "signoff" / "small.limits.toml", LIMITS)
    write(folder / "signoff" / "small.toml", CONFIG)
    run = folder / "build" / "signoff" / "small"

    lines = ["row,where,value,unit,netlist"]
    lines += [f"s21_min,{corner},{s21[corner]},dB,configured" for corner in CORNERS]
    lines += [f"nf_max,{corner},{nf[corner]},dB,configured" for corner in CORNERS]
    lines += [f"power,tt,{DC['tt'][0]},mW,configured"]
    lines += [f"iip3,{corner},{IIP3[corner]},dBm,configured" for corner in CORNERS]
    lines += [f"nf_stretch,tt,{nf['tt']},dB,configured"]
    lines += ['ic1_spread,"tt, sigma/mean of 3 samples",0.0475,,configured']
    lines += ["ip1db_cold,ss_cold sample 1,-16.1,dBm,configured", "ip1db_cold,ss_cold sample 2,-15.9,dBm,configured"]
    write(run / "spec" / "values.csv", "\n".join(lines) + "\n")

    items = [{"name": name, "status": "pass", "text": "met"}
             for name in ("s21_min", "nf_max", "power", "iip3", "ic1_spread", "ip1db_cold")]
    report = {
        "version": "1.6c",
        "verdict": "OPEN",
        "checks": {
            "lock":   {"status": "pass", "items": [], "notes": []},
            "spec":   {"status": "pass", "items": items,
                       "notes": [f"stretch row nf_stretch, met: {nf['tt']} dB (at most 3) at tt"]},
            "faults": {"status": "open", "items": [
                {"name": "cf_short_s21", "status": "fail", "text": "no item went from pass to fail", "pending": "listed"},
                {"name": "cf_short_power", "status": "pass", "text": "caught by spec:power"}]},
        },
    }
    write(run / "report.json", json.dumps(report))

    for corner, (power, ic1, ic2) in DC.items():
        write(run / "spec" / "dc" / corner / "run.log",
              f"pavg = 1.5e-02 from= 2.5e-07 to= 3.0e-07\npower_mw = {power:.10e}\nic1_ma = {ic1}\nic2_ma = {ic2}\n")
    for sample, (power, ic1, ic2) in enumerate([(14.0, 3.4, 7.0), (15.0, 3.6, 7.2), (16.0, 3.8, 7.4)], start=1):
        write(run / "spec" / "dc" / f"tt_sample_{sample}" / "run.log",
              f"power_mw = {power}\nic1_ma = {ic1}\nic2_ma = {ic2}\n")

    for index, corner in enumerate(CORNERS):
        write(run / "spec" / "tran" / corner / "post.log",
              f"gain_db = 15.2\nwake_ns = {60 + 10 * index}\non_current_ma = 12.4\n")
        write(run / "spec" / "sp" / corner / "post.log",
              f"s22_max_db = {-7 + index / 10}\nmu_min_above_1ghz = 1.0398\n")
        write(run / "spec" / "p1db" / corner / "command.log", f"ip1db_dbm = -14.5\nop1db_dbm = {index - 1.0}\n")
        write_band(run, corner, (s21[corner], s21[corner]), (nf[corner], nf[corner]))

        model = run / "spec" / "model" / corner
        write(model / "model_params.txt", PARAMETERS.format(gain=15.0 + index))
        write(model / "command.log", f"BENCH PASS\niip3_dbm = {IIP3[corner]}\ns21_error_db = 0.12\n"
                                     f"iip3_error_db = 0.45\nedge_error_db = 0.06\n"
                                     f"p1db_error_db = 0.21\nfailures = 0\n")
    return run


def generate(folder, run, *flags):
    out = folder / "values.rst"
    code = tables.main([str(run), "--config", "signoff/small.toml", "--out", str(out), *flags])
    return code, out


def rows(text, block):
    """Rows of the list-tables in one generated block, as lists of cells."""
    section = text.split(f".. block: {block}\n")[1].split(f".. end: {block}\n")[0]
    found = []
    for line in section.splitlines():
        if line.startswith("   * -"):
            found.append([line[6:].strip()])
        elif line.startswith("     -"):
            found[-1].append(line[6:].strip())
    return found


def row(text, block, first):
    matches = [cells for cells in rows(text, block) if cells[0].startswith(first)]
    assert len(matches) == 1, f"{first} in {block}: {matches}"
    return matches[0]


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_header_names_command_and_run(project):
    run = make_run(project)
    code, out = generate(project, run)
    assert code == 0
    first = out.read_text().splitlines()[:3]
    assert first[0].startswith(".. Generated by python3 doc/datasheet_tables.py")
    assert str(run) in first[0] and str(run) in first[1]


def test_electrical_min_typ_max_and_own_corner(project):
    code, out = generate(project, make_run(project))
    assert code == 0
    text = out.read_text()
    assert rows(text, "electrical")[0] == ["Parameter", "Min", "Typ", "Max", "ss_cold_rcbcs", "Limit", "Unit",
                                           "Netlist", "Status"]
    assert row(text, "electrical", "S21") == ["S21, least in band (s21_min)", "12.50 (ss_hot)", "14.80",
                                              "16.80 (ff_cold)", "14.90", "at least 11", "dB", "extracted core", "met"]
    assert row(text, "electrical", "Noise figure, greatest")[1:4] == ["1.80 (ff_cold)", "2.40", "3.50 (ss_hot)"]
    assert row(text, "electrical", "Two-tone")[7] == "model"


def test_fewer_corners_are_said_in_the_cell(project):
    code, out = generate(project, make_run(project))
    text = out.read_text()
    assert row(text, "electrical", "Supply power")[1:5] == ["tt only", "14.00", "tt only", "tt only"]
    assert row(text, "electrical", "Noise figure, typical")[-1] == "met (stretch)"
    assert row(text, "mismatch", "Input P1dB")[1:4] == ["ss_cold", "2", "-16.10 to -15.90"]
    assert row(text, "mismatch", "Stage-1")[3] == "sigma/mean 0.0475"


def test_power_at_every_corner(project):
    code, out = generate(project, make_run(project))
    text = out.read_text()
    assert row(text, "power", "tt")[1:] == ["1.20", "27", "14.00", "3.500", "7.000"]
    assert row(text, "power", "ff_hot")[1:] == ["1.26", "85", "18.00", "3.900", "7.040"]
    assert row(text, "power", "ss_cold_rcbcs")[3] == "19.00"
    spread = row(text, "mismatch", "Supply power")
    assert spread[1:7] == ["15.00", "1.00", "6.7 %", "14.00", "16.00", "mW"]


def test_figures_without_a_row_at_each_corner(project):
    code, out = generate(project, make_run(project))
    text = out.read_text()
    assert row(text, "wake", "ff_hot")[1:] == ["100.0", "12.40"]
    assert row(text, "other", "ss_hot")[1:] == ["1.0398", "1.00"]
    assert ".. |wake.slowest| replace:: 110.0 ns at ss_cold_rcbcs" in text


def test_model_parameters_at_each_corner(project):
    code, out = generate(project, make_run(project))
    text = out.read_text()
    assert rows(text, "model")[0] == ["Parameter"] + CORNERS
    assert row(text, "model", "GAIN_DB")[1:] == ["15", "16", "17", "18", "19", "20"]
    assert row(text, "model", "iip3_dbm")[5] == "-6.5"
    assert row(text, "model", "failures")[1] == "0"


# ------------------------------------------------------------------------------
# Receiver cascade
# ------------------------------------------------------------------------------

def test_friis_at_the_limit_rows_gives_6_1_db():
    assert tables.receiver_nf_db(11, 4) == pytest.approx(6.079, abs=0.002)
    assert round(tables.receiver_nf_db(11, 4), 1) == 6.1


def test_friis_known_cascade():
    # 20 dB at 0 dB NF: 1 + 0.585/100 + 11.88/(100 * 0.631) = 1.1942
    assert tables.receiver_nf_db(20, 0) == pytest.approx(0.7706, abs=0.0005)
    assert tables.friis_nf_db([(10, 3)]) == pytest.approx(3.0, abs=1e-9)


def test_cascade_takes_the_worst_corner_in_either_order(project):
    swapped_s21 = dict(S21, ss_hot=16.8, ff_cold=12.5)
    swapped_nf = dict(NF, ss_hot=1.8, ff_cold=3.5)
    cases = [(S21, NF, "ss_hot", "ss_hot"), (swapped_s21, swapped_nf, "ff_cold", "ff_cold"),
             (S21, swapped_nf, "ss_hot", "ff_cold")]
    for s21, nf, gain_corner, nf_corner in cases:
        folder = project / gain_corner / nf_corner
        folder.mkdir(parents=True, exist_ok=True)
        code, out = generate(folder, make_run(project, s21, nf))
        assert code == 0
        cells = row(out.read_text(), "receiver", "This run")
        assert cells[1:3] == [f"12.50 ({gain_corner})", f"3.50 ({nf_corner})"]
        assert cells[3] == f"{tables.receiver_nf_db(12.5, 3.5):.2f}"
    assert row(out.read_text(), "receiver", "Limit rows")[3] == "6.08"


def test_cascade_at_each_band_edge_takes_the_worst_corner_in_either_order(project):
    # ss_hot is worst at 5.15 GHz and ff_cold at 5.925 GHz, then the other way round
    for low, high in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        folder = project / low
        folder.mkdir()
        run = make_run(project)
        write_band(run, low, (11.5, 14.0), (3.9, 2.0))
        write_band(run, high, (14.0, 11.8), (2.0, 3.7))
        code, out = generate(folder, run)
        assert code == 0
        text = out.read_text()
        assert row(text, "receiver", "At 5.15 GHz")[1:4] == [f"11.50 ({low})", f"3.90 ({low})",
                                                           f"{tables.receiver_nf_db(11.5, 3.9):.2f}"]
        assert row(text, "receiver", "At 5.925 GHz")[1:4] == [f"11.80 ({high})", f"3.70 ({high})",
                                                            f"{tables.receiver_nf_db(11.8, 3.7):.2f}"]
        assert row(text, "receiver", "This run")[1] == "12.50 (ss_hot)"
        assert f".. |cascade.high_edge_nf| replace:: {tables.receiver_nf_db(11.8, 3.7):.2f} dB" in text


def test_band_edge_missing_from_the_data_fails(project, capsys):
    run = make_run(project)
    noise = run / "spec" / "noise" / "ff_hot" / "noise.dat"
    freq, vectors = wrdata.read(noise, scale="frequency")
    wrdata.write(noise, "frequency", freq[:-1], {"inoise_spectrum": vectors["inoise_spectrum"][:-1]})
    code, out = generate(project, run)
    assert code == 1 and not out.exists()
    assert "0 points at 5.925 GHz" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_stability_of_a_matched_pad(project):
    # matched 6 dB pad (S11 and S22 1e-6 to keep them finite in dB): S12 -6.02 dB, mu = 1 / 0.25, K = (1 + 1/16) / 0.5, |delta| = 0.25
    run = make_run(project)
    write_sp(run / "spec" / "sp" / "ff_cold", 1e-6, 0.5, 0.5, 1e-6)
    code, out = generate(project, run)
    assert code == 0
    text = out.read_text()
    assert rows(text, "stability")[0][0] == "Corner" and len(rows(text, "stability")) == len(CORNERS) + 1
    assert row(text, "stability", "ff_cold")[1:] == ["-6.02", "4.0000", "0.100", "4.0000", "0.100", "2.1250", "0.2500"]
    assert row(text, "stability", "tt")[1] == f"{S12_DB:.2f}"
    assert ".. |stability.delta_max| replace:: 0.2500 at ff_cold" in text
    assert ".. |stability.s12_max| replace:: -6.02 dB at ff_cold" in text


def test_stability_worst_corner_in_either_order(project):
    # S12 S21 of 0.6 at one corner and 0.4 at the other: the larger gives the least K and mu
    for first, second in (("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")):
        folder = project / first
        folder.mkdir()
        run = make_run(project)
        write_sp(run / "spec" / "sp" / first, 1e-6, 2.0, 0.3, 1e-6)
        write_sp(run / "spec" / "sp" / second, 1e-6, 2.0, 0.2, 1e-6)
        code, out = generate(folder, run)
        text = out.read_text()
        assert f".. |stability.k_min| replace:: {(1 + 0.36) / 1.2:.4f} at {first}" in text
        assert f".. |stability.mu_min| replace:: {1 / 0.6:.4f} at {first}" in text


# ------------------------------------------------------------------------------
# Options and failures
# ------------------------------------------------------------------------------

def test_no_model_option(project, capsys):
    run = make_run(project)
    code, out = generate(project, run, "--no-model")
    assert code == 1 and "has a model bench" in capsys.readouterr().err

    for corner in CORNERS:
        for path in (run / "spec" / "model" / corner).iterdir():
            path.unlink()
        (run / "spec" / "model" / corner).rmdir()
    (run / "spec" / "model").rmdir()
    code, out = generate(project, run)
    assert code == 1 and not out.exists()
    code, out = generate(project, run, "--no-model")
    assert code == 0
    assert "model's parameters are not in this run" in out.read_text()


def test_no_dc_corners_option(project):
    run = make_run(project)
    code, out = generate(project, run, "--no-dc-corners")
    assert code == 1

    (run / "spec" / "dc" / "ss_hot" / "run.log").unlink()
    code, out = generate(project, run)
    assert code == 1 and not out.exists()
    code, out = generate(project, run, "--no-dc-corners")
    assert code == 0
    assert row(out.read_text(), "power", "ss_hot")[3:] == ["not in this run"] * 3


def test_dc_from_another_folder(project):
    run = make_run(project)
    other = project / "dc-corners"
    for corner in CORNERS:
        write(other / "spec" / "dc" / corner / "run.log",
              f"power_mw = {20 + CORNERS.index(corner)}\nic1_ma = 3\nic2_ma = 7\n")
        if corner != "tt":
            (run / "spec" / "dc" / corner / "run.log").unlink()
    code, out = generate(project, run, "--dc", str(other))
    assert code == 0
    text = out.read_text()
    assert row(text, "power", "ff_hot")[3] == "24.00"
    assert f"from the runs in {other}" in text


def test_missing_dc_corner_that_a_row_needs_fails(project, capsys):
    run = make_run(project)
    replace_in(project / "signoff" / "small.limits.toml",
               'corners = ["tt"]\nreason = "power', 'corners = ["tt", "ss_hot"]\nreason = "power')
    (run / "spec" / "dc" / "ss_hot" / "run.log").unlink()
    code, out = generate(project, run, "--no-dc-corners")
    assert code == 1 and not out.exists()
    assert "no dc bench at ss_hot" in capsys.readouterr().err


def test_row_without_figures_is_said(project):
    run = make_run(project)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if not line.startswith("iip3,")))
    report = json.loads((run / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "iip3":
            item.update(status="fail", text="there is no [[bench]] named model yet", pending="model not built")
    (run / "report.json").write_text(json.dumps(report))

    code, out = generate(project, run)
    text = out.read_text()
    assert row(text, "electrical", "Two-tone")[1:5] == ["not measured"] * 4
    assert row(text, "electrical", "Two-tone")[-1] == "not measured, pending"
    assert "- iip3: there is no [[bench]] named model yet" in text
    assert ".. |iip3.typ| replace:: not measured" in text
    assert ".. |iip3.worst| replace:: not measured" in text


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


GARBLED = {
    "values.csv missing":       lambda run: (run / "spec" / "values.csv").unlink(),
    "report.json missing":      lambda run: (run / "report.json").unlink(),
    "dc log missing":           lambda run: (run / "spec" / "dc" / "tt" / "run.log").unlink(),
    "dc sample missing":        lambda run: (run / "spec" / "dc" / "tt_sample_2" / "run.log").unlink(),
    "model parameters missing": lambda run: (run / "spec" / "model" / "ss_hot" / "model_params.txt").unlink(),
    "model log missing":        lambda run: (run / "spec" / "model" / "tt" / "command.log").unlink(),
    "value not a number":       lambda run: replace_in(run / "spec" / "values.csv", "12.5,dB", "fast,dB"),
    "value not finite":         lambda run: replace_in(run / "spec" / "values.csv", "12.5,dB", "nan,dB"),
    "row of another config":    lambda run: replace_in(run / "spec" / "values.csv", "s21_min,tt", "s21_max,tt"),
    "unknown corner":           lambda run: replace_in(run / "spec" / "values.csv", "s21_min,tt", "s21_min,sf_hot"),
    "unit differs":             lambda run: replace_in(run / "spec" / "values.csv", "power,tt,14.0,mW", "power,tt,14.0,W"),
    "short csv line":           lambda run: replace_in(run / "spec" / "values.csv", "power,tt,14.0,mW,configured", "power,tt"),
    "report truncated":         lambda run: (run / "report.json").write_text((run / "report.json").read_text()[:200]),
    "report without items":     lambda run: (run / "report.json").write_text('{"version": "1", "verdict": "PASS", "checks": {}}'),
    "stretch note missing":     lambda run: replace_in(run / "report.json", "stretch row nf_stretch", "row"),
    "power not printed":        lambda run: replace_in(run / "spec" / "dc" / "ff_cold" / "run.log", "power_mw =", "power ="),
    "power printed twice":      lambda run: replace_in(run / "spec" / "dc" / "ff_cold" / "run.log", "ic1_ma", "power_mw = 3\nic1_ma"),
    "parameter garbled":        lambda run: replace_in(run / "spec" / "model" / "ff_hot" / "model_params.txt", "A3 = -0.9", "A3 = fast"),
    "parameter missing":        lambda run: replace_in(run / "spec" / "model" / "ff_hot" / "model_params.txt", "KNEE_V", "KNEE"),
    "model figure missing":     lambda run: replace_in(run / "spec" / "model" / "ss_cold" / "command.log", "failures", "fails"),
    "tran log missing":         lambda run: (run / "spec" / "tran" / "ff_cold" / "post.log").unlink(),
    "wake not printed":         lambda run: replace_in(run / "spec" / "tran" / "tt" / "post.log", "wake_ns", "wake"),
    "sp data missing":          lambda run: (run / "spec" / "sp" / "ss_hot" / "sp.dat").unlink(),
    "sp data garbled":          lambda run: replace_in(run / "spec" / "sp" / "tt" / "sp.dat", "e", "x"),
    "noise data missing":       lambda run: (run / "spec" / "noise" / "ff_cold" / "noise.dat").unlink(),
    "noise column missing":     lambda run: replace_in(run / "spec" / "noise" / "tt" / "noise.dat",
                                                       "inoise_spectrum", "onoise_spectrum"),
}


@pytest.mark.parametrize("damage", GARBLED.values(), ids=GARBLED.keys())
def test_missing_or_garbled_input_fails(project, capsys, damage):
    run = make_run(project)
    damage(run)
    code, out = generate(project, run)
    assert code == 1
    assert not out.exists()
    assert capsys.readouterr().err.startswith("datasheet_tables: ")


def test_missing_run_folder_fails(project, capsys):
    make_run(project)
    code, out = generate(project, project / "build" / "signoff" / "other")
    assert code == 1 and not out.exists()


def test_number_formats_and_two_stage_friis():
    assert tables.number(1.00036094, "", "sp.mu_min") == "1.0003609"
    assert tables.number(-16.2128, "dBm") == "-16.21"
    assert math.isclose(tables.friis_nf_db([(0, 3), (0, 3)]), 10 * math.log10(2 * 10 ** 0.3 - 1))


def test_worst_follows_the_limit_in_either_order():
    entries = [("tt", 14.8), ("ss_hot", 12.5)]
    for order in (entries, entries[::-1]):
        assert tables.worst(order, {"min": 11}) == ("ss_hot", 12.5)
        assert tables.worst(order, {"max": 16}) == ("tt", 14.8)
    assert tables.worst(entries, {"min": 11, "max": 16}) is None


def test_model_bench_figures_name_their_netlist():
    # the transistors' two-tone runs in the model bench but is no model figure
    assert tables.netlist({"name": "iip3", "figure": "model.iip3_dbm"}) == "model"
    assert tables.netlist({"name": "t", "figure": "model.tones_iip3_dbm"}) == tables.NETLISTS["p1db"]
    assert "extracted core" in tables.netlist({"name": "e", "figure": "model.s21_error_db"})


# ------------------------------------------------------------------------------
# Places with a row's own parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("where, expected", [
    ("tt iref_scale=1.05", ("tt", None, None)),
    ("ff_hot lground=0.5n lground_in=0.3n", ("ff_hot", None, None)),
    ("ss_cold sample 7", ("ss_cold", 7, None)),
    ("tt", ("tt", None, None)),
])
def test_place_of_a_parameter_point(where, expected):
    assert tables.place(where) == expected


@pytest.mark.parametrize("where", ["tt iref_scale", "tt =1.05", "tt iref_scale=1.05 extra"])
def test_garbled_place_fails(where):
    with pytest.raises(tables.DatasheetError):
        tables.place(where)

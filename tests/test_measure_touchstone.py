# ------------------------------------------------------------------------------
# test_measure_touchstone.py  Touchstone round trip through scikit-rf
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

from measure import MeasureError, touchstone, wrdata  # noqa: E402

NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
DECK  = ("* run at ff, 1.26 V, 85 C, res wcs, cap bcs, hbt bcs\n.subckt coil a b vss l=1n\n"
         ".param rs = {2*3.14159265*5.5e9*l/10}\n.ends coil\n.param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1\n"
         "rsup  vsup vpkg 0.1\nlgnd  die  gpkg {lground}\nrgnd  gpkg 0    0.02\nrgin  gpin 0    0.03\n"
         ".param esd=1\nxdi1  vcc rfin  die diodevdd_2kv\nxdi2  vcc rfin  die diodevss_2kv\n"
         ".param vdd=1.26\n")
CELLS = "* The cells of bench sp\n* lna_core, extracted by Magic\n"


def known_network():
    # a 20 ohm series resistor and a 1 nH shunt coil: unequal, frequency-dependent S
    frequency = skrf.Frequency(0.1, 20, 81, unit="GHz")
    media = skrf.media.DefinedGammaZ0(frequency, z0=50)
    return media.resistor(20) ** media.shunt_inductor(1e-9)


def sign_off_run(root, corners, network=None):
    network = network or known_network()
    s = network.s
    for corner in corners:
        folder = root / "spec" / "sp" / corner
        folder.mkdir(parents=True)
        wrdata.write(folder / "sp.dat", "frequency", network.f,
                     dict(zip(NAMES, (s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]))))
        (folder / "run.sp").write_text(DECK)
        (folder / "cells.spice").write_text(CELLS)
    return root


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

def test_round_trip(tmp_path):
    network = known_network()
    run = sign_off_run(tmp_path / "run", ["tt", "ff_hot"], network)
    written = touchstone.convert(run, tmp_path / "out", ["tt", "ff_hot"])
    assert [path.name for path in written] == ["bohvane_tt.s2p", "bohvane_ff_hot.s2p"]

    back = skrf.Network(str(tmp_path / "out" / "bohvane_ff_hot.s2p"))
    assert np.allclose(back.f, network.f, rtol=1e-12)
    assert np.allclose(back.z0, 50)
    assert np.allclose(back.s, network.s, rtol=1e-8, atol=1e-12)
    # S21 and S12 are equal in a passive network; S11 and S22 are not
    assert not np.allclose(back.s[:, 0, 0], back.s[:, 1, 1])

    first, second = (tmp_path / "out" / "bohvane_ff_hot.s2p").read_text().splitlines()[:2]
    assert first.startswith("!") and "ff_hot (ff, 1.26 V, 85 C" in first
    assert "extracted by Magic" in first and "lumped coils" in first
    assert str(run / "spec" / "sp" / "ff_hot") in first
    assert second == ("!ESD pair diodevdd_2kv and diodevss_2kv at rfin and rfout on the die ground, "
                      "vcc fed through 1 nH and 0.1 ohm, vss to board through 0.3 nH and 0.02 ohm, "
                      "vss_in through 0.3 nH and 0.03 ohm")


# ------------------------------------------------------------------------------
# Pads and package
# ------------------------------------------------------------------------------

def header(run, corner="tt"):
    touchstone.convert(run, run.parent / "out", [corner])
    return (run.parent / "out" / f"bohvane_{corner}.s2p").read_text().splitlines()[1]


def append(run, text, corner="tt"):
    deck = run / "spec" / "sp" / corner / "run.sp"
    deck.write_text(deck.read_text() + text)


def test_later_parameters_override_the_defaults(tmp_path):
    run = sign_off_run(tmp_path / "run", ["tt"])
    append(run, ".param esd=0\n.param lground=0.25n lsupply=3n\n")
    assert header(run) == "!no ESD pair at rfin and rfout, vcc fed through 3 nH and 0.1 ohm, " \
                          "vss to board through 0.25 nH and 0.02 ohm, vss_in through 0.3 nH and 0.03 ohm"


def test_pad_pair_named_but_not_placed_fails(tmp_path):
    run = sign_off_run(tmp_path / "run", ["tt"])
    deck = run / "spec" / "sp" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace("diodevss_2kv", "diodevss_4kv"))
    with pytest.raises(MeasureError, match="diodevss_2kv"):
        touchstone.convert(run, tmp_path / "out", ["tt"])


@pytest.mark.parametrize("old, new, message", [
    (".param esd=1", ".param pads=1", "no .param esd"),
    (".param lsupply=1n lground=0.3n", ".param lground=0.3n", "no .param lsupply"),
    (".param lsupply=1n lground=0.3n", ".param lsupply=1x0n lground=0.3n", "not a number"),
    (" lground_in=0.3n", "", "no .param lground_in"),
    ("lground=0.3n", "lground=0", "no package"),
    ("rsup  vsup vpkg 0.1\n", "", "rsup"),
    ("rgnd  gpkg 0    0.02\n", "", "rgnd"),
    ("rgin  gpin 0    0.03\n", "", "rgin"),
    ("lground_in=0.3n", "lground_in=0", "no package"),
])
def test_unknown_package_fails(tmp_path, old, new, message):
    run = sign_off_run(tmp_path / "run", ["tt"])
    deck = run / "spec" / "sp" / "tt" / "run.sp"
    assert old in deck.read_text()
    deck.write_text(deck.read_text().replace(old, new))
    with pytest.raises(MeasureError, match=message):
        touchstone.convert(run, tmp_path / "out", ["tt"])
    assert not (tmp_path / "out").exists()


def test_ports_not_swapped(tmp_path):
    # a unilateral amplifier: S21 = 4 and S12 = 0 must stay where they are
    frequency = skrf.Frequency(1, 10, 10, unit="GHz")
    s = np.zeros((10, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = 0.1j, 4.0, -0.3
    run = sign_off_run(tmp_path / "run", ["tt"], skrf.Network(frequency=frequency, s=s, z0=50))
    touchstone.convert(run, tmp_path / "out", ["tt"])
    back = skrf.Network(str(tmp_path / "out" / "bohvane_tt.s2p"))
    assert np.allclose(back.s[:, 1, 0], 4.0) and np.allclose(back.s[:, 0, 1], 0.0)
    assert np.allclose(back.s[:, 0, 0], 0.1j) and np.allclose(back.s[:, 1, 1], -0.3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_garbled_file_fails_and_writes_nothing(tmp_path):
    run = sign_off_run(tmp_path / "run", ["tt", "ss_cold"])
    data = run / "spec" / "sp" / "ss_cold" / "sp.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]))
    with pytest.raises(MeasureError, match="ss_cold"):
        touchstone.convert(run, tmp_path / "out", ["tt", "ss_cold"])
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("missing", ["sp.dat", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, missing):
    run = sign_off_run(tmp_path / "run", ["tt"])
    (run / "spec" / "sp" / "tt" / missing).unlink()
    with pytest.raises(MeasureError, match=missing):
        touchstone.convert(run, tmp_path / "out", ["tt"])


def test_missing_corner_and_real_columns_fail(tmp_path):
    run = sign_off_run(tmp_path / "run", ["tt"])
    with pytest.raises(MeasureError, match="ff_hot"):
        touchstone.convert(run, tmp_path / "out", ["tt", "ff_hot"])

    data = run / "spec" / "sp" / "tt" / "sp.dat"
    wrdata.write(data, "frequency", [1e9, 2e9], {name: [0.1, 0.2] for name in NAMES})
    with pytest.raises(MeasureError, match="not complex"):
        touchstone.convert(run, tmp_path / "out", ["tt"])


def test_command_exit_status(tmp_path):
    run = sign_off_run(tmp_path / "run", ["tt"])
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    done = subprocess.run([sys.executable, "measure/touchstone.py", str(run), str(tmp_path / "out"),
                           "--corners", "tt"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().endswith("bohvane_tt.s2p")

    done = subprocess.run([sys.executable, "measure/touchstone.py", str(run), str(tmp_path / "out"),
                           "--corners", "tt,ss_hot"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "ss_hot" in done.stderr

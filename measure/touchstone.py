# ------------------------------------------------------------------------------
# touchstone.py  Touchstone files from the sp bench's corner runs
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import skrf

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, runs, spice, wrdata  # noqa: E402

Z0      = 50.0
NAMES   = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_rcbcs")


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def network(path):
    """Two-port network of one sp.dat, at z0 = 50 ohm."""
    freq, vectors = wrdata.read(path, scale="frequency")
    s11, s21, s12, s22 = [wrdata.column(vectors, name, complex_=True) for name in NAMES]
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError(f"{path}: frequencies must be positive and rise")

    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=Z0)


# ------------------------------------------------------------------------------
# Run description
# ------------------------------------------------------------------------------
# The deck's title gives the conditions, and the second line of its cells file
# says how the core was made. The second header line names the pad pair and
# the package from the deck's parameters, where a later .param overrides an
# earlier one as in ngspice. A run that lacks any of these is refused, because
# its file could not say what it holds.

PAD_PAIR = ("diodevdd_2kv", "diodevss_2kv")


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {getattr(error, 'strerror', None) or error}") from None


def describe(folder, corner):
    deck = read_lines(folder / "run.sp")
    cells = read_lines(folder / "cells.spice")
    if not deck or not deck[0].startswith("* run at "):
        raise MeasureError(f"{folder / 'run.sp'}:1: title names no corner conditions")
    if len(cells) < 2 or not cells[1].startswith("* "):
        raise MeasureError(f"{folder / 'cells.spice'}:2: no line naming the netlist")
    if not any(line.lower().startswith(".subckt coil ") for line in deck):
        raise MeasureError(f"{folder / 'run.sp'}: no coil subcircuit, so not the amplifier with its coils")

    conditions = deck[0][len("* run at "):].strip()
    core = cells[1][2:].strip()
    return (f"Bohvane at {corner} ({conditions}), {core}, with the lumped coils, z0 {Z0:g} ohm, from {folder}\n"
            + package(folder / "run.sp", deck))


def spice_number(text, where):
    number = spice.value(text)
    if number is None:
        raise MeasureError(f"{where}: '{text}' is not a number")
    return number


def parameters(path, deck):
    """Final value of every plain .param of a deck."""
    values = {}
    for number, line in enumerate(deck, start=1):
        if not line.lower().startswith(".param "):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param "):]):
            if not value.startswith("{"):
                values[name.lower()] = spice_number(value, f"{path}:{number}")
    return values


def series_resistance(path, deck, name, what):
    cards = [line.split() for line in deck if line.lower().startswith(name + " ")]
    if len(cards) != 1 or len(cards[0]) < 4:
        raise MeasureError(f"{path}: no single {name} line giving the {what} resistance")
    return spice_number(cards[0][3], path)


def package(path, deck):
    """Pad pair and supply and ground impedance of an sp deck."""
    values = parameters(path, deck)
    missing = [name for name in ("esd", "lsupply", "lground", "lground_in") if name not in values]
    if missing:
        raise MeasureError(f"{path}: no .param {', '.join(missing)}, so the pads and package are unknown")
    resistance = series_resistance(path, deck, "rsup", "supply")
    ground_resistance = series_resistance(path, deck, "rgnd", "core ground")
    input_resistance = series_resistance(path, deck, "rgin", "input ground")
    for name in ("lground", "lground_in"):
        if values[name] <= 0:
            raise MeasureError(f"{path}: {name} is {values[name]:g}, so a ground pin has no package")

    if values["esd"]:
        models = {line.split()[-1].lower() for line in deck if line.lower().startswith("x")}
        if not all(name in models for name in PAD_PAIR):
            raise MeasureError(f"{path}: esd is set but the deck has no {' and '.join(PAD_PAIR)}")
        pads = f"ESD pair {' and '.join(PAD_PAIR)} at rfin and rfout on the die ground"
    else:
        pads = "no ESD pair at rfin and rfout"
    return (f"{pads}, vcc fed through {values['lsupply'] * 1e9:g} nH and {resistance:g} ohm, "
            f"vss to board through {values['lground'] * 1e9:g} nH and {ground_resistance:g} ohm, "
            f"vss_in through {values['lground_in'] * 1e9:g} nH and {input_resistance:g} ohm")


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(run, out, corners):
    """Write out/bohvane_CORNER.s2p for each corner; every corner must convert."""
    run, out = Path(run), Path(out)
    found = []
    for corner in corners:
        folder = run / "spec" / "sp" / corner
        two_port = network(folder / "sp.dat")
        two_port.comments = describe(folder, corner)
        found.append((corner, two_port))

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, two_port in found:
        path = out / f"bohvane_{corner}.s2p"
        two_port.write_touchstone(str(path), skrf_comment=False)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="touchstone.py",
                                     description="Touchstone files from the sp runs of a sign-off")
    parser.add_argument("run", nargs="?",
                        help="sign-off run folder (default: the newer run of make test and make sim)")
    parser.add_argument("out", help="folder for bohvane_CORNER.s2p")
    parser.add_argument("--corners",
                        help=f"corners, with commas between them (default: {','.join(CORNERS)}, "
                             "or tt alone from a typical-only run)")
    args = parser.parse_args(argv)
    wanted = None
    if args.corners is not None:
        wanted = [corner for corner in args.corners.split(",") if corner]
        if not wanted:
            parser.error("--corners names no corner")

    try:
        run = runs.find(args.run)
        print(run.describe())
        corners, note = runs.corners(run, "sp", wanted, CORNERS)
        if note:
            print(note)
        written = convert(run.folder, args.out, corners)
    except (MeasureError, ValueError) as error:
        print(f"touchstone.py: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

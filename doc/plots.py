# ------------------------------------------------------------------------------
# plots.py  Datasheet curves from the sign-off run folders
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, p1db, runs, sp, wrdata  # noqa: E402
from measure.noise import noise_factor  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_rcbcs"]
BAND    = (5.15, 5.925)


def shade(axis):
    axis.axvspan(*BAND, color="0.9", zorder=0)
    axis.grid(True, color="0.8", linewidth=0.5)


def finish(figure, axis, xlabel, title, path):
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.set_xlabel(xlabel)
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def sparameters(spec, out, corners=CORNERS):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in corners:
        freq, vectors = wrdata.read(spec / "sp" / corner / "sp.dat", scale="frequency")
        ghz = freq / 1e9
        left.plot(ghz, sp.db(vectors["s_2_1"]), label=corner)
        right.plot(ghz, sp.db(vectors["s_1_1"]), label=corner)
    for axis, title in ((left, "S21 (dB)"), (right, "S11 (dB)")):
        shade(axis)
        axis.set_xlim(1, 12)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=10)
    left.set_ylim(-10, 20)
    right.set_ylim(-30, 0)
    left.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "sparameters.png", dpi=90)


def noise(spec, out, corners=CORNERS):
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in corners:
        freq, vectors = wrdata.read(spec / "noise" / corner / "noise.dat", scale="frequency")
        axis.plot(freq / 1e9, 10 * np.log10(noise_factor(vectors["inoise_spectrum"])), label=corner)
    axis.axhline(4, color="k", linewidth=0.8)
    finish(figure, axis, "frequency (GHz)", "noise figure (dB)", out / "noise.png")


def compression(spec, out, corners=CORNERS, start_ns=10.0, cycles=6):
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in corners:
        time, vectors = wrdata.read(spec / "p1db" / corner / "p1db.dat", scale="time")
        vs1, vout1 = p1db.window_fundamentals(time, vectors["v(vs)"], vectors["v(rfout)"],
                                              start_ns * 1e-9, p1db.F0, cycles)
        pin, pout = p1db.powers_dbm(vs1, vout1)
        axis.plot(pin, pout - pin, label=corner)
    axis.axvline(-18, color="k", linewidth=0.8)
    finish(figure, axis, "available input power (dBm)", "gain at 5.5 GHz (dB)", out / "compression.png")


# ------------------------------------------------------------------------------
# Temperature sweep
# ------------------------------------------------------------------------------

TEMPERATURE_FIGURES = [
    ("sp",    "post.log",    "s21_min_db", "S21, least in band (dB)",  11),
    ("noise", "post.log",    "nf_max_db",  "NF, greatest in band (dB)", 4),
    ("p1db",  "command.log", "ip1db_dbm",  "input P1dB (dBm)",        -18),
]


def printed(path, name):
    """The one value printed as 'name = number' in a bench log."""
    found = re.findall(rf"^{name} = (\S+)$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {name} printed {len(found)} times")
    return float(found[0])


def temperature_points(spec, bench, log, name):
    """(temperature, value) of every temp sweep folder of one bench, coldest first."""
    points = []
    for folder in sorted((spec / bench).iterdir()):
        match = re.fullmatch(r"tt_temp_(-?[0-9.]+)", folder.name)
        if match:
            points.append((float(match[1]), printed(folder / log, name)))
    if len(points) < 2:
        raise ValueError(f"{spec / bench}: {len(points)} temperature folders")
    return sorted(points)


def temperature(run, out):
    spec = Path(run) / "spec"
    figure, axes = plt.subplots(1, 3, figsize=(9, 3))
    for axis, (bench, log, name, title, limit) in zip(axes, TEMPERATURE_FIGURES):
        points = temperature_points(spec, bench, log, name)
        axis.plot(*zip(*points), marker="o")
        axis.axhline(limit, color="k", linewidth=0.8)
        axis.grid(True, color="0.8", linewidth=0.5)
        axis.set_xlabel("temperature (C)")
        axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(out) / "temperature.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet curves from one sign-off run")
    parser.add_argument("run", nargs="?",
                        help="sign-off run folder (default: the newer run of make test and make sim)")
    parser.add_argument("out", help="folder for the pictures")
    args = parser.parse_args(argv)

    picked = {}
    try:
        run = runs.find(args.run)
        print(run.describe())
        for bench in ("sp", "noise", "p1db"):
            picked[bench], note = runs.corners(run, bench, every=CORNERS)
            if note:
                print(note)
    except MeasureError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1

    spec = run.folder / "spec"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sparameters(spec, out, picked["sp"])
    noise(spec, out, picked["noise"])
    compression(spec, out, picked["p1db"])
    print(f"curves: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

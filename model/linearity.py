#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py  Two-tone sweep of the model at each corner
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError, runs, twotone  # noqa: E402

LEVELS = "-40:0:1"


def corner_name(path):
    """The corner folder of a signoff run, or the file's own name."""
    if os.path.basename(path) == "model_params.txt":
        return os.path.basename(os.path.dirname(os.path.abspath(path)))
    return os.path.splitext(os.path.basename(path))[0]


def run_corner(params, outdir):
    command = [sys.executable, os.path.join(ROOT, "model", "run.py"), params, outdir,
               "--two-tone", LEVELS]
    done = subprocess.run(command, stdout=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasureError(f"model run on {params} failed (exit {done.returncode}); "
                           f"see {outdir}/bohvane_lna_tb.log")
    return twotone.read(os.path.join(outdir, "twotone.dat"))


def plot(sweeps, intercepts, sources, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    for (corner, rows), colour in zip(sweeps.items(), plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        pin = [row.pin_dbm for row in rows]
        axes.plot(pin, [row.fund_dbm for row in rows], color=colour,
                  label=f"{corner}, IIP3 {intercepts[corner]:.2f} dBm")
        axes.plot(pin, [row.im3_dbm for row in rows], color=colour, linestyle="--")
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("output power per tone (dBm)")
    axes.set_title("Two-tone sweep at 5.495 and 5.505 GHz, model\n"
                   "fundamental solid, third-order product dashed", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "parameters: " + ", ".join(sources), fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(prog="linearity.py",
                                     description="model two-tone sweep from -40 to 0 dBm per tone")
    parser.add_argument("outdir", help="folder for each corner's run and the plot")
    parser.add_argument("params", nargs="*",
                        help="model_params.txt of each corner (default: those of the run)")
    parser.add_argument("--run", help="sign-off run folder (default: the newer run of make test and make sim)")
    args = parser.parse_args()
    if args.run and args.params:
        parser.error("give --run or parameter files, not both")

    sweeps, intercepts = {}, {}
    try:
        if not args.params:
            run = runs.find(args.run)
            print(run.describe())
            corners, note = runs.corners(run, "model")
            if note:
                print(note)
            args.params = [str(run.folder / "spec" / "model" / corner / "model_params.txt") for corner in corners]
        for params in args.params:
            corner = corner_name(params)
            if corner in sweeps:
                raise MeasureError(f"two parameter files name the corner {corner}")
            rows = run_corner(params, os.path.join(args.outdir, corner))
            sweeps[corner] = rows
            intercepts[corner] = twotone.intercept(rows)
    except MeasureError as error:
        print(f"linearity.py: error: {error}", file=sys.stderr)
        return 1

    # a table, not 'name = number' lines, so none of it is taken as a figure
    print("model two-tone IIP3, lowest level pair with an IM3 slope of 3")
    print("  corner           IIP3 dBm")
    for corner, value in intercepts.items():
        print(f"  {corner:<16} {value:8.3f}")

    path = os.path.join(args.outdir, "linearity.png")
    plot(sweeps, intercepts, args.params, path)
    print(f"plot: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

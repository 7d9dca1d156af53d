# ------------------------------------------------------------------------------
# crossings_table.py  doc/crossings.rst from the make crossings runs
# ------------------------------------------------------------------------------

import argparse
import collections
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LIMITS    = "signoff/bohvane.limits.toml"
CONFIG    = "signoff/bohvane.toml"
CROSSINGS = "benches/crossings.toml"

IREF   = "iref_scale"
HELD   = "steps"
P1DB   = "ip1db"
STATUS = ("met", "missed")


class CrossingsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def configuration():
    """Rows in table order, corners with their origin, benches without corners."""
    limits, config, crossings = load(LIMITS), load(CONFIG), load(CROSSINGS)
    rows = [(spec["name"], spec["figure"], spec.get("about", spec["name"]))
            for spec in limits.get("spec", []) + config.get("spec", [])]
    corners = {}
    for origin, source in (("locked corner", limits), ("project corner", config), ("", crossings)):
        for corner in source.get("corner", []):
            corners.setdefault(corner["name"], (corner, origin))
    fixed = {bench["name"] for bench in config.get("bench", []) if "no_corners" in bench}
    return rows, corners, fixed


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

Run = collections.namedtuple("Run", "folder corner point values limits status")


def split_where(where):
    corner, *settings = where.split()
    point = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals:
            raise CrossingsError(f"point {where!r} has a setting without a value")
        point[name] = value
    return corner, point


def read_values(path):
    if not os.path.isfile(path):
        raise CrossingsError(f"{path}: no values")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise CrossingsError(f"{path}: not a values table")
        values = list(reader)
    if not values:
        raise CrossingsError(f"{path}: no rows")
    return values


def read_status(path, rows):
    """{row name: (limit, status)} from a run's table, rows matched by their about."""
    if not os.path.isfile(path):
        raise CrossingsError(f"{path}: no table")
    names = collections.defaultdict(list)
    for name, _, about in rows:
        names[about].append(name)
    taken = collections.defaultdict(int)
    status = {}
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise CrossingsError(f"{path}: not a results table")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8:
            raise CrossingsError(f"{path}: unreadable line {line!r}")
        about, limit, verdict = cells[0], cells[1], cells[7]
        if taken[about] >= len(names[about]):
            raise CrossingsError(f"{path}: row {about!r} is not in the configuration")
        status[names[about][taken[about]]] = (limit, verdict)
        taken[about] += 1
    return status


def read_run(folder, rows):
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    status = read_status(os.path.join(folder, "spec", "table.md"), rows)

    # the point that most rows ran at; a row's own extra point is left out
    where = collections.Counter(value["where"] for value in values).most_common(1)[0][0]
    corner, point = split_where(where)
    figures = {}
    for value in values:
        if value["where"] == where:
            figures[value["row"]] = (value["value"], value["unit"])
    limits = {name: limit for name, (limit, _) in status.items()}
    verdicts = {name: verdict for name, (_, verdict) in status.items()}
    return Run(folder, corner, point, figures, limits, verdicts)


def read_runs(top, rows):
    if not os.path.isdir(top):
        raise CrossingsError(f"{top}: no runs")
    runs = [read_run(os.path.join(top, name), rows) for name in sorted(os.listdir(top))
            if os.path.isdir(os.path.join(top, name))]
    if not runs:
        raise CrossingsError(f"{top}: no runs")
    return runs


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell(run, name):
    verdict = run.status.get(name)
    figure = run.values.get(name)
    if figure is None:
        return f"**{verdict}**" if verdict else ""
    text = f"{figure[0]}"
    if verdict is None:
        raise CrossingsError(f"{run.folder}: row {name} has a value but no status")
    if verdict.split()[0] not in STATUS:
        return f"**{text}, {verdict}**"
    if verdict.startswith("missed"):
        return f"**{text}, {verdict}**"
    return text


def shown_rows(runs, rows, fixed):
    """One row a figure, in table order, that some run measured or failed to measure."""
    shown, figures = [], set()
    for name, figure, _ in rows:
        if figure.split(".")[0] in fixed or figure in figures:
            continue
        measured = any(name in run.values for run in runs)
        failed = any(name in run.status and run.status[name].split()[0] not in STATUS for run in runs)
        if measured or failed:
            shown.append(name)
            figures.add(figure)
    return shown


def units(runs, name):
    for run in runs:
        if name in run.values and run.values[name][1]:
            return f" ({run.values[name][1]})"
    return ""


def limit(runs, name):
    for run in runs:
        if name in run.limits:
            return run.limits[name]
    return ""


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {entry}" for entry in line[1:]]
    return lines + [""]


def results_table(runs, columns, rows, fixed):
    names = shown_rows(runs, rows, fixed)
    header = ["Row"] + columns + ["Limit"]
    body = [[f"{name}{units(runs, name)}"] + [cell(run, name) for run in runs] + [limit(runs, name)]
            for name in names]
    width = max(8, 70 // (len(columns) + 1))
    return list_table(header, body, [22] + [width] * len(columns) + [16])


def misses(runs, rows, fixed):
    found = []
    for run in runs:
        where = " ".join([run.corner] + [f"{key}={value}" for key, value in run.point.items()])
        for name in shown_rows([run], rows, fixed):
            verdict = run.status.get(name, "")
            if verdict.split()[0] not in ("met",):
                figure = run.values.get(name, ("no value", ""))
                found.append(f"{name} at {where}: {figure[0]} {figure[1]}".rstrip() + f", {verdict}")
    return found


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

INTRO = """\
The locked corners set each row's worst case for the plan's directions of
process, supply and temperature. The crossings cover the cases between them
that the specification names: slow and cold, fast and hot at the low supply,
and the passives against the transistors at both ends of the temperature
range. Every current of the amplifier is a fixed ratio of the drawn reference
iref, so the reference's tolerance is run as a crossing as well, at iref 5 %
low and 5 % high of nominal.

Every figure below comes from one run of ``make crossings`` ({wall} with
{cores} simulations at a time) on {design}, on the extracted core with the
lumped coils, vcc through 1 nH and 0.1 ohm and each ground pin (vss and
vss_in) through 0.3 nH and 0.02 ohm. p1db runs the schematic transistors with the extracted wiring capacitance.
Each corner and point is its own ``signoff sim`` run, so the status beside a
figure is signoff's verdict for that point. A missed row is set in bold."""

CORNERS = """\
The crossings are defined in benches/crossings.toml, which includes
signoff/bohvane.toml and adds the corners that CI does not run. The corners
below are those of the crossing runs."""

RESULTS = """\
Every bench ran once at each crossing with the reference at nominal. The wiring
rows do not depend on the corner and are left out. The table gives each row's
figure, one row a figure, with its limit."""

TT_ROWS = """\
power and s21_peak are rows of the typical corner, and ``--corner`` applies
them at every crossing as well, so a miss of either away from tt is recorded
here but is not a miss of its own row. The rows that stand in signoff/pending
miss here too where they miss in CI: p2_headroom, because P2's drain sits at
Q2's base voltage plus RB2's drop, and input P1dB with the rows that follow it
at the slow cold crossings, because the output current returns through the
core ground pin's inductance.

signoff marks pd_leakage and pd_reassert as not measured where the leakage is
a few nA, because a figure that small against its 5 uA limit seems to it to
lack its unit's prefix. The benches print uA, and the clean-clone CI run of
fb1df83, which judges every corner in one run, gave such figures (1.7 nA at
ss_cold) as met."""

REFERENCE = """\
The reference ran at 0.95, 1 and 1.05 times nominal at the corners where the
rows are least: compression at the three cold corners, gain and noise with and
without the measured wiring at ss_hot, S11 at ff_hot, stability at ff_cold,
and supply power at tt and ff_hot. Each table gives one corner."""

HELD_TEXT = """\
The held tones (``--at steps=1``) hold single tones from -21 to -11 dBm and
interpolate the 1 dB point from the settled gain, on the same netlists as the
ramp. The table compares them at the cold corners with the ramp of the
crossing run."""


def title(text, rule):
    return [text, rule * len(text), ""]


def wall_time(seconds):
    minutes, seconds = divmod(int(round(seconds)), 60)
    return f"{minutes} min {seconds} s"


def document(runs, rows, corners, fixed, seconds, cores, design="the design in the working tree"):
    plain = [run for run in runs if not run.point]
    reference = [run for run in runs if IREF in run.point]
    held = [run for run in runs if HELD in run.point]
    if not plain:
        raise CrossingsError("no run at a crossing with the reference at nominal")
    if not reference:
        raise CrossingsError("no run with the reference scaled")
    order = list(corners)
    plain.sort(key=lambda run: order.index(run.corner) if run.corner in order else len(order))

    lines = [".. Generated by doc/crossings_table.py from the runs of make crossings",
             "   (build/signoff/crossings). Edit the generator, not this file.", ""]
    lines += title("Bohvane crossings", "=")
    lines += [INTRO.format(wall=wall_time(seconds), cores=cores, design=design), ""]

    # corners
    lines += title("1. Corners", "-")
    lines += [CORNERS, ""]
    body = []
    for run in plain:
        if run.corner not in corners:
            raise CrossingsError(f"{run.folder}: corner {run.corner} is in no configuration")
        corner, origin = corners[run.corner]
        body.append([run.corner, corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
                     corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ"),
                     f"yes, {origin}" if origin else "no"])
    lines += list_table(["Crossing", "Process", "vcc", "Temp", "res", "cap", "hbt", "In CI"], body,
                        [20, 10, 10, 10, 10, 10, 10, 20])

    # crossings at the nominal reference
    lines += title("2. Results", "-")
    lines += [RESULTS, ""]
    lines += results_table(plain, [run.corner for run in plain], rows, fixed)
    lines += [TT_ROWS, ""]

    # reference tolerance
    lines += title("3. Reference tolerance", "-")
    lines += [REFERENCE, ""]
    by_corner = collections.defaultdict(list)
    for run in reference:
        by_corner[run.corner].append(run)
    for number, corner in enumerate(sorted(by_corner, key=lambda c: order.index(c) if c in order else 0), 1):
        group = by_corner[corner]
        scales = sorted({run.point[IREF] for run in group}, key=float)
        merged = []
        for scale in scales:
            parts = [run for run in group if run.point[IREF] == scale]
            merged.append(Run(parts[0].folder, corner, {IREF: scale},
                              {k: v for run in parts for k, v in run.values.items()},
                              {k: v for run in parts for k, v in run.limits.items()},
                              {k: v for run in parts for k, v in run.status.items()}))
        lines += title(f"3.{number} {corner}", "~")
        lines += [f"The figures at {corner}, with iref at each scale of nominal, are given below.", ""]
        lines += results_table(merged, [f"iref x {scale}" for scale in scales], rows, fixed)

    # held tones
    lines += title("4. Settled tones", "-")
    lines += [HELD_TEXT, ""]
    if not held:
        raise CrossingsError("no held-tone run")
    body = []
    for run in sorted(held, key=lambda run: order.index(run.corner) if run.corner in order else 0):
        ramp = next((other for other in plain if other.corner == run.corner), None)
        if ramp is None or P1DB not in ramp.values or P1DB not in run.values:
            raise CrossingsError(f"{run.folder}: no ramp and held P1dB to compare at {run.corner}")
        difference = float(ramp.values[P1DB][0]) - float(run.values[P1DB][0])
        body.append([run.corner, cell(run, P1DB), cell(ramp, P1DB), f"{difference:+.3f}"])
    lines += list_table(["Corner", "Held tones (dBm)", "Ramp (dBm)", "Ramp minus held (dB)"], body,
                        [25, 25, 25, 25])

    # misses
    lines += title("5. Misses", "-")
    found = misses(runs, rows, fixed)
    if found:
        lines += ["signoff printed these rows as not met:", ""]
        lines += [f"- {entry}" for entry in found] + [""]
    else:
        lines += ["signoff printed every row as met at every point.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings_table.py", description="Crossings document from the make crossings runs")
    parser.add_argument("runs", help="folder of the make crossings runs")
    parser.add_argument("output", help="document to write")
    parser.add_argument("--seconds", type=float, required=True, help="wall time of the runs")
    parser.add_argument("--cores", type=int, required=True, help="simulations at a time")
    parser.add_argument("--design", default="the design in the working tree",
                        help="words naming the circuit and layout that ran, such as a commit")
    args = parser.parse_args(argv)
    try:
        rows, corners, fixed = configuration()
        text = document(read_runs(args.runs, rows), rows, corners, fixed, args.seconds, args.cores, args.design)
    except CrossingsError as error:
        print(f"crossings_table.py: error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

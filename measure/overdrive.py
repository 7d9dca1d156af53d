# ------------------------------------------------------------------------------
# overdrive.py  Held-tone table from small signal into overdrive
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

# Run as a script from the repository root: put the root on the path so the
# package imports resolve.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, p1db, wrdata  # noqa: E402

RATING_V  = 1.6
HARMONICS = 15
VCE       = ("vce1", "vce2")
FIELDS    = ["level_dbm", "pin_dbm", "gain_db", "compression_db", "vce1_v", "vce2_v",
             "onset_v", "drift_db", "setting", "failure"]
NUMBERS   = FIELDS[1:8]
ABOUT     = ("corner", "netlist", "run")

Tone  = namedtuple("Tone", "pin_dbm gain_db drift_db vce1_v vce2_v onset_v")
Level = namedtuple("Level", FIELDS)


# ------------------------------------------------------------------------------
# One held tone
# ------------------------------------------------------------------------------

def measure_tone(path, windows, f0=p1db.F0):
    """Gain and settled collector peaks of one wrdata file; windows are three instants in seconds."""
    time, vectors = wrdata.read(path, scale="time")
    vs = wrdata.column(vectors, p1db.VS)
    vout = wrdata.column(vectors, p1db.VOUT)
    # A clipped collector carries harmonics well past the seventh, and on
    # uneven points any that are left out of the fit leak into the fundamental.
    pin, gain, drift = p1db.held_tone(time, vs, vout, windows, f0, harmonics=HARMONICS)

    columns = [wrdata.column(vectors, name) for name in VCE]
    settled = [p1db.vce_peak(time, [column], windows[0], windows[2]) for column in columns]
    onset = p1db.vce_peak(time, columns, time[0], windows[2])
    return Tone(pin, gain, drift, *settled, onset)


# ------------------------------------------------------------------------------
# Simulator stalls
# ------------------------------------------------------------------------------
# ngspice carries on through its control section after a transient stops, so
# the log says why a level has no data. The reason is put in plain words,
# because the command's output must not carry ngspice's own error lines.

STALL = re.compile(r"timestep too small;\s*time\s*=\s*([^,\s]+),[^:\n]*:\s*trouble with\s+([^\n]+)", re.I)
OTHER = [(re.compile(r"timestep too small", re.I), "time step too small"),
         (re.compile(r"^\s*error\b", re.I | re.M), "ngspice reported an error")]


def stall_reason(log_text):
    """Short reason from an ngspice log, or None when it reports no failure."""
    match = STALL.search(log_text)
    if match:
        try:
            instant = f"{float(match.group(1)) * 1e9:.3f} ns"
        except ValueError:
            instant = match.group(1)
        where = match.group(2).replace('"', "").strip()
        return f"time step too small at {instant}, trouble with {where}"
    for pattern, words in OTHER:
        if pattern.search(log_text):
            return words
    return None


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def build(results, references=None):
    """results: (level, setting, Tone or a failure reason) by rising level, the first the reference.

    references: {setting: Tone or a failure reason} of the reference level run with
    each setting used; a level's compression is taken against its own setting's.
    """
    if not results:
        raise MeasureError("no held tone was run")
    level, setting, reference = results[0]
    if not isinstance(reference, Tone):
        raise MeasureError(f"the reference tone at {level:g} dBm failed ({reference}), so no level has a gain to compare")
    references = dict(references or {})
    references.setdefault(setting, reference)

    rows = []
    for level, setting, outcome in results:
        own = references.get(setting, "not run")
        if isinstance(outcome, Tone) and not isinstance(own, Tone):
            outcome = f"no reference tone with {setting} ({own})"
        if isinstance(outcome, Tone):
            rows.append(Level(level, outcome.pin_dbm, outcome.gain_db, own.gain_db - outcome.gain_db,
                              outcome.vce1_v, outcome.vce2_v, outcome.onset_v, outcome.drift_db, setting, ""))
        else:
            rows.append(Level(level, *[math.nan] * len(NUMBERS), setting, str(outcome) or "no reason given"))

    levels = [row.level_dbm for row in rows]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("held tone levels do not rise")
    return rows


def measured(row):
    return not row.failure


def crossing(rows, rating=RATING_V, column=None):
    """Input power where the higher collector peak first reaches rating, interpolated.

    Returns None when no measured level reaches it, else (pin, lower row, upper row);
    the lower row is None when the first measured level already reaches it.
    """
    def peak(row):
        return getattr(row, column) if column else max(row.vce1_v, row.vce2_v)

    done = [row for row in rows if measured(row)]
    for index, row in enumerate(done):
        if peak(row) < rating:
            continue
        if index == 0:
            return row.pin_dbm, None, row
        below = done[index - 1]
        share = (rating - peak(below)) / (peak(row) - peak(below))
        return below.pin_dbm + share * (row.pin_dbm - below.pin_dbm), below, row
    return None


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

def write(path, about, rows):
    with open(path, "w", newline="") as stream:
        for key in ABOUT:
            stream.write(f"# {key}: {about[key]}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(FIELDS)
        for row in rows:
            table.writerow([f"{row.level_dbm:g}"]
                           + ["" if math.isnan(value) else f"{value:.6g}" for value in row[1:8]]
                           + [row.setting, row.failure])


def read(path):
    """Return (about, rows) of a table file; anything out of form fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None

    about = {}
    while lines and lines[0].startswith("#"):
        key, _, value = lines.pop(0)[1:].partition(":")
        about[key.strip()] = value.strip()
    if sorted(about) != sorted(ABOUT):
        raise MeasureError(f"{path}: header names {', '.join(about) or 'nothing'}, "
                           f"expected {', '.join(ABOUT)}")

    records = list(csv.reader(lines))
    if not records or records[0] != FIELDS:
        raise MeasureError(f"{path}: no column line {','.join(FIELDS)!r}")
    rows = []
    for number, record in enumerate(records[1:], start=len(about) + 2):
        if len(record) != len(FIELDS):
            raise MeasureError(f"{path}:{number}: {len(record)} fields, expected {len(FIELDS)}")
        try:
            level = float(record[0])
            values = [float(field) if field else math.nan for field in record[1:8]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {','.join(record)[:60]!r}") from None
        failed = bool(record[9])
        if failed != all(math.isnan(value) for value in values) or (not failed and any(map(math.isnan, values))):
            raise MeasureError(f"{path}:{number}: a level must hold either every figure or a failure")
        rows.append(Level(level, *values, record[8], record[9]))
    if not rows:
        raise MeasureError(f"{path}: no levels")
    if not measured(rows[0]):
        raise MeasureError(f"{path}: the reference level failed")
    return about, rows


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------
# No line holds '=', so signoff takes none of it as a figure.

def describe(found, rows, what):
    if found is None:
        top = [row for row in rows if measured(row)][-1]
        return f"{what} stays below {RATING_V:g} V up to {top.pin_dbm:.2f} dBm, the highest level measured"
    pin, below, above = found
    if below is None:
        return f"{what} reaches {RATING_V:g} V already at {pin:.2f} dBm, the lowest level measured"
    skipped = [row.level_dbm for row in rows if not measured(row) and below.level_dbm < row.level_dbm < above.level_dbm]
    gap = f" (failed between them: {', '.join(f'{level:g}' for level in skipped)} dBm)" if skipped else ""
    return (f"{what} reaches {RATING_V:g} V at {pin:.2f} dBm input, "
            f"between the levels at {below.pin_dbm:.2f} and {above.pin_dbm:.2f} dBm{gap}")


def lines(about, rows):
    text = [f"Overdrive at {about['corner']}",
            f"  netlist   {about['netlist']}",
            f"  run       {about['run']}",
            "",
            "  level   input    gain  compression   Vce1 pk  Vce2 pk  onset pk   drift  setting",
            "    dBm     dBm      dB           dB         V        V         V      dB"]
    for row in rows:
        if measured(row):
            text.append(f"  {row.level_dbm:5g}  {row.pin_dbm:6.2f}  {row.gain_db:6.3f}  {row.compression_db:11.3f}"
                        f"  {row.vce1_v:8.4f} {row.vce2_v:8.4f}  {row.onset_v:8.4f}  {row.drift_db:6.3f}  {row.setting}")
        else:
            text.append(f"  {row.level_dbm:5g}  failed with {row.setting} and every setting before it: {row.failure}")

    failed = sum(not measured(row) for row in rows)
    unsettled = [row.level_dbm for row in rows if measured(row) and abs(row.drift_db) > p1db.SETTLED_DB]
    text += ["",
             describe(crossing(rows), rows, "Either collector, settled,"),
             describe(crossing(rows, column="onset_v"), rows, "Either collector from tone onset"),
             f"{len(rows) - failed} of {len(rows)} levels measured, {failed} failed"]
    if unsettled:
        text.append(f"Gain still moved more than {p1db.SETTLED_DB:g} dB over the last window at "
                    f"{', '.join(f'{level:g}' for level in unsettled)} dBm")
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="overdrive.py",
                                     description="print the overdrive tables that the p1db bench wrote")
    parser.add_argument("files", nargs="+", help="overdrive.csv of each corner")
    parser.add_argument("--corners", help="corners that must each have one table, with commas between them")
    args = parser.parse_args(argv)

    status, tables = 0, {}
    for name in args.files:
        try:
            about, rows = read(name)
        except MeasureError as error:
            print(f"overdrive.py: error: {error}", file=sys.stderr)
            status = 1
            continue
        tables.setdefault(about["corner"].split()[0], []).append((about, rows))

    # every corner asked for, once
    for corner in filter(None, (args.corners or "").split(",")):
        count = len(tables.get(corner, []))
        if count != 1:
            print(f"overdrive.py: error: {count} tables for corner {corner}", file=sys.stderr)
            status = 1

    blocks = ["\n".join(lines(about, rows)) for found in tables.values() for about, rows in found]
    print("\n\n".join(blocks))
    return status


if __name__ == "__main__":
    sys.exit(main())

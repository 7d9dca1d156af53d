#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_tables.py  Datasheet tables from one sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError, band, runs, sp, wrdata  # noqa: E402
from measure.noise import noise_factor  # noqa: E402

PROGRAM = "doc/datasheet_tables.py"
CONFIG  = "signoff/bohvane.toml"
OUT     = "doc/datasheet_values.rst"
TYPICAL = "tt"

NETLISTS = {
    "dc":    "extracted core",
    "sp":    "extracted core",
    "noise": "extracted core",
    "pd":    "extracted core",
    "kick":  "extracted core",
    "tran":  "extracted core",
    "p1db":  "schematic, extracted C",
    "model": "model",
    "wiring": "drawn wiring",
    "wired": "extracted core, drawn wiring R",
}

# model bench figures that are not the model's alone
FIGURE_NETLISTS = {
    "model.tones_iip3_dbm": "schematic, extracted C",
    "model.s21_error_db":   "model against extracted core",
    "model.edge_error_db":  "model against extracted core",
    "model.p1db_error_db":  "model against schematic, extracted C",
    "model.iip3_error_db":  "model against schematic, extracted C",
}

# receiver behind the amplifier
FILTER_LOSS_DB = 2.0
FILTER_NF_DB   = 2.0
MIXER_NF_DB    = 11.1
S21_ROW        = "s21_min"
NF_ROW         = "nf_max"
EDGES_HZ       = band.BAND

LOGS = {
    "dc":    "run.log",
    "sp":    "post.log",
    "noise": "post.log",
    "pd":    "post.log",
    "kick":  "post.log",
    "tran":  "post.log",
    "p1db":  "command.log",
    "model": "command.log",
    "wiring": "command.log",
    "wired": "command.log",
}

DC_FIGURES       = ["power_mw", "ic1_ma", "ic2_ma"]
MODEL_PARAMETERS = ["GAIN_LOW_DB", "GAIN_DB", "GAIN_HIGH_DB", "NF_LOW_DB", "NF_DB", "NF_HIGH_DB",
                    "A3", "A5", "KNEE_V", "SPAN_V", "DEAD_NS", "RISE_NS", "ISOLATION_DB"]
MODEL_FIGURES    = ["iip3_dbm", "iip3_error_db", "s21_error_db", "edge_error_db", "p1db_error_db", "failures"]

# printed figures that no row judges: bench, name, heading, decimals
WAKE_FIGURES = [
    ("tran", "wake_ns",       "Wake-up from pd released (ns)",            1),
    ("tran", "on_current_ma", "Supply current, pd low, beyond iref (mA)", 2),
]
OTHER_FIGURES = [
    ("sp",   "mu_min_above_1ghz", "mu, least from 1 to 20 GHz", 4),
    ("p1db", "op1db_dbm",         "Output P1dB (dBm)",          2),
]

# stability at each corner from its sp.dat: name, heading, decimals
STABILITY_FIGURES = [
    ("s12_max_db", "S12, greatest in band (dB)",   2),
    ("mu_min",     "mu, least",                    4),
    ("mu_min_ghz", "mu least at (GHz)",            3),
    ("mu_wide_min",     "mu, least to 40 GHz",     4),
    ("mu_wide_min_ghz", "at (GHz)",                3),
    ("k_min",      "K, least",                     4),
    ("delta_max",  "|delta|, greatest",            4),
]

DECIMALS = {"dB": 2, "dBm": 2, "V": 3, "mW": 2, "mA": 3, "uA": 3, "ns": 3, "": 4,
            "GHz": 3, "ohm": 3, "pH": 1, "%": 2}

# mu sits within 1e-3 of 1 at 0.1 GHz, so four decimals would hide its margin
FIGURE_DECIMALS = {"sp.mu_min": 7, "sp.mu_wide_min": 7}

NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED   = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
SAMPLE    = re.compile(r"^(\S+) sample (\d+)$")
STATISTIC = re.compile(r"^(\S+), (\S+) of (\d+) samples$")
AT        = re.compile(r"^(\S+)(?: [A-Za-z_]\w*=\S+)+$")

NOT_IN_RUN   = "not in this run"
FAULT_STATES = {"pass": "caught", "fail": "not caught"}
NOT_MEASURED = "not measured"


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def to_float(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def load_config(path, locked=False):
    """Corners and [[spec]] rows of a configuration and the files it includes.

    Includes are taken relative to the working folder, the project's root, as
    signoff takes them. Corners of an included (locked) file are flagged."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    corners, specs = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = load_config(include, locked=True)
        corners += more_corners
        specs += more_specs

    for corner in data.get("corner", []):
        corners.append(dict(corner, locked=locked))
    for spec in data.get("spec", []):
        for key in ("name", "figure"):
            if key not in spec:
                raise DatasheetError(f"{path}: a [[spec]] row has no {key}")
        if "." not in spec["figure"]:
            raise DatasheetError(f"{path}: row {spec['name']} has figure '{spec['figure']}', not BENCH.NAME")
        specs.append(spec)
    return corners, specs


def read_values(path, specs, corner_names):
    """{row: [(where, value)]} from spec/values.csv, checked against the rows."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header {reader.fieldnames} is not row,where,value,unit,netlist")

    by_name = {spec["name"]: spec for spec in specs}
    values = {}
    for line_number, line in enumerate(reader, start=2):
        where = f"{path} line {line_number}"
        if None in line or None in line.values():
            raise DatasheetError(f"{where}: expected 5 fields")
        spec = by_name.get(line["row"])
        if spec is None:
            raise DatasheetError(f"{where}: row '{line['row']}' is in no [[spec]] of the configuration")
        if line["unit"] != spec.get("unit", ""):
            raise DatasheetError(f"{where}: unit '{line['unit']}' where row {spec['name']} "
                                 f"has '{spec.get('unit', '')}'")
        if line["netlist"] != "configured":
            raise DatasheetError(f"{where}: netlist '{line['netlist']}', not the configured one")
        corner = place(line["where"])[0]
        if corner not in corner_names:
            raise DatasheetError(f"{where}: '{line['where']}' names no corner of the configuration")
        # a row's own parameters (at = {...}) are in its definition, so its place is the corner
        at = AT.match(line["where"])
        place_name = at[1] if at else line["where"]
        values.setdefault(spec["name"], []).append((place_name, to_float(line["value"], where)))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def place(where):
    """(corner, sample number or None, statistic or None) of a values.csv 'where'."""
    match = SAMPLE.match(where)
    if match:
        return match[1], int(match[2]), None
    match = STATISTIC.match(where)
    if match:
        return match[1], None, match[2]
    match = AT.match(where)
    if match:
        return match[1], None, None
    if not re.fullmatch(r"\S+", where):
        raise DatasheetError(f"values.csv: '{where}' is neither a corner, a sample nor a statistic")
    return where, None, None


def read_report(path):
    try:
        report = json.loads(read_text(path))
        checks = report["checks"]
        spec = checks["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        faults = checks.get("faults", {"status": "n/a", "items": []})
        return {
            "version": report["version"],
            "verdict": report["verdict"],
            "checks":  {name: check["status"] for name, check in checks.items()},
            "items":   items,
            "notes":   notes,
            "faults":  faults["items"],
        }
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} where a sign-off report has one") from None


def read_printed(path, names):
    """Figures a bench printed as 'name = number'; each named one exactly once in value."""
    found = {}
    for line in read_text(path).splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            value = to_float(match[2], path)
            if match[1] in found and found[match[1]] != value:
                raise DatasheetError(f"{path}: {match[1]} printed as {found[match[1]]} and {value}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def read_parameters(path):
    """Model parameter file: 'NAME = value' lines, blank lines and # comments."""
    parameters = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        where = f"{path} line {line_number}"
        line = line.split("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(rf"([A-Z][A-Z0-9_]*)\s*=\s*({NUMBER})", line)
        if not match:
            raise DatasheetError(f"{where}: '{line}' is not NAME = value")
        if match[1] in parameters:
            raise DatasheetError(f"{where}: {match[1]} given twice")
        parameters[match[1]] = to_float(match[2], where)
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return parameters


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def bench(spec):
    name = spec["figure"].split(".")[0]
    if name not in NETLISTS:
        raise DatasheetError(f"row {spec['name']}: bench {name} has no known netlist")
    return name


def netlist(spec):
    return FIGURE_NETLISTS.get(spec["figure"], NETLISTS[bench(spec)])


def number(value, unit="", figure=""):
    decimals = FIGURE_DECIMALS.get(figure, DECIMALS.get(unit))
    if decimals is None:
        return f"{value:.4g}"
    return f"{value:.{decimals}f}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def worst(entries, spec):
    """(where, value) of the worst entry by the row's limit: least for a min, greatest for a max."""
    if spec.get("min") is not None and spec.get("max") is None:
        return min(entries, key=lambda entry: entry[1])
    if spec.get("max") is not None and spec.get("min") is None:
        return max(entries, key=lambda entry: entry[1])
    return None


def status(spec, report, measured):
    name = spec["name"]
    if spec.get("stretch"):
        prefix = f"stretch row {name}, "
        for note in report["notes"]:
            if note.startswith(prefix):
                return note[len(prefix):].split(":")[0] + " (stretch)"
        if not measured:
            return "not measured (stretch)"
        raise DatasheetError(f"report.json: no note on stretch row {name}")

    item = report["items"].get(name)
    if item is None:
        raise DatasheetError(f"report.json: no item for row {name}")
    if item["status"] == "pass":
        text = "met"
    elif not measured:
        text = "not measured"
    else:
        text = "missed"
    return text + (", pending" if item.get("pending") else "")


def friis_nf_db(stages):
    """Cascade noise figure of [(gain_db, nf_db)] stages, first stage first."""
    factor, gain = 0.0, 1.0
    for index, (gain_db, nf_db) in enumerate(stages):
        stage = 10 ** (nf_db / 10)
        factor += stage if index == 0 else (stage - 1) / gain
        gain *= 10 ** (gain_db / 10)
    return 10 * math.log10(factor)


def receiver_nf_db(gain_db, nf_db):
    return friis_nf_db([(gain_db, nf_db), (-FILTER_LOSS_DB, FILTER_NF_DB), (0.0, MIXER_NF_DB)])


def at_frequency(freq, values, frequency, path):
    """The value at the one point that lies on frequency."""
    index = np.flatnonzero(np.abs(freq - frequency) <= frequency * band.EDGE_TOLERANCE)
    if index.size != 1:
        raise DatasheetError(f"{path}: {index.size} points at {frequency / 1e9:g} GHz, expected 1")
    value = float(values[index[0]])
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: value at {frequency / 1e9:g} GHz is not finite")
    return value


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

class Run:
    def __init__(self, folder, config, dc_folder=None, dc_corners=True, model=True):
        self.folder = Path(folder)
        corners, self.specs = load_config(config)
        names = [spec["name"] for spec in self.specs]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise DatasheetError(f"{config}: rows given twice: {', '.join(repeated)}")

        for corner in corners:
            for key in ("name", "vdd", "temp"):
                if key not in corner:
                    raise DatasheetError(f"{config}: a [[corner]] has no {key}")
        self.corners = {corner["name"]: corner for corner in corners}
        self.locked = [corner["name"] for corner in corners if corner["locked"]]
        self.own = [corner["name"] for corner in corners if not corner["locked"]]
        if TYPICAL not in self.locked:
            raise DatasheetError(f"{config}: no locked corner {TYPICAL}")
        for spec in self.specs:
            bench(spec)
            unknown = [name for name in spec.get("corners", []) if name not in self.corners]
            if unknown:
                raise DatasheetError(f"{config}: row {spec['name']} names unknown corners {', '.join(unknown)}")

        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder} is not a sign-off run folder")
        self.report = read_report(self.folder / "report.json")
        self.values = read_values(self.folder / "spec" / "values.csv", self.specs, self.corners)
        self.dc_folder = Path(dc_folder) if dc_folder else self.folder
        self.dc = self.read_dc(self.dc_folder, dc_corners)
        self.dc_samples = self.read_dc_samples(self.folder)
        self.printed = self.read_corner_figures(WAKE_FIGURES + OTHER_FIGURES)
        self.stability = {corner: self.read_stability(corner) for corner in self.all_corners()}
        self.edges = {corner: self.read_edges(corner) for corner in self.all_corners()}
        self.model = self.read_model() if model else None
        if not model and (self.folder / "spec" / "model").exists():
            raise DatasheetError(f"{self.folder} has a model bench; drop --no-model")

    def all_corners(self):
        return self.locked + self.own

    def expected(self, spec):
        if "corners" in spec:
            return list(spec["corners"])
        return [TYPICAL] if spec.get("samples") else self.all_corners()

    def read_dc(self, folder, every_corner):
        dc, missing = {}, []
        for corner in self.all_corners():
            log = folder / "spec" / "dc" / corner / LOGS["dc"]
            if log.exists() or corner == TYPICAL:
                dc[corner] = read_printed(log, DC_FIGURES)
            elif every_corner or any(bench(spec) == "dc" and corner in self.expected(spec) for spec in self.specs):
                raise DatasheetError(f"{log} is missing: the run has no dc bench at {corner} (--dc names a folder "
                                     "that has it, --no-dc-corners writes it as not in this run where no row runs it)")
            else:
                missing.append(corner)
        if not every_corner and not missing:
            raise DatasheetError(f"{folder} has the dc bench at every corner; drop --no-dc-corners")
        return dc

    def read_dc_samples(self, folder):
        counts = [spec["samples"] for spec in self.specs
                  if bench(spec) == "dc" and spec.get("samples") and TYPICAL in self.expected(spec)]
        if not counts:
            return None
        wanted = max(counts)
        logs = sorted((folder / "spec" / "dc").glob(f"{TYPICAL}_sample_*/{LOGS['dc']}"))
        if len(logs) != wanted:
            raise DatasheetError(f"{folder}: {len(logs)} dc sample runs at {TYPICAL}, where the rows ask for {wanted}")
        figures = [read_printed(log, DC_FIGURES) for log in logs]
        return {name: [sample[name] for sample in figures] for name in DC_FIGURES}

    def read_corner_figures(self, figures):
        """{(bench, name): {corner: value}} of figures printed at every corner."""
        printed = {}
        for bench_name in dict.fromkeys(entry[0] for entry in figures):
            names = [entry[1] for entry in figures if entry[0] == bench_name]
            for corner in self.all_corners():
                log = self.folder / "spec" / bench_name / corner / LOGS[bench_name]
                for name, value in read_printed(log, names).items():
                    printed.setdefault((bench_name, name), {})[corner] = value
        return printed

    def read_stability(self, corner):
        path = self.folder / "spec" / "sp" / corner / "sp.dat"
        try:
            with np.errstate(divide="ignore"):
                figures = sp.measure(path)
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        for name, value in figures.items():
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {name} is not finite")
        return figures

    def read_edges(self, corner):
        """{edge in Hz: (S21 in dB, NF in dB)} at both band edges of one corner."""
        folder = self.folder / "spec"
        try:
            freq, vectors = wrdata.read(folder / "sp" / corner / "sp.dat", scale="frequency")
            gain = sp.db(wrdata.column(vectors, "s_2_1", complex_=True))
            noise_freq, vectors = wrdata.read(folder / "noise" / corner / "noise.dat", scale="frequency")
            noise = 10 * np.log10(noise_factor(wrdata.column(vectors, "inoise_spectrum")))
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        return {edge: (at_frequency(freq, gain, edge, folder / "sp" / corner / "sp.dat"),
                       at_frequency(noise_freq, noise, edge, folder / "noise" / corner / "noise.dat"))
                for edge in EDGES_HZ}

    def read_model(self):
        corners = set()
        for spec in self.specs:
            if bench(spec) == "model":
                corners.update(self.expected(spec))
        corners = [name for name in self.all_corners() if name in corners] or self.all_corners()

        model = {}
        for corner in corners:
            folder = self.folder / "spec" / "model" / corner
            if not folder.is_dir():
                raise DatasheetError(f"{folder} is missing: the run has no model bench at {corner} "
                                     "(--no-model writes the table as not in this run)")
            parameters = read_parameters(folder / "model_params.txt")
            parameters.update(read_printed(folder / LOGS["model"], MODEL_FIGURES))
            model[corner] = parameters
        return model

    def corner_values(self, spec):
        """{corner: value} of a row's plain corner figures."""
        return {where: value for where, value in self.values.get(spec["name"], [])
                if place(where)[1:] == (None, None)}

    def receiver(self):
        by_name = {spec["name"]: spec for spec in self.specs}
        for name in (S21_ROW, NF_ROW):
            if name not in by_name:
                raise DatasheetError(f"no row {name} for the receiver cascade")
        s21 = list(self.corner_values(by_name[S21_ROW]).items())
        nf = list(self.corner_values(by_name[NF_ROW]).items())
        if not s21 or not nf:
            raise DatasheetError(f"no figures of {S21_ROW} or {NF_ROW} for the receiver cascade")
        gain = min(s21, key=lambda entry: entry[1])
        noise = max(nf, key=lambda entry: entry[1])
        limit_gain = by_name[S21_ROW].get("min")
        limit_nf = by_name[NF_ROW].get("max")
        if limit_gain is None or limit_nf is None:
            raise DatasheetError(f"rows {S21_ROW} and {NF_ROW} need a min and a max for the receiver cascade")
        edges = {}
        for edge in EDGES_HZ:
            edge_gain = min(((corner, figures[edge][0]) for corner, figures in self.edges.items()),
                            key=lambda entry: entry[1])
            edge_nf = max(((corner, figures[edge][1]) for corner, figures in self.edges.items()),
                          key=lambda entry: entry[1])
            edges[edge] = {"gain": edge_gain, "nf": edge_nf, "cascade": receiver_nf_db(edge_gain[1], edge_nf[1])}
        return {
            "gain":     gain,
            "nf":       noise,
            "cascade":  receiver_nf_db(gain[1], noise[1]),
            "edges":    edges,
            "limit":    (limit_gain, limit_nf),
            "limit_nf": receiver_nf_db(limit_gain, limit_nf),
        }


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", str(text))


def table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} does not fit its header")
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {escape(cell)}".rstrip())
    return lines + [""]


def block(name, lines):
    return [f".. block: {name}", ""] + lines + [f".. end: {name}", ""]


def parameter(spec):
    return f"{spec.get('about', spec['name'])} ({spec['name']})"


def run_block(run):
    report = run.report
    checks = [(name, state) for name, state in report["checks"].items() if state != "n/a"]
    lines = [f"The generated tables come from the sign-off run in {run.folder} (signoff {report['version']}), "
             f"whose verdict is SIGNOFF {report['verdict']}. Its checks ended as follows.", ""]
    lines += table([30, 20], ["Check", "Status"], [[name, state] for name, state in checks])
    if report["faults"]:
        lines += ["The planted faults ended as follows.", ""]
        rows = []
        for item in report["faults"]:
            state = FAULT_STATES.get(item["status"], item["status"]) + (", pending" if item.get("pending") else "")
            rows.append([item["name"], state, item["text"]])
        lines += table([20, 15, 65], ["Fault", "Status", "Result"], rows)
    return lines


def corner_cells(run, spec):
    """Min, Typ, Max over the locked corners, then one cell per own corner."""
    unit, figure = spec.get("unit", ""), spec["figure"]
    expected = run.expected(spec)
    values = run.corner_values(spec)
    if not values:
        return [NOT_MEASURED] * (3 + len(run.own))

    locked = [name for name in run.locked if name in expected]
    if TYPICAL not in expected:
        typical = f"not run at {TYPICAL}"
    else:
        typical = number(values[TYPICAL], unit, figure) if TYPICAL in values else NOT_MEASURED

    if locked == [TYPICAL]:
        low = high = f"{TYPICAL} only"
    elif not locked:
        low = high = "not run"
    elif any(name not in values for name in locked):
        low = high = "not measured at " + ", ".join(name for name in locked if name not in values)
    else:
        scope = "" if len(locked) == len(run.locked) else ", of " + ", ".join(locked)
        least = min(locked, key=lambda name: values[name])
        greatest = max(locked, key=lambda name: values[name])
        low = f"{number(values[least], unit, figure)} ({least}{scope})"
        high = f"{number(values[greatest], unit, figure)} ({greatest}{scope})"

    own = []
    for name in run.own:
        if name not in expected:
            own.append(f"{TYPICAL} only" if expected == [TYPICAL] else "not run")
        elif name not in values:
            own.append(NOT_MEASURED)
        else:
            own.append(number(values[name], unit, figure))
    return [low, typical, high] + own


def electrical_block(run):
    rows, unmeasured, fewer = [], [], []
    for spec in run.specs:
        if spec.get("samples"):
            continue
        measured = bool(run.corner_values(spec))
        if not measured:
            item = run.report["items"].get(spec["name"], {})
            unmeasured.append(f"{spec['name']}: {item.get('text', 'no figure in this run')}")
        if "corners" in spec:
            reason = spec.get("reason", "a stretch row" if spec.get("stretch") else "")
            fewer.append(f"{spec['name']} runs at {', '.join(spec['corners'])} alone"
                         + (f" ({reason})" if reason else ""))
        rows.append([parameter(spec)] + corner_cells(run, spec)
                    + [limit_text(spec), spec.get("unit", ""), netlist(spec),
                       status(spec, run.report, measured)])

    locked = ", ".join(run.locked)
    lines = [f"The table below gives every row of the specification that is judged at corners. Min and Max are taken "
             f"over the locked corners ({locked}) and name the corner, and Typ is the {TYPICAL} figure. "
             + (f"The project's own corner{'s' if len(run.own) > 1 else ''} ({', '.join(run.own)}) "
                f"{'are' if len(run.own) > 1 else 'is'} given apart. " if run.own else "")
             + "The netlist column says what was simulated: the extracted core with the lumped coils, the schematic "
             "transistors with the extracted wiring capacitance, or the real-number model.", ""]
    header = ["Parameter", "Min", "Typ", "Max"] + run.own + ["Limit", "Unit", "Netlist", "Status"]
    widths = [30, 11, 8, 11] + [9] * len(run.own) + [9, 5, 10, 9]
    lines += table(widths, header, rows)
    if fewer:
        lines += ["These rows run at fewer corners, as the specification states them:", ""]
        lines += [f"- {escape(text)}" for text in fewer] + [""]
    if unmeasured:
        lines += ["These rows have no figure in this run:", ""]
        lines += [f"- {escape(text)}" for text in unmeasured] + [""]
    return lines


def mismatch_block(run):
    rows = []
    for spec in run.specs:
        if not spec.get("samples"):
            continue
        unit, figure = spec.get("unit", ""), spec["figure"]
        entries = run.values.get(spec["name"], [])
        state = status(spec, run.report, bool(entries))
        for corner in run.expected(spec):
            samples = [value for where, value in entries if place(where)[0] == corner and place(where)[1] is not None]
            statistic = [(place(where)[2], value) for where, value in entries
                         if place(where)[0] == corner and place(where)[2] is not None]
            if statistic:
                count = str(spec["samples"])
                result = f"{statistic[0][0]} {number(statistic[0][1], unit, figure)}"
            elif samples:
                count = str(len(samples)) if len(samples) == spec["samples"] else f"{len(samples)} of {spec['samples']}"
                result = f"{number(min(samples), unit, figure)} to {number(max(samples), unit, figure)}"
            else:
                count, result = str(spec["samples"]), NOT_MEASURED
            rows.append([parameter(spec), corner, count, result, limit_text(spec), unit, netlist(spec), state])

    lines = ["The rows below draw fixed-seed mismatch samples. The result is the least and the greatest sample at "
             "each corner, or the statistic that the row judges.", ""]
    lines += table([30, 12, 8, 16, 9, 5, 10, 9],
                   ["Parameter", "Corner", "Samples", "Result", "Limit", "Unit", "Netlist", "Status"], rows)

    if run.dc_samples:
        count = len(run.dc_samples[DC_FIGURES[0]])
        lines += [f"The same {count} dc samples at {TYPICAL} (extracted core) give the supply power and the two "
                  "collector currents below. Sigma is that of the samples.", ""]
        rows = []
        for name, label, unit in (("power_mw", "Supply power", "mW"), ("ic1_ma", "Ic1", "mA"), ("ic2_ma", "Ic2", "mA")):
            values = run.dc_samples[name]
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            rows.append([label, number(mean, unit), number(sigma, unit), f"{100 * sigma / mean:.1f} %",
                         number(min(values), unit), number(max(values), unit), unit])
        lines += table([20, 12, 12, 12, 12, 12, 8],
                       ["Figure", "Mean", "Sigma", "Sigma/mean", "Least", "Greatest", "Unit"], rows)
    return lines


def corner_figure_block(run, figures, intro):
    rows = []
    for corner in run.all_corners():
        rows.append([corner] + [f"{run.printed[(bench_name, name)][corner]:.{decimals}f}"
                                for bench_name, name, _, decimals in figures])
    header = ["Corner"] + [heading for _, _, heading, _ in figures]
    return [intro, ""] + table([16] + [20] * len(figures), header, rows)


def wake_block(run):
    return corner_figure_block(run, WAKE_FIGURES, "The tran bench (extracted core) holds pd high with the reference "
                               "still drawn, releases it at 90 ns and asserts it again at 440 ns, with a -30 dBm tone "
                               "at 5.5 GHz. Wake-up runs from the pd edge until the output tone stays within 1 dB of "
                               "its level in the gain window (340 to 380 ns), where the supply current is taken. The "
                               "table gives both at each corner.")


def other_block(run):
    return corner_figure_block(run, OTHER_FIGURES, "The benches also print the figures below, which no row judges. "
                               "S22 and mu come from the sp bench (extracted core), and output P1dB from the p1db "
                               "bench (schematic transistors with the extracted wiring capacitance).")


def stability_block(run):
    rows = []
    for corner in run.all_corners():
        figures = run.stability[corner]
        rows.append([corner] + [f"{figures[name]:.{decimals}f}" for name, _, decimals in STABILITY_FIGURES])
    lines = ["The stability figures below come from each corner's sp bench (extracted core, sp.dat) through "
             "measure/sp.py. S12 is the greatest from 5.15 to 5.925 GHz, and mu, Rollett's K and the magnitude of "
             "delta = S11 S22 - S12 S21 are taken from 0.1 to 20 GHz, and mu also from 0.1 to 40 GHz. K above 1 with the "
             "magnitude of delta below 1, "
             "like mu above 1, makes the two-port unconditionally stable.", ""]
    lines += table([16] + [16] * len(STABILITY_FIGURES),
                   ["Corner"] + [heading for _, heading, _ in STABILITY_FIGURES], rows)
    return lines


def power_block(run):
    rows = []
    for name in run.all_corners():
        corner = run.corners[name]
        conditions = [f"{corner['vdd']:.2f}", f"{corner['temp']:g}"]
        if name in run.dc:
            figures = run.dc[name]
            rows.append([name] + conditions + [number(figures["power_mw"], "mW"), number(figures["ic1_ma"], "mA"),
                                               number(figures["ic2_ma"], "mA")])
        else:
            rows.append([name] + conditions + [NOT_IN_RUN] * 3)
    lines = [f"Supply power is judged at {TYPICAL} alone. The dc bench (extracted core, no signal, 250 to 300 ns "
             "after power-up) gives the power and the collector currents of both stages at each corner below"
             + (f", from the runs in {run.dc_folder}." if run.dc_folder != run.folder else "."), ""]
    lines += table([18, 10, 10, 14, 14, 14],
                   ["Corner", "vcc (V)", "Temp (C)", "Power (mW)", "Ic1 (mA)", "Ic2 (mA)"], rows)
    missing = [name for name in run.all_corners() if name not in run.dc]
    if missing:
        lines += [f"The run has no dc bench at {', '.join(missing)}, because no row runs it there.", ""]
    return lines


def receiver_block(run):
    receiver = run.receiver()
    gain_where, gain = receiver["gain"]
    nf_where, nf = receiver["nf"]
    limit_gain, limit_nf = receiver["limit"]
    rows = [
        ["This run, worst corners", f"{number(gain, 'dB')} ({gain_where})", f"{number(nf, 'dB')} ({nf_where})",
         number(receiver["cascade"], "dB"), number(receiver["cascade"] - nf, "dB")],
    ]
    for edge, figures in receiver["edges"].items():
        (edge_gain_where, edge_gain), (edge_nf_where, edge_nf) = figures["gain"], figures["nf"]
        rows.append([f"At {edge / 1e9:g} GHz, worst corners", f"{number(edge_gain, 'dB')} ({edge_gain_where})",
                     f"{number(edge_nf, 'dB')} ({edge_nf_where})", number(figures["cascade"], "dB"),
                     number(figures["cascade"] - edge_nf, "dB")])
    rows.append(["Limit rows", number(limit_gain, "dB"), number(limit_nf, "dB"),
                 number(receiver["limit_nf"], "dB"), number(receiver["limit_nf"] - limit_nf, "dB")])
    edges = " and ".join(f"{edge / 1e9:g}" for edge in receiver["edges"])
    lines = [f"The cascade below puts the amplifier ahead of a filter with {FILTER_LOSS_DB:g} dB of loss and "
             f"{FILTER_NF_DB:g} dB of noise figure and a mixer with {MIXER_NF_DB:g} dB of noise figure, by Friis. "
             f"The amplifier's gain is the least {S21_ROW} and its noise figure the greatest {NF_ROW} over every "
             "corner of the run (extracted core), which may come from different corners. At each band edge "
             f"({edges} GHz) the gain is the least S21 of the sp bench and the noise figure the greatest of the "
             "noise bench at that frequency, again over every corner.", ""]
    lines += table([28, 18, 18, 16, 20],
                   ["Case", "LNA gain (dB)", "LNA NF (dB)", "Cascade NF (dB)", "Added behind the LNA (dB)"], rows)
    return lines


def model_block(run):
    if run.model is None:
        return [f"The model's parameters are {NOT_IN_RUN}: the run folder has no model bench (spec/model).", ""]
    corners = list(run.model)
    names = MODEL_PARAMETERS + sorted({name for values in run.model.values() for name in values
                                       if name not in MODEL_PARAMETERS + MODEL_FIGURES}) + MODEL_FIGURES
    rows = []
    for name in names:
        cells = []
        for corner in corners:
            value = run.model[corner].get(name)
            if value is None:
                cells.append(NOT_MEASURED)
            elif name == "failures":
                cells.append(f"{value:.0f}")
            else:
                cells.append(f"{value:.4g}")
        rows.append([name] + cells)
    lines = ["The model bench writes one parameter file at each corner from that corner's transistor runs, then runs "
             "the model's own bench. Its parameters and figures are below (model_params.txt and command.log of "
             "spec/model/CORNER).", ""]
    lines += table([20] + [12] * len(corners), ["Parameter"] + corners, rows)
    return lines


def substitutions(run):
    definitions = {"run.verdict": f"SIGNOFF {run.report['verdict']}"}
    for spec in run.specs:
        name, unit, figure = spec["name"], spec.get("unit", ""), spec["figure"]
        entries = run.values.get(name, [])
        values = run.corner_values(spec)
        typical = with_unit(number(values[TYPICAL], unit, figure), unit) if TYPICAL in values else NOT_MEASURED
        picked = worst(entries, spec) if entries else None
        definitions[f"{name}.typ"] = typical
        definitions[f"{name}.worst"] = (f"{with_unit(number(picked[1], unit, figure), unit)} at {picked[0]}"
                                        if picked else NOT_MEASURED)

    wake = run.printed[("tran", "wake_ns")]
    slowest = max(wake, key=wake.get)
    definitions["wake.tt"] = f"{wake[TYPICAL]:.1f} ns"
    definitions["wake.slowest"] = f"{wake[slowest]:.1f} ns at {slowest}"

    receiver = run.receiver()
    definitions["cascade.gain"] = f"{number(receiver['gain'][1], 'dB')} dB"
    definitions["cascade.lna_nf"] = f"{number(receiver['nf'][1], 'dB')} dB"
    definitions["cascade.nf"] = f"{number(receiver['cascade'], 'dB')} dB"
    definitions["cascade.limit_nf"] = f"{number(receiver['limit_nf'], 'dB')} dB"
    for label, edge in zip(("low_edge", "high_edge"), EDGES_HZ):
        definitions[f"cascade.{label}_nf"] = f"{number(receiver['edges'][edge]['cascade'], 'dB')} dB"

    for name in ("k_min", "mu_min"):
        corner = min(run.stability, key=lambda key: run.stability[key][name])
        definitions[f"stability.{name}"] = f"{run.stability[corner][name]:.4f} at {corner}"
    corner = max(run.stability, key=lambda key: run.stability[key]["delta_max"])
    definitions["stability.delta_max"] = f"{run.stability[corner]['delta_max']:.4f} at {corner}"
    corner = max(run.stability, key=lambda key: run.stability[key]["s12_max_db"])
    definitions["stability.s12_max"] = f"{run.stability[corner]['s12_max_db']:.2f} dB at {corner}"
    for corner in run.all_corners():
        figures = run.dc.get(corner)
        definitions[f"power.{corner}"] = f"{number(figures['power_mw'], 'mW')} mW" if figures else NOT_IN_RUN
    return [f".. |{name}| replace:: {escape(text)}" for name, text in definitions.items()] + [""]


def render(run, command):
    lines = [
        f".. Generated by {command}",
        f".. from the sign-off run folder {run.folder}.",
        ".. Do not edit: make datasheet writes it again after each sign-off run.",
        "",
    ]
    lines += block("values", substitutions(run))
    lines += block("run", run_block(run))
    lines += block("electrical", electrical_block(run))
    lines += block("mismatch", mismatch_block(run))
    lines += block("other", other_block(run))
    lines += block("stability", stability_block(run))
    lines += block("wake", wake_block(run))
    lines += block("power", power_block(run))
    lines += block("receiver", receiver_block(run))
    lines += block("model", model_block(run))
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Write the datasheet tables of one sign-off run.")
    parser.add_argument("run", nargs="?",
                        help="sign-off run folder (default: the newer run of make test and make sim)")
    parser.add_argument("--config", default=CONFIG, help=f"configuration of that run (default {CONFIG})")
    parser.add_argument("--out", default=OUT, help=f"generated file (default {OUT})")
    parser.add_argument("--dc", help="folder with spec/dc/CORNER/run.log at every corner (default: the run folder)")
    parser.add_argument("--no-dc-corners", action="store_true",
                        help="write corners without a dc run as not in this run")
    parser.add_argument("--no-model", action="store_true", help="write the model table as not in this run")
    arguments = parser.parse_args(argv)

    try:
        found = runs.find(arguments.run)
        print(found.describe())
        if not (found.folder / "report.json").is_file():
            raise DatasheetError(f"{found.folder} has no report.json, so it is a signoff sim run: the datasheet needs "
                                 "the report and every corner of a signoff run such as make test's (RUN=build/signoff/bohvane)")
        run = Run(found.folder, arguments.config, dc_folder=arguments.dc,
                  dc_corners=not arguments.no_dc_corners, model=not arguments.no_model)
        text = render(run, " ".join(["python3", PROGRAM] + [shlex.quote(arg) for arg in argv]))
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(text)
    print(f"datasheet_tables: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

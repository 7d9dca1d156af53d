#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  Model testbench on one set of fitted parameters
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP     = "bohvane_lna_tb"
SOURCES = [os.path.join(ROOT, "model", name) for name in ("bohvane_lna_tb.sv", "bohvane_lna.sv")]
OUTPUTS = ("ramp.dat", "twotone.dat")
POINTS  = "wake_points.txt"

PARAMETERS = ("GAIN_LOW_DB", "GAIN_DB", "GAIN_HIGH_DB", "NF_LOW_DB", "NF_DB", "NF_HIGH_DB",
              "A3", "A5", "KNEE_V", "SPAN_V", "DEAD_NS", "RISE_NS", "ISOLATION_DB")
LINE       = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES   = re.compile(r"^failures = (\d+)$")

BENCH_FAILED = 3


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not finite")
    return value


def read_parameters(path):
    """{NAME: value} of the fitted parameters; blank lines and # comments are skipped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    values = {}
    for index, line in enumerate(lines, start=1):
        where = f"{path}:{index}"
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise RunError(f"{where}: cannot read {line.strip()[:60]!r}, expected NAME = value")
        name, text = match.groups()
        if name not in PARAMETERS:
            raise RunError(f"{where}: unknown parameter {name}")
        if name in values:
            raise RunError(f"{where}: {name} given twice")
        values[name] = number(text, where)

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RunError(f"{path}: missing {', '.join(missing)}")
    return values


def read_points(path):
    """Text of the transistor wake envelope, 'time_ns level_db' a line, and its count."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {getattr(error, 'strerror', None) or error}") from None

    count = 0
    for index, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RunError(f"{path}:{index}: expected 'time_ns level_db', got {line.strip()[:60]!r}")
        if number(fields[0], f"{path}:{index}") < 0:
            raise RunError(f"{path}:{index}: time before the pd release")
        number(fields[1], f"{path}:{index}")
        count += 1
    if count == 0:
        raise RunError(f"{path}: no wake points")
    return text, count


def levels(text, count, option):
    fields = text.split(":")
    if len(fields) != count:
        raise RunError(f"{option} {text!r}: expected {count} numbers separated by colons")
    return [number(field, option) for field in fields]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def overrides(values):
    return [f"-P{TOP}.{name}={value!r}" for name, value in values.items()]


def compile_bench(outdir, values):
    program = os.path.join(outdir, f"{TOP}.vvp")
    command = ["iverilog", "-g2012", "-s", TOP, "-o", program] + overrides(values) + SOURCES
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"iverilog: {error.strerror or error}") from None
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise RunError(f"iverilog failed (exit {done.returncode})")
    return program


def run_bench(outdir, program):
    """Pass the testbench output through and return its lines."""
    for name in OUTPUTS:
        path = os.path.join(outdir, name)
        if os.path.exists(path):
            os.remove(path)

    lines = []
    log_path = os.path.join(outdir, f"{TOP}.log")
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["vvp", "-n", program], cwd=outdir, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)
            for line in process.stdout:
                sys.stdout.write(line)
                sys.stdout.flush()
                log.write(line)
                lines.append(line.rstrip("\n"))
            status = process.wait()
    except OSError as error:
        raise RunError(f"vvp: {error.strerror or error}") from None
    if status != 0:
        raise RunError(f"vvp failed (exit {status}); see {log_path}")
    return lines


def verdict(lines, outdir):
    counts = [int(match.group(1)) for match in map(FAILURES.match, lines) if match]
    verdicts = [line for line in lines if line in ("BENCH PASS", "BENCH FAIL")]
    if len(counts) != 1 or len(verdicts) != 1:
        raise RunError("the testbench printed no single 'failures = N' and BENCH PASS or BENCH FAIL")
    if (counts[0] == 0) != (verdicts[0] == "BENCH PASS"):
        raise RunError(f"failures = {counts[0]} contradicts {verdicts[0]}")

    for name in OUTPUTS:
        path = os.path.join(outdir, name)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise RunError(f"the testbench wrote no {path}")
    return counts[0]


def joined(argv):
    """argv with each level option and its value as one word."""
    # argparse reads a value such as -40:0:1 as an option of its own
    words = []
    for word in argv:
        if words and words[-1] in ("--two-tone", "--ramp"):
            words[-1] += "=" + word
        else:
            words.append(word)
    return words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py",
                                     description="compile and run the model testbench in Icarus")
    parser.add_argument("params", help="text file of NAME = value lines")
    parser.add_argument("outdir", help="folder for the compiled bench, its log, ramp.dat and twotone.dat")
    parser.add_argument("--two-tone", metavar="START:STOP:STEP",
                        help="two-tone levels in dBm per tone (bench default -40:-30:5)")
    parser.add_argument("--ramp", metavar="START:STOP",
                        help="compression ramp in dBm available (bench default -40:-8)")
    parser.add_argument("--wake", metavar="FILE",
                        help="transistor wake envelope to check the model against, 'time_ns level_db' lines")
    args = parser.parse_args(joined(sys.argv[1:] if argv is None else argv))

    try:
        values = read_parameters(args.params)
        if args.two_tone:
            start, stop, step = levels(args.two_tone, 3, "--two-tone")
            if step <= 0 or stop < start:
                raise RunError("--two-tone needs a positive step and STOP at or above START")
            values.update(TWO_TONE_START_DBM=start, TWO_TONE_STOP_DBM=stop, TWO_TONE_STEP_DB=step)
        if args.ramp:
            start, stop = levels(args.ramp, 2, "--ramp")
            if stop <= start:
                raise RunError("--ramp needs STOP above START")
            values.update(RAMP_START_DBM=start, RAMP_STOP_DBM=stop)

        os.makedirs(args.outdir, exist_ok=True)
        outdir = os.path.abspath(args.outdir)
        points = os.path.join(outdir, POINTS)
        if os.path.exists(points):
            os.remove(points)
        if args.wake:
            text, count = read_points(args.wake)
            with open(points, "w") as handle:
                handle.write(text)
            values["WAKE_POINTS"] = count
        program = compile_bench(outdir, values)
        failures = verdict(run_bench(outdir, program), outdir)
    except RunError as error:
        print(f"run.py: error: {error}", file=sys.stderr)
        return 1

    # a bench that ran and failed checks has its figures, so it has its own status
    if failures:
        print(f"run.py: {failures} testbench checks failed", file=sys.stderr)
        return BENCH_FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())

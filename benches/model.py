#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  Model parameters at one corner, then the model's own testbench
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from collections import namedtuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import board  # noqa: E402
import p1db as p1db_bench  # noqa: E402
from measure import MeasureError, model_fit, noise, p1db, tone, tran, twotone, wrdata  # noqa: E402

F0        = 5.5e9
PERIOD_NS = 1e9 / F0
STEPS     = 32

# Band edges and centre. lin 32 from 5.15 to 5.925 GHz steps exactly 25 MHz,
# so its 15th point is 5.5 GHz.
BAND        = (5.15e9, 5.5e9, 5.925e9)
BAND_POINTS = 32
BAND_INDEX  = (0, 14, 31)

# Extracted core with the lumped coils. The three tones are fitted together
# by least squares, since whole periods of all three take 40 ns.
SMALL_DBM     = -40.0
SMALL_STOP_NS = 10.0
SMALL_WINDOW  = (4e-9, 10e-9)

# Schematic transistors with extracted wiring capacitance, as p1db. The pd
# release on the extracted core took 77 s at tt against 8 s here, and woke
# 1.48 ns sooner (69.27 against 70.75 ns) with the same isolation.
WAKE_DBM       = -30.0
RELEASE_NS     = 10.0
WAKE_STOP_NS   = 170.0
OFF_WINDOW     = (4e-9, 10e-9)
SETTLED_WINDOW = (150e-9, 170e-9)

# envelope check instants: shares of the transistors' wake time, then of the
# fitted dead time
WAKE_SHARES = (0.25, 0.5, 0.75, 1.0)
DEAD_SHARES = (0.5, 0.9)

# Transistor two-tone against the model's at one level. Gear and the ramp's
# step put IM3 0.3 to 0.6 dB off; the trapezoidal rule at 64 points a period
# lands within 0.08 dB of a run at reltol 1e-6.
TONES_DBM     = -30.0
TONES_STEPS   = 64
TONES_SETTLE  = 20e-9
TONES_HOLD    = 200e-9

# The ramp runs on the trapezoidal rule. Gear at 32 points a period put the
# transistors' P1dB 0.17 dB high at tt.
RAMP_START_DBM = -40.0
RAMP_STOP_DBM  = -8.0
RAMP_SETTLE_NS = p1db_bench.SETTLE_NS
RAMP_CYCLES    = p1db_bench.CYCLES
RAMP_RATE      = p1db_bench.DB_PER_WIN / (p1db_bench.CYCLES * PERIOD_NS)
RAMP_STOP_NS   = RAMP_SETTLE_NS + (RAMP_STOP_DBM - RAMP_START_DBM) / RAMP_RATE

# Two tones from -60 dBm a tone, where IM3 rises 3 dB a dB at every corner,
# also with stage 2 at half current. The figure comes from the lowest pair of
# levels that holds that slope, and the -30 dBm level meets the transistors.
# Steps of 10 dB keep the testbench's held levels, 1.5 s of CPU each, to four.
TWO_TONE = "-60:-30:10"

PARAMETERS = ["GAIN_LOW_DB", "GAIN_DB", "GAIN_HIGH_DB", "NF_LOW_DB", "NF_DB", "NF_HIGH_DB",
              "A3", "A5", "KNEE_V", "SPAN_V", "DEAD_NS", "RISE_NS", "ISOLATION_DB"]

FORMATS = {
    "iip3_dbm":           "{:.4f}",
    "s21_error_db":       "{:.4f}",
    "edge_error_db":      "{:.4f}",
    "p1db_error_db":      "{:.4f}",
    "failures":           "{:.0f}",
    "s21_db":             "{:.4f}",
    "s21_low_db":         "{:.4f}",
    "s21_high_db":        "{:.4f}",
    "model_gain_db":      "{:.4f}",
    "model_gain_low_db":  "{:.4f}",
    "model_gain_high_db": "{:.4f}",
    "model_ip1db_dbm":    "{:.4f}",
    "ip1db_dbm":          "{:.4f}",
    "iip3_error_db":      "{:.4f}",
    "tones_iip3_dbm":     "{:.4f}",
    "transistor_wake_ns": "{:.3f}",
}


def fail(message):
    sys.exit(f"model: {message}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

WRITE = """set wr_singlescale
set wr_vecnames
option numdgt=12"""


def extracted(title, header, netlist):
    includes = [header, netlist] + [os.path.join(ROOT, name) for name in p1db_bench.TOP]
    return [f"* {title}"] + [f".include {name}" for name in includes]


def schematic(title, header, wiring):
    names = [p1db_bench.CORE] + p1db_bench.BLOCKS + p1db_bench.TOP
    includes = [header] + [os.path.join(ROOT, name) for name in names]
    return [f"* {title}"] + [f".include {name}" for name in includes] + [""] + wiring


def sweep():
    return f"lin {BAND_POINTS} {BAND[0]:g} {BAND[-1]:g}"


def sp_deck(header, netlist, vdd):
    return "\n".join(extracted("model: S21 across the band", header, netlist) + [
        board.supplies(vdd), board.PADS,
        "vp1   rfin  0 dc 0 ac 1 portnum 1 z0 50",
        "vp2   rfout 0 dc 0 ac 0 portnum 2 z0 50",
        ".control", f"sp {sweep()}", WRITE, "wrdata sp.dat s_2_1", ".endc", ".end", ""])


def noise_deck(header, netlist, vdd):
    # noiseless source, the 290 K source term added by measure/noise.py
    return "\n".join(extracted("model: NF across the band", header, netlist) + [
        board.supplies(vdd), board.PADS,
        "vs    vs    0     dc 0 ac 1",
        "rs    vs    rfin  50 noisy=0",
        "rl    rfout 0     50 noisy=0",
        ".control", f"noise v(rfout) vs {sweep()}", "setplot noise1", WRITE,
        "wrdata noise.dat inoise_spectrum", ".endc", ".end", ""])


def source_lines(voltage):
    return [f"bvs   vs    0     v = {voltage}", "rs    vs    rfin  50", "rl    rfout 0     50"]


def sine(frequency):
    return f"sin(6.283185307*{frequency:g}*time)"


def small_deck(header, netlist, vdd):
    step = PERIOD_NS / STEPS
    tones = "+".join(sine(frequency) for frequency in BAND)
    source = f"{p1db_bench.amplitude(SMALL_DBM)}*min(time*1e9,1)*({tones})"
    return "\n".join(extracted("model: small-signal gain at the band edges and centre", header, netlist) + [
        board.supplies(vdd), board.PADS] + source_lines(source) + [
        ".control", "save v(vs) v(rfout)", f"tran {step:.6f}n {SMALL_STOP_NS}n 0 {step:.6f}n",
        "linearize", WRITE, "wrdata small.dat v(vs) v(rfout)", ".endc", ".end", ""])


def wake_deck(header, wiring, vdd):
    step = PERIOD_NS / 20
    pd = f"pwl(0 {vdd} {RELEASE_NS}n {vdd} {RELEASE_NS + 0.1}n 0)"
    source = f"{p1db_bench.amplitude(WAKE_DBM)}*min(time*1e9,1)*{sine(F0)}"
    return "\n".join(schematic("model: pd release", header, wiring) + [
        board.supplies(vdd, pd), board.PADS] + source_lines(source) + [
        ".options method=gear",
        ".control", "save v(vs) v(rfout) v(pd)", f"tran {step:.6f}n {WAKE_STOP_NS}n 0 {step:.6f}n",
        WRITE, "wrdata wake.dat v(vs) v(rfout) v(pd)", ".endc", ".end", ""])


def tones_deck(header, wiring, vdd):
    step = PERIOD_NS / TONES_STEPS
    stop = (TONES_SETTLE + TONES_HOLD) * 1e9
    source = f"{p1db_bench.amplitude(TONES_DBM)}*min(time*1e9,1)*({sine(twotone.F1)}+{sine(twotone.F2)})"
    return "\n".join(schematic("model: two tones on the transistors", header, wiring) + [
        board.supplies(vdd), board.PADS] + source_lines(source) + [
        ".options method=trap",
        ".control", "save v(vs) v(rfout)", f"tran {step:.9f}n {stop:g}n 0 {step:.9f}n",
        WRITE, "wrdata tones.dat v(vs) v(rfout)", ".endc", ".end", ""])


def ramp_deck(header, wiring, vdd):
    source = p1db_bench.amplitude(f"{RAMP_START_DBM}+{RAMP_RATE}*max(time*1e9-{RAMP_SETTLE_NS},0)")
    return p1db_bench.deck("model: compression ramp", header, wiring, vdd, source,
                           RAMP_STOP_NS, "ramp.dat", options=p1db_bench.RAMP_OPTIONS)


# ------------------------------------------------------------------------------
# Transistor figures
# ------------------------------------------------------------------------------

def band_points(path, frequency, values):
    """Values at the band's low edge, centre and high edge of a lin 32 sweep."""
    if frequency.size != BAND_POINTS:
        raise MeasureError(f"{path}: {frequency.size} frequencies, expected {BAND_POINTS}")
    picked = []
    for index, expected in zip(BAND_INDEX, BAND):
        if abs(frequency[index] - expected) > 1e-6 * expected:
            raise MeasureError(f"{path}: point {index} lies at {frequency[index]:g} Hz, not {expected:g} Hz")
        picked.append(values[index])
    return picked


def s21_db(path):
    """S21 in dB at 5.15, 5.5 and 5.925 GHz."""
    frequency, vectors = wrdata.read(path, scale="frequency")
    s21 = wrdata.column(vectors, "s_2_1", complex_=True)
    return [float(20 * np.log10(abs(value))) for value in band_points(path, frequency, s21)]


def nf_db(path):
    """NF in dB at 5.15, 5.5 and 5.925 GHz."""
    frequency, vectors = wrdata.read(path, scale="frequency")
    density = band_points(path, frequency, wrdata.column(vectors, "inoise_spectrum"))
    if not all(value > 0 for value in density):
        raise MeasureError(f"{path}: a noise density at the band points is not positive")
    return [float(10 * np.log10(noise.noise_factor(value))) for value in density]


def window_gain(time, vs, vout, span):
    instants = tone.grid(time, span[0], F0, tone.periods_in(*span, F0))
    vs1 = tone.fundamental(instants, np.interp(instants, time, vs), F0)
    vout1 = tone.fundamental(instants, np.interp(instants, time, vout), F0)
    return float(20 * np.log10(2 * abs(vout1) / abs(vs1)))


def tone_amplitudes(time, values, frequencies):
    """Complex amplitude of each frequency, fitted together with a dc term."""
    phase = 2 * np.pi * np.outer(time, frequencies)
    columns = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(columns, values, rcond=None)
    count = len(frequencies)
    return solution[1:count + 1] - 1j * solution[count + 1:]


def small_gain_db(path):
    """Gain in dB at 5.15, 5.5 and 5.925 GHz from the three-tone transient."""
    time, vectors = wrdata.read(path, scale="time")
    inside = (time >= SMALL_WINDOW[0]) & (time <= SMALL_WINDOW[1] * (1 + tone.SLACK))
    if time[-1] < SMALL_WINDOW[1] * (1 - tone.SLACK) or np.count_nonzero(inside) < 16 * len(BAND):
        raise MeasureError(f"{path}: data ends at {time[-1] * 1e9:g} ns, before the small-signal window")
    vs = tone_amplitudes(time[inside], wrdata.column(vectors, "v(vs)")[inside], BAND)
    vout = tone_amplitudes(time[inside], wrdata.column(vectors, "v(rfout)")[inside], BAND)
    return [float(20 * np.log10(2 * abs(out) / abs(source))) for out, source in zip(vout, vs)]


Wake = namedtuple("Wake", "wake_ns isolation_db dead_ns rise_ns fit_rms_db points")


def wake_figures(path):
    """Wake time, gain with pd high, the fitted dead and rise times, and check points."""
    time, vectors = wrdata.read(path, scale="time")
    vs, vout, pd = (wrdata.column(vectors, name) for name in ("v(vs)", "v(rfout)", "v(pd)"))
    off = window_gain(time, vs, vout, OFF_WINDOW)

    instants = tone.grid(time, SETTLED_WINDOW[0], F0, tone.periods_in(*SETTLED_WINDOW, F0))
    settled = abs(tone.fundamental(instants, np.interp(instants, time, vout), F0))
    level = (pd.max() + pd.min()) / 2
    edge = tran.falling_edge(time, pd, OFF_WINDOW[1] - 1e-9, level)
    wake = tran.wake_time(time, vout, edge, SETTLED_WINDOW[1], settled, F0)
    if edge + wake > SETTLED_WINDOW[0]:
        raise MeasureError(f"rfout settles {wake * 1e9:.4g} ns after the pd edge, inside the "
                           f"settled window")

    # one-period envelope after the edge, relative to the on gain
    start = edge - 0.5 / F0
    instants = tone.grid(time, start, F0, tone.periods_in(start, SETTLED_WINDOW[1], F0))
    per_period = instants.size // tone.periods_in(start, SETTLED_WINDOW[1], F0)
    envelope = tone.envelope(np.interp(instants, time, vout), per_period)
    centres = (instants[:envelope.size] + (per_period - 1) / (2 * F0 * per_period) - edge) * 1e9
    level_db = 20 * np.log10(np.maximum(envelope, 1e-30) / settled)
    leak_db = off - window_gain(time, vs, vout, SETTLED_WINDOW)
    after = centres >= 0
    dead, rise, rms = model_fit.fit_wake(centres[after], level_db[after], leak_db)

    instants_ns = [share * wake * 1e9 for share in WAKE_SHARES] + [share * dead for share in DEAD_SHARES]
    points = [(instant, float(np.interp(instant, centres, level_db))) for instant in instants_ns]
    return Wake(wake * 1e9, off, dead, rise, rms, points)


def write_points(path, points):
    with open(path, "w") as handle:
        handle.write("# transistor envelope after the pd edge, written by benches/model.py\n"
                     "# time_ns  level_db (relative to the on gain)\n")
        handle.writelines(f"{instant:10.4f} {level:10.4f}\n" for instant, level in points)


def tones_level(path):
    """IIP3 of the transistors' two tones, on whole periods after the settling time."""
    time, vectors = wrdata.read(path, scale="time")
    step = 1 / (F0 * TONES_STEPS)
    count = int(round(TONES_HOLD / step))
    instants = TONES_SETTLE + np.arange(count) * step
    if instants[-1] > time[-1] * (1 + tone.SLACK):
        raise MeasureError(f"{path}: data ends at {time[-1] * 1e9:g} ns, before the two-tone window")
    vs = np.interp(instants, time, wrdata.column(vectors, "v(vs)"))
    vout = np.interp(instants, time, wrdata.column(vectors, "v(rfout)"))
    return twotone.level_figures(instants, vs / 2, vout)


def model_level(rows, level):
    for row in rows:
        if abs(row.level_dbm - level) < 1e-6:
            return row
    raise MeasureError(f"the model's two-tone record has no level at {level:g} dBm")


def ramp_curve(path, vs_name="v(vs)", vout_name="v(rfout)"):
    """Input power and gain a window, then P1dB and small-signal gain."""
    time, vectors = wrdata.read(path, scale="time")
    vs1, vout1 = p1db.window_fundamentals(time, wrdata.column(vectors, vs_name),
                                          wrdata.column(vectors, vout_name),
                                          RAMP_SETTLE_NS * 1e-9, F0, RAMP_CYCLES)
    pin, pout = p1db.powers_dbm(vs1, vout1)
    ip1db, gain_ss, _ = p1db.compression(pin, pout - pin)
    return pin, pout - pin, ip1db, gain_ss


# ------------------------------------------------------------------------------
# Model testbench
# ------------------------------------------------------------------------------

SOURCES = [
    "GAIN_*_DB from a transient of three -40 dBm tones and NF_*_DB from .noise, extracted core",
    "LOW at 5.15 GHz, no suffix at 5.5 GHz, HIGH at 5.925 GHz",
    "DEAD_NS, RISE_NS and ISOLATION_DB from a pd release, schematic transistors with extracted wiring",
    "A3, A5, KNEE_V and SPAN_V fitted to the compression ramp, schematic transistors with extracted wiring",
]


def edge_error(found, s21_low, s21_high):
    """Worse of the two band edges, model gain against the extracted S21."""
    return max(abs(found["model_gain_low_db"] - s21_low), abs(found["model_gain_high_db"] - s21_high))


def write_parameters(path, values):
    width = max(len(name) for name in PARAMETERS)
    with open(path, "w") as handle:
        handle.write("# model parameters at this corner, written by benches/model.py\n")
        handle.writelines(f"# {line}\n" for line in SOURCES)
        for name in PARAMETERS:
            handle.write(f"{name:<{width}} = {values[name]:.9g}\n")


def run_testbench(params, points, out_dir):
    os.makedirs(out_dir, exist_ok=True)
    command = [sys.executable, os.path.join(ROOT, "model/run.py"), params, out_dir,
               "--two-tone", TWO_TONE, "--wake", points]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(out_dir, "run.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    # exit 3 is a testbench that ran and failed checks, which the figures carry
    if result.returncode not in (0, 3):
        fail(f"the model testbench could not run (exit {result.returncode}); see {out_dir}/run.log")

    found = {}
    for name in ("model_gain_db", "model_gain_low_db", "model_gain_high_db", "failures",
                 "wake_points_checked"):
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
        if not match:
            fail(f"the model testbench printed no {name}; see {out_dir}/run.log")
        found[name] = float(match.group(1))
    verdicts = re.findall(r"^BENCH (PASS|FAIL)\s*$", result.stdout, re.MULTILINE)
    if len(verdicts) != 1:
        fail(f"the model testbench printed {len(verdicts)} verdicts; see {out_dir}/run.log")
    if (verdicts[0] == "PASS") != (found["failures"] == 0):
        fail(f"BENCH {verdicts[0]} with {found['failures']:.0f} failures; see {out_dir}/run.log")
    if found["wake_points_checked"] != len(WAKE_SHARES) + len(DEAD_SHARES):
        fail(f"the model testbench checked {found['wake_points_checked']:.0f} wake points, not "
             f"{len(WAKE_SHARES) + len(DEAD_SHARES)}; see {out_dir}/run.log")
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = os.environ["SIGNOFF_VDD"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        with open(netlist) as handle:
            capacitors = p1db_bench.wiring_capacitors(
                handle.read(), p1db_bench.node_map(p1db_bench.schematic_blocks()), netlist)
    except (OSError, MeasureError) as error:
        fail(error)
    wiring = p1db_bench.wiring_lines(capacitors, netlist)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(p1db_bench.spiceinit(pdk_root))

    # transistor runs
    runs = {}
    for name, text in (("sp", sp_deck(header, netlist, vdd)),
                       ("noise", noise_deck(header, netlist, vdd)),
                       ("small", small_deck(header, netlist, vdd)),
                       ("wake", wake_deck(header, wiring, vdd)),
                       ("ramp", ramp_deck(header, wiring, vdd)),
                       ("tones", tones_deck(header, wiring, vdd))):
        runs[name] = p1db_bench.simulate(run_dir, name, text)

    try:
        s21_low, s21, s21_high = s21_db(runs["sp"])
        values = dict(zip(("GAIN_LOW_DB", "GAIN_DB", "GAIN_HIGH_DB"), small_gain_db(runs["small"])))
        values.update(zip(("NF_LOW_DB", "NF_DB", "NF_HIGH_DB"), nf_db(runs["noise"])))
        wake = wake_figures(runs["wake"])
        values.update(DEAD_NS=wake.dead_ns, RISE_NS=wake.rise_ns, ISOLATION_DB=wake.isolation_db)

        # compression curve and fit
        pin, gain, ip1db, gain_ss = ramp_curve(runs["ramp"])
        a3, a5 = model_fit.fit_polynomial(pin, gain, gain_ss, ip1db)
        knee, span, fit_rms = model_fit.fit_limiting(pin, gain, gain_ss, ip1db, a3, a5)
        values.update(A3=a3, A5=a5, KNEE_V=knee, SPAN_V=span)
    except MeasureError as error:
        fail(error)

    params = os.path.join(run_dir, "model_params.txt")
    points = os.path.join(run_dir, "wake_points.txt")
    write_parameters(params, values)
    write_points(points, wake.points)
    print("model parameters from the transistors at this corner")
    for name in PARAMETERS:
        print(f"  {name:<13} {values[name]:.6g}")
    print(f"  limiter fit rms {fit_rms:.4f} dB over {ip1db - model_fit.FIT_HIGH_DB:.2f} to "
          f"{pin[-1]:.2f} dBm; cubic-term IIP3 {model_fit.iip3_from_a3(a3):.2f} dBm")
    print(f"  wake rise fit rms {wake.fit_rms_db:.3f} dB above {model_fit.NEAR_DB:g} dB; "
          f"transistor envelope after the pd edge:")
    for instant, level in wake.points:
        print(f"    {instant:8.3f} ns  {level:8.2f} dB")

    # the model's own runs
    found = run_testbench(params, points, os.path.join(run_dir, "model"))
    try:
        _, _, model_ip1db, _ = ramp_curve(os.path.join(run_dir, "model", "ramp.dat"))
        rows = twotone.read(os.path.join(run_dir, "model", "twotone.dat"))
        iip3 = twotone.intercept(rows)
        tones = tones_level(runs["tones"])
        model_tones = model_level(rows, TONES_DBM)
    except MeasureError as error:
        fail(error)

    print("model two tones at 5.495 and 5.505 GHz")
    print("  level dBm  output dBm  IM3 dBm    IIP3 dBm")
    for row in rows:
        print(f"  {row.level_dbm:9.2f}  {row.fund_dbm:10.4f}  {row.im3_dbm:9.4f}  {row.iip3_dbm:8.4f}")
    print(f"transistors at {tones.pin_dbm:.2f} dBm a tone: output {tones.fund_dbm:.4f} dBm, "
          f"IM3 {tones.im3_dbm:.4f} dBm")

    figures = {
        "iip3_dbm":           iip3,
        "s21_error_db":       abs(found["model_gain_db"] - s21),
        "edge_error_db":      edge_error(found, s21_low, s21_high),
        "p1db_error_db":      abs(model_ip1db - ip1db),
        "failures":           found["failures"],
        "s21_db":             s21,
        "s21_low_db":         s21_low,
        "s21_high_db":        s21_high,
        "model_gain_db":      found["model_gain_db"],
        "model_gain_low_db":  found["model_gain_low_db"],
        "model_gain_high_db": found["model_gain_high_db"],
        "model_ip1db_dbm":    model_ip1db,
        "ip1db_dbm":          ip1db,
        "iip3_error_db":      abs(model_tones.iip3_dbm - tones.iip3_dbm),
        "tones_iip3_dbm":     tones.iip3_dbm,
        "transistor_wake_ns": wake.wake_ns,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
    print("\n".join(f"{name} = {FORMATS[name].format(value)}" for name, value in figures.items()))


if __name__ == "__main__":
    main()

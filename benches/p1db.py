#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# p1db.py  Single-tone compression on the schematic core
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import board  # noqa: E402
from measure import MeasureError, overdrive, p1db, report, spice  # noqa: E402

# Schematic transistors with extracted wiring capacitance. The core's
# schematic files are included here, and its capacitors come from the
# extracted core that signoff hands over as $SIGNOFF_NETLIST.
CORE      = "cells/lna_core.spice"
BLOCKS    = ["cells/lna_stage1.spice", "cells/lna_stage2.spice", "cells/lna_bias.spice",
             "cells/lna_decap.spice"]
TOP       = ["cells/coil.spice", "cells/lna.spice"]
CORE_NAME = "lna_core"

# core ports that are bench nets; the others are nets of the lna top
BENCH_NETS   = {"rfout": "rfout", "vcc": "vcc", "vss": "die", "iref": "iref", "pd": "pd"}
TOP_PATH     = "xdut."
CORE_PATH    = "xdut.xcore."
FLOAT_PREFIX = "float_"

# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
# A slow ramp, 0.25 dB a window of six periods, keeps the bias network
# settled, so one transient stands in for a stepped power sweep.
F0         = 5.5e9
SETTLE_NS  = 10.0
START_DBM  = -40.0
STOP_DBM   = -8.0
CYCLES     = 6
DB_PER_WIN = 0.25
STEPS      = 32

PERIOD_NS = 1e9 / F0
RATE      = DB_PER_WIN / (CYCLES * PERIOD_NS)
STOP_NS   = SETTLE_NS + (STOP_DBM - START_DBM) / RATE

# ------------------------------------------------------------------------------
# Held tones
# ------------------------------------------------------------------------------
# One run a level, from the operating point with a 2 ns soft start. The bias
# settles within about 30 ns at ss_cold, so 80 ns holds with room; the last
# two 10 ns windows must agree or the run fails.
HELD_LEVELS = [-36.0] + [float(level) for level in range(-21, -10)]
HOLD_NS     = 80.0
RISE_NS     = 2.0
WINDOW_NS   = 10.0

# ------------------------------------------------------------------------------
# Overdrive
# ------------------------------------------------------------------------------
# The held tones continued to +5 dBm, one run a level, so a stall costs that
# level and never the sweep. A level that stalls runs again with the next
# setting, and its compression is taken against the reference tone run with
# the same setting. The first setting is that of the held tones above. Gear
# is already at second order in ngspice, so maxord=2 changes nothing.
OVERDRIVE_LEVELS = HELD_LEVELS + [float(level) for level in range(-10, 6)]
SETTINGS         = [("gear",               "method=gear",             1),
                    ("gear-step4",         "method=gear",             4),
                    ("gear-step4-reltol3", "method=gear reltol=1e-3", 4)]


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def spice_lines(text):
    """Logical lines, lower case, with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuits(text, where):
    """{name: (ports, [(line number, fields)])}, and the element lines outside any."""
    found, outside, current = {}, [], None
    for number, line in spice_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None or len(fields) < 2:
                raise MeasureError(f"{where}:{number}: misplaced .subckt")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            found[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise MeasureError(f"{where}:{number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append((number, fields))
        elif not fields[0].startswith("."):
            outside.append((number, fields))
    if current is not None:
        raise MeasureError(f"{where}: subcircuit {current} has no .ends")
    return found, outside


NET_COUNT = {"m": 4, "q": 3, "j": 3}


def element_nets(fields):
    """Nets of an element line, and the model or subcircuit of an instance."""
    if fields[0].startswith("x"):
        positional = [field for field in fields[1:] if "=" not in field]
        return positional[:-1], positional[-1]
    return fields[1:1 + NET_COUNT.get(fields[0][0], 2)], None


# ------------------------------------------------------------------------------
# Flat names to schematic nodes
# ------------------------------------------------------------------------------
# The extracted core is flat with the schematic's net names, an inner net x1/n
# becoming x1_n. Each is looked up among the schematic's own nets, so a name
# that the schematic lacks is refused, never guessed.

def schematic_blocks():
    blocks = {}
    for name in [CORE] + BLOCKS:
        with open(os.path.join(ROOT, name)) as handle:
            found, _ = subcircuits(handle.read(), name)
        blocks.update(found)
    return blocks


def node_map(blocks):
    """{flat net name: ngspice node of the bench deck} for the schematic core."""
    ports, lines = blocks[CORE_NAME]
    mapping = {port: BENCH_NETS.get(port, TOP_PATH + port) for port in ports}

    def walk(name, flat, path, outer):
        inner_ports, inner_lines = blocks[name]
        local = dict(zip(inner_ports, outer))
        for _, fields in inner_lines:
            nets, model = element_nets(fields)
            for net in nets:
                if net not in local:
                    local[net] = path + net
                    mapping[flat + net] = path + net
            if model in blocks:
                walk(model, f"{flat}{fields[0]}_", f"{path}{fields[0]}.", [local[net] for net in nets])

    walk(CORE_NAME, "", CORE_PATH, [mapping[port] for port in ports])
    return mapping


# ------------------------------------------------------------------------------
# Wiring capacitance from $SIGNOFF_NETLIST
# ------------------------------------------------------------------------------

def farads(text):
    return spice.value(text, unit="f")


def wiring_capacitors(text, mapping, where="netlist"):
    """[(name, node, node, farads)] of the core's capacitors, mapped to bench nodes."""
    found, outside = subcircuits(text, where)
    if CORE_NAME not in found:
        raise MeasureError(f"{where}: no subcircuit {CORE_NAME}")
    ports, lines = found[CORE_NAME]
    expected = schematic_blocks()[CORE_NAME][0]
    if ports != expected:
        raise MeasureError(f"{where}: {CORE_NAME} ports {' '.join(ports)}, "
                           f"schematic has {' '.join(expected)}")

    # capacitors elsewhere would be lost, so they are refused
    for name, (_, others) in found.items():
        for number, fields in others:
            if name != CORE_NAME and fields[0].startswith("c"):
                raise MeasureError(f"{where}:{number}: capacitor {fields[0]} inside {name}, "
                                   f"not at the core level")
    for number, fields in outside:
        if fields[0].startswith("c"):
            raise MeasureError(f"{where}:{number}: capacitor {fields[0]} outside {CORE_NAME}")

    # Magic gives each resistor body a net of its own, held by a 1e15 ohm
    # Rfloat to ground; such a net keeps its own floating node here
    mapping = dict(mapping)
    for number, fields in lines:
        if fields[0].startswith("rfloat") and len(fields) == 4 and fields[2] == "0":
            mapping.setdefault(fields[1], FLOAT_PREFIX + fields[1])

    capacitors = []
    for number, fields in lines:
        if not fields[0][0].isalpha() or len(fields) < 3:
            raise MeasureError(f"{where}:{number}: cannot read line {' '.join(fields)!r}")
        if not fields[0].startswith("c"):
            continue
        value = farads(fields[3]) if len(fields) == 4 else None
        if value is None or value < 0:
            raise MeasureError(f"{where}:{number}: cannot read capacitor {' '.join(fields)!r}")
        nodes = []
        for net in fields[1:3]:
            if net not in mapping:
                raise MeasureError(f"{where}:{number}: capacitor {fields[0]} on net {net}, "
                                   f"which the schematic does not have")
            nodes.append(mapping[net])
        capacitors.append((fields[0], *nodes, value))

    if not capacitors:
        raise MeasureError(f"{where}: {CORE_NAME} holds no capacitors; an extracted core "
                           f"without wiring capacitance is refused")
    return capacitors


def wiring_lines(capacitors, netlist):
    lines = [f"cwire{index} {first} {second} {value:.6g}"
             for index, (_, first, second, value) in enumerate(capacitors)]
    floating = sorted({node for _, first, second, _ in capacitors for node in (first, second)
                       if node.startswith(FLOAT_PREFIX)})
    lines += [f"rfloat{index} {node} 0 1e15" for index, node in enumerate(floating)]
    total = sum(value for *_, value in capacitors)
    return [f"* schematic transistors with extracted wiring capacitance from {netlist}",
            f"* {len(capacitors)} capacitors, {total * 1e15:.4g} fF in all"] + lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, header, wiring, vdd, source, stop_ns, data, uniform=True,
         options="method=gear", max_step=None):
    includes = [header] + [os.path.join(ROOT, name) for name in [CORE] + BLOCKS + TOP]
    step = PERIOD_NS / STEPS
    max_step = max_step or step
    resample = "linearize" if uniform else "* the simulator's own points"
    return "\n".join([f"* {title}"] + [f".include {name}" for name in includes] + [""]
                     + wiring + ["", f"""
{board.supplies(vdd)}
bvs   vs   0    v = {source}*sin(6.283185307*{F0}*time)
rs    vs   rfin 50
{board.PADS}
rl    rfout 0   50

* Held tones past compression stall in Q1 at the hot fast corners with
* "timestep too small" on the trapezoidal rule; gear integrates through them.
.options {options}

.control
save v(vs) v(rfout) v(xdut.xcore.xs1.cq) v(xdut.e1) v(xdut.xcore.xs2.cq2) v(xdut.xcore.xs2.e2)
tran {step:.6f}n {stop_ns:.3f}n 0 {max_step:.6f}n
{resample}
let vce1 = v(xdut.xcore.xs1.cq) - v(xdut.e1)
let vce2 = v(xdut.xcore.xs2.cq2) - v(xdut.xcore.xs2.e2)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {data} v(vs) v(rfout) vce1 vce2
.endc
.end
"""])


def amplitude(level_dbm):
    # available power P dBm from 50 ohm needs an open-circuit amplitude of
    # sqrt(8 * 50 * 1 mW) * 10^(P/20)
    return f"0.632456*exp(0.115129*({level_dbm}))"


def ramp_source():
    return amplitude(f"{START_DBM}+{RATE}*max(time*1e9-{SETTLE_NS},0)")


def held_source(level_dbm):
    return f"{amplitude(level_dbm)}*min(time*1e9/{RISE_NS},1)"


def spiceinit(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def bench_name():
    # the model bench runs its decks through here too
    return os.path.splitext(os.path.basename(sys.argv[0]))[0] or "p1db"


def run_deck(run_dir, name, text):
    """Write and run one deck; return ngspice's exit status, the data path and the log path."""
    with open(os.path.join(run_dir, f"{name}.sp"), "w") as handle:
        handle.write(text)
    data = os.path.join(run_dir, f"{name}.dat")
    if os.path.exists(data):
        os.remove(data)

    log_path = os.path.join(run_dir, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    return status, data, log_path


def simulate(run_dir, name, text):
    """Run one deck; ngspice exits 0 after a failed control line, so the data file is the test."""
    status, data, log_path = run_deck(run_dir, name, text)
    if status != 0 or not os.path.exists(data):
        sys.exit(f"{bench_name()}: ngspice failed (exit {status}); see {log_path}")
    with open(log_path) as log:
        errors = [line for line in log if line.lower().startswith("error")]
    if errors:
        sys.exit(f"{bench_name()}: ngspice reported: {errors[0].strip()}")
    return data


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The ramp ends at -8 dBm, short of where the trapezoidal rule stalls, and
# Gear's damping read P1dB 0.17 dB high at tt against a run at reltol 1e-6.
RAMP_OPTIONS = "method=trap"


def run_ramp(run_dir, header, wiring, vdd):
    text = deck("p1db ramp", header, wiring, vdd, ramp_source(), STOP_NS, "p1db.dat",
                options=RAMP_OPTIONS)
    data = simulate(run_dir, "p1db", text)
    command = [sys.executable, os.path.join(ROOT, "measure/p1db.py"), data,
               "--start", str(SETTLE_NS), "--cycles", str(CYCLES),
               "--vce", "vce1", "vce2"]
    return subprocess.run(command).returncode


def run_held(run_dir, header, wiring, vdd):
    runs = []
    for index, level in enumerate(HELD_LEVELS):
        name = f"held{index}"
        text = deck(f"p1db held tone at {level:g} dBm", header, wiring, vdd,
                    held_source(level), HOLD_NS, f"{name}.dat", uniform=False)
        runs.append(simulate(run_dir, name, text))

    windows = [(HOLD_NS - 2 * WINDOW_NS) * 1e-9, (HOLD_NS - WINDOW_NS) * 1e-9, HOLD_NS * 1e-9]
    try:
        table, figures = p1db.measure_held(runs, windows, vce=("vce1", "vce2"))
    except MeasureError as error:
        print(f"p1db: error: {error}", file=sys.stderr)
        return 1

    # a table, not 'name = number' lines, so none of it is taken as a figure
    print("held tones at 5.5 GHz, gain from the last window")
    print("  input dBm  gain dB  compression dB  drift dB")
    for row in table:
        print(f"  {row.pin_dbm:9.3f}  {row.gain_db:7.4f}  {row.compression_db:14.4f}  {row.drift_db:8.4f}")
    return report.run("p1db", lambda: figures, p1db.FORMATS)


def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def attempt(run_dir, name, text, windows):
    """One held tone: its Tone, or the reason it has none."""
    status, data, log_path = run_deck(run_dir, name, text)
    with open(log_path, errors="replace") as log:
        reason = overdrive.stall_reason(log.read())
    if reason is None and status != 0:
        reason = f"ngspice exit {status}"
    if reason is None and not os.path.exists(data):
        reason = "no data written"
    if reason is not None:
        return f"{reason} (see {name}.log)"
    try:
        return overdrive.measure_tone(data, windows)
    except MeasureError as error:
        return str(error)


def run_overdrive(run_dir, header, wiring, vdd, netlist):
    windows = [(HOLD_NS - 2 * WINDOW_NS) * 1e-9, (HOLD_NS - WINDOW_NS) * 1e-9, HOLD_NS * 1e-9]

    def tone_at(level, setting, options, divide):
        name = f"tone{level:+03.0f}_{setting}"
        text = deck(f"p1db overdrive tone at {level:g} dBm, {setting}", header, wiring, vdd,
                    held_source(level), HOLD_NS, f"{name}.dat", uniform=False,
                    options=options, max_step=PERIOD_NS / STEPS / divide)
        return attempt(run_dir, name, text, windows)

    # each level down the settings until one runs
    results = []
    for level in OVERDRIVE_LEVELS:
        for setting, options, divide in SETTINGS:
            outcome = tone_at(level, setting, options, divide)
            if isinstance(outcome, overdrive.Tone):
                break
        results.append((level, setting, outcome))

    # the reference level again with each later setting that a level needed
    reference = OVERDRIVE_LEVELS[0]
    references = {results[0][1]: results[0][2]}
    for setting, options, divide in SETTINGS:
        if setting not in references and any(used == setting for _, used, _ in results):
            references[setting] = tone_at(reference, setting, options, divide)

    try:
        rows = overdrive.build(results, references)
    except MeasureError as error:
        print(f"p1db: error: {error}", file=sys.stderr)
        return 1

    # the record, with the corner, netlist and folder that made it
    env = os.environ
    passives = [f"{part} {env[f'SIGNOFF_{part.upper()}']}" for part in ("res", "cap", "hbt")
                if env.get(f"SIGNOFF_{part.upper()}", "None") not in ("", "None")]
    conditions = ", ".join([env["SIGNOFF_PROCESS"], f"{vdd} V", f"{env['SIGNOFF_TEMP']} C"] + passives)
    about = {
        "corner":  f"{env['SIGNOFF_CORNER']} ({conditions}), held tones at {F0 / 1e9:g} GHz, "
                   f"{HOLD_NS:g} ns each",
        "netlist": f"schematic transistors with extracted wiring capacitance from "
                   f"{shown(netlist)} ({wiring[1][2:]})",
        "run":     f"{shown(run_dir)}, one deck a level and setting (tone<level>_<setting>.sp)",
    }
    overdrive.write(os.path.join(run_dir, "overdrive.csv"), about, rows)
    print("\n".join(overdrive.lines(about, rows)))

    # P1dB from the held tones, as make p1db-steps gives it, and only when
    # every one of its levels ran with the first setting
    steps = [row for row in rows if row.level_dbm in HELD_LEVELS]
    if any(row.failure or row.setting != SETTINGS[0][0] for row in steps):
        print(f"No P1dB figures: a level up to {HELD_LEVELS[-1]:g} dBm failed or needed another setting")
        return 0
    try:
        _, figures = p1db.held_figures([(row.pin_dbm, row.gain_db, row.drift_db) for row in steps],
                                       [max(row.vce1_v, row.vce2_v) for row in steps])
    except MeasureError as error:
        print(f"No P1dB figures: {error}")
        return 0
    report.run("p1db", lambda: figures, p1db.FORMATS)
    return 0


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = os.environ["SIGNOFF_VDD"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    held = float(os.environ.get("SIGNOFF_STEPS", "0")) != 0
    overdriven = float(os.environ.get("SIGNOFF_OVERDRIVE", "0")) != 0
    if held and overdriven:
        sys.exit("p1db: steps and overdrive are separate runs; set one of them")

    # schematic core with the handed netlist's capacitors
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        with open(netlist) as handle:
            capacitors = wiring_capacitors(handle.read(), node_map(schematic_blocks()), netlist)
    except (OSError, MeasureError) as error:
        sys.exit(f"p1db: {error}")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(pdk_root))

    wiring = wiring_lines(capacitors, netlist)
    if overdriven:
        sys.exit(run_overdrive(run_dir, header, wiring, vdd, netlist))
    run = run_held if held else run_ramp
    sys.exit(run(run_dir, header, wiring, vdd))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wired.py  S-parameters and noise with the drawn wiring resistance
# ------------------------------------------------------------------------------

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches"), os.path.join(ROOT, "layout")]

import board  # noqa: E402
import p1db as p1db_bench  # noqa: E402
import wiring  # noqa: E402
from measure import MeasureError, noise, sp  # noqa: E402

GDS   = os.path.join(ROOT, "build/gds/lna_core.gds")
DECKS = {"sp": "benches/sp.sp", "noise": "benches/noise.sp"}

# terminal order of the extracted cards
PLACES = {"c": 0, "b": 1, "e": 2, "top": 0, "bottom": 1}

# Each device terminal gets its own node, and the wiring among the ports of
# a net is put back as the resistor mesh that the measured network reduces
# to, so a shared strap is shared here too. The Q1 emitters also get their
# route's bar inductance in series.
EMITTER_INDUCTANCE = "q1_emitter"
NODE_PREFIX        = "wire_"

FORMATS = {
    "s21_wired_min_db":   "{:.4f}",
    "nf_wired_max_db":    "{:.4f}",
    "s21_wired_shift_db": "{:.4f}",
    "nf_wired_shift_db":  "{:.4f}",
    "mu_wired_min":       "{:#.8g}",
}


def fail(message):
    sys.exit(f"wired: {message}")


# ------------------------------------------------------------------------------
# Schematic devices
# ------------------------------------------------------------------------------

def schematic_devices(blocks=None):
    """{instance name without its x: (model, flat nets)} of every device in the core."""
    blocks = blocks or p1db_bench.schematic_blocks()
    found = {}

    def walk(name, flat, outer):
        ports, lines = blocks[name]
        local = dict(zip(ports, outer))
        for _, fields in lines:
            nets, model = p1db_bench.element_nets(fields)
            nets = [local.get(net, flat + net) for net in nets]
            if model in blocks:
                walk(model, f"{flat}{fields[0]}_", nets)
            elif fields[0].startswith("x"):
                found[fields[0][1:]] = (model, nets)

    ports, _ = blocks[p1db_bench.CORE_NAME]
    walk(p1db_bench.CORE_NAME, "", ports)
    return found


def instances(devices, device):
    """The schematic devices behind a drawn one; an array such as cc1 stands for cc1a to cc1d."""
    if device in devices:
        return [device]
    return sorted(name for name in devices if re.fullmatch(re.escape(device) + "[a-z]", name))


# ------------------------------------------------------------------------------
# Splicing
# ------------------------------------------------------------------------------

class Mesh:
    """The wiring of one net: its ports, the port kept on the net's own node, and conductances."""

    def __init__(self, net, ports, main, matrix, inductance=None):
        self.net, self.ports, self.main, self.matrix = net, ports, main, matrix
        self.inductance = inductance or {}

    def node(self, port):
        return self.net if port == self.main else NODE_PREFIX + port.replace(".", "_")


def core_lines(text):
    """Lines of the extracted core, continuations joined, and the span of its .subckt."""
    lines = text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = [number for number, line in enumerate(joined)
             if line.lower().split()[:2] == [".subckt", p1db_bench.CORE_NAME]]
    if len(start) != 1:
        raise MeasureError(f"netlist holds {len(start)} subcircuits {p1db_bench.CORE_NAME}")
    end = next((number for number in range(start[0], len(joined))
                if joined[number].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"{p1db_bench.CORE_NAME} has no .ends")
    return joined, start[0], end


def card_nets(fields):
    nets, _ = p1db_bench.element_nets([field.lower() for field in fields])
    return nets


def card_key(model, nets):
    """What alike devices share: a resistor's ends may come either way round."""
    model = model.lower()
    if model.startswith(("rppd", "rhigh", "rsil")):
        return model, tuple(sorted(nets[:2]))
    if model.startswith("cap_"):
        return model, tuple(nets[:2])
    return model, tuple(nets)


def match_cards(lines, devices, wanted):
    """{schematic device: line number} for the wanted devices, pairing cards by model and nets."""
    # An inner net that the extraction leaves unnamed matches any net that
    # the netlist lacks.
    schematic = {net for _, nets in devices.values() for net in nets}
    parsed = [(number, p1db_bench.element_nets(line.lower().split())) for number, line in lines
              if line.lower().startswith("x")]
    netlist = {net for _, (nets, _) in parsed for net in nets}

    cards = {}
    for number, (nets, model) in parsed:
        nets = [net if net in schematic else "*" for net in nets]
        cards.setdefault(card_key(model, nets), []).append(number)

    # alike devices share one key and take its cards in order
    found = {}
    for device in sorted(wanted):
        model, nets = devices[device]
        left = cards.get(card_key(model, [net if net in netlist else "*" for net in nets]), [])
        if not left:
            raise MeasureError(f"the netlist has no card for {device} ({model} on {' '.join(nets)})")
        found[device] = left.pop(0)
    return found


def terminal_place(devices, device, terminal, fields):
    model, nets = devices[device]
    if terminal in ("a", "b"):
        net = nets[0 if terminal == "a" else 1]
        places = [place for place, name in enumerate(card_nets(fields)[:2]) if name == net]
        if len(places) != 1:
            raise MeasureError(f"{device}.{terminal} is on {net}, which its card does not hold once")
        return places[0]
    if terminal not in PLACES:
        raise MeasureError(f"unknown terminal {device}.{terminal}")
    return PLACES[terminal]


def splice(text, meshes, devices=None):
    """A copy of the extracted netlist with each mesh's ports on their own nodes."""
    devices = devices or schematic_devices()
    joined, start, end = core_lines(text)
    body = [(number, joined[number]) for number in range(start + 1, end)]

    wanted = {}
    for mesh in meshes:
        for port in mesh.ports:
            if port.startswith("pin."):
                continue
            device, terminal = port.split(".")
            members = instances(devices, device)
            if not members:
                raise MeasureError(f"the schematic has no device {device} for port {port}")
            for member in members:
                wanted.setdefault(member, []).append((mesh, port, terminal))
    cards = match_cards(body, devices, wanted)

    added = []
    for device, terminals in sorted(wanted.items()):
        fields = joined[cards[device]].split()
        for mesh, port, terminal in terminals:
            place = 1 + terminal_place(devices, device, terminal, fields)
            if fields[place].lower() != mesh.net:
                raise MeasureError(f"{device}.{terminal} is on {fields[place]} in the netlist, "
                                   f"on {mesh.net} in the wiring")
            node = mesh.node(port)
            if mesh.inductance.get(port, 0) > 0:
                inner = f"{node}_{device}"
                added.append(f"lwire_{device} {node} {inner} {mesh.inductance[port]:.6g}")
                node = inner
            fields[place] = node
        joined[cards[device]] = " ".join(fields)

    for mesh in meshes:
        added += mesh_lines(mesh)
    return "\n".join(joined[:end] + ["* drawn wiring resistance"] + added + joined[end:]) + "\n"


def mesh_lines(mesh):
    lines = []
    for first in range(len(mesh.ports)):
        for second in range(first + 1, len(mesh.ports)):
            conductance = -mesh.matrix[first][second]
            if conductance > 1e-9:
                a, b = mesh.node(mesh.ports[first]), mesh.node(mesh.ports[second])
                lines.append(f"rwire_{mesh.net}_{first}_{second} {a} {b} {1 / conductance:.6g}")
    return lines


# ------------------------------------------------------------------------------
# Measured wiring
# ------------------------------------------------------------------------------

def pin_net(port):
    return port.split(".", 1)[1]


def path_groups(paths):
    """{main port: {ports, paths}}, paths that share a port joined, so each net is one group."""
    groups = {}
    for path, (first, second) in paths.items():
        group = next((found for found in groups.values() if set(first + second) & set(found["ports"])), None)
        if group is None:
            group = groups.setdefault(first[0], {"ports": [], "paths": []})
        group["ports"] += [port for port in first + second if port not in group["ports"]]
        group["paths"].append(path)
    return groups


def measured_meshes(drawing, devices, temperature, grade):
    """One mesh for each net that a wiring path runs on, with every port of that net."""
    meshes = []
    for main, group in path_groups(wiring.PATHS).items():
        ports = group["ports"] + [port for port in wiring.same_net(drawing, main)
                                  if port not in group["ports"] and port_known(port, devices)]
        network = wiring.Network(drawing, ports, temperature, grade=grade)
        net = pin_net(main) if main.startswith("pin.") else device_net(devices, main)
        inductance = {}
        if EMITTER_INDUCTANCE in group["paths"]:
            for port in wiring.PATHS[EMITTER_INDUCTANCE][1]:
                inductance[port] = wiring.route_inductance(network, main, port) * 1e-12
        meshes.append(Mesh(net, ports, main, network.reduced(ports).tolist(), inductance))
    return meshes


def port_known(port, devices):
    return port.startswith("pin.") or bool(instances(devices, port.split(".")[0]))


def device_net(devices, port):
    device, terminal = port.split(".")
    model, nets = devices[instances(devices, device)[0]]
    index = {"a": 0, "b": 1, **PLACES}[terminal]
    return nets[index]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(name, header, netlist, vdd):
    """The bench's own deck with the given core netlist in place of the cells."""
    with open(os.path.join(ROOT, DECKS[name])) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]

    # the run's own package and reference, as the plain deck takes them from --at
    package = [index for index, line in enumerate(body) if line.startswith(".param lsupply=")]
    if len(package) != 1:
        raise MeasureError(f"{DECKS[name]} has {len(package)} package .param lines, need 1")
    body[package[0]] = ".param " + " ".join(f"{key}={board.parameter(key)}" for key in board.DEFAULTS)
    includes = [header, netlist] + [os.path.join(ROOT, name) for name in p1db_bench.TOP]
    return "\n".join([f"* wired: {DECKS[name]} on {os.path.basename(netlist)}"]
                     + [f".include {path}" for path in includes] + [f".param vdd={vdd}"] + body) + "\n"


def run(folder, header, netlist, vdd, pdk_root):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(p1db_bench.spiceinit(pdk_root))
    data = {name: p1db_bench.simulate(folder, name, deck(name, header, netlist, vdd)) for name in DECKS}
    return sp.measure(data["sp"]), noise.measure(data["noise"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def wired_figures(sp_figures, noise_figures, plain_sp, plain_noise):
    return {
        "s21_wired_min_db":   sp_figures["s21_min_db"],
        "nf_wired_max_db":    noise_figures["nf_max_db"],
        "s21_wired_shift_db": sp_figures["s21_min_db"] - plain_sp["s21_min_db"],
        "nf_wired_shift_db":  noise_figures["nf_max_db"] - plain_noise["nf_max_db"],
        "mu_wired_min":       sp_figures["mu_min"],
    }


def worse_of_grades(graded):
    """{grade: figures} to the worse of each figure, and the typical ones under typical_ names."""
    worse = {
        "s21_wired_min_db":   min,
        "nf_wired_max_db":    max,
        "s21_wired_shift_db": min,
        "nf_wired_shift_db":  max,
        "mu_wired_min":       min,
    }
    missing = [grade for grade in wiring.GRADES if grade not in graded]
    if missing:
        raise MeasureError(f"no wired run at the {', '.join(missing)} via grade")
    figures = {}
    for name, pick in worse.items():
        figures[name] = pick(found[name] for found in graded.values())
        figures[f"typical_{name}"] = graded["typical"][name]
    return figures


def main():
    run_dir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = os.environ["SIGNOFF_VDD"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # one spliced netlist a via grade
    wired_paths = {}
    try:
        drawing = wiring.Drawing(GDS, os.path.splitext(GDS)[0] + ".ports.json")
        devices = schematic_devices()
        with open(netlist) as handle:
            extracted = handle.read()
        for grade in wiring.GRADES:
            meshes = measured_meshes(drawing, devices, temperature, grade)
            wired_paths[grade] = os.path.join(run_dir, f"lna_core_wired_{grade}.spice")
            with open(wired_paths[grade], "w") as handle:
                handle.write(splice(extracted, meshes, devices))
            print(f"wiring at {temperature:g} C, {grade} vias: {sum(len(mesh_lines(mesh)) for mesh in meshes)} "
                  f"resistors on {', '.join(mesh.net for mesh in meshes)}, written to {wired_paths[grade]}")
    except (OSError, wiring.WiringError, MeasureError) as error:
        fail(error)

    try:
        plain_sp, plain_noise = run(os.path.join(run_dir, "plain"), header, netlist, vdd, pdk_root)
        graded = {}
        for grade, path in wired_paths.items():
            sp_figures, noise_figures = run(os.path.join(run_dir, f"wired_{grade}"), header, path, vdd, pdk_root)
            graded[grade] = wired_figures(sp_figures, noise_figures, plain_sp, plain_noise)
        figures = worse_of_grades(graded)
    except MeasureError as error:
        fail(error)

    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
    print("\n".join(f"{name} = {FORMATS[name.removeprefix('typical_')].format(value)}"
                     for name, value in figures.items()))


if __name__ == "__main__":
    main()

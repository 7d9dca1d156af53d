# ------------------------------------------------------------------------------
# wiring.py  Resistance, inductance and current density of drawn wiring
# ------------------------------------------------------------------------------

import argparse
import heapq
import json
import math
import os
import re
import subprocess
import sys
import tempfile

# one thread for the small solves, since the benches run side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import klayout.db as db  # noqa: E402
import klayout.pex as pex  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Process data
# ------------------------------------------------------------------------------
# SG13G2 Process Specification, Rev. 1.2. Sheet resistance is the typical
# value of section 2.13 at 25 C with its TC1RSMET* coefficient from the same
# table. Via resistance is taken at both the typical and the maximum value of
# section 2.14, which gives no temperature coefficient; it is assumed to rise
# like Metal2 to Metal5 (3500 ppm/K). No path crosses a contact (17 and 22 ohm),
# because every port is the Metal1 over a device's contacts. Current limits
# are section 2.15.

REFERENCE_C   = 25.0
TEMPERATURE_C = 85.0
VIA_TC        = 3500e-6

# name: GDS layer, ohm per square, per K, mA per um, mA at or below the narrow width, narrow width um
CONDUCTORS = {
    "Metal1":    (8,   0.110, 3400e-6, 1.0,  0.36, 0.36),
    "Metal2":    (10,  0.088, 3500e-6, 2.0,  0.6,  0.3),
    "Metal3":    (30,  0.088, 3500e-6, 2.0,  0.6,  0.3),
    "Metal4":    (50,  0.088, 3500e-6, 2.0,  0.6,  0.3),
    "Metal5":    (67,  0.088, 3500e-6, 2.0,  0.6,  0.3),
    "TopMetal1": (126, 0.018, 3700e-6, 15.0, None, 0.0),
    "TopMetal2": (134, 0.011, 3800e-6, 16.0, None, 0.0),
}

# name: GDS layer, bottom, top, ohm a cut at each grade, cut side um, mA a
# cut, array merge distance um. Cuts closer than the merge distance form one
# element of their summed area, so an array is one element of known cut count.
GRADES = ("typical", "maximum")
VIAS = {
    "Via1":    (19,  "Metal1",    "Metal2",    (9.0, 20.0), 0.19, 0.4,  0.3),
    "Via2":    (29,  "Metal2",    "Metal3",    (9.0, 20.0), 0.19, 0.4,  0.3),
    "Via3":    (49,  "Metal3",    "Metal4",    (9.0, 20.0), 0.19, 0.4,  0.3),
    "Via4":    (66,  "Metal4",    "Metal5",    (9.0, 20.0), 0.19, 0.4,  0.3),
    "TopVia1": (125, "Metal5",    "TopMetal1", (2.2, 4.0),  0.42, 1.4,  0.5),
    "TopVia2": (133, "TopMetal1", "TopMetal2", (1.1, 2.2),  0.9,  10.0, 1.2),
}
REQUIRED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
            "Via1", "Via2", "Via3", "Via4", "TopVia1"]

CONTACT       = 6
CONTACT_LIMIT = 0.3
CUT_PITCH     = 0.34
CUT_SPACE     = 0.18

# ------------------------------------------------------------------------------
# Paths and currents
# ------------------------------------------------------------------------------
# Each path is the effective resistance from its first group of ports, tied
# together, to each port of the second, worst over the second.

PATHS = {
    "ground_stage1": (["pin.vss"], ["rer1.b", "cb1.bottom"]),
    "ground_stage2": (["pin.vss"], ["re2.b", "rer2.b", "cb2.bottom"]),
    "ground_decap":  (["pin.vss"], [f"cd{k}.bottom" for k in range(1, 9)]),
    "q1_base":       (["c1.bottom"], ["q1a.b", "q1b.b", "q1c.b"]),
    "q1_emitter":    (["pin.e1"], ["q1a.e", "q1b.e", "q1c.e"]),
    "cex_emitter":   (["pin.e1"], ["cex.bottom"]),
    "cex_base":      (["cex.top"], ["q1a.b", "q1b.b", "q1c.b"]),
    "q2_base":       (["c2.bottom", "cf.bottom"], ["q2a.b", "q2b.b"]),
    "q2_emitter":    (["re2.a"], ["q2a.e", "q2b.e"]),
    "feed_c1":       (["pin.c1"], ["rc1.a", "cc1.top"]),
    "feed_c2":       (["pin.c2"], ["rc2.a", "cc2.top"]),
    "feed_vcc":      (["pin.vcc"], [f"cd{k}.top" for k in range(1, 5)]
                      + [f"rd{k}.a" for k in range(1, 5)]),
}
INDUCTANCE = ["q1_base", "q1_emitter"]
RESISTORS  = ["rppd", "rhigh", "rsil"]

# Bias currents at ff_hot, the corner of most current, from the dc bench at
# ff_hot on the extracted core of the split-ground design with P1 at 28
# fingers (ic1_ma 4.5377, ic2_ma 8.6277, power_mw 18.500). The mirrors carry
# 1, 2.8 and 9 times iref, 119.3 uA at 85 C; with ic1 and ic2 that is 14.69 mA,
# against 14.68 mA from the power at 1.26 V.
IC1  = 4.5377e-3
IC2  = 8.6277e-3
IREF = 100e-6 * (85 + 273.15) / 300.15
IP1  = 2.8 * IREF
IP2  = 9 * IREF

# Base currents (tens of uA) are left out, and so are the mirror buses and
# vcc, whose PMOS sources and drains have no ports.
CURRENTS = [
    {"pin.c1": IC1, "rc1.a": -IC1},
    {"rc1.b": IC1, "q1a.c": -IC1 / 3, "q1b.c": -IC1 / 3, "q1c.c": -IC1 / 3},
    {"q1a.e": IC1 / 3, "q1b.e": IC1 / 3, "q1c.e": IC1 / 3, "pin.e1": -IC1},
    {"pin.c2": IC2, "rc2.a": -IC2},
    {"rc2.b": IC2, "q2a.c": -IC2 / 2, "q2b.c": -IC2 / 2},
    {"q2a.e": IC2 / 2, "q2b.e": IC2 / 2, "re2.a": -IC2},
    {"qr1a.e": IP1 / 2, "qr1b.e": IP1 / 2, "rer1.a": -IP1},
    {"qr2a.e": IP2 / 2, "qr2b.e": IP2 / 2, "rer2.a": -IP2},
    {"re2.b": IC2, "rer2.b": IP2, "rer1.b": IP1, "pin.vss": -(IC2 + IP2 + IP1)},
]

# a strap may add this much of its resistor's body
STRAP_SHARE = 0.05

SHORT_OHM   = 1e-9
MIN_RADIUS  = 0.05
PROBE_PITCH = 0.5
PROBE_MOST  = 40


class WiringError(Exception):
    pass


def scale(coefficient, temperature):
    return 1 + coefficient * (temperature - REFERENCE_C)


def cut_ohm(name, grade):
    if grade not in GRADES:
        raise WiringError(f"unknown via grade {grade}, expected one of {', '.join(GRADES)}")
    return VIAS[name][3][GRADES.index(grade)]


# ------------------------------------------------------------------------------
# Layout and ports
# ------------------------------------------------------------------------------

class Drawing:
    """Merged metal and cut regions of the top cell, and the ports file."""

    def __init__(self, gds, ports_path):
        layout = db.Layout()
        try:
            layout.read(gds)
        except RuntimeError as error:
            raise WiringError(f"{gds}: cannot read: {error}")
        if len(layout.top_cells()) != 1:
            raise WiringError(f"{gds}: expected exactly one top cell")
        top = layout.top_cells()[0]
        self.dbu = layout.dbu

        def region(number):
            index = layout.find_layer(number, 0)
            if index is None:
                return None
            found = db.Region(top.begin_shapes_rec(index))
            found.merge()
            return found if not found.is_empty() else None

        numbers = {name: spec[0] for name, spec in {**CONDUCTORS, **VIAS}.items()}
        self.regions = {name: region(number) for name, number in numbers.items()}
        missing = [name for name in REQUIRED if self.regions[name] is None]
        if missing:
            raise WiringError(f"{gds}: no shapes on {', '.join(missing)}")
        self.regions = {name: found for name, found in self.regions.items() if found is not None}
        self.contacts = region(CONTACT) or db.Region()
        self.ports = read_ports(ports_path, top.name, self)

    def box(self, box):
        return db.Box(*(int(round(value / self.dbu)) for value in box))


def read_ports(path, cell, drawing):
    try:
        with open(path) as handle:
            data = json.load(handle)
        if data["cell"] != cell or data["units"] != "um":
            raise WiringError(f"{path}: cell {data['cell']} in {data['units']}, expected {cell} in um")
        ports = {}
        for name, pieces in data["ports"].items():
            ports[name] = []
            for piece in pieces:
                layer, box = piece["layer"], [float(value) for value in piece["box"]]
                if layer not in CONDUCTORS or len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
                    raise WiringError(f"{path}: port {name} has a bad piece {piece}")
                ports[name].append((layer, box))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise WiringError(f"{path}: cannot read ports: {error}")
    return ports


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def net_regions(drawing, names):
    """The conductors and cuts connected to the named ports' metal."""
    missing = [name for name in names if name not in drawing.ports]
    if missing:
        raise WiringError(f"the ports file has no {', '.join(missing)}")
    found = {name: db.Region() for name in drawing.regions}
    for name in names:
        for layer, box in drawing.ports[name]:
            if layer not in drawing.regions:
                raise WiringError(f"port {name} is on {layer}, which the layout lacks")
            found[layer] += drawing.regions[layer].interacting(db.Region(drawing.box(box)))

    # grow through the cuts until nothing is added
    while True:
        before = sum(found[name].count() for name in found)
        for name, (_, bottom, top, *_) in VIAS.items():
            if name not in drawing.regions or bottom not in found or top not in found:
                continue
            cuts = drawing.regions[name].interacting(found[bottom]) + \
                drawing.regions[name].interacting(found[top])
            found[name] = (found[name] + cuts).merged()
            for side in (bottom, top):
                found[side] = (found[side] + drawing.regions[side].interacting(found[name])).merged()
        if sum(found[name].count() for name in found) == before:
            return {name: region for name, region in found.items() if not region.is_empty()}


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

class Network:
    """The resistance network of one set of ports at one temperature and via grade."""

    def __init__(self, drawing, names, temperature=TEMPERATURE_C, probes=True, grade="typical"):
        self.drawing, self.temperature, self.grade = drawing, temperature, grade
        regions = net_regions(drawing, names)
        numbers = {name: index for index, name in enumerate(list(CONDUCTORS) + list(VIAS))}
        self.numbers = numbers
        self.layer_of = {index: name for name, index in numbers.items()}

        # unsimplified, so that each via element stays one array
        tech = pex.RExtractorTech()
        tech.skip_simplify = True
        for name, (_, sheet, coefficient, *_) in CONDUCTORS.items():
            conductor = pex.RExtractorTechConductor()
            conductor.layer = numbers[name]
            conductor.resistance = sheet * scale(coefficient, temperature)
            tech.add_conductor(conductor)
        for name, (_, bottom, top, _, side, _, merge) in VIAS.items():
            via = pex.RExtractorTechVia()
            via.cut_layer, via.bottom_conductor, via.top_conductor = numbers[name], numbers[bottom], numbers[top]
            via.resistance = cut_ohm(name, grade) * side * side * scale(VIA_TC, temperature)
            via.merge_distance = merge
            tech.add_via(via)

        # polygon ports, each clipped to its metal
        polygons, self.port_of = {}, {}
        for name in names:
            pieces = 0
            for layer, box in drawing.ports[name]:
                clipped = regions.get(layer, db.Region()) & db.Region(drawing.box(box))
                for polygon in clipped.each():
                    listed = polygons.setdefault(numbers[layer], [])
                    self.port_of[(numbers[layer], len(listed))] = name
                    listed.append(polygon)
                    pieces += 1
            if pieces == 0:
                raise WiringError(f"port {name} lies on no drawn metal")

        vertices, self.pieces = {}, {}
        for layer in CONDUCTORS:
            if layer in regions:
                covered = db.Region(polygons.get(numbers[layer], []))
                self.pieces[layer], points = probe_points(regions[layer], covered, drawing.dbu)
                if probes:
                    vertices[numbers[layer]] = points

        shapes = {numbers[name]: region for name, region in regions.items()}
        network = pex.RNetExtractor(drawing.dbu).extract(tech, shapes, vertices, polygons)
        self.build(network, polygons)

    def build(self, network, polygons):
        index, self.nodes = {}, []
        for node in network.each_node():
            key = node.object_id()
            index[key] = len(self.nodes)
            location = node.location()
            port = None
            if node.type() == pex.RNode.PolygonPort:
                port = self.port_of[(node.layer(), node.port_index())]
            self.nodes.append((port, self.layer_of[node.layer()], location))

        self.elements = []
        for element in network.each_element():
            a, b = index[element.a().object_id()], index[element.b().object_id()]
            ohm = element.resistance()
            if ohm < SHORT_OHM and self.nodes[a][1] == self.nodes[b][1] in CONDUCTORS:
                ohm = self.spreading(a, b)
            self.elements.append((a, b, ohm))

        # the pieces of a port are one node, and so are nodes without resistance between them
        parent = list(range(len(self.nodes)))

        def root(number):
            while parent[number] != number:
                parent[number] = parent[parent[number]]
                number = parent[number]
            return number

        first = {}
        for number, (port, _, _) in enumerate(self.nodes):
            if port is not None:
                parent[root(number)] = root(first.setdefault(port, number))
        for a, b, ohm in self.elements:
            if ohm < SHORT_OHM:
                parent[root(a)] = root(b)

        # A cut inside a port lands on the terminal itself, but the extractor
        # still puts the port's spreading resistance in front of it.
        for number, (port, layer, box) in enumerate(self.nodes):
            if port is not None or layer not in CONDUCTORS:
                continue
            centre = db.Point(int(round((box.left + box.right) / 2 / self.drawing.dbu)),
                              int(round((box.bottom + box.top) / 2 / self.drawing.dbu)))
            for index, polygon in enumerate(polygons.get(self.numbers[layer], [])):
                if polygon.inside(centre):
                    parent[root(number)] = root(first[self.port_of[(self.numbers[layer], index)]])
                    break
        self.group = [root(number) for number in range(len(self.nodes))]
        self.port_node = {port: self.group[number] for port, number in first.items()}

        size = len(self.nodes)
        self.laplacian = np.zeros((size, size))
        for a, b, ohm in self.elements:
            a, b = self.group[a], self.group[b]
            if a != b and ohm >= SHORT_OHM:
                g = 1 / ohm
                self.laplacian[a, a] += g
                self.laplacian[b, b] += g
                self.laplacian[a, b] -= g
                self.laplacian[b, a] -= g

    def spreading(self, a, b):
        # Square counting gives no resistance across a rectangle, so nodes
        # side by side on a wide plane come out joined, and a chain of them
        # can short distant ports. Between two such nodes the plane's
        # spreading resistance, sheet / pi * ln(d / r), is used instead.
        (ax, ay), (bx, by) = self.centre(a), self.centre(b)
        radius = max(MIN_RADIUS, sum(min(box.width(), box.height()) / 2
                                     for box in (self.nodes[a][2], self.nodes[b][2])) / 2)
        distance = math.hypot(bx - ax, by - ay)
        if distance <= radius:
            return 0.0
        _, sheet, coefficient, *_ = CONDUCTORS[self.nodes[a][1]]
        return sheet * scale(coefficient, self.temperature) / math.pi * math.log(distance / radius)

    def require(self, names):
        missing = [name for name in names if name not in self.port_node]
        if missing:
            raise WiringError(f"ports {', '.join(missing)} are not in this network")

    def reduced(self, names):
        """Conductance matrix among the named ports, the other nodes eliminated."""
        self.require(names)
        if not hasattr(self, "port_matrix"):
            keep = sorted(set(self.port_node.values()))
            inner = [number for number in range(len(self.nodes))
                     if self.group[number] == number and number not in keep]
            matrix = self.laplacian[np.ix_(keep, keep)]
            if inner:
                lpi = self.laplacian[np.ix_(keep, inner)]
                matrix = matrix - lpi @ solve(self.laplacian[np.ix_(inner, inner)], lpi.T)
            self.port_matrix, self.port_index = matrix, {node: place for place, node in enumerate(keep)}

        # the small matrix among all ports, reduced again to the named ones
        chosen = [self.port_index[self.port_node[name]] for name in names]
        others = [place for place in range(len(self.port_matrix)) if place not in chosen]
        matrix = self.port_matrix[np.ix_(chosen, chosen)]
        if others:
            lpi = self.port_matrix[np.ix_(chosen, others)]
            matrix = matrix - lpi @ np.linalg.pinv(self.port_matrix[np.ix_(others, others)]) @ lpi.T
        return matrix

    def resistance(self, first, second):
        """Effective resistance between two groups of ports, each tied together."""
        names = list(first) + list(second)
        matrix = self.reduced(names)
        tied = np.zeros((2, len(names)))
        tied[0, :len(first)] = 1
        tied[1, len(first):] = 1
        pair = tied @ matrix @ tied.T
        if pair[0, 1] >= -1e-12:
            raise WiringError(f"{' '.join(first)} and {' '.join(second)} are not connected")
        return -1 / pair[0, 1]

    def currents(self, injected):
        """Current of every element with the injected port currents, in amps."""
        self.require(list(injected))
        if abs(sum(injected.values())) > 1e-9 * max(abs(value) for value in injected.values()):
            raise WiringError(f"injected currents {injected} do not add up to zero")
        source = np.zeros(len(self.nodes))
        for name, amps in injected.items():
            source[self.port_node[name]] = amps

        # ground the first sink, solve the rest
        ground = self.port_node[min(injected, key=injected.get)]
        live = [number for number in range(len(self.nodes))
                if self.group[number] == number and number != ground]
        potential = np.zeros(len(self.nodes))
        potential[live] = solve(self.laplacian[np.ix_(live, live)], source[live])
        check = self.laplacian @ potential
        if np.max(np.abs(check[live] - source[live])) > 1e-6 * max(abs(value) for value in injected.values()):
            raise WiringError("the injected currents reach ports that the metal does not join")
        return [(a, b, ohm, (potential[self.group[a]] - potential[self.group[b]]) / ohm)
                for a, b, ohm in self.elements if ohm >= SHORT_OHM]

    def centre(self, number):
        box = self.nodes[number][2]
        return (box.left + box.right) / 2, (box.bottom + box.top) / 2

    def route(self, first, second):
        """Shortest drawn route from a port to a port: length and squares."""
        distances = {self.port_node[first]: (0.0, 0.0)}
        queue = [(0.0, 0.0, self.port_node[first])]
        neighbours = {}
        for a, b, ohm in self.elements:
            for here, there in ((a, b), (b, a)):
                neighbours.setdefault(self.group[here], []).append((self.group[there], here, there, ohm))
        target = self.port_node[second]
        while queue:
            length, squares, here = heapq.heappop(queue)
            if here == target:
                return length, squares
            if length > distances.get(here, (math.inf,))[0]:
                continue
            for there, start, end, ohm in neighbours.get(here, []):
                step, more = 0.0, 0.0
                layer = self.nodes[start][1]
                if layer == self.nodes[end][1] and layer in CONDUCTORS:
                    step = gap(self.nodes[start][2], self.nodes[end][2])
                    _, sheet, coefficient, *_ = CONDUCTORS[layer]
                    more = ohm / (sheet * scale(coefficient, self.temperature))
                if length + step < distances.get(there, (math.inf,))[0]:
                    distances[there] = (length + step, squares + more)
                    heapq.heappush(queue, (length + step, squares + more, there))
        raise WiringError(f"no drawn route from {first} to {second}")


def solve(matrix, right):
    try:
        return np.linalg.solve(matrix, right)
    except np.linalg.LinAlgError:
        return np.linalg.lstsq(matrix, right, rcond=None)[0]


def gap(first, second):
    """Distance between two node boxes, nearest points."""
    dx = max(first.left - second.right, second.left - first.right, 0.0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return math.hypot(dx, dy)


def probe_points(region, covered, dbu):
    """The region's convex pieces, and points along each about one square apart."""
    pieces, marks = db.Region(), db.Region()
    pieces.merged_semantics = False
    for polygon in region.each():
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            pieces.insert(piece)
            box = piece.bbox()
            long, short = max(box.width(), box.height()), min(box.width(), box.height())
            count = max(1, min(PROBE_MOST, int(long / max(short, PROBE_PITCH / dbu))))
            for step in range(count):
                fraction = (step + 0.5) / count
                if box.width() >= box.height():
                    point = db.Point(int(box.left + fraction * box.width()), box.center().y)
                else:
                    point = db.Point(box.center().x, int(box.bottom + fraction * box.height()))
                if piece.inside(point):
                    marks.insert(db.Box(point, point).enlarged(1))

    # no probe inside a port, which is one node already
    marks.merged_semantics = False
    kept = marks.not_interacting(covered)
    return pieces, [box.center() for box in (polygon.bbox() for polygon in kept.each())]


def bar_inductance_ph(length_um, width_um):
    """Straight bar, 0.2 l (ln(2 l / w) + 0.5) nH with l in mm."""
    length_mm = length_um / 1000
    return 1000 * 0.2 * length_mm * (math.log(2 * length_um / width_um) + 0.5)


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def path_figures(drawing, temperature=TEMPERATURE_C, grade="typical"):
    """Worst resistance of each path, and the bar inductance of the listed ones."""
    figures, failures = {}, []
    for path, (first, second) in PATHS.items():
        try:
            network = Network(drawing, first + second, temperature, grade=grade)
            figures[f"{path}_ohm"] = max(network.resistance(first, [name]) for name in second)
            if path in INDUCTANCE:
                figures[f"{path}_ph"] = max(route_inductance(network, first[0], name) for name in second)
        except WiringError as error:
            failures.append(f"{path}: {error}")
    return figures, failures


def route_inductance(network, first, second):
    # The route is the shortest chain of network nodes between the two ports,
    # measured between the nodes' nearest points, and its width is that of a
    # uniform bar of the same length and squares. A port straight above
    # another has no lateral route; the via stack's own height is not counted.
    length, squares = network.route(first, second)
    if length <= 0:
        return 0.0
    if squares <= 0:
        raise WiringError(f"the route from {first} to {second} has length but no squares")
    return bar_inductance_ph(length, length / squares)


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------

def current_figures(drawing, grade="typical"):
    """Worst current over its limit, and the count over 1, of every wire and cut."""
    ratios = []
    for injected in CURRENTS:
        network = Network(drawing, list(injected), grade=grade)
        for a, b, ohm, amps in network.currents(injected):
            ratios.append(element_ratio(network, a, b, ohm, abs(amps) * 1e3))
        ratios += port_cut_ratios(drawing, injected)
    return {"current_ratio_max": max(ratios),
            "current_over_count": float(sum(ratio > 1 for ratio in ratios))}


def element_ratio(network, a, b, ohm, milliamps):
    first, second = network.nodes[a][1], network.nodes[b][1]
    if first == second:
        _, _, _, per_um, narrow_limit, narrow_width = CONDUCTORS[first]
        width = cross_width(network, a, b)
        if narrow_limit is not None and width <= narrow_width + 1e-9:
            return milliamps / narrow_limit
        return milliamps / (per_um * width)

    for name, (_, bottom, top, _, _, limit, _) in VIAS.items():
        if {bottom, top} == {first, second}:
            cuts = max(1, round(cut_ohm(name, network.grade) * scale(VIA_TC, network.temperature) / ohm))
            return milliamps / (limit * cuts)
    raise WiringError(f"an element joins {first} and {second}, which no cut layer joins")


def nearest(box, x, y):
    return min(max(x, box.left), box.right), min(max(y, box.bottom), box.top)


def cross_width(network, a, b):
    """Narrowest piece that the straight line between two nodes crosses, across the line."""
    layer = network.nodes[a][1]
    ax, ay = nearest(network.nodes[a][2], *network.centre(b))
    bx, by = nearest(network.nodes[b][2], ax, ay)
    dbu = network.drawing.dbu
    line = db.Edge(db.Point(int(round(ax / dbu)), int(round(ay / dbu))),
                   db.Point(int(round(bx / dbu)), int(round(by / dbu))))
    crossed = network.pieces[layer].interacting(db.Edges([line]))
    along_x = abs(bx - ax) >= abs(by - ay)
    widths = [(box.height() if along_x else box.width()) * dbu
              for box in (polygon.bbox() for polygon in crossed.each())]
    if not widths:
        raise WiringError(f"an element on {layer} near ({ax:.2f}, {ay:.2f}) lies on no drawn piece")
    return min(widths)


def cut_count(cuts, dbu):
    # A resistor's end contact is one bar. It counts as the square contacts
    # that a row of its length would hold at the minimum pitch.
    count = 0
    for polygon in cuts.each():
        box = polygon.bbox()
        count += max(1, int((max(box.width(), box.height()) * dbu + CUT_SPACE) // CUT_PITCH))
    return count


def port_cut_ratios(drawing, injected):
    """Contacts under a Metal1 terminal and Via1 under a Metal2 one carry its whole current."""
    ratios = []
    for name, amps in injected.items():
        if name.startswith("pin."):
            continue
        cuts, limit = 0, None
        for layer, box in drawing.ports[name]:
            area = db.Region(drawing.box(box))
            if layer == "Metal1":
                cuts += cut_count(drawing.contacts.interacting(area), drawing.dbu)
                limit = CONTACT_LIMIT
            elif layer == "Metal2":
                cuts += cut_count(drawing.regions["Via1"].interacting(area), drawing.dbu)
                limit = VIAS["Via1"][5]
        if limit is None or cuts == 0:
            raise WiringError(f"no contacts or vias found under port {name}")
        ratios.append(abs(amps) * 1e3 / cuts / limit)
    return ratios


# ------------------------------------------------------------------------------
# Resistor straps
# ------------------------------------------------------------------------------
# A strap is the metal from a resistor end to every other terminal and pin of
# its net, tied together. Both ends' straps are held against the resistor's
# own value from the kit's model card, typical, at the same temperature.

def schematic_resistors():
    """{name: (kind, w, l, b)} of every resistor in the core's cells."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import p1db as p1db_bench

    found = {}
    for _, lines in p1db_bench.schematic_blocks().values():
        for _, fields in lines:
            nets, model = p1db_bench.element_nets(fields)
            if model in RESISTORS:
                values = dict(field.split("=", 1) for field in fields if "=" in field)
                found[fields[0][1:]] = (model, values["w"], values["l"], values.get("b", "0"))
    return found


def body_resistances(resistors, temperature=TEMPERATURE_C):
    """Resistance of each resistor from the kit's typical model, by an ngspice operating point."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import p1db as p1db_bench

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["* resistor bodies",
             f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
             f".temp {temperature}"]
    for name, (kind, w, l, b) in sorted(resistors.items()):
        lines += [f"v{name} n{name} 0 1", f"x{name} n{name} 0 0 {kind} w={w} l={l} b={b}"]
    lines += [".control", "op"] + [f"print 1/(-i(v{name}))" for name in sorted(resistors)]
    lines += [".endc", ".end", ""]

    with tempfile.TemporaryDirectory(prefix="wiring_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(p1db_bench.spiceinit(pdk_root))
        with open(os.path.join(folder, "bodies.sp"), "w") as handle:
            handle.write("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", "bodies.sp"], cwd=folder,
                                capture_output=True, text=True)
    values = {match.group(1): float(match.group(2)) for match in
              re.finditer(r"^1/\(-i\(v(\w+)\)\)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)}
    if result.returncode != 0 or sorted(values) != sorted(resistors):
        raise WiringError(f"ngspice gave bodies for {sorted(values)} of {sorted(resistors)}")
    return values


def same_net(drawing, port):
    """The other ports whose metal touches this port's net."""
    regions = net_regions(drawing, [port])
    others = []
    for name, pieces in drawing.ports.items():
        if name == port:
            continue
        for layer, box in pieces:
            if layer in regions and not regions[layer].interacting(db.Region(drawing.box(box))).is_empty():
                others.append(name)
                break
    return others


def strap_figures(drawing, temperature=TEMPERATURE_C):
    """{grade: (figures, failures)} of every resistor's straps as a share of its body."""
    resistors = schematic_resistors()
    try:
        bodies = body_resistances(resistors, temperature)
    except WiringError as error:
        return {grade: ({}, [f"resistor bodies: {error}"]) for grade in GRADES}
    return {grade: grade_straps(drawing, resistors, bodies, temperature, grade) for grade in GRADES}


def grade_straps(drawing, resistors, bodies, temperature, grade):
    figures, failures = {}, []
    for name in sorted(resistors):
        try:
            straps = 0.0
            for end in ("a", "b"):
                port = f"{name}.{end}"
                if port not in drawing.ports:
                    raise WiringError(f"no port {port}")
                others = same_net(drawing, port)
                if not others:
                    raise WiringError(f"{port} meets no other terminal")
                network = Network(drawing, [port] + others, temperature, probes=False, grade=grade)
                straps += network.resistance([port], others)
            figures[f"strap_{name}_pct"] = 100 * straps / bodies[name]
        except WiringError as error:
            failures.append(f"{name}: {error}")
    if figures:
        figures["strap_max_pct"] = max(figures.values())
    return figures, failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FORMATS = {"current_over_count": "{:.0f}", "typical_current_over_count": "{:.0f}"}


def measure(drawing):
    """Every figure at both via grades: the worse under its own name, the typical one beside it."""
    graded, failures = {}, []
    straps = strap_figures(drawing)
    for grade in GRADES:
        figures, failed = path_figures(drawing, grade=grade)
        try:
            figures.update(current_figures(drawing, grade))
        except WiringError as error:
            failed.append(f"current density: {error}")
        more, also = straps[grade]
        graded[grade] = {**figures, **more}
        failures += [f"{grade} vias: {failure}" for failure in failed + also]
    return worse_of_grades(graded), failures


def worse_of_grades(graded):
    # Every figure here grows with the harm it measures, so the worse grade
    # gives the larger value. A figure missing at any grade is left out.
    figures = {}
    for name in graded["typical"]:
        if all(name in found for found in graded.values()):
            figures[name] = max(found[name] for found in graded.values())
            figures[f"typical_{name}"] = graded["typical"][name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring.py", description="Wiring figures of a drawn core")
    parser.add_argument("gds", help="layout, with NAME.ports.json beside it")
    parser.add_argument("--ports", help="ports file, if not beside the layout")
    args = parser.parse_args(argv)
    ports = args.ports or os.path.splitext(args.gds)[0] + ".ports.json"

    try:
        drawing = Drawing(args.gds, ports)
        figures, failures = measure(drawing)
    except WiringError as error:
        print(f"wiring.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {FORMATS.get(name, '{:.6g}').format(value)}")
    for failure in failures:
        print(f"wiring.py: error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

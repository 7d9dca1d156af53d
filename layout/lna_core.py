# ------------------------------------------------------------------------------
# lna_core.py  Drawn LNA core from the kit's PCells
# ------------------------------------------------------------------------------

import json
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

# The kit's PCell library writes and deletes modules of fixed names in the
# temporary folder, so two builds at once break each other. Each build gets
# a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="lna_core_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"

# ------------------------------------------------------------------------------
# Layers and drawing steps
# ------------------------------------------------------------------------------

LAYERS = {
    "GatPoly": 5, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def layer(name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def grid(value):
    return round(value / 0.005) * 0.005


def um(value):
    # 10 nm steps keep a PCell's centred shapes on the 5 nm grid
    return f"{round(value * 100) / 100:.6g}u"


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


PLACED = {}


def put(pcell, params, x, y, rot=0, name=None):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = db.DCplxTrans(1, rot, False, grid(x), grid(y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    if name:
        PLACED.setdefault(name, []).append((cell, trans))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    if top_layer == "TopMetal1":
        params.update(vt1_columns=2, vt1_rows=2)
    put("via_stack", params, x, y)

    # the stack's inner pads are under the minimum metal area
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]:
        if name not in ("Metal1", "Metal5"):
            rect(name, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


PORTS = {}


def port(name, layer_name, box):
    PORTS.setdefault(name, []).append(
        {"layer": layer_name, "box": [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)]})


def fit(size, pitch, width):
    return max(int((size - width) / pitch + 1e-6) + 1, 0)


def array(bottom, top_layer, x1, y1, x2, y2):
    """Via stack with as many cuts as fit inside the box, on every level."""
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1}
    width, height = x2 - x1, y2 - y1
    if bottom != "Metal5":
        # the kit spaces the cuts wider once an array is 4 by 4 or more
        columns, rows = fit(width, 0.41, 0.29), fit(height, 0.41, 0.29)
        if min(columns, rows) > 3:
            columns, rows = fit(width, 0.48, 0.29), fit(height, 0.48, 0.29)
        assert columns and rows, f"no room for a via in {bottom} to {top_layer} at {x1}, {y1}"
        params.update(vn_columns=columns, vn_rows=rows)
    if top_layer == "TopMetal1":
        columns, rows = fit(width, 0.84, 1.26), fit(height, 0.84, 1.26)
        assert columns and rows, f"no room for a TopVia1 at {x1}, {y1}"
        params.update(vt1_columns=columns, vt1_rows=rows)
    put("via_stack", params, (x1 + x2) / 2, (y1 + y2) / 2)


def array_row(bottom, top_layer, x1, y1, x2, y2, count):
    """A long array cut into count pieces along x, the levels between them joined."""
    step = (x2 - x1 + 0.6) / count
    for k in range(count):
        array(bottom, top_layer, x1 + k * step, y1, x1 + (k + 1) * step - 0.6, y2)
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]:
        rect(name, x1, y1, x2, y2)


def pin(name, net, x1, y1, x2, y2):
    box = db.DBox(x1, y1, x2, y2)
    port(f"pin.{net}", name, box)
    top.shapes(layer(name, 2)).insert(box)
    top.shapes(layer(name, 25)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Sizes are those of cells/. An npn13G2's origin is its first emitter, a
# resistor's the corner of its body before rotation, a cap_cmim's its lower
# left corner.

# Nx, x, y
NPN = {
    "qr1a": (1,  45.0,  0.0),
    "qr1b": (1,  52.7,  0.0),
    "q1a":  (8,  60.4,  0.0),
    "q1b":  (8,  81.05, 0.0),
    "q1c":  (8,  101.7, 0.0),
    "qr2a": (1,  174.5, 0.0),
    "qr2b": (1,  182.2, 0.0),
    "q2a":  (5,  189.9, 0.0),
    "q2b":  (5,  205.0, 0.0),
}

# side, x, y. A capacitor over 75 um a side is drawn as an n by n array of
# equal squares, because the kit allows at most 5625 um2 in one MIM (MIM.g);
# LVS merges them back, and cap_box() then spans the whole array.
CAP = {
    "c1":  (36.51, 69.2,  -49.2),
    "cex": (16.33, 108.5, -30.0),
    "cc1": (115.0, 40.0,  27.0),
    "c2":  (26.00, 139.8, -18.0),
    "cc2": (115.0, 165.0, 27.0),
    "cf":  (36.50, 225.0, -32.0),
    "c3":  (41.00, 265.0, -19.0),
    "cb1": (36.50, 315.0, 27.0),
    "cb2": (36.50, 315.0, 70.0),
    "cd1": (57.5,  2.0,   241.5),
    "cd2": (57.5,  61.5,  241.5),
    "cd3": (57.5,  121.0, 241.5),
    "cd4": (57.5,  180.5, 241.5),
    "cd5": (57.5,  2.0,   182.0),
    "cd6": (57.5,  61.5,  182.0),
    "cd7": (57.5,  121.0, 182.0),
    "cd8": (57.5,  180.5, 182.0),
}
CAP_LARGEST = 75.0
CAP_GAP = 2.0

# kind, w, l, x, y, rotation
RES = {
    "rer1": ("rppd",  36.0, 2.03,  2.0,    -14.0, 0),
    "rb1":  ("rhigh", 1.0,  2.0,   80.58,  -8.2,  90),
    "rbr1": ("rhigh", 1.0,  25.3,  80.58,  -10.2, 90),
    "rc1":  ("rppd",  20.0, 1.0,   120.3,  24.0,  270),
    "rb2":  ("rhigh", 1.0,  0.5,   166.0,  -8.0,  0),
    "rbr2": ("rhigh", 1.0,  4.69,  168.2,  -8.0,  0),
    "rer2": ("rhigh", 40.0, 3.78,  174.28, -47.0, 90),
    "re2":  ("rsil",  10.0, 14.85, 196.15, -26.0, 0),
    "rf":   ("rppd",  2.0,  0.962, 219.7,  7.0,   0),
    "rc2":  ("rppd",  40.0, 1.0,   220.0,  20.0,  0),
    "rd1":  ("rppd",  8.0,  1.0,   26.75,  173.0, 0),
    "rd2":  ("rppd",  8.0,  1.0,   86.25,  173.0, 0),
    "rd3":  ("rppd",  8.0,  1.0,   145.75, 173.0, 0),
    "rd4":  ("rppd",  8.0,  1.0,   205.25, 173.0, 0),
}

# resistors whose PCell origin end is the second node of their card
REVERSED = {"rer1", "rc1", "re2", "rc2"}

# kind, finger width, l, fingers, x, y of the power-down block
MOS = {
    "invn": ("nmos", 1.0, 0.13, 1, 2.0, 2.2),
    "cl2":  ("nmos", 2.0, 0.13, 1, 5.0, 2.2),
    "cl1":  ("nmos", 2.0, 0.13, 1, 8.0, 2.2),
    "invp": ("pmos", 2.0, 0.13, 1, 2.0, 7.2),
    "pu":   ("pmos", 5.0, 0.13, 4, 6.0, 7.2),
}
BLOCK_X, BLOCK_Y = 300.0, 120.0

# PMOS mirror, one row with a common gate and source. Each character owns one
# drain strip, which two fingers share: 0 for P0, 1 for P1, 2 for P2, s for a
# dummy pair tied to vcc.
MIRROR_X, MIRROR_Y = 0.0, 154.0
MIRROR_FINGER = (8.0, 1.0)
MIRROR_DRAINS = "s2222120221222122212022122212221s021222122212202122212221220212222s"
MIRROR_FINGERS = {"0": 10, "1": 28, "2": 90}

# ground bus along the bottom and the supply strap up the left edge
GROUND_BUS = (-22.0, -62.0, 360.0, -52.0)
GROUND_COLUMN = (353.0, 359.0)
SUPPLY_STRAP = (-22.0, 151.5, -6.0, 299.0)
SUPPLY_BUS = (-22.0, 151.5, 250.0, 172.9)

for name, (nx, x, y) in NPN.items():
    put("npn13G2", {"Nx": nx}, x, y, name=name)

for name, (side, x, y) in CAP.items():
    count = 1
    while side / count > CAP_LARGEST:
        count += 1
    part = side / count
    pitch = part + CAP_GAP
    for row in range(count):
        for column in range(count):
            put("cmim", {"w": um(part), "l": um(part)}, x + column * pitch, y + row * pitch, name=name)

    # one bottom plate under the array, top plates strapped across the gaps
    if count > 1:
        span = count * pitch - CAP_GAP
        rect("Metal5", x - 0.6, y - 0.6, x + span + 0.6, y + span + 0.6)
        for k in range(count - 1):
            gap = k * pitch + part
            for j in range(count):
                middle = j * pitch + part / 2
                rect("TopMetal1", x + gap - 1.0, y + middle - 5.0, x + gap + CAP_GAP + 1.0, y + middle + 5.0)
                rect("TopMetal1", x + middle - 5.0, y + gap - 1.0, x + middle + 5.0, y + gap + CAP_GAP + 1.0)
        CAP[name] = (span, x, y)

for name, (kind, w, l, x, y, rot) in RES.items():
    put(kind, {"w": um(w), "l": um(l), "b": "0"}, x, y, rot, name=name)

for name, (kind, w, l, fingers, x, y) in MOS.items():
    put(kind, {"w": um(w * fingers), "l": um(l), "ng": str(fingers)}, BLOCK_X + x, BLOCK_Y + y)


def npn_bar(name, which):
    nx, x, y = NPN[name]
    reach = (nx - 1) * 1.85
    if which == "c":
        return x - 0.925, y + 1.02, x + reach + 0.925, y + 1.46
    if which == "b":
        return x - 0.975, y - 1.26, x + reach + 0.975, y - 1.02
    return x - 0.925, y - 0.785, x + reach + 0.925, y + 0.77


def res_end(name, end):
    kind, w, l, x, y, rot = RES[name]
    pad = 0.2 if kind == "rsil" else 0.28
    offset = -pad if end == "a" else l + pad
    if rot == 90:
        return x - offset, y + w / 2
    if rot == 270:
        return x + offset, y - w / 2
    return x + w / 2, y + offset


def res_strip(name, end):
    """Metal1 over the contacts of one end, end a being the PCell's origin end."""
    kind, w, l, x, y, rot = RES[name]
    inner, outer = (0.07, 0.33) if kind == "rsil" else (0.13, 0.43) if kind == "rppd" else (0.15, 0.41)
    low, high = (-outer, -inner) if end == "a" else (l + inner, l + outer)
    if rot == 90:
        return x - high, y + 0.02, x - low, y + w - 0.02
    if rot == 270:
        return x + low, y - w + 0.02, x + high, y - 0.02
    return x + 0.02, y + low, x + w - 0.02, y + high


def cap_box(name):
    side, x, y = CAP[name]
    return x, y, x + side, y + side


def block(x, y):
    return BLOCK_X + x, BLOCK_Y + y


def reference_pair(names, base_bottom):
    """Collectors up to the Metal3 bias net, bases down to base_bottom."""
    for name in names:
        _, x, _ = NPN[name]
        x1, y1, x2, _ = npn_bar(name, "c")
        rect("Metal1", x1, y1, x2, 4.5)
        via("Metal1", "Metal3", x, 4.0)
        x1, _, x2, y2 = npn_bar(name, "b")
        rect("Metal1", x1, base_bottom, x2, y2)


def gain_pair(names, base_bottom):
    """Emitters on Metal2 past the bars, bases and collectors fed by via arrays."""
    x1, x2 = npn_bar(names[0], "e")[0], npn_bar(names[-1], "e")[2]
    rect("Metal2", x1, EMITTER[0], x2, EMITTER[1])
    for name in names:
        x1, _, x2, y2 = npn_bar(name, "b")
        rect("Metal1", x1, base_bottom, x2, y2)
        array("Metal1", "Metal5", x1 + 0.05, base_bottom + 0.1, x2 - 0.05, EMITTER[0] - 0.6)
        x1, y1, x2, _ = npn_bar(name, "c")
        array("Metal1", "Metal5", x1 + 0.05, EMITTER[1] + 0.6, x2 - 0.05, COLLECTOR_TOP - 0.1)
    x1, x2 = npn_bar(names[0], "c")[0], npn_bar(names[-1], "c")[2]
    rect("Metal1", x1, 1.02, x2, COLLECTOR_TOP)


# The emitter's Metal2 reaches over both bars, so every via level of the base
# and the collector sits clear of it, below and above, at the wide-metal space.
EMITTER = (-1.6, 1.8)
COLLECTOR_TOP = 6.5

# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------

gain_pair(("q1a", "q1b", "q1c"), -7.0)

# emitters stacked to a TopMetal1 strap over the row, e1 at its middle
for name in ("q1a", "q1b", "q1c"):
    x1, _, x2, _ = npn_bar(name, "e")
    array("Metal2", "TopMetal1", x1 + 0.05, EMITTER[0] + 0.05, x2 - 0.05, EMITTER[1] - 0.05)
rect("Metal5", npn_bar("q1a", "e")[0], EMITTER[0], 121.5, EMITTER[1])
rect("TopMetal1", npn_bar("q1a", "e")[0], EMITTER[0], npn_bar("q1c", "e")[2], 4.5)
pin("TopMetal1", "e1", 85.0, 0.0, 90.0, 4.0)

# Cex below the right end: bottom plate up to the emitter's Metal5, top plate
# over the base plane
rect("Metal5", 117.2, cap_box("cex")[3], 121.5, EMITTER[0])
rect("TopMetal1", 108.3, cap_box("cex")[3] - 0.85, 116.3, -3.4)
array("Metal5", "TopMetal1", 108.3, -11.8, 116.3, -3.4)

# bases: one Metal5 plane from the arrays down onto C1's bottom plate
rect("Metal5", npn_bar("q1a", "b")[0], -12.3, 116.6, EMITTER[0] - 0.6)

# A Metal4 strip under the plane's lower half, stitched to it by Via4, joins
# the base arrays' Metal4. It stops short of the emitter, because a full
# Metal4 plane adds enough base capacitance to cost about 0.02 dB of NF at
# ss_hot.
rect("Metal4", npn_bar("q1a", "b")[0], -12.0, 116.6, -6.45)
array("Metal4", "Metal5", npn_bar("q1a", "b")[0] + 0.1, -11.9, 116.5, -7.3)
pin("TopMetal1", "rf1", 70.2, -48.0, 75.2, -43.0)

# collectors (cq): Metal5 up into CC1's bottom plate, Metal1 across to RC1
rect("Metal5", npn_bar("q1a", "c")[0], EMITTER[1] + 0.6, 120.1, cap_box("cc1")[1])
x1, y1, x2, y2 = res_strip("rc1", "a")
rect("Metal1", 115.5, 1.02, x2, y2)
array("Metal1", "Metal5", 115.6, COLLECTOR_TOP + 0.5, x2 - 0.05, y2 - 0.1)

# c1: RC1's far end stacked to TopMetal1, on to CC1 and C2
x1, y1, x2, y2 = res_strip("rc1", "b")
rect("Metal1", x1, y1, 130.8, y2)
array("Metal1", "TopMetal1", x2 + 0.2, y1 + 0.1, 130.8, y2 - 0.1)
rect("TopMetal1", 121.5, y1 - 0.2, 126.0, cap_box("cc1")[1] + 1.5)
rect("TopMetal1", 125.0, 2.0, cap_box("c2")[0] + 2.0, 19.0)
pin("TopMetal1", "c1", 122.0, 10.0, 125.5, 14.0)

# QR1 pair: collectors to n1, emitters left to RER1, bases down to RBR1
reference_pair(("qr1a", "qr1b"), -10.18)
rect("Metal3", 37.6, 3.6, npn_bar("qr1b", "c")[2], 4.4)
rect("Metal2", 39.0, EMITTER[0], npn_bar("qr1b", "e")[2], EMITTER[1])
x1, y1, x2, y2 = res_strip("rer1", "b")
rect("Metal1", x1, y1, 42.2, -10.6)
array_row("Metal1", "Metal2", x1 + 0.08, y2 + 0.05, 42.1, -10.65, 8)
rect("Metal2", x1, y2, npn_bar("qr1a", "e")[0] + 0.1, EMITTER[0])
rect("Metal1", npn_bar("qr1a", "b")[0], -10.18, res_end("rbr1", "b")[0] + 0.13, -9.22)

# RB1 and RBR1 side by side, n1 ends joined
bx, by = res_end("rb1", "b")
rect("Metal1", bx - 0.4, by - 0.2, bx + 0.13, -6.0)
rect("Metal1", bx - 0.4, -7.0, npn_bar("q1b", "b")[0] + 0.1, -6.0)
ax = res_end("rb1", "a")[0]
rect("Metal1", ax - 0.3, res_end("rbr1", "a")[1] - 0.2, ax + 0.3, res_end("rb1", "a")[1] + 0.2)
via("Metal1", "Metal3", ax, -8.7)

# n1 under the base plane and up the left edge of CC1
rect("Metal3", 37.6, -9.1, ax + 0.4, -8.3)
rect("Metal3", 37.6, -9.1, 38.4, 149.2)
via("Metal2", "Metal3", 38.0, 148.8)

# substrate ties within reach of every device, on RER1's ground pad
put("ptap1", {"w": "73.5u", "l": "1u"}, 43.5, -12.6)
x1, y1, x2, y2 = res_strip("rer1", "a")
rect("Metal1", x1, -20.0, x2, y2)
rect("Metal1", x2 - 0.1, -16.5, 45.5, -14.5)
rect("Metal1", 43.5, -16.5, 45.5, -11.63)
array("Metal1", "TopMetal1", x1 + 0.1, -19.9, x2 - 0.1, y1 - 0.45)
rect("TopMetal1", 8.0, GROUND_BUS[1], 30.0, y1 - 0.45)
pin("Metal1", "vss", 15.0, -19.8, 25.0, -18.8)

# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------

gain_pair(("q2a", "q2b"), -7.0)

# emitters: down the gap between the devices onto RE2's top end
gap = (npn_bar("q2a", "e")[2] + 0.4, npn_bar("q2b", "e")[0] - 0.4)
x1, y1, x2, y2 = res_strip("re2", "b")
rect("Metal1", x1, y1, x2, -7.3)
array("Metal1", "Metal2", x1 + 0.08, y2 + 0.1, x2 - 0.08, -7.35)
rect("Metal2", x1, y1 + 0.1, x2, -7.3)
rect("Metal2", gap[0], -7.3, gap[1], EMITTER[0])
for level in ("Metal3", "Metal4"):
    rect(level, gap[0], -10.7, gap[1], EMITTER[1])
array("Metal2", "Metal4", gap[0] + 0.05, EMITTER[0] + 0.05, gap[1] - 0.05, EMITTER[1] - 0.05)
array("Metal2", "Metal4", gap[0] + 0.05, -10.65, gap[1] - 0.05, -7.35)

# RE2's ground end to its pad, the tie row's ground along Metal2
x1, y1, x2, y2 = res_strip("re2", "a")
rect("Metal1", x1, -29.5, x2, y2)
array("Metal1", "TopMetal1", x1 + 0.08, -29.4, x2 - 0.08, y1 - 0.45)
rect("TopMetal1", x1, GROUND_BUS[1], x2, y1 - 0.45)
pin("Metal1", "vss", x1 + 0.1, -29.4, x2 - 0.1, -28.6)
put("ptap1", {"w": "9.6u", "l": "1u"}, 186.0, -12.3)
put("ptap1", {"w": "8.5u", "l": "1u"}, 206.7, -12.3)
via("Metal1", "Metal2", 187.0, -11.8, 2, 2)
via("Metal1", "Metal2", 214.3, -11.8, 2, 2)
rect("Metal2", 186.6, -12.2, 215.0, -11.4)
rect("Metal2", 213.6, -29.4, 215.0, -11.4)
rect("Metal2", x1 + 0.08, -29.4, 215.0, y1 - 0.45)

# bases: C2, Cf and RB2 on one Metal5 plane
rect("Metal5", cap_box("c2")[2], -18.0, cap_box("cf")[0], EMITTER[0] - 0.6)
# Metal3 under the plane, in parallel from each capacitor to its device
rect("Metal3", 168.6, -18.0, npn_bar("q2a", "b")[2] - 0.1, EMITTER[0] - 0.6)
rect("Metal3", npn_bar("q2b", "b")[0] + 0.1, -18.0, cap_box("cf")[0] - 0.5, EMITTER[0] - 0.6)
array("Metal3", "Metal5", 168.7, -17.9, 185.5, EMITTER[0] - 0.7)
array("Metal3", "Metal5", 215.7, -17.9, cap_box("cf")[0] - 0.6, EMITTER[0] - 0.7)
x1, y1, x2, y2 = res_strip("rb2", "b")
rect("Metal1", x1, y1, x2, -5.2)
array("Metal1", "Metal5", x1 + 0.03, y2 + 0.1, x2 - 0.03, -5.25)

# base Metal1 past both outer ends, onto the Metal3 plane by Via1 and Via2
for x1, x2 in ((183.8, npn_bar("q2a", "b")[0]), (npn_bar("q2b", "b")[2], 224.4)):
    rect("Metal1", x1, -7.0, x2, -1.5)
    array("Metal1", "Metal3", x1 + 0.1, -6.9, x2 - 0.15, EMITTER[0] - 0.6)

# collectors (cq2): Metal5 up into CC2's bottom plate and right under RC2
rect("Metal5", npn_bar("q2a", "c")[0], EMITTER[1] + 0.6, 214.0, cap_box("cc2")[1])
rect("Metal5", 214.0, 13.5, 262.0, 19.6)
rect("Metal1", 213.0, 1.02, 221.7, COLLECTOR_TOP)
rect("Metal1", 219.72, COLLECTOR_TOP - 0.1, 221.68, res_strip("rf", "a")[3])

# RC2's cq2 end, its stack running past the body on both sides and up onto
# the contacts
x1, y1, x2, y2 = res_strip("rc2", "a")
rect("Metal1", 214.1, 13.2, 261.9, y2)
array_row("Metal1", "Metal5", 214.18, 13.6, 261.82, y2 - 0.05, 12)

# Rf to Cf's top plate
x1, y1, x2, y2 = res_strip("rf", "b")
rect("Metal1", 219.0, y1, 222.4, 12.6)
array("Metal1", "TopMetal1", 219.05, y2 + 0.12, 222.35, 12.55)
rect("TopMetal1", 219.0, 0.0, 222.4, 12.6)
rect("TopMetal1", 219.0, 0.0, cap_box("cf")[0] + 1.0, 2.1)

# C3 beside the collector plane, its top plate fed by TopVia1
array("Metal5", "TopMetal1", 250.0, 13.6, 261.8, 18.5)
rect("TopMetal1", 250.0, 13.6, cap_box("c3")[0] + 2.0, 15.5)
rect("Metal5", cap_box("c3")[2], 0.0, cap_box("c3")[2] + 3.0, 4.0)
pin("Metal5", "rfout", cap_box("c3")[2] + 0.5, 0.5, cap_box("c3")[2] + 2.5, 3.5)

# c2: RC2's far end stacked up to CC2's top plate
# One unbroken array from the contacts up gives the most cuts on every level.
x1, y1, x2, y2 = res_strip("rc2", "b")
rect("Metal1", x1, y1, x2, 25.8)
array("Metal1", "TopMetal1", x1 + 0.08, y1 + 0.01, 257.9, 25.76)
rect("Metal5", 258.5, 13.5, 262.0, cap_box("cc2")[1])
rect("TopMetal1", x1, 21.5, x2, cap_box("cc2")[1] + 1.5)
pin("TopMetal1", "c2", 225.0, 22.0, 255.0, 27.0)

# QR2 pair: collectors to n2, emitters down to RER2, bases to RBR2
reference_pair(("qr2a", "qr2b"), -5.2)
x1, y1, x2, y2 = res_strip("rbr2", "b")
rect("Metal1", x1 - 0.4, y1, npn_bar("qr2b", "b")[2], y2 + 0.5)
rect("Metal2", 172.6, EMITTER[0], npn_bar("qr2b", "e")[2], EMITTER[1])
x1, y1, x2, y2 = res_strip("rer2", "a")
rect("Metal1", x1, y1, x2 + 2.0, -7.02)
array("Metal1", "Metal2", x2 + 0.1, -29.9, x2 + 1.95, -7.5)
rect("Metal2", x2 + 0.05, -30.0, x2 + 3.6, 0.4)

# RER2's ground end to its pad
x1, y1, x2, y2 = res_strip("rer2", "b")
rect("Metal1", x1 - 1.0, y1, x2, -9.0)
rect("Metal1", 167.6, y1, x2, -20.0)
array("Metal1", "Metal2", x1 - 0.95, -19.9, x2 - 0.03, -9.1)
rect("Metal2", 167.6, y1, x2, -9.0)
array("Metal1", "TopMetal1", 167.7, y1 + 0.08, x1 - 0.15, -20.5)
rect("TopMetal1", 167.6, GROUND_BUS[1], x1 - 0.1, -20.5)
pin("Metal1", "vss", 167.7, y1 + 0.1, x1 - 0.15, -20.6)

# RB2 and RBR2 n2 ends joined, n2 from the mirror row between CC1 and CC2
ax, ay = res_end("rb2", "a")
rect("Metal1", ax - 0.2, ay - 0.15, res_end("rbr2", "a")[0] + 0.2, ay + 0.15)
via("Metal1", "Metal3", 167.6, ay)
rect("Metal3", 167.2, ay - 0.2, 168.0, 23.4)
rect("Metal3", 167.2, 3.6, npn_bar("qr2b", "c")[2], 4.4)
rect("Metal3", 159.6, 22.6, 168.0, 23.4)
rect("Metal3", 159.6, 22.6, 160.4, 147.6)
via("Metal2", "Metal3", 160.0, 147.2)

# ------------------------------------------------------------------------------
# Ground
# ------------------------------------------------------------------------------
# A TopMetal1 bus along the bottom joins the stages' ground pads. A Metal5
# column takes it up past CB1 and CB2 to the power-down block and the
# decoupling plane.
#
# CC1's and CC2's bottom plates are left over bare substrate. A grounded
# Metal1 or Metal2 plane under them would turn about 130 fF of substrate
# coupling into several times that to ground on the collector nodes.

rect("TopMetal1", *GROUND_BUS)
rect("Metal5", GROUND_COLUMN[0], GROUND_BUS[1], GROUND_COLUMN[1], 190.0)
array("Metal5", "TopMetal1", GROUND_COLUMN[0], GROUND_BUS[1], GROUND_COLUMN[1], GROUND_BUS[3])
pin("Metal5", "vss", GROUND_COLUMN[0] + 0.5, cap_box("cb1")[3] + 1.2, GROUND_COLUMN[1] - 0.5, cap_box("cb2")[1] - 1.2)
rect("Metal5", cap_box("cb1")[2], cap_box("cb1")[3] - 9.0, GROUND_COLUMN[0] + 0.5, cap_box("cb1")[3])
rect("Metal5", cap_box("cb2")[2], cap_box("cb2")[1], GROUND_COLUMN[0] + 0.5, cap_box("cb2")[1] + 9.0)
rect("Metal5", BLOCK_X - 1.0, BLOCK_Y - 0.3, GROUND_COLUMN[1], BLOCK_Y + 1.3)

# ------------------------------------------------------------------------------
# Bias caps
# ------------------------------------------------------------------------------

via("Metal3", "TopMetal1", 292.5, 48.0, 2, 2)
rect("TopMetal1", 291.45, 46.95, cap_box("cb1")[0] + 0.5, 49.05)
rect("Metal3", 292.1, 48.0, 292.9, 149.2)
via("Metal2", "Metal3", 292.5, 148.8)

via("Metal3", "TopMetal1", 289.0, 90.0, 2, 2)
rect("TopMetal1", 287.95, 88.95, cap_box("cb2")[0] + 0.5, 91.05)
rect("Metal3", 288.6, 90.0, 289.4, 147.6)
via("Metal2", "Metal3", 289.0, 147.2)

# ------------------------------------------------------------------------------
# PMOS mirror
# ------------------------------------------------------------------------------

fingers = 2 * len(MIRROR_DRAINS)
for owner, count in MIRROR_FINGERS.items():
    drawn = 2 * MIRROR_DRAINS.count(owner)
    assert drawn == count, f"P{owner} has {drawn} fingers drawn, {count} in the schematic"

width, length = MIRROR_FINGER
pitch = length + 0.38
put("pmos", {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, MIRROR_X, MIRROR_Y)
row_end = MIRROR_X + fingers * pitch + 0.3

# the buses run on past the row to the bias caps and the power-down block
bus_end = max(row_end, BLOCK_X + 15.0)

# buses under the row: vcc, iref (P0), n1 (P1), n2 (P2)
BUS = {"s": MIRROR_Y - 2.0, "0": MIRROR_Y - 3.6, "1": MIRROR_Y - 5.2, "2": MIRROR_Y - 6.8}
rect("Metal2", SUPPLY_STRAP[0], BUS["s"] - 0.4, max(row_end + 3.3, bus_end), MIRROR_Y)
rect("Metal2", MIRROR_X - 4.4, BUS["0"] - 0.4, bus_end, BUS["0"] + 0.4)
for owner in "12":
    rect("Metal2", MIRROR_X, BUS[owner] - 0.4, bus_end, BUS[owner] + 0.4)
pin("Metal2", "iref", 30.0, BUS["0"] - 0.3, 32.0, BUS["0"] + 0.3)

# three vias a source strip, since the supply bus carries every leg
owners = "s" + "".join(drain + "s" for drain in MIRROR_DRAINS)
for strip, owner in enumerate(owners):
    x = MIRROR_X + 0.15 + strip * pitch
    rect("Metal1", x - 0.15, BUS[owner], x + 0.15, MIRROR_Y + 0.5)
    via("Metal1", "Metal2", x, BUS[owner])
    if owner == "s":
        via("Metal1", "Metal2", x, BUS["s"] + 0.8)
        via("Metal1", "Metal2", x, BUS["s"] + 1.6)

# gate strap with poly dummies at both ends, on the gate net
gate_top = MIRROR_Y + width + 0.18
rect("GatPoly", MIRROR_X - 2.11, MIRROR_Y - 0.18, MIRROR_X - 0.11, gate_top)
rect("GatPoly", row_end + 0.11, MIRROR_Y - 0.18, row_end + 2.11, gate_top)
rect("GatPoly", MIRROR_X - 2.11, gate_top, row_end + 2.11, gate_top + 0.6)
contacts = range(0, fingers, 5)
for finger in contacts:
    via("GatPoly", "Metal1", MIRROR_X + 0.34 + length / 2 + finger * pitch, gate_top + 0.3)
rect("Metal1", MIRROR_X - 4.15, gate_top + 0.2, MIRROR_X + 0.34 + length / 2 + contacts[-1] * pitch, gate_top + 0.4)
rect("Metal1", MIRROR_X - 4.15, BUS["0"], MIRROR_X - 3.85, gate_top + 0.4)
via("Metal1", "Metal2", MIRROR_X - 4.0, BUS["0"])

# well tie along the top, to vcc down the right end
put("ntap1", {"w": um(row_end - MIRROR_X), "l": "1u"}, MIRROR_X, gate_top + 1.4)
rect("NWell", MIRROR_X - 3.0, MIRROR_Y - 0.6, row_end + 4.0, gate_top + 2.8)
rect("Metal1", MIRROR_X, gate_top + 1.6, row_end + 3.45, gate_top + 2.2)
rect("Metal1", row_end + 2.85, BUS["s"], row_end + 3.45, gate_top + 2.2)
via("Metal1", "Metal2", row_end + 3.15, BUS["s"])

# ------------------------------------------------------------------------------
# Supply decoupling
# ------------------------------------------------------------------------------
# Two rows of squares above the mirror on one grounded Metal5 plane: the
# damped row next to its resistors, the direct row above it.

rect("Metal5", cap_box("cd5")[0] - 0.6, cap_box("cd5")[1] - 0.6, cap_box("cd4")[2] + 0.6, cap_box("cd4")[3] + 2.6)
rect("Metal5", cap_box("cd8")[2], cap_box("cd8")[1] - 0.6, GROUND_COLUMN[1], cap_box("cd8")[1] + 8.0)
pin("Metal5", "vss", cap_box("cd1")[0] - 0.4, cap_box("cd1")[3] + 1.0, cap_box("cd4")[2] + 0.4, cap_box("cd4")[3] + 2.4)
pin("Metal5", "vss", 280.0, 182.0, 290.0, 188.0)

# direct row: top plates joined and out to the supply strap
for left, right in (("cd1", "cd2"), ("cd2", "cd3"), ("cd3", "cd4")):
    rect("TopMetal1", cap_box(left)[2] - 1.0, cap_box(left)[1] + 10.0, cap_box(right)[0] + 1.0, cap_box(left)[3] - 10.0)
rect("TopMetal1", *SUPPLY_STRAP)
rect("TopMetal1", SUPPLY_STRAP[0], cap_box("cd1")[1] + 8.0, cap_box("cd1")[0] + 2.0, cap_box("cd1")[3] - 8.0)
rect("TopMetal1", 239.5, SUPPLY_BUS[1], SUPPLY_BUS[2], cap_box("cd4")[3] - 4.0)
rect("TopMetal1", cap_box("cd4")[2] - 2.0, cap_box("cd4")[1] + 8.0, SUPPLY_BUS[2], cap_box("cd4")[3] - 8.0)

# supply bus on TopMetal1 over the mirror, down onto its Metal2 source bus
rect("TopMetal1", *SUPPLY_BUS)
pin("TopMetal1", "vcc", 105.0, 157.0, 135.0, 171.0)
for x in (SUPPLY_STRAP[0] + 0.1, 50.0, 110.0, 170.0, 225.0):
    array("Metal2", "TopMetal1", x, BUS["s"] - 0.3, x + 10.0, MIRROR_Y - 0.1)

# damped row: top plates joined, each resistor from the bus up to its square
for left, right in (("cd5", "cd6"), ("cd6", "cd7"), ("cd7", "cd8")):
    rect("TopMetal1", cap_box(left)[2] - 1.0, cap_box(left)[1] + 10.0, cap_box(right)[0] + 1.0, cap_box(left)[3] - 10.0)
# The pads reach past each end, 14 um at the bus and 6 um at the square, so
# the arrays are wider than the resistor.
for resistor, capacitor in (("rd1", "cd5"), ("rd2", "cd6"), ("rd3", "cd7"), ("rd4", "cd8")):
    x1, y1, x2, y2 = res_strip(resistor, "a")
    rect("Metal1", x1 - 14.0, 164.9, x2 + 14.0, y2)
    array_row("Metal1", "TopMetal1", x1 - 13.9, 165.0, x2 + 13.9, y1 - 0.1, 8)
    x1, y1, x2, y2 = res_strip(resistor, "b")
    rect("Metal1", x1 - 6.0, y1, x2 + 6.0, 177.6)
    array_row("Metal1", "TopMetal1", x1 - 5.9, y2 + 0.15, x2 + 5.9, 177.5, 4)
    rect("TopMetal1", x1 - 6.0, y2 + 0.15, x2 + 6.0, cap_box(capacitor)[1] + 1.5)

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

# NMOS sources to the tie below, ground from the Metal5 column
put("ptap1", {"w": "8u", "l": "1u"}, *block(1.5, 0.0))
rect("Metal1", *block(-1.0, 0.03), *block(9.32, 0.97))
via("Metal1", "Metal5", *block(0.0, 0.5), 2, 2)
for name in ("invn", "cl2", "cl1"):
    x, y = block(*MOS[name][4:])
    rect("Metal1", x, BLOCK_Y + 0.7, x + 0.3, y + 0.5)

# pd to every gate in the block
for name in ("invn", "cl2", "cl1"):
    x, y = block(*MOS[name][4:])
    rect("GatPoly", x + 0.34, y + 0.5, x + 0.47, BLOCK_Y + 4.8)
    via("GatPoly", "Metal1", x + 0.405, BLOCK_Y + 4.8)
rect("Metal1", *block(2.2, 4.65), *block(8.6, 4.95))
x, y = block(*MOS["invp"][4:])
rect("GatPoly", x + 0.34, BLOCK_Y + 6.6, x + 0.47, y + 0.5)
via("GatPoly", "Metal1", x + 0.405, BLOCK_Y + 6.6)
rect("Metal1", x + 0.28, BLOCK_Y + 4.8, x + 0.53, BLOCK_Y + 6.7)
pin("Metal1", "pd", *block(6.0, 4.67), *block(7.0, 4.93))

# pdb from the inverter to the pull-up gates
rect("Metal2", *block(2.51, 2.7), *block(2.81, 8.2))
via("Metal1", "Metal2", *block(2.66, 2.7))
via("Metal1", "Metal2", *block(2.66, 8.2))
_, finger, length, count, x, y = MOS["pu"]
x, y = block(x, y)
step = length + 0.38
rect("GatPoly", x + 0.34, BLOCK_Y + 6.5, x + 0.34 + (count - 1) * step + length, BLOCK_Y + 7.02)
via("GatPoly", "Metal1", x + 1.3, BLOCK_Y + 6.7)
via("Metal1", "Metal2", x + 1.3, BLOCK_Y + 6.7)
rect("Metal1", x + 1.05, BLOCK_Y + 6.6, x + 1.55, BLOCK_Y + 6.8)
rect("Metal2", BLOCK_X + 2.51, BLOCK_Y + 6.55, x + 1.5, BLOCK_Y + 6.85)

# pull-up drains up to the iref bus, sources and INVP to the well tie
middle = y + finger / 2
for strip in range(1, count + 1, 2):
    via("Metal1", "Metal2", x + 0.15 + strip * step, middle)
    rect("Metal1", x + strip * step, middle - 0.2, x + strip * step + 0.3, middle + 0.2)
rect("Metal2", x + step, middle - 0.15, BLOCK_X + 11.2, middle + 0.15)
via("Metal2", "Metal3", BLOCK_X + 11.0, middle)
rect("Metal3", BLOCK_X + 10.6, middle, BLOCK_X + 11.4, BUS["0"] + 0.4)
via("Metal2", "Metal3", BLOCK_X + 11.0, BUS["0"])
for strip in range(0, count + 1, 2):
    rect("Metal1", x + strip * step, middle, x + strip * step + 0.3, BLOCK_Y + 14.2)
x, y = block(*MOS["invp"][4:])
rect("Metal1", x, y + 1.5, x + 0.3, BLOCK_Y + 14.2)
put("ntap1", {"w": "8u", "l": "1u"}, *block(1.0, 13.7))
rect("NWell", *block(0.5, 6.0), *block(14.0, 15.4))
rect("Metal1", *block(8.0, 13.9), *block(13.3, 14.5))
via("Metal1", "Metal3", *block(13.0, 14.2))
rect("Metal3", *block(12.6, 14.2), BLOCK_X + 13.4, BUS["s"] + 0.4)
via("Metal2", "Metal3", BLOCK_X + 13.0, BUS["s"])

# clamp drains up to the n1 and n2 buses
for name, owner in (("cl1", "1"), ("cl2", "2")):
    x, y = block(*MOS[name][4:])
    via("Metal1", "Metal3", x + 0.66, y + 1.0)
    rect("Metal3", x + 0.26, y + 1.0, x + 1.06, BUS[owner] + 0.4)
    via("Metal2", "Metal3", x + 0.66, BUS[owner])

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Terminal shapes of the placed PCells in top-cell coordinates. A resistor's
# end a is its first node in the schematic card.

def shapes(name, layer_name, datatype):
    """Boxes of a placed PCell's layer, each with its box in the PCell's frame."""
    found = []
    index = layout.find_layer(LAYERS[layer_name], datatype)
    if index is None:
        return found
    for cell, trans in PLACED[name]:
        for item in db.RecursiveShapeIterator(layout, cell, index).each():
            local = item.shape().dbbox().transformed(item.dtrans())
            found.append((local.transformed(trans), local))
    return found


for name in NPN:
    bars = sorted(shapes(name, "Metal1", 2), key=lambda item: item[1].center().y)
    port(f"{name}.b", "Metal1", bars[0][0])
    port(f"{name}.c", "Metal1", bars[-1][0])
    for box, _ in shapes(name, "Metal2", 0):
        port(f"{name}.e", "Metal2", box)

for name in RES:
    ends = sorted(shapes(name, "Metal1", 2), key=lambda item: item[1].center().y)
    first, second = (ends[-1], ends[0]) if name in REVERSED else (ends[0], ends[-1])
    port(f"{name}.a", "Metal1", first[0])
    port(f"{name}.b", "Metal1", second[0])

for name in CAP:
    for plate, layer_name in (("top", "TopMetal1"), ("bottom", "Metal5")):
        region = db.DBox()
        for box, _ in shapes(name, layer_name, 0):
            region += box
        port(f"{name}.{plate}", layer_name, region)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
with open(os.path.splitext(OUT)[0] + ".ports.json", "w") as stream:
    json.dump({"cell": "lna_core", "units": "um", "ports": PORTS}, stream, indent=1)
shutil.rmtree(tempfile.tempdir, ignore_errors=True)

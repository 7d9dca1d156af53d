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
    "c1":  (36.51, 0.0,   -18.0),
    "cex": (16.33, 96.0,  -35.0),
    "cc1": (115.0, 40.0,  27.0),
    "c2":  (38.30, 126.0, -18.0),
    "cc2": (115.0, 165.0, 27.0),
    "cf":  (36.50, 225.0, -18.0),
    "c3":  (25.82, 267.0, -3.0),
    "cb1": (36.50, 295.0, 27.0),
    "cb2": (36.50, 295.0, 70.0),
}
CAP_LARGEST = 75.0
CAP_GAP = 2.0

# kind, w, l, x, y, rotation
RES = {
    "rer1": ("rppd",  36.0, 2.0,   41.0,   7.5,   0),
    "rb1":  ("rhigh", 1.0,  2.0,   80.58,  -8.2,  90),
    "rbr1": ("rhigh", 1.0,  25.3,  80.58,  -10.2, 90),
    "rc1":  ("rppd",  20.0, 1.0,   120.3,  24.0,  270),
    "rb2":  ("rhigh", 1.0,  0.5,   166.0,  -8.0,  0),
    "rbr2": ("rhigh", 1.0,  2.95,  168.2,  -8.0,  0),
    "rer2": ("rhigh", 40.0, 1.7,   171.0,  -11.0, 0),
    "re2":  ("rsil",  10.0, 15.0,  196.15, -31.0, 0),
    "rf":   ("rppd",  2.0,  0.962, 219.7,  7.0,   0),
    "rc2":  ("rppd",  40.0, 1.0,   220.0,  24.0,  0),
}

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
# drain strip, which two fingers share: 0 for P0, 1 for P1, 2 for P2.
MIRROR_X, MIRROR_Y = 0.0, 154.0
MIRROR_FINGER = (8.0, 1.0)
MIRROR_DRAINS = ("2212222212202212222212222212202212222212222212202212222212222212"
                 "20221222221222221220221222")
MIRROR_FINGERS = {"0": 10, "1": 30, "2": 140}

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


# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------

# Q1 collectors (cq) on one strap, up to CC1's bottom plate and RC1
for name in ("q1a", "q1b", "q1c"):
    x1, y1, x2, _ = npn_bar(name, "c")
    rect("Metal1", x1, y1, x2, 5.5)
rect("Metal1", npn_bar("q1a", "c")[0], 4.0, res_end("rc1", "a")[0] + 0.13, 5.5)
for x in (92.0, 101.0, 110.0):
    via("Metal1", "Metal5", x, 4.75, 4, 2)
rect("Metal5", 88.0, 4.0, 114.0, cap_box("cc1")[1])

# c1: RC1 to C2's and CC1's top plates
bx, by = res_end("rc1", "b")
rect("Metal1", bx - 0.13, by - 0.4, 122.7, by + 0.4)
via("Metal1", "TopMetal1", 122.3, by, 2, 2)
rect("TopMetal1", 121.25, by - 1.05, cap_box("c2")[0] + 1.0, by + 1.05)
rect("TopMetal1", 128.0, cap_box("c2")[3] - 0.5, 133.0, cap_box("cc1")[1] + 0.5)
pin("TopMetal1", "c1", 128.5, 21.5, 132.5, 25.0)

# Q1 bases on one strap, fed by C1's bottom plate and Cex's top plate
for name in ("q1a", "q1b", "q1c"):
    x1, _, x2, y2 = npn_bar(name, "b")
    rect("Metal1", x1, -6.0, x2, y2)
rect("Metal1", npn_bar("q1a", "b")[0], -6.0, npn_bar("q1c", "b")[2], -4.5)
rect("Metal5", cap_box("c1")[2], -6.2, 62.2, -4.3)
via("Metal1", "Metal5", 61.5, -5.25, 2, 2)
via("Metal1", "TopMetal1", 104.0, -5.25, 2, 2)
rect("TopMetal1", 102.95, cap_box("cex")[3] - 0.5, 105.05, -4.2)
pin("TopMetal1", "rf1", 15.0, 0.0, 20.0, 5.0)

# emitter strap, wide, down to Cex's bottom plate
rect("Metal2", npn_bar("q1a", "e")[0], -0.785, 118.0, 0.77)
rect("Metal2", 116.0, -25.0, 118.0, 0.77)
via("Metal2", "Metal5", 117.0, -24.0, 4, 4)
rect("Metal5", cap_box("cex")[2] - 0.5, -25.0, 117.9, -23.0)
pin("Metal2", "e1", 116.2, -21.0, 117.8, -19.0)

# QR1 pair: collectors to n1, emitters up to RER1, bases down to RBR1
reference_pair(("qr1a", "qr1b"), -10.18)
rect("Metal2", 41.1, -0.4, npn_bar("qr1b", "e")[2], 0.4)
rect("Metal2", 41.1, -0.4, 41.9, res_end("rer1", "a")[1] + 0.23)
via("Metal1", "Metal2", 41.5, res_end("rer1", "a")[1])
rect("Metal1", npn_bar("qr1a", "b")[0], -10.18, res_end("rbr1", "b")[0] + 0.13, -9.22)

# RB1 and RBR1 side by side, n1 ends joined
bx, by = res_end("rb1", "b")
rect("Metal1", bx - 0.4, by - 0.2, bx + 0.13, -5.0)
ax = res_end("rb1", "a")[0]
rect("Metal1", ax - 0.3, res_end("rbr1", "a")[1] - 0.2, ax + 0.3, res_end("rb1", "a")[1] + 0.2)
via("Metal1", "Metal3", ax, -8.7)

# n1 from the mirror row down the left edge of CC1
rect("Metal3", ax - 0.4, -9.0, ax + 0.4, 4.4)
rect("Metal3", 37.6, 3.6, ax + 0.4, 4.4)
rect("Metal3", 37.6, 3.6, 38.4, 149.2)
via("Metal2", "Metal3", 38.0, 148.8)

# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------

# Q2 collectors (cq2) to CC2's bottom plate, Rf, RC2, and above Cf to C3
for name in ("q2a", "q2b"):
    x1, y1, x2, _ = npn_bar(name, "c")
    rect("Metal1", x1, y1, x2, 5.5)
rect("Metal1", npn_bar("q2a", "c")[0], 4.0, 221.5, 5.5)
for x in (195.0, 203.0, 211.0):
    via("Metal1", "Metal5", x, 4.75, 4, 2)
rect("Metal5", 192.0, 4.0, 214.0, cap_box("cc2")[1])
rect("Metal1", 216.5, 4.0, 218.5, 24.0)
rect("Metal1", 216.5, 23.4, 220.5, 24.0)
via("Metal1", "TopMetal1", 217.5, 21.6, 2, 2)
rect("TopMetal1", 216.45, 20.4, cap_box("c3")[0] + 2.0, 22.8)
ax, ay = res_end("rf", "a")
rect("Metal1", ax - 0.8, 4.0, ax + 0.8, ay + 0.1)
bx, by = res_end("rf", "b")
via("Metal1", "TopMetal1", bx, by + 0.1, 2, 2)
rect("TopMetal1", bx - 1.05, by - 0.95, cap_box("cf")[0] + 0.5, by + 1.15)

# c2: RC2 to CC2's top plate
bx, by = res_end("rc2", "b")
rect("Metal1", bx, by - 0.15, 284.4, 26.3)
via("Metal1", "TopMetal1", 284.0, 26.0, 2, 2)
rect("TopMetal1", cap_box("cc2")[2] - 2.0, 24.95, 285.05, 30.0)
pin("TopMetal1", "c2", 282.0, 25.2, 284.8, 27.8)

# Q2 bases on one strap: C2 and Cf bottom plates, RB2
for name in ("q2a", "q2b"):
    x1, _, x2, y2 = npn_bar(name, "b")
    rect("Metal1", x1, -6.0, x2, y2)
rect("Metal1", npn_bar("q2a", "b")[0], -6.0, npn_bar("q2b", "b")[2], -4.5)
rect("Metal5", cap_box("c2")[2], -6.2, cap_box("cf")[0], -4.3)
via("Metal1", "Metal5", npn_bar("q2b", "b")[2] - 1.5, -5.25, 2, 2)
bx, by = res_end("rb2", "b")
via("Metal1", "Metal5", bx, by)
rect("Metal5", bx - 0.8, by - 0.4, bx + 0.8, -4.3)

# Q2 emitters on one strap, down to RE2 under the ground rail
rect("Metal2", npn_bar("q2a", "e")[0], -0.785, npn_bar("q2b", "e")[2], 0.77)
ex = (npn_bar("q2a", "e")[0] + npn_bar("q2b", "e")[2]) / 2
ey = res_end("re2", "a")[1]
rect("Metal2", ex - 1.0, ey, ex + 1.0, 0.0)
via("Metal1", "Metal2", ex, ey, 3, 1)

# QR2 pair: collectors to n2, emitters to RER2, bases to RBR2
reference_pair(("qr2a", "qr2b"), -5.2)
rect("Metal1", res_end("rbr2", "b")[0] - 0.4, -5.2, npn_bar("qr2b", "b")[2], -4.2)
rect("Metal2", npn_bar("qr2a", "e")[0], -0.4, npn_bar("qr2b", "e")[2], 0.4)
qx, qy = 178.0, res_end("rer2", "b")[1]
rect("Metal2", qx - 0.4, qy, qx + 0.4, 0.0)
via("Metal1", "Metal2", qx, qy)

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
# One Metal1 rail over a substrate tie along the bottom. A Metal4 column takes
# RER1 down to it, a Metal5 column takes it up through CB1 and CB2 to the
# power-down block.

RAIL = (-3.4, -14.5, 302.0, -12.5)
rect("Metal1", *RAIL)
put("ptap1", {"w": um(RAIL[2] - RAIL[0] - 0.4), "l": "1.2u"}, RAIL[0] + 0.2, RAIL[1] + 0.4)
pin("Metal1", "gnd", 2.0, -14.3, 4.0, -12.7)

kind, w, l, x, y, rot = RES["rer2"]
rect("Metal1", x + 0.02, RAIL[3] - 0.1, x + w - 0.02, res_end("rer2", "a")[1])
kind, w, l, x, y, rot = RES["re2"]
rect("Metal1", x + 0.02, res_end("re2", "b")[1], x + w - 0.02, RAIL[1] + 0.1)

gy = res_end("rer1", "b")[1]
via("Metal1", "Metal4", 43.0, gy)
via("Metal1", "Metal4", 43.0, -13.5)
rect("Metal4", 42.6, -13.5, 43.4, gy)

via("Metal1", "Metal5", 300.0, -13.5, 2, 2)
rect("Metal5", 299.0, -14.0, 301.0, BLOCK_Y + 0.8)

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
rect("Metal2", MIRROR_X, BUS["s"] - 0.4, max(row_end + 3.3, bus_end), BUS["s"] + 0.4)
rect("Metal2", MIRROR_X - 4.4, BUS["0"] - 0.4, bus_end, BUS["0"] + 0.4)
for owner in "12":
    rect("Metal2", MIRROR_X, BUS[owner] - 0.4, bus_end, BUS[owner] + 0.4)
pin("Metal2", "vcc", 30.0, BUS["s"] - 0.3, 32.0, BUS["s"] + 0.3)
pin("Metal2", "iref", 30.0, BUS["0"] - 0.3, 32.0, BUS["0"] + 0.3)

owners = "s" + "".join(drain + "s" for drain in MIRROR_DRAINS)
for strip, owner in enumerate(owners):
    x = MIRROR_X + 0.15 + strip * pitch
    rect("Metal1", x - 0.15, BUS[owner], x + 0.15, MIRROR_Y + 0.5)
    via("Metal1", "Metal2", x, BUS[owner])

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
# Power-down
# ------------------------------------------------------------------------------

# NMOS sources to the tie below, ground up from CB2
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
# Output
# ------------------------------------------------------------------------------

pin("Metal5", "rfout", cap_box("c3")[0] + 11.0, 5.0, cap_box("c3")[0] + 14.0, 8.0)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Terminal shapes of the placed PCells in top-cell coordinates. A resistor's
# end a is its first node in the schematic card.

# resistors whose PCell origin end is the second node of their card
REVERSED = {"rc1", "rer2", "rc2"}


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

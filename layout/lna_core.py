# ------------------------------------------------------------------------------
# lna_core.py  Drawn LNA core from the kit's PCells
# ------------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "GatPoly": 5, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def layer(name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(name)).insert(box)


def put(pcell, params, x, y, rot=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rot, False, grid(x), grid(y))))


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(bottom, top_layer, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    if top_layer == "TopMetal1":
        params.update(vt1_columns=2, vt1_rows=2)
    put("via_stack", params, x, y)

    # the stack's inner pads are under the minimum metal area
    inner = STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]
    for name in inner:
        if name.startswith("Metal") and name != "Metal1":
            rect(name, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def pin(name, net, x1, y1, x2, y2):
    box = db.DBox(x1, y1, x2, y2)
    top.shapes(layer(name, 2)).insert(box)
    top.shapes(layer(name, 25)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


def um(value):
    # 10 nm steps keep a PCell's centred shapes on the 5 nm grid
    return f"{round(value * 100) / 100:.6g}u"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Sizes follow cells/; each entry is (x, y) of the PCell origin. An npn13G2's
# origin is its first emitter, a resistor's the lower left of its body.

NPN = {
    "qr1": (1, 45.0, 0.0),
    "q1a": (8, 52.7, 0.0),
    "q1b": (8, 73.35, 0.0),
    "q1c": (8, 94.0, 0.0),
    "qr2": (1, 163.5, 0.0),
    "q2":  (10, 171.2, 0.0),
}

CAP = {
    "c1":  (36.51, 0.0, -18.0),
    "cex": (16.33, 80.0, -33.0),
    "c2":  (38.30, 114.0, -18.0),
    "cf":  (36.50, 201.0, -18.0),
    "c3":  (25.82, 244.0, -3.0),
    "cb1": (36.50, 50.0, 27.0),
    "cb2": (36.50, 158.0, 27.0),
}

# kind, w, l, x, y, rotation
RES = {
    "rer1": ("rppd",  6.029,  0.5,   38.0,   7.9,   0),
    "rb1":  ("rhigh", 1.0,    2.0,   97.22,  -8.2,  90),
    "rbr1": ("rhigh", 1.0,    50.58, 97.22,  -10.2, 90),
    "rb2":  ("rhigh", 1.0,    0.5,   154.0,  -8.0,  0),
    "rbr2": ("rhigh", 1.0,    6.02,  156.2,  -8.0,  0),
    "rer2": ("rppd",  1.5385, 0.5,   170.1,  -9.5,  0),
    "re2":  ("rppd",  15.385, 0.5,   172.5,  -9.5,  0),
    "rf":   ("rppd",  2.0,    0.962, 196.0,  7.0,   0),
}

# kind, finger width, l, fingers, x, y
MOS = {
    "invn": ("nmos", 1.0, 0.13, 1, 2.0, 67.0),
    "cl2":  ("nmos", 2.0, 0.13, 1, 5.0, 67.0),
    "cl1":  ("nmos", 2.0, 0.13, 1, 8.0, 67.0),
    "invp": ("pmos", 2.0, 0.13, 1, 2.0, 72.0),
    "pu":   ("pmos", 5.0, 0.13, 4, 6.0, 72.0),
}

# PMOS mirror, one row with a common gate and source: each character owns one
# drain strip of two fingers (0 P0, 1 P1, 2 P2). The row starts with a lone
# P1 finger, because P1 has an odd count.
MIRROR_X, MIRROR_Y = 20.0, 73.0
MIRROR_FINGER = (16.0, 2.0)
MIRROR_LONE = "1"
MIRROR_DRAINS = "21222022212220222122212220222122212220222122202"
MIRROR_FINGERS = {"0": 10, "1": 15, "2": 70}

for name, (nx, x, y) in NPN.items():
    put("npn13G2", {"Nx": nx}, x, y)

for name, (side, x, y) in CAP.items():
    put("cmim", {"w": um(side), "l": um(side)}, x, y)

for name, (kind, w, l, x, y, rot) in RES.items():
    put(kind, {"w": um(w), "l": um(l), "b": "0"}, x, y, rot)

for name, (kind, w, l, fingers, x, y) in MOS.items():
    put(kind, {"w": um(w * fingers), "l": um(l), "ng": str(fingers)}, x, y)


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
    offset = -0.28 if end == "a" else l + 0.28
    if rot == 90:
        return x - offset, y + w / 2
    return x + w / 2, y + offset


def cap_box(name):
    side, x, y = CAP[name]
    return x, y, x + side, y + side


# ------------------------------------------------------------------------------
# Stage 1
# ------------------------------------------------------------------------------

# Q1 collectors on one strap, then up to C2's top plate
for name in ("q1a", "q1b", "q1c"):
    x1, y1, x2, _ = npn_bar(name, "c")
    rect("Metal1", x1, y1, x2, 5.5)
rect("Metal1", npn_bar("q1a", "c")[0], 4.0, 113.0, 5.5)
via("Metal1", "TopMetal1", 112.0, 4.75, 2, 2)
rect("TopMetal1", 110.95, 3.7, cap_box("c2")[0] + 0.5, 5.8)
pin("Metal1", "c1", 60.0, 4.2, 62.0, 5.3)

# Q1 bases on one strap, fed by C1's bottom plate and Cex's top plate
for name in ("q1a", "q1b", "q1c"):
    x1, _, x2, y2 = npn_bar(name, "b")
    rect("Metal1", x1, -6.0, x2, y2)
rect("Metal1", npn_bar("q1a", "b")[0], -6.0, npn_bar("q1c", "b")[2], -4.5)
rect("Metal5", cap_box("c1")[2], -6.2, 54.2, -4.3)
via("Metal1", "Metal5", 53.5, -5.25, 2, 2)
via("Metal1", "TopMetal1", 88.0, -5.25, 2, 2)
rect("TopMetal1", 86.95, cap_box("cex")[3] - 0.5, 89.05, -4.2)
pin("TopMetal1", "rf1", 15.0, 0.0, 20.0, 5.0)

# emitter strap, wide, down to Cex's bottom plate
rect("Metal2", npn_bar("q1a", "e")[0], -0.785, 110.5, 0.77)
rect("Metal2", 108.5, -25.0, 110.5, 0.77)
via("Metal2", "Metal5", 109.5, -24.0, 4, 4)
rect("Metal5", cap_box("cex")[2] - 0.5, -25.0, 110.4, -23.0)
pin("Metal2", "e1", 108.7, -20.0, 110.3, -18.0)

# QR1: collector to n1, emitter up to RER1, base down to RBR1
x1, y1, x2, _ = npn_bar("qr1", "c")
rect("Metal1", x1, y1, x2, 4.5)
via("Metal1", "Metal3", 45.0, 4.0)
rect("Metal3", 44.6, 3.6, 97.9, 4.4)
rect("Metal2", 39.6, -0.4, 44.5, 0.4)
rect("Metal2", 39.6, -0.4, 40.4, 7.9)
via("Metal1", "Metal2", 40.0, res_end("rer1", "a")[1])
x1, _, x2, y2 = npn_bar("qr1", "b")
rect("Metal1", x1, -10.18, x2, y2)
rect("Metal1", x1, -10.18, res_end("rbr1", "b")[0] + 0.13, -9.22)

# RB1 and RBR1 side by side, n1 ends joined
bx, by = res_end("rb1", "b")
rect("Metal1", bx - 0.4, by - 0.2, bx + 0.13, -5.0)
ax = res_end("rb1", "a")[0]
rect("Metal1", ax - 0.3, res_end("rbr1", "a")[1] - 0.2, ax + 0.3, res_end("rb1", "a")[1] + 0.2)
via("Metal1", "Metal3", ax, -8.7)
rect("Metal3", 97.1, -9.0, 97.9, 68.2)
via("Metal2", "Metal3", 97.5, 67.8)

# ------------------------------------------------------------------------------
# Stage 2
# ------------------------------------------------------------------------------

# Q2 collector to Rf and, above Cf, to C3's top plate
x1, y1, x2, _ = npn_bar("q2", "c")
rect("Metal1", x1, y1, x2, 5.5)
rect("Metal1", x1, 4.0, 197.0, 5.5)
rect("Metal1", 192.0, 4.0, 194.0, 23.5)
via("Metal1", "TopMetal1", 193.0, 22.45, 2, 2)
rect("TopMetal1", 191.95, 20.4, cap_box("c3")[0] + 2.0, 22.8)
ax, ay = res_end("rf", "a")
rect("Metal1", ax - 0.8, 4.0, ax + 0.8, ay + 0.1)
bx, by = res_end("rf", "b")
via("Metal1", "TopMetal1", bx, by + 0.1, 2, 2)
rect("TopMetal1", bx - 1.05, by - 0.95, cap_box("cf")[0] + 0.5, by + 1.15)
pin("Metal1", "c2", 180.0, 4.2, 182.0, 5.3)

# Q2 base: C2 and Cf bottom plates, RB2
x1, _, x2, y2 = npn_bar("q2", "b")
rect("Metal1", x1, -6.0, x2, y2)
rect("Metal5", cap_box("c2")[2], -6.2, cap_box("cf")[0], -4.3)
via("Metal1", "Metal5", 187.0, -5.25, 2, 2)
bx, by = res_end("rb2", "b")
via("Metal1", "Metal5", bx, by)
rect("Metal5", bx - 0.8, by - 0.4, bx + 0.8, -4.3)

# Q2 emitter to RE2
rect("Metal2", 178.5, res_end("re2", "b")[1], 180.5, 0.0)
via("Metal1", "Metal2", 179.5, res_end("re2", "b")[1], 3, 1)

# QR2: collector to n2, emitter to RER2, base to RBR2
x1, y1, x2, _ = npn_bar("qr2", "c")
rect("Metal1", x1, y1, x2, 4.5)
via("Metal1", "Metal3", 163.5, 4.0)
rect("Metal3", 155.2, 3.6, 163.9, 4.4)
ex, ey = res_end("rer2", "b")
rect("Metal2", 163.0, -3.5, 164.0, 0.0)
rect("Metal2", 163.0, -3.5, ex + 0.4, -2.7)
rect("Metal2", ex - 0.4, ey, ex + 0.4, -2.7)
via("Metal1", "Metal2", ex, ey)
x1, _, x2, y2 = npn_bar("qr2", "b")
rect("Metal1", x1, -2.2, x2, y2)
rect("Metal1", res_end("rbr2", "b")[0] - 0.4, -2.2, x2, -1.2)

# RB2 and RBR2 n2 ends joined
ax, ay = res_end("rb2", "a")
rect("Metal1", ax - 0.2, ay - 0.15, res_end("rbr2", "a")[0] + 0.2, ay + 0.15)
via("Metal1", "Metal3", 155.6, ay)
rect("Metal3", 155.2, ay - 0.2, 156.0, 66.6)
via("Metal2", "Metal3", 155.6, 66.2)

# ------------------------------------------------------------------------------
# Ground
# ------------------------------------------------------------------------------
# One Metal1 rail over a substrate tie along the bottom, a Metal2 spine up the
# left edge to the power-down switches, a Metal4 column to RER1 and CB1.

RAIL = (-3.4, -14.5, 272.0, -12.5)
rect("Metal1", *RAIL)
put("ptap1", {"w": um(RAIL[2] - RAIL[0] - 0.4), "l": "1.2u"}, RAIL[0] + 0.2, RAIL[1] + 0.4)
pin("Metal1", "gnd", 2.0, -14.3, 4.0, -12.7)

for name in ("re2", "rer2"):
    kind, w, l, x, y, rot = RES[name]
    rect("Metal1", x + 0.02, RAIL[3] - 0.1, x + w - 0.02, res_end(name, "a")[1])

gx, gy = res_end("rer1", "b")
via("Metal1", "Metal4", 41.5, gy)
via("Metal1", "Metal4", 41.5, -13.5)
rect("Metal4", 41.1, -13.5, 41.9, 30.4)
via("Metal4", "Metal5", 41.5, 30.0)
rect("Metal5", 41.1, 29.6, cap_box("cb1")[0], 30.4)
rect("Metal5", cap_box("cb1")[2], 33.0, cap_box("cb2")[0], 35.0)

via("Metal1", "Metal2", -3.0, -13.5)
rect("Metal2", -3.4, -14.0, -2.6, 65.6)

# ------------------------------------------------------------------------------
# Bias caps
# ------------------------------------------------------------------------------

rect("TopMetal1", cap_box("cb1")[2] - 0.5, 43.95, 98.55, 46.05)
via("Metal3", "TopMetal1", 97.5, 45.0, 2, 2)
rect("TopMetal1", 154.55, 43.95, cap_box("cb2")[0] + 0.5, 46.05)
via("Metal3", "TopMetal1", 155.6, 45.0, 2, 2)

# ------------------------------------------------------------------------------
# PMOS mirror
# ------------------------------------------------------------------------------

fingers = len(MIRROR_LONE) + 2 * len(MIRROR_DRAINS)
for owner, count in MIRROR_FINGERS.items():
    drawn = MIRROR_LONE.count(owner) + 2 * MIRROR_DRAINS.count(owner)
    assert drawn == count, f"P{owner} has {drawn} fingers drawn, {count} in the schematic"

width, length = MIRROR_FINGER
pitch = length + 0.38
put("pmos", {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, MIRROR_X, MIRROR_Y)
row_end = MIRROR_X + fingers * pitch + 0.3

# buses under the row: vcc, iref (P0), n1 (P1), n2 (P2)
BUS = {"s": 71.0, "0": 69.4, "1": 67.8, "2": 66.2}
rect("Metal2", 17.1, BUS["s"] - 0.4, row_end + 3.3, BUS["s"] + 0.4)
rect("Metal2", 15.6, BUS["0"] - 0.4, row_end, BUS["0"] + 0.4)
rect("Metal2", 8.5, BUS["1"] - 0.4, row_end, BUS["1"] + 0.4)
rect("Metal2", 5.5, BUS["2"] - 0.4, row_end, BUS["2"] + 0.4)
pin("Metal2", "vcc", 30.0, 70.7, 32.0, 71.3)
pin("Metal2", "iref", 30.0, 69.1, 32.0, 69.7)

owners = MIRROR_LONE + "".join("s" + drain for drain in MIRROR_DRAINS) + "s"
for strip, owner in enumerate(owners):
    x = MIRROR_X + 0.15 + strip * pitch
    rect("Metal1", x - 0.15, BUS[owner], x + 0.15, MIRROR_Y + 0.5)
    via("Metal1", "Metal2", x, BUS[owner])

# gate strap with poly dummies at both ends, on the gate net
gate_top = MIRROR_Y + width + 0.18
rect("GatPoly", MIRROR_X - 2.11, MIRROR_Y - 0.18, MIRROR_X - 0.11, gate_top)
rect("GatPoly", row_end + 0.11, MIRROR_Y - 0.18, row_end + 2.11, gate_top)
rect("GatPoly", MIRROR_X - 2.11, gate_top, row_end + 2.11, gate_top + 0.6)
for finger in range(0, fingers, 5):
    via("GatPoly", "Metal1", MIRROR_X + 1.34 + finger * pitch, gate_top + 0.3)
rect("Metal1", MIRROR_X - 4.15, gate_top + 0.2, MIRROR_X + 1.34 + (fingers - 1) // 5 * 5 * pitch, gate_top + 0.4)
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

# NMOS: sources to the tie below, drains to pdb, n2 and n1
put("ptap1", {"w": "8u", "l": "1u"}, 1.5, 64.8)
rect("Metal1", -3.4, 64.83, 9.32, 65.77)
via("Metal1", "Metal2", -3.0, 65.3)
for name in ("invn", "cl2", "cl1"):
    x, y = MOS[name][4:]
    rect("Metal1", x, 65.5, x + 0.3, y + 0.5)
x, y = MOS["cl2"][4:]
rect("Metal1", x + 0.51, 66.0, x + 0.81, y + 0.5)
via("Metal1", "Metal2", x + 0.66, BUS["2"])
x, y = MOS["cl1"][4:]
via("Metal1", "Metal2", x + 0.66, BUS["1"])

# pd to every gate in the block
for name in ("invn", "cl2", "cl1"):
    x, y = MOS[name][4:]
    rect("GatPoly", x + 0.34, y + 0.5, x + 0.47, 69.6)
    via("GatPoly", "Metal1", x + 0.405, 69.6)
rect("Metal1", 2.2, 69.45, 8.6, 69.75)
x, y = MOS["invp"][4:]
rect("GatPoly", x + 0.34, 71.4, x + 0.47, y + 0.5)
via("GatPoly", "Metal1", x + 0.405, 71.4)
rect("Metal1", x + 0.28, 69.6, x + 0.53, 71.5)
pin("Metal1", "pd", 6.0, 69.47, 7.0, 69.73)

# pdb from the inverter to the pull-up gates
rect("Metal2", 2.51, 67.5, 2.81, 73.0)
via("Metal1", "Metal2", 2.66, 67.5)
via("Metal1", "Metal2", 2.66, 73.0)
_, finger, length, count, x, y = MOS["pu"]
step = length + 0.38
rect("GatPoly", x + 0.34, 71.3, x + 0.34 + (count - 1) * step + length, 71.82)
via("GatPoly", "Metal1", x + 1.3, 71.5)
via("Metal1", "Metal2", x + 1.3, 71.5)
rect("Metal1", x + 1.05, 71.4, x + 1.55, 71.6)
rect("Metal2", 2.51, 71.35, x + 1.5, 71.65)

# pull-up drains to iref, sources and INVP to vcc through the well tie
middle = y + finger / 2
for strip in range(1, count + 1, 2):
    via("Metal1", "Metal2", x + 0.15 + strip * step, middle)
    rect("Metal1", x + strip * step, middle - 0.2, x + strip * step + 0.3, middle + 0.2)
rect("Metal2", x + step, middle - 0.15, MIRROR_X - 3.85, middle + 0.15)
via("Metal1", "Metal2", MIRROR_X - 4.0, middle)
for strip in range(0, count + 1, 2):
    rect("Metal1", x + strip * step, middle, x + strip * step + 0.3, 79.0)
x, y = MOS["invp"][4:]
rect("Metal1", x, y + 1.5, x + 0.3, 79.0)
put("ntap1", {"w": "8u", "l": "1u"}, 1.0, 78.5)
rect("NWell", 0.5, 70.8, 14.0, 80.2)
via("Metal1", "Metal2", 8.3, 79.0)
rect("Metal2", 8.0, 78.7, 17.9, 79.3)
rect("Metal2", 17.1, BUS["s"], 17.9, 79.3)

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

pin("Metal5", "rfout", 255.0, 0.0, 258.0, 3.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)

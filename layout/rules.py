#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py  Latch-up and wide-metal spacing check of a GDS
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys

import klayout.db as db

DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                    "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")

# 64 sides inside the circle: at 20 um the reach is short by 24 nm at most,
# so a part that passes lies within 20 um
CIRCLE_SIDES = 64


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit layers and values
# ------------------------------------------------------------------------------

def kit_layers():
    path = os.path.join(DECK, "layers_def.drc")
    try:
        text = open(path).read()
    except OSError as error:
        raise CheckError(f"cannot read the kit's layer list: {error}")
    found = dict(re.findall(r"^(\w+)\s*=\s*get_polygons\((\d+,\s*\d+)\)", text, re.M))
    wanted = ["activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block",
              "metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw",
              "topmetal2_drw", "ind_drw"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CheckError(f"{path} does not define {', '.join(missing)}")
    return {name: tuple(int(part) for part in found[name].split(",")) for name in wanted}


def kit_values():
    path = os.path.join(DECK, "sg13g2_tech_default.json")
    try:
        values = json.load(open(path))["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"cannot read the kit's rule values: {error}")
    wanted = ["LU_b", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
              "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr",
              "TM2_bR", "TM2_bR_w", "TM2_bR_cr"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise CheckError(f"{path} does not give {', '.join(missing)}")
    return {name: float(values[name]) for name in wanted}


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def regions(layout, cell, layers):
    shapes = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def far_from_ties(shapes, extent, reach):
    """N+ active in PWell that lies farther than reach from every pSD tie."""
    pwell = db.Region(extent) - shapes["pwell_block"] - shapes["nwell_drw"]
    nplus = shapes["activ_drw"] - shapes["psd_drw"] - shapes["nsd_block"]
    ties = shapes["activ_drw"] & shapes["psd_drw"] & pwell
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(reach * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    covered = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return ((nplus & pwell) - covered).merged()


def wide_spacing(metal, width, space, run):
    """Spaces under space beside a part wider than width, over a run above run."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    return metal.separation_check(wide, space, False, db.Region.Projection, None, run + 1, None)


def check(path, cell_name=None):
    layers = kit_layers()
    values = kit_values()
    layout, cell = load(path, cell_name)
    shapes = regions(layout, cell, layers)

    def dbu(value):
        return round(value / layout.dbu)

    counts = {}
    extent = cell.bbox().enlarged(1, 1)
    counts["LU.b"] = far_from_ties(shapes, extent, dbu(values["LU_b"])).count()

    for number in range(1, 6):
        metal = shapes[f"metal{number}_drw"]
        prefix = "M1" if number == 1 else "Mn"
        for rule in ("e", "f"):
            key = f"{prefix}_{rule}"
            found = wide_spacing(metal, dbu(values[key + "_w"]), dbu(values[key]), dbu(values[key + "_cr"]))
            counts[f"M{number}.{rule}"] = found.count()

    metal = shapes["topmetal2_drw"] - shapes["ind_drw"]
    found = wide_spacing(metal, dbu(values["TM2_bR_w"]), dbu(values["TM2_bR"]), dbu(values["TM2_bR_cr"]))
    counts["TM2.bR"] = found.count()
    return counts


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the one top cell)")
    args = parser.parse_args()

    try:
        counts = check(args.gds, args.cell)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for rule, count in counts.items():
        print(f"{rule:<8} {count}")
    failed = sum(counts.values())
    print(f"violations = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

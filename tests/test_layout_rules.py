# ------------------------------------------------------------------------------
# test_layout_rules.py  Tests of the LU.b and wide-spacing check
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

# kit layers (layer, datatype)
ACTIV   = (1, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
METAL3  = (30, 0)
TOPMET2 = (134, 0)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for (number, datatype), box in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    counts = dict((rule, int(count)) for rule, count in
                  re.findall(r"^(\S+)\s+(\d+)$", result.stdout, re.M))
    return result.returncode, counts


def nmos_and_tie(gap):
    """An N+ active 1 um square with a p+ tie gap um to its right."""
    return [(ACTIV, (0, 0, 1, 1)),
            (ACTIV, (1 + gap, 0, 2 + gap, 1)), (PSD, (0.8 + gap, -0.2, 2.2 + gap, 1.2))]


def pair(metal, wide, narrow, space, run_length):
    """A line wide um across and a line narrow um across, space apart."""
    return [(metal, (0, 0, wide, run_length)),
            (metal, (wide + space, 0, wide + space + narrow, run_length))]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_tie_within_reach_passes(tmp_path):
    code, counts = run(write_gds(tmp_path / "near.gds", nmos_and_tie(18.0)))
    assert code == 0
    assert counts["LU.b"] == 0


def test_tie_out_of_reach_fails(tmp_path):
    code, counts = run(write_gds(tmp_path / "far.gds", nmos_and_tie(22.0)))
    assert code == 1
    assert counts["LU.b"] == 1


def test_far_end_of_long_active_fails(tmp_path):
    # the near end touches reach, the far end is 30 um out
    shapes = [(ACTIV, (0, 0, 40, 1)), (ACTIV, (-3, 0, -2, 1)), (PSD, (-3.2, -0.2, -1.8, 1.2))]
    code, counts = run(write_gds(tmp_path / "long.gds", shapes))
    assert code == 1
    assert counts["LU.b"] == 1


def test_active_in_nwell_needs_no_tie(tmp_path):
    shapes = nmos_and_tie(40.0) + [(NWELL, (-1, -1, 2, 2))]
    code, counts = run(write_gds(tmp_path / "well.gds", shapes))
    assert code == 0
    assert counts["LU.b"] == 0


def test_diagonal_reach_is_euclidean(tmp_path):
    # 15 um right and 15 um up is 21.2 um away
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (16, 16, 17, 17)), (PSD, (15.8, 15.8, 17.2, 17.2))]
    code, counts = run(write_gds(tmp_path / "diagonal.gds", shapes))
    assert code == 1
    assert counts["LU.b"] == 1


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# layer, wide line, narrow line, space, run, the rule it breaks (None: clean)
SPACING = {
    "m1_bad":     (METAL1, 0.5, 0.2, 0.2, 2.0, "M1.e"),
    "m1_good":    (METAL1, 0.5, 0.2, 0.24, 2.0, None),
    "m1_narrow":  (METAL1, 0.25, 0.2, 0.2, 2.0, None),
    "m1_short":   (METAL1, 0.5, 0.2, 0.2, 0.8, None),
    "m2_bad":     (METAL2, 0.5, 0.2, 0.22, 2.0, "M2.e"),
    "m2_good":    (METAL2, 0.5, 0.2, 0.26, 2.0, None),
    "m2_narrow":  (METAL2, 0.35, 0.2, 0.22, 2.0, None),
    "m3_bad":     (METAL3, 12.0, 0.3, 0.5, 12.0, "M3.f"),
    "m3_good":    (METAL3, 12.0, 0.3, 0.65, 12.0, None),
    "m3_short":   (METAL3, 12.0, 0.3, 0.5, 8.0, None),
    "tm2_bad":    (TOPMET2, 6.0, 2.0, 4.0, 60.0, "TM2.bR"),
    "tm2_good":   (TOPMET2, 6.0, 2.0, 5.5, 60.0, None),
    "tm2_short":  (TOPMET2, 6.0, 2.0, 4.0, 40.0, None),
}


@pytest.mark.parametrize("case", sorted(SPACING))
def test_wide_line_spacing(tmp_path, case):
    layer, wide, narrow, space, length, rule = SPACING[case]
    code, counts = run(write_gds(tmp_path / f"{case}.gds", pair(layer, wide, narrow, space, length)))
    if rule is None:
        assert code == 0
    else:
        assert code == 1
        assert counts[rule] == 1


def test_very_wide_line_is_not_counted_twice(tmp_path):
    _, counts = run(write_gds(tmp_path / "m3_bad.gds", pair(METAL3, 12.0, 0.3, 0.5, 12.0)))
    assert counts["M3.f"] == 1
    assert counts["M3.e"] == 0


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    code, counts = run(tmp_path / "none.gds")
    assert code == 2
    assert counts == {}


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, counts = run(path)
    assert code == 2
    assert counts == {}


def test_empty_gds_fails(tmp_path):
    code, _ = run(write_gds(tmp_path / "empty.gds", []))
    assert code == 2


# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

def build_core(tmp_path, patch=None):
    script = tmp_path / "lna_core.py"
    shutil.copy(ROOT / "layout" / "lna_core.py", script)
    if patch:
        subprocess.run(["patch", "-p2", "-s", "-d", str(tmp_path), "-i", str(ROOT / patch)], check=True)
    gds = tmp_path / "lna_core.gds"
    subprocess.run([sys.executable, str(script), str(gds)], check=True, cwd=ROOT)
    return gds


def test_drawn_core_passes(tmp_path):
    code, counts = run(build_core(tmp_path))
    assert code == 0
    assert counts["LU.b"] == 0


def test_core_with_tie_moved_away_fails(tmp_path):
    code, counts = run(build_core(tmp_path, "tests/faults/tie_far.patch"))
    assert code == 1
    assert counts["LU.b"] >= 1

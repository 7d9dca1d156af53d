# ------------------------------------------------------------------------------
# test_crossings_table.py  Crossings document from a small set of runs
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def generate(runs, tmp_path):
    output = tmp_path / "crossings.rst"
    status = crossings_table.main([str(runs), str(output), "--seconds", "125", "--cores", "2"])
    return status, output.read_text() if output.exists() else ""


def table_rows(text, first):
    """Entries of the list-table line that starts with first."""
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    entries = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        entries.append(line[len("     - "):])
    return entries


def copy_cases(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    return runs


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_land_in_their_columns(tmp_path):
    status, text = generate(CASES, tmp_path)
    assert status == 0
    assert table_rows(text, "Row")[:2] == ["ss_cold", "ff_hot_low"]
    assert table_rows(text, "ip1db (dBm)") == ["-16.0544", "-14.013", "at least -18"]
    assert "2 min 5 s" in text


def test_miss_is_shown_as_a_miss(tmp_path):
    status, text = generate(CASES, tmp_path)
    assert status == 0
    assert table_rows(text, "power (mW)") == ["12.726", "**17.2, missed**", "at most 16"]
    assert "- power at ff_hot_low: 17.2 mW, missed" in text
    assert "- ip1db at" not in text


def test_one_row_a_figure(tmp_path):
    _, text = generate(CASES, tmp_path)
    assert "power_corners" not in text
    assert "power_iref_high" not in text


def test_reference_columns_in_scale_order(tmp_path):
    _, text = generate(CASES, tmp_path)
    section = text[text.index("3.1 ss_cold"):]
    assert table_rows(section, "Row")[:2] == ["iref x 0.95", "iref x 1.05"]
    assert table_rows(section, "ip1db (dBm)")[:2] == ["-16.31", "-15.82"]


def test_ramp_minus_held_has_its_sign(tmp_path):
    _, text = generate(CASES, tmp_path)
    section = text[text.index("4. Settled tones"):]
    assert table_rows(section, "ss_cold") == ["-16.2", "-16.0544", "+0.146"]


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    runs = copy_cases(tmp_path)
    (runs / "ff_hot_low" / "spec" / "values.csv").unlink()
    status, text = generate(runs, tmp_path)
    assert status == 1 and text == ""


def test_unknown_row_fails(tmp_path):
    runs = copy_cases(tmp_path)
    table = runs / "ss_cold" / "spec" / "table.md"
    table.write_text(table.read_text() + "| A row that no configuration has | at most 1 | 2 | V | ss_cold | 2 | 2 | missed |\n")
    status, _ = generate(runs, tmp_path)
    assert status == 1


def test_garbled_table_fails(tmp_path):
    runs = copy_cases(tmp_path)
    table = runs / "ss_cold" / "spec" / "table.md"
    table.write_text(table.read_text() + "| cut short | met |\n")
    status, _ = generate(runs, tmp_path)
    assert status == 1


def test_no_reference_runs_fail(tmp_path):
    runs = copy_cases(tmp_path)
    for folder in runs.glob("iref_*"):
        shutil.rmtree(folder)
    status, _ = generate(runs, tmp_path)
    assert status == 1


def test_no_runs_fail(tmp_path):
    status, _ = generate(tmp_path / "nothing", tmp_path)
    assert status == 1

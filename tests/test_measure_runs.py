# ------------------------------------------------------------------------------
# test_measure_runs.py  Choice of the run that scripts read
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError, runs  # noqa: E402

EVERY = ["tt", "ss_cold", "ff_hot"]


def make_run(folder, benches, finished, report=False):
    for bench, corners in benches.items():
        for corner in corners:
            (folder / "spec" / bench / corner).mkdir(parents=True)
    values = folder / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    os.utime(values, (finished, finished))
    if report:
        (folder / "report.json").write_text("{}")
    return folder


def both_runs(root, test_time, sim_time):
    make_run(root / "build/signoff/bohvane", {"sp": EVERY + ["tt_sample_1"], "model": EVERY},
             test_time, report=True)
    make_run(root / "build/signoff/bohvane.sim", {"sp": ["tt"], "model": ["tt"]}, sim_time)


# ------------------------------------------------------------------------------
# Newer run
# ------------------------------------------------------------------------------

def test_newer_run_in_both_orders(tmp_path):
    both_runs(tmp_path, 2000, 1000)
    run = runs.find(root=tmp_path)
    assert run.folder.name == "bohvane"
    assert run.command.startswith("make test")
    assert run.corners == ["tt", "ff_hot", "ss_cold"]

    for folder, when in (("bohvane", 1000), ("bohvane.sim", 2000)):
        os.utime(tmp_path / "build/signoff" / folder / "spec/values.csv", (when, when))
    run = runs.find(root=tmp_path)
    assert run.folder.name == "bohvane.sim"
    assert run.command.startswith("make sim")
    assert run.corners == ["tt"]


def test_named_run_wins(tmp_path):
    both_runs(tmp_path, 1000, 2000)
    run = runs.find(tmp_path / "build/signoff/bohvane", root=tmp_path)
    assert run.folder.name == "bohvane" and run.command.startswith("make test")

    other = make_run(tmp_path / "elsewhere", {"sp": ["ss_hot"]}, 3000)
    assert runs.find(other, root=tmp_path).command == "signoff sim"
    assert "made by signoff sim" in runs.find(other, root=tmp_path).describe()


def test_unfinished_run_is_passed_over(tmp_path):
    both_runs(tmp_path, 2000, 1000)
    (tmp_path / "build/signoff/bohvane/spec/values.csv").unlink()
    assert runs.find(root=tmp_path).folder.name == "bohvane.sim"


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_typical_run_narrows_and_says_so(tmp_path):
    both_runs(tmp_path, 1000, 2000)
    run = runs.find(root=tmp_path)
    picked, note = runs.corners(run, "sp", every=EVERY)
    assert picked == ["tt"]
    assert "tt alone" in note

    run = runs.find(tmp_path / "build/signoff/bohvane", root=tmp_path)
    picked, note = runs.corners(run, "sp", every=EVERY)
    assert picked == EVERY and note is None


def test_missing_corner_or_bench_fails(tmp_path):
    both_runs(tmp_path, 1000, 2000)
    sim = runs.find(root=tmp_path)
    with pytest.raises(MeasureError, match="ss_cold"):
        runs.corners(sim, "sp", wanted=["tt", "ss_cold"])
    with pytest.raises(MeasureError, match="noise"):
        runs.corners(sim, "noise", every=EVERY)

    test = runs.find(tmp_path / "build/signoff/bohvane", root=tmp_path)
    with pytest.raises(MeasureError, match="ss_hot"):
        runs.corners(test, "sp", every=EVERY + ["ss_hot"])


def test_no_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="make sim or make test"):
        runs.find(root=tmp_path)

    (tmp_path / "build/signoff/bohvane/spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="did not finish"):
        runs.find(root=tmp_path)
    with pytest.raises(MeasureError, match="values.csv"):
        runs.find(tmp_path / "build/signoff/bohvane", root=tmp_path)

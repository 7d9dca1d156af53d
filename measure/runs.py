# ------------------------------------------------------------------------------
# runs.py  Finding the sign-off run a script reads
# ------------------------------------------------------------------------------

import time
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

ROOT    = Path(__file__).resolve().parents[1]
TYPICAL = "tt"

# run folders that make leaves, and the command behind each
MADE_BY = {
    "build/signoff/bohvane":     "make test (signoff run signoff/bohvane.toml)",
    "build/signoff/bohvane.sim": "make sim (signoff sim at tt)",
}


@dataclass
class Run:
    folder:   Path
    command:  str
    finished: float
    benches:  dict

    @property
    def corners(self):
        found = {corner for corners in self.benches.values() for corner in corners}
        return sorted(found, key=lambda corner: (corner != TYPICAL, corner))

    def describe(self):
        stamp = time.strftime("%Y-%m-%d %H:%M:%S %Z", time.localtime(self.finished))
        return (f"run: {self.folder}, made by {self.command}, finished {stamp}, "
                f"corners {', '.join(self.corners)}")


# ------------------------------------------------------------------------------
# Reading and choosing a run
# ------------------------------------------------------------------------------

def read(folder, command=None):
    """One run folder. values.csv is written last, so a run without it is refused."""
    folder = Path(folder)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise MeasureError(f"{folder}: no spec/values.csv, so not a finished sign-off run")

    if command is None:
        command = "signoff run" if (folder / "report.json").is_file() else "signoff sim"
    benches = {}
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        corners = [path.name for path in bench.iterdir() if path.is_dir() and "_sample_" not in path.name]
        if corners:
            benches[bench.name] = sorted(corners)
    return Run(folder, command, values.stat().st_mtime, benches)


def find(named=None, root=ROOT):
    """The folder named, else the newer finished run of make test and make sim."""
    commands = {(Path(root) / path).resolve(): command for path, command in MADE_BY.items()}
    if named:
        return read(named, commands.get(Path(named).resolve()))

    found, unfinished = [], []
    for folder, command in commands.items():
        if folder.is_relative_to(Path.cwd()):
            folder = folder.relative_to(Path.cwd())
        if (folder / "spec" / "values.csv").is_file():
            found.append(read(folder, command))
        elif folder.exists():
            unfinished.append(str(folder))
    if not found:
        left = f" ({', '.join(unfinished)} did not finish)" if unfinished else ""
        raise MeasureError(f"no finished sign-off run in {Path(root) / 'build' / 'signoff'}{left}: "
                           "run make sim or make test first, or name a run with RUN=")
    return max(found, key=lambda run: run.finished)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Corners that were asked for must all be there. Without a request, every
# corner is wanted, except in a run that holds the typical corner alone.

def corners(run, bench, wanted=None, every=()):
    """Corners of one bench to read, and a note when a typical-only run narrows them."""
    have = run.benches.get(bench, [])
    if not have:
        raise MeasureError(f"{run.folder}: no {bench} bench in this run")

    note = None
    if wanted is None:
        wanted = list(every) or have
        if run.corners == [TYPICAL]:
            wanted = [TYPICAL]
            note = f"{bench}: {TYPICAL} alone, since {run.folder} holds no other corner"

    missing = [corner for corner in wanted if corner not in have]
    if missing:
        raise MeasureError(f"{run.folder}: no {bench} run at {', '.join(missing)}")
    return list(wanted), note

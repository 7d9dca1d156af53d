# ------------------------------------------------------------------------------
# test_noise_pad.py  Noise figure of matched pads through ngspice
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402

DECK  = ROOT / "tests/cases/noise_pad.sp"
BENCH = ROOT / "benches/noise.sp"

# rounded answers of F = 1 + (L - 1) T / 290, dB
KNOWN = {
    (2, -40): 2.56, (2, 27): 3.09, (2, 85): 3.49,
    (4, -40): 5.33, (4, 27): 6.13, (4, 85): 6.73,
}


def expected_db(ratio, celsius):
    return 10 * math.log10(1 + (ratio - 1) * (celsius + 273.15) / 290)


def source_lines(text):
    """Source, load and load-noise lines, by their first word."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and (fields[0] in ("vs", "rs", "rl") or fields[:2] == [".param", "loadnoise=0"]):
            lines.append(fields)
    return lines


def run_pad(tmp_path, deck_text, ratio, celsius):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path / f"pad_{ratio}_{celsius}"
    folder.mkdir()
    (folder / "pad.sp").write_text(deck_text)

    done = subprocess.run(["ngspice", "-b", "-D", f"ratio={ratio}", "-D", f"celsius={celsius}", "pad.sp"],
                          cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return noise.measure(folder / "noise.dat")


# ------------------------------------------------------------------------------
# Same conventions as the bench
# ------------------------------------------------------------------------------

def test_deck_shares_the_bench_source_lines():
    bench = source_lines(BENCH.read_text())
    assert len(bench) == 4
    assert source_lines(DECK.read_text()) == bench


def test_source_is_noiseless():
    assert ["rs", "vs", "rfin", "50", "noisy=0"] in source_lines(BENCH.read_text())


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, celsius", sorted(KNOWN))
def test_pad_reads_its_loss_at_temperature(tmp_path, ratio, celsius):
    result = run_pad(tmp_path, DECK.read_text(), ratio, celsius)
    assert result["nf_mid_db"] == pytest.approx(expected_db(ratio, celsius), abs=0.002)
    assert result["nf_max_db"] == pytest.approx(expected_db(ratio, celsius), abs=0.002)
    assert result["nf_mid_db"] == pytest.approx(KNOWN[ratio, celsius], abs=0.006)


@pytest.mark.parametrize("ratio, celsius", [(2, -40), (4, 85)])
def test_source_at_317_kelvin_misses(tmp_path, ratio, celsius):
    # the old source line: instance temp taken relative to 27 C, 317 K noise
    text = DECK.read_text()
    old = text.replace("rs    vs   rfin 50 noisy=0", "rs    vs   rfin 50 temp=16.85")
    assert old != text
    result = run_pad(tmp_path, old, ratio, celsius)
    assert abs(result["nf_mid_db"] - expected_db(ratio, celsius)) > 0.5

# ------------------------------------------------------------------------------
# test_board.py  Package and reference lines of the generated decks
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import board  # noqa: E402
import wired  # noqa: E402
from measure import MeasureError  # noqa: E402


def card(text, name):
    lines = [line.split() for line in text.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, name
    return lines[0]


def test_defaults_match_the_plain_decks(monkeypatch):
    for key in board.DEFAULTS:
        monkeypatch.delenv(f"SIGNOFF_{key.upper()}", raising=False)
    text = board.supplies("1.2")
    assert card(text, "lgnd") == ["lgnd", "die", "gpkg", "0.3n"]
    assert card(text, "rgnd") == ["rgnd", "gpkg", "0", "0.02"]
    assert card(text, "lgin") == ["lgin", "diein", "gpin", "0.3n"]
    assert card(text, "rgin") == ["rgin", "gpin", "0", "0.02"]
    assert card(text, "lsup") == ["lsup", "vpkg", "vcc", "1n"]
    assert card(text, "biref")[5].startswith("1*100u")

    # the plain sp deck carries the same defaults
    deck = (ROOT / "benches/sp.sp").read_text()
    assert ".param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1" in deck


def test_run_parameters_reach_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LGROUND", "0.5n")
    monkeypatch.setenv("SIGNOFF_IREF_SCALE", "1.05")
    text = board.supplies("1.14", pd="1.14")
    assert card(text, "lgnd")[3] == "0.5n"
    assert card(text, "biref")[5].startswith("1.05*100u")
    assert card(text, "vpd")[3] == "1.14"


def test_input_pads_on_the_input_ground():
    assert card(board.PADS, "xdut")[4:6] == ["die", "diein"]
    for name in ("xdi1", "xdi2"):
        assert card(board.PADS, name)[3] == "diein"
    for name in ("xdo1", "xdo2"):
        assert card(board.PADS, name)[3] == "die"


def test_wired_deck_takes_the_run_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LGROUND", "0.45n")
    monkeypatch.setenv("SIGNOFF_IREF_SCALE", "0.95")
    text = wired.deck("sp", "header.lib", "core.spice", "1.2")
    assert ".param lsupply=1n lground=0.45n lground_in=0.3n iref_scale=0.95" in text.splitlines()
    assert ".param lsupply=1n lground=0.3n lground_in=0.3n iref_scale=1" not in text


def test_wired_deck_without_package_line_fails(monkeypatch, tmp_path):
    deck = tmp_path / "sp.sp"
    deck.write_text("* title\n.param lsupply=1n\n.param lsupply=2n\n.end\n")
    monkeypatch.setattr(wired, "ROOT", str(tmp_path))
    monkeypatch.setitem(wired.DECKS, "sp", "sp.sp")
    with pytest.raises(MeasureError, match="package"):
        wired.deck("sp", "header.lib", "core.spice", "1.2")

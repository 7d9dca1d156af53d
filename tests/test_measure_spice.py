# ------------------------------------------------------------------------------
# test_measure_spice.py  SPICE number reading
# ------------------------------------------------------------------------------

import pytest

from measure import spice


@pytest.mark.parametrize("text, expected", [
    ("0.1",     0.1),
    ("1n",      1e-9),
    ("2.1e-15", 2.1e-15),
    ("1.5meg",  1.5e6),
    ("1.5MEG",  1.5e6),
    ("1m",      1e-3),
    ("-3k",     -3e3),
    (".5p",     0.5e-12),
    ("7a",      7e-18),
])
def test_known_values(text, expected):
    assert spice.value(text) == pytest.approx(expected, rel=1e-12)


def test_unit_after_the_suffix():
    # a lone f is femto, and ff is femto with the farad unit
    assert spice.value("1f", unit="f") == pytest.approx(1e-15)
    assert spice.value("1ff", unit="f") == pytest.approx(1e-15)
    assert spice.value("2.5pf", unit="f") == pytest.approx(2.5e-12)
    assert spice.value("1ff") is None


@pytest.mark.parametrize("text", ["", "abc", "1x0n", "1.2.3", "n1", "1e", "1 n", "1nh"])
def test_garbled_values_are_refused(text):
    assert spice.value(text) is None

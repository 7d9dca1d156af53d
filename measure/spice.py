# ------------------------------------------------------------------------------
# spice.py  SPICE numbers with scale suffixes
# ------------------------------------------------------------------------------

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?"


def value(text, unit=""):
    """A number such as 1.5meg or 2.1e-15, with an optional unit after its suffix, or None."""
    pattern = NUMBER + (f"(?:{re.escape(unit)})?" if unit else "")
    match = re.fullmatch(pattern, text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)

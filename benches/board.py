# ------------------------------------------------------------------------------
# board.py  Package, reference and pads of the generated decks
# ------------------------------------------------------------------------------

import os

# Deck parameters that a run may set (signoff sim --at NAME=VALUE reaches a
# command bench as SIGNOFF_NAME). The defaults are those of the plain decks.
DEFAULTS = {"lsupply": "1n", "lground": "0.3n", "lground_in": "0.3n", "iref_scale": "1"}


def parameter(name):
    return os.environ.get(f"SIGNOFF_{name.upper()}", DEFAULTS[name])


def supplies(vdd, pd="0"):
    """vcc through the package, the package ground, pd and the drawn reference."""
    values = {name: parameter(name) for name in DEFAULTS}
    return f"""
* vcc is fed from the ideal source through the package (bond wire and pad,
* {values['lsupply']}H and 0.1 ohm). The core's ground (vss) and the input ground (vss_in)
* reach the board each through its own bond wires ({values['lground']}H and {values['lground_in']}H, 0.02 ohm).
vsup  vsup 0    {vdd}
rsup  vsup vpkg 0.1
lsup  vpkg vcc  {values['lsupply']}
lgnd  die  gpkg {values['lground']}
rgnd  gpkg 0    0.02
lgin  diein gpin {values['lground_in']}
rgin  gpin 0    0.02
vpd   pdi  0    {pd}
rpd   pdi  pd   1k
biref iref 0    i = {values['iref_scale']}*100u*(temper+273.15)/300.15
riref iref 0    1meg
"""


PADS = """
xdut  rfin rfout vcc die diein iref pd lna
xdi1  vcc rfin  diein diodevdd_2kv
xdi2  vcc rfin  diein diodevss_2kv
xdo1  vcc rfout die diodevdd_2kv
xdo2  vcc rfout die diodevss_2kv
"""

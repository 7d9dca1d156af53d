# ------------------------------------------------------------------------------
# test_p1db_wiring.py  Wiring capacitance lumped onto the schematic core
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

# plain pytest puts tests/ on the path, not the repository root
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("p1db_bench", ROOT / "benches/p1db.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SCHEMATIC = ["cells/lna_stage1.spice", "cells/lna_stage2.spice", "cells/lna_bias.spice",
             "cells/lna_decap.spice",
             "cells/lna_core.spice"]


@pytest.fixture(scope="module")
def mapping():
    return bench.node_map(bench.schematic_blocks())


def capacitors(text, mapping):
    return [(first, second, value) for _, first, second, value in
            bench.wiring_capacitors(text, mapping)]


# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flat, node", [
    ("xs2_e2", "xdut.xcore.xs2.e2"),
    ("xs2_fb", "xdut.xcore.xs2.fb"),
    ("b2", "xdut.xcore.b2"),
    ("b1", "xdut.xcore.b1"),
    ("c1", "xdut.c1"),
    ("rf1", "xdut.rf1"),
    ("xbias_n2", "xdut.xcore.xbias.n2"),
    ("xbias_pdb", "xdut.xcore.xbias.pdb"),
    ("vcc", "vcc"),
    ("vss", "die"),
    ("rfout", "rfout"),
    ("iref", "iref"),
    ("pd", "pd"),
])
def test_flat_names_map_to_schematic_nodes(mapping, flat, node):
    assert mapping[flat] == node


def test_no_device_or_port_of_a_block_leaks_in(mapping):
    assert "e2" not in mapping and "xs2_b2" not in mapping and "xs1_b1" not in mapping
    assert "npn13g2" not in " ".join(mapping)


# ------------------------------------------------------------------------------
# Extracted form
# ------------------------------------------------------------------------------

def test_extracted_case(mapping):
    found = capacitors((CASES / "lna_core_extracted.spice").read_text(), mapping)
    assert found == [
        ("xdut.xcore.xs2.e2", "die", pytest.approx(1.2e-15)),
        ("xdut.xcore.b2", "die", pytest.approx(4.75e-15)),
        ("xdut.c2", "xdut.xcore.b2", pytest.approx(0.35e-15)),
        ("xdut.xcore.xs2.fb", "xdut.c2", pytest.approx(2.1e-15)),
        ("xdut.rf1", "die", pytest.approx(7.9e-15)),
        ("xdut.xcore.xbias.n2", "vcc", pytest.approx(0.6e-15)),
        ("iref", "pd", pytest.approx(0.08e-15)),
        ("xdut.c1", "rfout", pytest.approx(0.15e-15)),
        ("float_net_196_15_n31", "die", pytest.approx(2.3e-15)),
        ("xdut.xcore.xs2.e2", "float_net_196_15_n31", pytest.approx(0.4e-15)),
    ]


def test_no_capacitors_fails(mapping):
    with pytest.raises(MeasureError, match="no capacitors"):
        bench.wiring_capacitors((CASES / "lna_core_no_caps.spice").read_text(), mapping)


@pytest.mark.parametrize("line", [
    "C8 xs2_e2 1.2f",
    "C8 xs2_e2 vss {1.2f}",
    "C8 xs2_e2 vss 1.2x",
    "C8 xs2_e2 vss -1f",
    "C8 xs2_e2 vss 1.2f m=2",
    "X8 c2",
    "1.2f",
])
def test_garbled_capacitor_fails(mapping, line):
    text = (CASES / "lna_core_extracted.spice").read_text().replace(".ends", line + "\n.ends")
    with pytest.raises(MeasureError, match="cannot read"):
        bench.wiring_capacitors(text, mapping)


@pytest.mark.parametrize("net", ["xs3_e2", "a_12_40#", "e2", "xs2_b2"])
def test_unmapped_net_fails(mapping, net):
    text = (CASES / "lna_core_extracted.spice").read_text().replace(".ends", f"C8 {net} vss 1f\n.ends")
    with pytest.raises(MeasureError, match="does not have"):
        bench.wiring_capacitors(text, mapping)


def test_values_with_suffixes_and_continuations(mapping):
    text = (CASES / "lna_core_extracted.spice").read_text()
    text = text.replace(".ends", "C8 b2\n+ vss 1.5fF\nC9 c2 vss 2e-15 $ coupling to the pad\nC10 c1 vss 0.001p\n.ends")
    found = capacitors(text, mapping)
    assert found[-3:] == [("xdut.xcore.b2", "die", pytest.approx(1.5e-15)),
                          ("xdut.c2", "die", pytest.approx(2e-15)),
                          ("xdut.c1", "die", pytest.approx(1e-15))]


def test_wrong_port_order_fails(mapping):
    text = (CASES / "lna_core_extracted.spice").read_text().replace("rf1 e1 c1 c2", "rf1 c1 e1 c2", 1)
    with pytest.raises(MeasureError, match="ports"):
        bench.wiring_capacitors(text, mapping)


def test_capacitor_outside_the_core_fails(mapping):
    text = (CASES / "lna_core_extracted.spice").read_text() + "C9 b2 vss 1f\n"
    with pytest.raises(MeasureError, match="outside"):
        bench.wiring_capacitors(text, mapping)


def test_resistor_body_keeps_a_floating_node(mapping):
    text = (CASES / "lna_core_extracted.spice").read_text()
    found = capacitors(text, mapping)
    assert ("float_net_196_15_n31", "die", pytest.approx(2.3e-15)) in found
    assert ("xdut.xcore.xs2.e2", "float_net_196_15_n31", pytest.approx(0.4e-15)) in found
    lines = bench.wiring_lines(bench.wiring_capacitors(text, mapping), "case")
    assert "rfloat0 float_net_196_15_n31 0 1e15" in lines


def test_floating_net_needs_its_rfloat(mapping):
    text = (CASES / "lna_core_extracted.spice").read_text().replace("Rfloat0 net_196_15_n31 0 1e15\n", "")
    with pytest.raises(MeasureError, match="net_196_15_n31"):
        bench.wiring_capacitors(text, mapping)


def test_missing_core_fails(mapping):
    text = (CASES / "lna_core_extracted.spice").read_text().replace("lna_core", "lna_top")
    with pytest.raises(MeasureError, match="no subcircuit lna_core"):
        bench.wiring_capacitors(text, mapping)


# ------------------------------------------------------------------------------
# Schematic form
# ------------------------------------------------------------------------------

def schematic_text():
    return "\n".join((ROOT / name).read_text() for name in SCHEMATIC)


def test_capacitor_inside_a_block_fails(mapping):
    text = schematic_text().replace(".ends lna_stage2", "cx e2 vss 1f\n.ends lna_stage2")
    with pytest.raises(MeasureError, match="inside lna_stage2"):
        bench.wiring_capacitors(text, mapping)

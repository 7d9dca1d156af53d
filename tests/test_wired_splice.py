# ------------------------------------------------------------------------------
# test_wired_splice.py  Measured wiring spliced into an extracted core
# ------------------------------------------------------------------------------

import importlib.util
import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "layout")]

import wiring  # noqa: E402
from measure import MeasureError  # noqa: E402

spec = importlib.util.spec_from_file_location("wired_bench", ROOT / "benches/wired.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = """* lna_core, extracted
.subckt lna_core rf1 e1 c1 c2 rfout vcc vss iref pd
X1 xs1_cq b1 e1 vss npn13g2 nx=8
X2 xs1_cq b1 e1 vss npn13g2 nx=8
X3 rf1 b1 cap_cmim l=36.51u w=36.51u
X4 vss xs2_e2 vss rsil l=15u w=10u
Cw0 b1 vss 1e-15
.ends lna_core
"""

DEVICES = {
    "q1a": ("npn13G2", ["xs1_cq", "b1", "e1", "vss"]),
    "q1b": ("npn13G2", ["xs1_cq", "b1", "e1", "vss"]),
    "c1":  ("cap_cmim", ["rf1", "b1"]),
    "re2": ("rsil", ["xs2_e2", "vss", "vss"]),
}

# C1's plate to the two bases, 1 and 2 ohm, nothing between the bases
BASE = bench.Mesh("b1", ["c1.bottom", "q1a.b", "q1b.b"], "c1.bottom",
                  [[1.5, -1.0, -0.5], [-1.0, 1.0, 0.0], [-0.5, 0.0, 0.5]])


def cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line and line[0] in "XxRrLlCc"}


def test_bases_get_their_own_nodes():
    found = cards(bench.splice(NETLIST, [BASE], DEVICES))
    assert found["X1"][2] == "wire_q1a_b"
    assert found["X2"][2] == "wire_q1b_b"
    assert found["X3"][1:3] == ["rf1", "b1"]
    assert found["Cw0"][1] == "b1"
    assert found["rwire_b1_0_1"][1:] == ["b1", "wire_q1a_b", "1"]
    assert found["rwire_b1_0_2"][1:] == ["b1", "wire_q1b_b", "2"]
    assert "rwire_b1_1_2" not in found


def test_emitter_inductance_in_series():
    mesh = bench.Mesh("e1", ["pin.e1", "q1a.e", "q1b.e"], "pin.e1",
                      [[20.0, -10.0, -10.0], [-10.0, 10.0, 0.0], [-10.0, 0.0, 10.0]],
                      {"q1a.e": 3e-12, "q1b.e": 5e-12})
    found = cards(bench.splice(NETLIST, [mesh], DEVICES))
    assert found["X1"][3] == "wire_q1a_e_q1a"
    assert found["lwire_q1a"][1:] == ["wire_q1a_e", "wire_q1a_e_q1a", "3e-12"]
    assert found["lwire_q1b"][1:] == ["wire_q1b_e", "wire_q1b_e_q1b", "5e-12"]
    assert found["rwire_e1_0_1"][1:] == ["e1", "wire_q1a_e", "0.1"]


def test_reversed_resistor_end_is_found_by_its_net():
    mesh = bench.Mesh("vss", ["pin.vss", "re2.b"], "pin.vss", [[4.0, -4.0], [-4.0, 4.0]])
    found = cards(bench.splice(NETLIST, [mesh], DEVICES))
    assert found["X4"][1:4] == ["wire_re2_b", "xs2_e2", "vss"]
    assert found["rwire_vss_0_1"][1:] == ["vss", "wire_re2_b", "0.25"]


def test_missing_device_fails():
    lacking = NETLIST.replace("X2 xs1_cq b1 e1 vss npn13g2 nx=8\n", "")
    with pytest.raises(MeasureError, match="q1b"):
        bench.splice(lacking, [BASE], DEVICES)


def test_device_unknown_to_the_schematic_fails():
    mesh = bench.Mesh("b1", ["c1.bottom", "q9.b"], "c1.bottom", [[1.0, -1.0], [-1.0, 1.0]])
    with pytest.raises(MeasureError, match="q9"):
        bench.splice(NETLIST, [mesh], DEVICES)


def test_net_disagreement_fails():
    mesh = bench.Mesh("b2", ["c1.bottom", "q1a.b"], "c1.bottom", [[1.0, -1.0], [-1.0, 1.0]])
    with pytest.raises(MeasureError, match="b1"):
        bench.splice(NETLIST, [mesh], DEVICES)


def test_schematic_devices_of_the_core():
    devices = bench.schematic_devices()
    assert devices["q1a"] == ("npn13g2", ["xs1_cq", "b1", "e1", "vss"])
    assert devices["re2"] == ("rsil", ["xs2_e2", "vss", "vss"])
    assert bench.instances(devices, "cc1") == ["cc1a", "cc1b", "cc1c", "cc1d"]
    assert bench.instances(devices, "q1a") == ["q1a"]


# ------------------------------------------------------------------------------
# Meshes at each via grade
# ------------------------------------------------------------------------------

def via_chain(tmp_path):
    """pin.a on Metal1 to pin.b on Metal5, one stacked cut a level."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    pad, cut = (0, 0, 1.2, 1.2), (0.5, 0.5, 0.69, 0.69)
    for name in wiring.REQUIRED:
        index = layout.layer({**wiring.CONDUCTORS, **wiring.VIAS}[name][0], 0)
        top.shapes(index).insert(db.DBox(1000, 1000, 1001, 1001))
        if name != "TopMetal1" and name != "TopVia1":
            top.shapes(index).insert(db.DBox(*(cut if name.startswith("Via") else pad)))
    layout.write(str(tmp_path / "chain.gds"))
    ports = {"pin.a": [{"layer": "Metal1", "box": list(pad)}], "pin.b": [{"layer": "Metal5", "box": list(pad)}]}
    (tmp_path / "chain.ports.json").write_text(json.dumps({"cell": "lna_core", "units": "um", "ports": ports}))
    return wiring.Drawing(str(tmp_path / "chain.gds"), str(tmp_path / "chain.ports.json"))


@pytest.mark.parametrize("grade, ohm", [("typical", 9.0), ("maximum", 20.0)])
def test_mesh_of_a_via_chain(tmp_path, monkeypatch, grade, ohm):
    monkeypatch.setattr(wiring, "PATHS", {"chain": (["pin.a"], ["pin.b"])})
    meshes = bench.measured_meshes(via_chain(tmp_path), {}, 25, grade)
    assert [(mesh.net, mesh.ports) for mesh in meshes] == [("a", ["pin.a", "pin.b"])]
    assert -1 / meshes[0].matrix[0][1] == pytest.approx(4 * ohm, rel=0.01)


def test_missing_path_port_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "PATHS", {"chain": (["pin.a"], ["cex.bottom"])})
    with pytest.raises(wiring.WiringError, match="cex.bottom"):
        bench.measured_meshes(via_chain(tmp_path), {}, 25, "maximum")


def test_paths_on_one_net_share_a_mesh():
    paths = {"q1_base":     (["c1.bottom"], ["q1a.b", "q1b.b"]),
             "q1_emitter":  (["pin.e1"], ["q1a.e"]),
             "cex_emitter": (["pin.e1"], ["cex.bottom"]),
             "cex_base":    (["cex.top"], ["q1a.b", "q1b.b"])}
    groups = bench.path_groups(paths)
    assert list(groups) == ["c1.bottom", "pin.e1"]
    assert groups["c1.bottom"]["ports"] == ["c1.bottom", "q1a.b", "q1b.b", "cex.top"]
    assert groups["c1.bottom"]["paths"] == ["q1_base", "cex_base"]
    assert groups["pin.e1"]["ports"] == ["pin.e1", "q1a.e", "cex.bottom"]


# ------------------------------------------------------------------------------
# Worse of the two grades
# ------------------------------------------------------------------------------

TYPICAL = {"s21_wired_min_db": 13.15, "nf_wired_max_db": 3.74, "s21_wired_shift_db": -0.24,
           "nf_wired_shift_db": 0.15, "mu_wired_min": 1.0044}
MAXIMUM = {"s21_wired_min_db": 13.08, "nf_wired_max_db": 3.76, "s21_wired_shift_db": -0.31,
           "nf_wired_shift_db": 0.18, "mu_wired_min": 1.0040}


@pytest.mark.parametrize("order", [("typical", "maximum"), ("maximum", "typical")])
def test_worse_grade_is_taken(order):
    graded = {grade: {"typical": TYPICAL, "maximum": MAXIMUM}[grade] for grade in order}
    figures = bench.worse_of_grades(graded)
    assert figures["s21_wired_min_db"] == 13.08
    assert figures["nf_wired_max_db"] == 3.76
    assert figures["s21_wired_shift_db"] == -0.31
    assert figures["nf_wired_shift_db"] == 0.18
    assert figures["mu_wired_min"] == 1.0040
    assert figures["typical_s21_wired_min_db"] == 13.15
    assert figures["typical_nf_wired_max_db"] == 3.74


def test_lower_noise_at_maximum_still_takes_the_worse():
    figures = bench.worse_of_grades({"typical": MAXIMUM, "maximum": TYPICAL})
    assert figures["nf_wired_max_db"] == 3.76 and figures["typical_nf_wired_max_db"] == 3.76


def test_missing_grade_fails():
    with pytest.raises(MeasureError, match="maximum"):
        bench.worse_of_grades({"typical": TYPICAL})


def test_wired_figures_against_the_plain_run():
    figures = bench.wired_figures({"s21_min_db": 13.0, "mu_min": 1.01}, {"nf_max_db": 3.8},
                                  {"s21_min_db": 13.3, "mu_min": 1.02}, {"nf_max_db": 3.6})
    assert figures["s21_wired_shift_db"] == pytest.approx(-0.3)
    assert figures["nf_wired_shift_db"] == pytest.approx(0.2)

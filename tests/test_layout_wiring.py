# ------------------------------------------------------------------------------
# test_layout_wiring.py  Wiring measurement on small drawn cases
# ------------------------------------------------------------------------------

import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import klayout.db as db  # noqa: E402

import wiring  # noqa: E402

LAYERS = {name: spec[0] for name, spec in {**wiring.CONDUCTORS, **wiring.VIAS}.items()}
CUT = 0.19


def draw(tmp_path, shapes, ports, leave_out=()):
    """A GDS of boxes in um and its ports file, with one spare shape on every required layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    spare = {name: [(1000.0, 1000.0, 1001.0, 1001.0)] for name in wiring.REQUIRED}
    for name in set(shapes) | set(spare):
        if name in leave_out:
            continue
        index = layout.layer(LAYERS[name], 0)
        for box in shapes.get(name, []) + spare.get(name, []):
            top.shapes(index).insert(db.DBox(*box))
    gds = tmp_path / "case.gds"
    layout.write(str(gds))

    table = {name: [{"layer": layer, "box": list(box)} for layer, box in pieces]
             for name, pieces in ports.items()}
    (tmp_path / "case.ports.json").write_text(json.dumps({"cell": "lna_core", "units": "um", "ports": table}))
    return wiring.Drawing(str(gds), str(tmp_path / "case.ports.json"))


def cuts(x, y, count, side=CUT, space=0.22):
    return [(x + k * (side + space), y, x + k * (side + space) + side, y + side) for k in range(count)]


def bar(tmp_path, width=2.0, length=200.0, neck=None):
    shapes = {"Metal1": [(0, 0, length, width)]}
    if neck is not None:
        shapes = {"Metal1": [(0, 0, length / 2 - 1, width), (length / 2 + 1, 0, length, width),
                             (length / 2 - 1, 0, length / 2 + 1, neck)]}
    ports = {"pin.a": [("Metal1", (0, 0, 0.1, width))],
             "pin.b": [("Metal1", (length - 0.1, 0, length, width))],
             "pin.c": [("Metal1", (length / 2 - 10, 0, length / 2 - 9.9, width))]}
    return draw(tmp_path, shapes, ports)


# ------------------------------------------------------------------------------
# Known resistances
# ------------------------------------------------------------------------------

def test_metal1_bar_is_11_ohm_at_25c(tmp_path):
    network = wiring.Network(bar(tmp_path), ["pin.a", "pin.b"], temperature=25)
    assert network.resistance(["pin.a"], ["pin.b"]) == pytest.approx(11.0, rel=0.01)


def test_bar_rises_with_temperature(tmp_path):
    network = wiring.Network(bar(tmp_path), ["pin.a", "pin.b"], temperature=85)
    assert network.resistance(["pin.a"], ["pin.b"]) == pytest.approx(11.0 * (1 + 3400e-6 * 60), rel=0.01)


@pytest.mark.parametrize("count", [1, 2, 4])
def test_parallel_via1(tmp_path, count):
    shapes = {"Metal1": [(0, 0, 3, 1)], "Metal2": [(0, 0, 3, 1)], "Via1": cuts(0.2, 0.4, count)}
    ports = {"pin.a": [("Metal1", (0, 0, 3, 1))], "pin.b": [("Metal2", (0, 0, 3, 1))]}
    network = wiring.Network(draw(tmp_path, shapes, ports), ["pin.a", "pin.b"], temperature=25)
    assert network.resistance(["pin.a"], ["pin.b"]) == pytest.approx(9.0 / count, rel=0.01)


def test_two_by_two_stack_metal1_to_metal5(tmp_path):
    pad = (0, 0, 1.2, 1.2)
    array = cuts(0.3, 0.3, 2) + cuts(0.3, 0.71, 2)
    shapes = {name: [pad] for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
    shapes.update({name: array for name in ("Via1", "Via2", "Via3", "Via4")})
    ports = {"pin.a": [("Metal1", pad)], "pin.b": [("Metal5", pad)]}
    network = wiring.Network(draw(tmp_path, shapes, ports), ["pin.a", "pin.b"], temperature=25)
    assert network.resistance(["pin.a"], ["pin.b"]) == pytest.approx(9.0, rel=0.02)


def via_chain(tmp_path):
    """Metal1 to Metal5 through one cut a level, every cut stacked on the one below."""
    pad = (0, 0, 1.2, 1.2)
    shapes = {name: [pad] for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
    shapes.update({name: cuts(0.5, 0.5, 1) for name in ("Via1", "Via2", "Via3", "Via4")})
    ports = {"pin.a": [("Metal1", pad)], "pin.b": [("Metal5", pad)]}
    return draw(tmp_path, shapes, ports)


@pytest.mark.parametrize("grade, ohm", [("typical", 9.0), ("maximum", 20.0)])
def test_via_chain_at_each_grade(tmp_path, grade, ohm):
    network = wiring.Network(via_chain(tmp_path), ["pin.a", "pin.b"], temperature=25, grade=grade)
    assert network.resistance(["pin.a"], ["pin.b"]) == pytest.approx(4 * ohm, rel=0.01)


@pytest.mark.parametrize("count", [1, 2, 4])
def test_parallel_via1_at_maximum(tmp_path, count):
    shapes = {"Metal1": [(0, 0, 3, 1)], "Metal2": [(0, 0, 3, 1)], "Via1": cuts(0.2, 0.4, count)}
    ports = {"pin.a": [("Metal1", (0, 0, 3, 1))], "pin.b": [("Metal2", (0, 0, 3, 1))]}
    network = wiring.Network(draw(tmp_path, shapes, ports), ["pin.a", "pin.b"], temperature=85, grade="maximum")
    assert network.resistance(["pin.a"], ["pin.b"]) == pytest.approx(20.0 / count * (1 + 3500e-6 * 60), rel=0.01)


def test_unknown_grade_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="least"):
        wiring.Network(via_chain(tmp_path), ["pin.a", "pin.b"], grade="least")


def test_bar_inductance():
    # 100 um of a 1 um line is near 0.1 nH
    assert wiring.bar_inductance_ph(100, 1) == pytest.approx(115.96, abs=0.05)


def test_route_of_a_bar(tmp_path):
    network = wiring.Network(bar(tmp_path), ["pin.a", "pin.b"], temperature=25)
    assert wiring.route_inductance(network, "pin.a", "pin.b") == \
        pytest.approx(wiring.bar_inductance_ph(199.8, 2.0), rel=0.02)


# ------------------------------------------------------------------------------
# Worst of a path, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [["pin.b", "pin.c"], ["pin.c", "pin.b"]])
def test_path_takes_the_worst_device(tmp_path, monkeypatch, order):
    monkeypatch.setattr(wiring, "PATHS", {"case": (["pin.a"], order)})
    monkeypatch.setattr(wiring, "INDUCTANCE", [])
    figures, failures = wiring.path_figures(bar(tmp_path), temperature=25)
    assert failures == []
    assert figures["case_ohm"] == pytest.approx(11.0, rel=0.01)


@pytest.mark.parametrize("grades", [("typical", "maximum"), ("maximum", "typical")])
def test_worse_grade_and_typical_beside_it(tmp_path, monkeypatch, grades):
    monkeypatch.setattr(wiring, "PATHS", {"chain": (["pin.a"], ["pin.b"])})
    monkeypatch.setattr(wiring, "INDUCTANCE", [])
    drawing = via_chain(tmp_path)
    graded = {grade: wiring.path_figures(drawing, temperature=25, grade=grade)[0] for grade in grades}
    figures = wiring.worse_of_grades(graded)
    assert figures["chain_ohm"] == pytest.approx(80.0, rel=0.01)
    assert figures["typical_chain_ohm"] == pytest.approx(36.0, rel=0.01)


def test_figure_missing_at_one_grade_is_left_out():
    figures = wiring.worse_of_grades({"typical": {"a_ohm": 1.0, "b_ohm": 2.0}, "maximum": {"a_ohm": 3.0}})
    assert figures == {"a_ohm": 3.0, "typical_a_ohm": 1.0}


# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------

def worst(drawing, milliamps, grade="typical"):
    injected = {"pin.a": milliamps * 1e-3, "pin.b": -milliamps * 1e-3}
    network = wiring.Network(drawing, list(injected), grade=grade)
    return max(wiring.element_ratio(network, a, b, ohm, abs(amps) * 1e3)
               for a, b, ohm, amps in network.currents(injected))


@pytest.mark.parametrize("milliamps, ratio", [(1.5, 0.75), (3.0, 1.5)])
def test_metal1_current_against_1ma_per_um(tmp_path, milliamps, ratio):
    assert worst(bar(tmp_path), milliamps) == pytest.approx(ratio, rel=0.02)


def test_narrow_neck_sets_the_density(tmp_path):
    # 1 mA through a 0.6 um neck of a 2 um bar
    assert worst(bar(tmp_path, neck=0.6), 1.0) == pytest.approx(1 / 0.6, rel=0.02)


@pytest.mark.parametrize("grade", ["typical", "maximum"])
def test_via_limit_counts_the_cuts(tmp_path, grade):
    shapes = {"Metal1": [(0, 0, 3, 1)], "Metal2": [(0, 0, 3, 1)], "Via1": cuts(0.2, 0.4, 2)}
    ports = {"pin.a": [("Metal1", (0, 0, 3, 1))], "pin.b": [("Metal2", (0, 0, 3, 1))]}
    drawing = draw(tmp_path, shapes, ports)
    assert worst(drawing, 1.0, grade) == pytest.approx(1.0 / 0.8, rel=0.02)
    assert worst(drawing, 0.4, grade) == pytest.approx(0.4 / 0.8, rel=0.02)


def test_bar_contact_counts_as_a_row():
    region = db.Region(db.Box(0, 0, 160, 3400))
    assert wiring.cut_count(region, 0.001) == 10


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_missing_layer_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="Metal3"):
        draw(tmp_path, {"Metal1": [(0, 0, 10, 1)]}, {}, leave_out=("Metal3",))


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    (tmp_path / "bad.ports.json").write_text('{"cell": "lna_core", "units": "um", "ports": {}}')
    with pytest.raises(wiring.WiringError):
        wiring.Drawing(str(tmp_path / "bad.gds"), str(tmp_path / "bad.ports.json"))
    assert wiring.main([str(tmp_path / "bad.gds")]) == 1


def test_garbled_ports_file_fails(tmp_path):
    bar(tmp_path)
    (tmp_path / "case.ports.json").write_text('{"cell": "lna_core", "ports": ')
    with pytest.raises(wiring.WiringError):
        wiring.Drawing(str(tmp_path / "case.gds"), str(tmp_path / "case.ports.json"))


def test_missing_port_fails(tmp_path, monkeypatch):
    drawing = bar(tmp_path)
    with pytest.raises(wiring.WiringError, match="pin.x"):
        wiring.Network(drawing, ["pin.a", "pin.x"])
    monkeypatch.setattr(wiring, "PATHS", {"case": (["pin.a"], ["pin.x"])})
    figures, failures = wiring.path_figures(drawing)
    assert "case_ohm" not in figures and failures


def test_missing_path_port_fails_at_every_grade(tmp_path, monkeypatch):
    drawing = via_chain(tmp_path)
    monkeypatch.setattr(wiring, "PATHS", {"chain": (["pin.a"], ["pin.b"]), "cex_base": (["cex.top"], ["pin.b"])})
    monkeypatch.setattr(wiring, "INDUCTANCE", [])
    monkeypatch.setattr(wiring, "CURRENTS", [])
    monkeypatch.setattr(wiring, "strap_figures", lambda drawing: {grade: ({}, []) for grade in wiring.GRADES})
    monkeypatch.setattr(wiring, "current_figures", lambda drawing, grade: {})
    figures, failures = wiring.measure(drawing)
    assert "cex_base_ohm" not in figures and "typical_cex_base_ohm" not in figures
    assert figures["chain_ohm"] > figures["typical_chain_ohm"]
    assert sorted(failure.split(":")[0] for failure in failures) == ["maximum vias", "typical vias"]
    assert all("cex.top" in failure for failure in failures)


def test_unjoined_ports_fail(tmp_path):
    shapes = {"Metal1": [(0, 0, 10, 1), (20, 0, 30, 1)]}
    ports = {"pin.a": [("Metal1", (0, 0, 1, 1))], "pin.b": [("Metal1", (29, 0, 30, 1))]}
    network = wiring.Network(draw(tmp_path, shapes, ports), ["pin.a", "pin.b"])
    with pytest.raises(wiring.WiringError):
        network.resistance(["pin.a"], ["pin.b"])

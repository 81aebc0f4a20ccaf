"""Capacitor array, resistor row and checks of the integrator generator."""

import copy
import sys
import types

import klayout.db as db
import pytest

from biaswright import cells, design, netlist
from biaswright.layout import integrator, passives, tech
from biaswright.layout.router import RoutingError

SIZING = design.load("designs/integrator.json")

PLATE_LAYERS = ["Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(tech.layer(layout, name), name) for name in PLATE_LAYERS + ["Vmim"]}
    for name in ("Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        l2n.connect(regions[name])
    for below, cut, above in (("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2", "TopMetal2")):
        l2n.connect(regions[cut])
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    l2n.extract_netlist()
    return l2n, regions


def probe(l2n, regions, layer, point):
    net = l2n.probe_net(regions[layer], point)
    assert net is not None, f"nothing on {layer} at {point}"
    return net.cluster_id


def test_capacitor_plates_reach_their_own_straps():
    print("drawing the capacitor array")
    generator = integrator.Generator(SIZING)
    outline = generator.capacitor_array()
    pins = {}
    for net, shapes in generator.pins:
        pins.setdefault(net, []).extend(shapes)
    assert set(pins) == {"xp", "xn", "op", "on"}

    l2n, regions = extract(generator.layout, generator.top)
    strap_of = {net: probe(l2n, regions, "Metal4", shapes[-1][1].center()) for net, shapes in pins.items()}
    assert len(set(strap_of.values())) == 4, "two plate nets are joined"

    unit = passives.cmim(generator.layout, generator.unit_side)
    (_, top), = unit.terminals["top"]
    (_, bottom), = unit.terminals["bottom"]
    count = 0
    for instance in generator.top.each_inst():
        trans = instance.dcplx_trans
        column = round(trans.disp.x / unit.width)
        row = round(trans.disp.y / unit.width)
        name = integrator.placement.capacitor_array("CP", "CN", generator.units, 8)[row][column]
        top_net, bottom_net = cells.CAPACITORS[name]
        corner = bottom.transformed(trans)
        assert probe(l2n, regions, "Metal5", db.DPoint(corner.left + 0.1, corner.bottom + 0.1)) == strap_of[bottom_net]
        assert probe(l2n, regions, "TopMetal1", top.transformed(trans).center() + db.DVector(0, 0.3)) == strap_of[top_net]
        count += 1
    assert count == 2 * generator.units
    assert outline.height() == pytest.approx(4 * unit.width)


def test_resistor_row_links_each_string_in_order():
    print("drawing the resistor row")
    generator = integrator.Generator(SIZING)
    generator.resistors(0.0, 0.0)
    counts = {}
    for net, _ in generator.pins:
        counts[net] = counts.get(net, 0) + 1
    segments = SIZING["integrator"]["r_segments"]
    for name, (start, end) in cells.RESISTORS.items():
        assert counts[start] == 1 and counts[end] == 1
        for inner in [f"{name.lower()}_{index}" for index in range(1, segments)]:
            assert counts[inner] == 2, inner
    # two dummies, both ends on vss
    assert counts["vss"] == 4


def test_resistor_segment_matches_the_netlist():
    generator = integrator.Generator(SIZING)
    assert generator.segment_length == netlist.rppd_length(SIZING["integrator"]["r_ohm"] / SIZING["integrator"]["r_segments"])
    assert generator.unit_side == netlist.cmim_side(SIZING["integrator"]["c_f"] / SIZING["integrator"]["c_units"])


@pytest.mark.parametrize("key, value", [("r_segments", "eight"), ("c_units", 0), ("r_ohm", True), ("c_f", None), ("c_units", 15.5)])
def test_garbled_sizing_fails(key, value):
    sizing = copy.deepcopy(SIZING)
    sizing["integrator"][key] = value
    with pytest.raises(integrator.LayoutError, match="integrator"):
        integrator.Generator(sizing)


def test_missing_integrator_section_fails():
    with pytest.raises(integrator.LayoutError, match="no integrator section"):
        integrator.Generator({"dda": {}})


def test_clocks_route_first_and_supplies_last():
    generator = integrator.Generator(SIZING)
    order = generator.route_order()
    clocks = generator.clock_nets()
    assert set(clocks) == {"chop", "chop_b", "ph1", "ph2"}
    assert order[: len(clocks)] == clocks
    assert order[-2:] == ["vss", "vdd"]
    assert {"rp_1", "rn_7", "xp", "xn", "dip", "dfn"} <= set(order)


def test_subcell_without_a_port_label_fails(monkeypatch):
    def chopper(sizing):
        layout = db.Layout()
        layout.dbu = tech.DBU
        cell = layout.create_cell("chopper")
        metal3 = tech.layer(layout, "Metal3")
        cell.shapes(metal3).insert(db.DBox(0, 0, 0.2, 1.2))
        cell.shapes(tech.layer(layout, "Metal3.text")).insert(db.DText("a", db.DTrans(db.DVector(0.1, 0.6))))
        return layout, cell

    module = types.ModuleType("fake_chopper")
    module.chopper = chopper
    monkeypatch.setitem(sys.modules, "fake_chopper", module)
    monkeypatch.setitem(integrator.GENERATORS, "chopper", "fake_chopper")
    generator = integrator.Generator(SIZING)
    with pytest.raises(integrator.LayoutError, match="no label for port"):
        integrator.Subcell(generator.layout, "chopper", SIZING)


def test_unknown_generator_fails(monkeypatch):
    monkeypatch.setitem(integrator.GENERATORS, "cmfb", "biaswright.layout.nokit_cmfb")
    generator = integrator.Generator(SIZING)
    with pytest.raises(integrator.LayoutError, match="cannot be loaded"):
        integrator.Subcell(generator.layout, "cmfb", SIZING)
    with pytest.raises(integrator.LayoutError, match="no generator"):
        integrator.Subcell(generator.layout, "bandgap", SIZING)


def test_failed_run_leaves_no_layout(tmp_path, monkeypatch):
    out = tmp_path / "integrator.gds"
    out.write_text("an older layout")

    def fail(sizing):
        raise RoutingError("net xp: no path")

    monkeypatch.setattr(integrator, "integrator", fail)
    assert integrator.main(["--out", str(out)]) == 1
    assert not out.exists()


def test_missing_design_file_fails(tmp_path):
    out = tmp_path / "integrator.gds"
    assert integrator.main(["--design", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert not out.exists()

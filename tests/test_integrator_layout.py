"""Capacitor array, resistor rows, floorplan and checks of the integrator generator."""

import copy
import sys
import types

import klayout.db as db
import pytest

from biaswright import cells, design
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


def resized(segments, units, r_ohm, c_f):
    """The committed sizing with other R and C strings."""
    sizing = copy.deepcopy(SIZING)
    sizing["integrator"].update(r_segments=segments, c_units=units, r_ohm=r_ohm, c_f=c_f)
    return sizing


# The committed point and a smaller one of 40 segments of 12.5 kohm and 4 units of 1 pF
POINTS = {"committed": SIZING, "small": resized(40, 4, 500e3, 4e-12)}


@pytest.mark.parametrize("point, columns", [("small", 2), ("small", 4), ("committed", None)])
def test_capacitor_plates_reach_their_own_straps(point, columns):
    sizing = POINTS[point]
    generator = integrator.Generator(sizing)
    columns = columns or integrator.placement.array_columns(generator.units)[-2]
    print(f"drawing a capacitor array of {generator.units} units a capacitor in {columns} columns")
    array = generator.capacitor_array(columns)
    pins = {}
    for net, shapes in array.pins:
        pins.setdefault(net, []).extend(shapes)
    assert set(pins) == {"xp", "xn", "op", "on", "vss"}

    l2n, regions = extract(generator.layout, array.cell)
    strap_of = {net: probe(l2n, regions, "Metal4", pins[net][-1][1].center()) for net in ("xp", "xn", "op", "on")}
    assert len(set(strap_of.values())) == 4, "two plate nets are joined"

    unit = passives.cmim(generator.layout, generator.unit_side)
    (_, top), = unit.terminals["top"]
    (_, bottom), = unit.terminals["bottom"]
    pattern = integrator.placement.capacitor_array("CP", "CN", generator.units, columns)
    count = 0
    for instance in array.cell.each_inst():
        trans = instance.dcplx_trans
        name = pattern[round(trans.disp.y / unit.width)][round(trans.disp.x / unit.width)]
        top_net, bottom_net = cells.CAPACITORS[name]
        corner = bottom.transformed(trans)
        assert probe(l2n, regions, "Metal5", db.DPoint(corner.left + 0.1, corner.bottom + 0.1)) == strap_of[bottom_net]
        assert probe(l2n, regions, "TopMetal1", top.transformed(trans).center() + db.DVector(0, 0.3)) == strap_of[top_net]
        count += 1
    assert count == 2 * generator.units
    assert array.box.height() == pytest.approx(len(pattern) * unit.width + 1.5)


def test_capacitor_array_is_ringed_in_ptap():
    generator = integrator.Generator(POINTS["small"])
    array = generator.capacitor_array(4)
    psd = db.Region(array.cell.begin_shapes_rec(tech.layer(generator.layout, "pSD"))).merged()
    mim = db.Region(array.cell.begin_shapes_rec(tech.layer(generator.layout, "MIM"))).merged()
    holes = [hole for polygon in psd.each() for hole in range(polygon.holes())]
    assert len(holes) == 1
    assert (mim - db.Region(psd.bbox())).is_empty()


def test_no_other_wire_runs_under_the_plates():
    generator = integrator.Generator(POINTS["small"])
    array = generator.capacitor_array(4)
    mim = db.Region(array.cell.begin_shapes_rec(tech.layer(generator.layout, "MIM"))).merged().bbox().to_dtype(tech.DBU)
    blocked = {layer: box for layer, box, net in array.blockages if net is None}
    assert sorted(blocked) == sorted(integrator.ROUTED_LAYERS)
    assert all(box.contains(mim.p1) and box.contains(mim.p2) for box in blocked.values())


def test_unit_too_small_for_two_straps_fails():
    generator = integrator.Generator(resized(8, 16, 100e3, 16 * 30e-15))
    with pytest.raises(integrator.LayoutError, match="too small"):
        generator.capacitor_array(8)


@pytest.mark.parametrize("point, rows, pitch", [("small", 8, 1.0), ("small", 5, 1.0), ("small", 2, 2.0), ("committed", 1, 1.0)])
def test_resistor_rows_link_each_string_in_order(point, rows, pitch):
    sizing = POINTS[point]
    generator = integrator.Generator(sizing)
    segments = sizing["integrator"]["r_segments"]
    print(f"drawing {segments} segments a string in {rows} rows at a {pitch} um pitch")
    block = generator.resistors(rows, pitch)
    counts = {}
    for net, _ in block.pins:
        counts[net] = counts.get(net, 0) + 1
    for name, (start, end) in cells.RESISTORS.items():
        assert counts[start] == 1 and counts[end] == 1
        for inner in [f"{name.lower()}_{index}" for index in range(1, segments)]:
            assert counts[inner] == 2, inner
    # the ring is the only vss pin; both ends of every dummy are strapped to it
    assert counts["vss"] == 1
    assert sum(1 for _, _, net in block.blockages if net == "vss") == 4 * rows
    # no wire may cross a row of resistor bodies on any routed metal
    bodies = [(layer, box) for layer, box, net in block.blockages if net is None]
    assert sorted({layer for layer, _ in bodies}) == integrator.ROUTED_LAYERS
    assert len(bodies) == len(integrator.ROUTED_LAYERS) * rows


def test_odd_rows_end_next_to_the_row_above():
    generator = integrator.Generator(POINTS["small"])
    block = generator.resistors(8, 1.0)
    segment = passives.rppd(generator.layout, cells.RPPD_WIDTH_UM, generator.segment_length, 1.0)
    ends = {}
    for net, shapes in block.pins:
        ends.setdefault(net, []).append(shapes[0][1].center())
    # rp_5 joins the last segment of the first row to the first of the second
    first, second = ends["rp_5"]
    assert abs(first.y - second.y) < segment.height / 2
    assert abs(first.x - second.x) <= 2 * segment.width


def test_resistor_segment_matches_the_netlist():
    generator = integrator.Generator(SIZING)
    assert generator.segment_length == cells.rppd_length(SIZING["integrator"]["r_ohm"] / SIZING["integrator"]["r_segments"])
    assert generator.unit_side == cells.cmim_side(SIZING["integrator"]["c_f"] / SIZING["integrator"]["c_units"])


# Floorplan

def leaves(plan):
    if plan[0] == "leaf":
        return [(plan[3], plan[4])]
    return leaves(plan[3]) + leaves(plan[4])


@pytest.mark.parametrize("order", [1, -1])
def test_floorplan_takes_the_shape_of_least_area(order):
    shapes = {"A": [(20.0, 5.0, "wide"), (5.0, 20.0, "tall")][::order], "B": [(5.0, 20.0, 0)]}
    best = integrator.floorplans(shapes, 1.0)[0]
    assert ("A", "tall") in leaves(best)
    assert (best[1], best[2]) == (11.0, 20.0)


def test_floorplan_places_every_block_once():
    shapes = {name: [(float(index + 2), float(6 - index), 0)] for index, name in enumerate("ABCD")}
    for plan in integrator.floorplans(shapes, 2.0):
        assert sorted(name for name, _ in leaves(plan)) == list("ABCD")


def test_floorplan_drops_long_thin_dies_when_a_squat_one_exists():
    # two strips stacked give the least die, but it is thirty times longer than high
    shapes = {name: [(60.0, 1.0, "strip"), (12.0, 12.0, "square")] for name in "AB"}
    plans = integrator.floorplans(shapes, 0.0)
    assert leaves(plans[0]) in ([("A", "square"), ("B", "square")], [("B", "square"), ("A", "square")])
    for plan in plans:
        assert max(plan[1], plan[2]) <= integrator.MAX_ASPECT * min(plan[1], plan[2])


def test_floorplan_without_shapes_fails():
    with pytest.raises(integrator.LayoutError):
        integrator.floorplans({"A": []}, 1.0)


# Ports

def test_ports_keep_their_spacing_and_stay_on_the_edge():
    wanted = [(0.0, "a"), (0.2, "b"), (30.0, "c"), (30.0, "d")]
    placed = integrator._spread_ports(wanted, 0.0, 30.0)
    xs = [x for x, _ in placed]
    assert [net for _, net in placed] == ["a", "b", "c", "d"]
    assert all(b - a >= integrator.PORT_SPACING for a, b in zip(xs, xs[1:]))
    assert xs[0] >= 0.0 and xs[-1] <= 30.0


def test_ports_just_past_the_edge_fail():
    spacing = integrator.PORT_SPACING
    fits = [(0.0, f"p{index}") for index in range(5)]
    assert len(integrator._spread_ports(fits, 0.0, 4 * spacing)) == 5
    with pytest.raises(integrator.LayoutError, match="no room"):
        integrator._spread_ports(fits + [(0.0, "p5")], 0.0, 4 * spacing)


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
    last = SIZING["integrator"]["r_segments"] - 1
    assert {"rp_1", f"rn_{last}", "xp", "xn", "dip", "dfn"} <= set(order)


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


# Tries of the floorplans

class FakeGenerator:
    """Plans of two sizes whose routing fails a given number of times."""

    failures = 0
    tried: list = []

    def __init__(self, sizing, sources, gap):
        self.gap = gap
        self.layout = "layout"
        self.top = "top"

    def plans(self):
        return [("leaf", 20.0, 10.0, "A", "wide"), ("leaf", 10.0, 10.0, "A", "square")]

    def place(self, plan):
        FakeGenerator.tried.append((self.gap, plan[4]))

    def route(self):
        if len(FakeGenerator.tried) <= FakeGenerator.failures:
            raise RoutingError("no path")

    def label(self):
        pass


@pytest.fixture
def fake(monkeypatch):
    FakeGenerator.tried = []
    monkeypatch.setattr(integrator, "Generator", FakeGenerator)
    monkeypatch.setattr(integrator, "drop_unused_cells", lambda layout, top: None)
    monkeypatch.setattr(integrator.rules, "integrator_net_map", lambda generator: {})
    monkeypatch.setattr(integrator.rules, "attach_net_map", lambda cell, net_map: None)
    return FakeGenerator


def test_least_die_is_routed_first(fake):
    fake.failures = 0
    assert integrator.integrator(SIZING) == ("layout", "top")
    assert fake.tried == [(min(integrator.GAPS), "square")]


def test_next_plan_is_routed_when_one_fails(fake):
    fake.failures = 1
    integrator.integrator(SIZING)
    gaps = sorted(integrator.GAPS)
    assert fake.tried == [(gaps[0], "square"), (gaps[1], "square")]


def test_gives_up_after_its_tries(fake):
    fake.failures = 100
    with pytest.raises(RoutingError, match="none of"):
        integrator.integrator(SIZING)
    assert len(fake.tried) == min(integrator.TRIES, 2 * len(integrator.GAPS))

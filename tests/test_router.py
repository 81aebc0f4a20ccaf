"""Tests of the grid router on small hand-made cases."""

import klayout.db as db
import pytest

from biaswright.layout import dda, tech
from biaswright.layout.router import LAYERS, VIAS, Router, RoutingError

LAYER_SPACE = {"Metal1": tech.METAL1_SPACE, "Metal2": tech.METAL_SPACE, "Metal3": tech.METAL_SPACE, "Metal4": tech.METAL_SPACE}


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def bar(x1, x2, y):
    """A Metal1 pin bar 0.29 um high on a grid line, like a unit's gate bar."""
    return box(x1, y - 0.145, x2, y + 0.145)


def layout_with(pins):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    for _, shapes in pins:
        for layer, shape in shapes:
            cell.shapes(tech.layer(layout, layer)).insert(shape)
    return layout, cell


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = [l2n.make_layer(tech.layer(layout, name), name) for name in LAYERS]
    vias = [l2n.make_layer(tech.layer(layout, name), name) for name in VIAS]
    for metal in metals:
        l2n.connect(metal)
    for index, via in enumerate(vias):
        l2n.connect(via)
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    l2n.extract_netlist()
    return l2n, metals


def net_at(l2n, metals, layer, shape):
    net = l2n.probe_net(metals[LAYERS.index(layer)], shape.center())
    assert net is not None, f"no metal at the pin {shape}"
    return net.cluster_id


def check_spacing(layout, cell):
    for name in LAYERS:
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()
        assert region.space_check(tech.um(LAYER_SPACE[name])).is_empty(), f"{name} spacing"
        assert region.width_check(tech.um(tech.METAL1_WIDTH)).is_empty(), f"{name} width"


def check_area(layout, cell, names):
    for name in names:
        least = tech.METAL1_AREA if name == "Metal1" else tech.METAL_AREA
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()
        for polygon in region.each():
            assert polygon.area() * tech.DBU**2 >= least, f"{name} piece {polygon} under the minimum area"


PINS = [
    ("a", [("Metal1", bar(1.0, 3.0, 2.0))]),
    ("a", [("Metal1", bar(14.0, 16.0, 8.0))]),
    ("a", [("Metal2", bar(8.0, 9.0, 12.0))]),
    ("b", [("Metal1", bar(1.0, 3.0, 8.0))]),
    ("b", [("Metal1", bar(14.0, 16.0, 2.0))]),
    ("c", [("Metal1", bar(7.0, 9.0, 5.0))]),
    ("c", [("Metal1", bar(7.0, 9.0, 1.0))]),
]


def test_small_case_routes_every_net_without_a_short():
    layout, cell = layout_with(PINS)
    router = Router(box(0, 0, 17, 14))
    for net, shapes in PINS:
        router.add_pin(net, shapes)
    # a wall of another net's Metal2 across the middle
    router.add_blockage("Metal2", box(5.0, 0.5, 5.3, 13.5), "wall")
    cell.shapes(tech.layer(layout, "Metal2")).insert(box(5.0, 0.5, 5.3, 13.5))
    router.route(["a", "b", "c", "wall"])
    router.draw(cell)

    l2n, metals = extract(layout, cell)
    ids = {}
    for net, shapes in PINS:
        layer, shape = shapes[0]
        ids.setdefault(net, set()).add(net_at(l2n, metals, layer, shape))
    assert all(len(found) == 1 for found in ids.values()), ids
    wall = net_at(l2n, metals, "Metal2", box(5.0, 0.5, 5.3, 13.5))
    found = [next(iter(found)) for found in ids.values()] + [wall]
    assert len(set(found)) == len(found), "two nets are shorted"
    check_spacing(layout, cell)
    check_area(layout, cell, ["Metal2", "Metal3", "Metal4"])
    assert router.wire_length()["a"] > 0


def test_metal_between_vias_meets_minimum_area():
    pins = [("a", [("Metal1", bar(1.0, 2.0, 1.0))]), ("a", [("Metal4", bar(1.0, 2.0, 1.0))])]
    layout, cell = layout_with(pins)
    router = Router(box(0, 0, 6, 4))
    for net, shapes in pins:
        router.add_pin(net, shapes)
    router.route(["a"])
    router.draw(cell)
    assert len(router.routes["a"].vias) == 3
    check_area(layout, cell, ["Metal2", "Metal3"])


def test_port_stub_is_drawn_and_reached():
    pins = [("p", [("Metal1", bar(2.0, 4.0, 2.0))])]
    layout, cell = layout_with(pins)
    router = Router(box(0, 0, 6, 8))
    router.add_pin("p", pins[0][1])
    router.add_port("p", "Metal3", db.DPoint(3.0, 7.5))
    router.route(["p"])
    router.draw(cell)
    l2n, metals = extract(layout, cell)
    assert net_at(l2n, metals, "Metal3", box(2.9, 7.4, 3.1, 7.6)) == net_at(l2n, metals, "Metal1", pins[0][1][0][1])
    stub = db.Region(cell.begin_shapes_rec(tech.layer(layout, "Metal3"))).merged()
    assert stub.area() * tech.DBU**2 >= tech.METAL_AREA


def test_unroutable_case_fails_and_draws_nothing():
    pins = [("a", [("Metal1", bar(1.0, 2.0, 2.0))]), ("a", [("Metal1", bar(8.0, 9.0, 2.0))])]
    layout, cell = layout_with(pins)
    router = Router(box(0, 0, 10, 4))
    for net, shapes in pins:
        router.add_pin(net, shapes)
    for layer in LAYERS:
        router.add_blockage(layer, box(4.8, -1.0, 5.2, 5.0), None)
    before = cell.shapes(tech.layer(layout, "Metal2")).size() + cell.shapes(tech.layer(layout, "Metal3")).size()
    with pytest.raises(RoutingError, match="net a: no path"):
        router.route(["a"])
    with pytest.raises(RoutingError, match="nothing routed"):
        router.draw(cell)
    after = cell.shapes(tech.layer(layout, "Metal2")).size() + cell.shapes(tech.layer(layout, "Metal3")).size()
    assert before == after


def test_pin_with_no_free_node_fails():
    router = Router(box(0, 0, 6, 4))
    router.add_pin("a", [("Metal1", box(1.1, 1.1, 1.3, 1.3))])
    router.add_pin("a", [("Metal1", bar(3.0, 4.0, 2.0))])
    with pytest.raises(RoutingError, match="has no grid node free"):
        router.route(["a"])


def test_pin_crowded_by_another_net_fails():
    router = Router(box(0, 0, 6, 4))
    router.add_pin("a", [("Metal1", bar(1.0, 2.0, 2.0))])
    router.add_pin("a", [("Metal1", bar(4.0, 5.0, 2.0))])
    # another net's metal 0.1 um above the first pin leaves its pads too close
    router.add_blockage("Metal1", box(0.5, 2.25, 2.5, 2.45), "b")
    router.add_pin("b", [("Metal1", box(0.5, 2.25, 2.5, 2.45))])
    with pytest.raises(RoutingError, match="net"):
        router.route(["a", "b"])


def test_net_missing_from_order_fails():
    router = Router(box(0, 0, 6, 4))
    router.add_pin("a", [("Metal1", bar(1.0, 2.0, 2.0))])
    router.add_pin("b", [("Metal1", bar(4.0, 5.0, 2.0))])
    with pytest.raises(RoutingError, match="no place in the order: b"):
        router.route(["a"])


def test_unknown_layer_and_empty_area_fail():
    with pytest.raises(RoutingError, match="empty"):
        Router(box(0, 0, 0.2, 0.2))
    router = Router(box(0, 0, 6, 4))
    with pytest.raises(RoutingError, match="Poly"):
        router.add_pin("a", [("Poly", bar(1.0, 2.0, 2.0))])
    with pytest.raises(RoutingError, match="Metal9"):
        router.add_blockage("Metal9", bar(1.0, 2.0, 2.0))


def test_port_given_twice_fails():
    router = Router(box(0, 0, 6, 8))
    router.add_port("p", "Metal3", db.DPoint(3.0, 7.5))
    with pytest.raises(RoutingError, match="twice"):
        router.add_port("p", "Metal3", db.DPoint(4.0, 7.5))


def test_failed_generator_leaves_no_layout(tmp_path, monkeypatch):
    out = tmp_path / "dda.gds"
    out.write_text("an older layout")

    def fail(sizing):
        raise RoutingError("net x: no path")

    monkeypatch.setattr(dda, "dda", fail)
    assert dda.main(["--out", str(out)]) == 1
    assert not out.exists()


def shielded_case(blocked: bool):
    pins = [
        ("clk", [("Metal1", bar(1.0, 2.0, 3.0))]),
        ("clk", [("Metal1", bar(12.0, 13.0, 3.0))]),
        ("vss", [("Metal1", box(0.5, 0.355, 14.5, 0.645))]),
    ]
    if not blocked:
        pins += [("sig", [("Metal1", bar(5.0, 6.0, 6.5))]), ("sig", [("Metal1", bar(9.0, 10.0, 6.5))])]
    layout, cell = layout_with(pins)
    router = Router(box(0, 0, 15, 8))
    for net, shapes in pins:
        router.add_pin(net, shapes)
    if blocked:
        # walls across the whole area leave a corridor one track wide around the clock's row
        for y1, y2 in ((1.0, 2.35), (3.65, 9.0)):
            for layer in LAYERS:
                router.add_blockage(layer, box(3.0, y1, 10.0, y2), None)
        for layer in LAYERS:
            router.add_blockage(layer, box(3.0, -1.0, 10.0, 1.0), "vss")
    router.shield("clk")
    return layout, cell, router, pins


def test_shielded_net_has_shield_wires_on_both_sides():
    print("routing a clock with a vss shield")
    layout, cell, router, pins = shielded_case(blocked=False)
    router.route(["clk", "sig", "vss"])
    router.draw(cell)

    clock = router.routes["clk"]
    shield = router.routes["vss"]
    shield_nodes = {node for edge in shield.edges for node in edge}
    assert clock.edges
    for a, b in clock.edges:
        across = a[1] != b[1]
        for offset in (1, -1):
            sides = [(n[0], n[1], n[2] + offset) if across else (n[0], n[1] + offset, n[2]) for n in (a, b)]
            assert all(side in shield_nodes or side in clock.nodes for side in sides), f"edge {a} {b} bare on side {offset}"

    l2n, metals = extract(layout, cell)
    clock_id = net_at(l2n, metals, "Metal1", pins[0][1][0][1])
    assert clock_id == net_at(l2n, metals, "Metal1", pins[1][1][0][1])
    ground_id = net_at(l2n, metals, "Metal1", pins[2][1][0][1])
    assert ground_id != clock_id
    # every shield wire is tied to the ground pin
    for a, b in shield.edges:
        point = db.DPoint((router._point(a).x + router._point(b).x) / 2 * tech.DBU, (router._point(a).y + router._point(b).y) / 2 * tech.DBU)
        probed = l2n.probe_net(metals[a[0]], point)
        assert probed is not None and probed.cluster_id == ground_id, f"shield wire at {point} floats"
    check_spacing(layout, cell)


def test_net_that_cannot_be_shielded_fails():
    print("routing a clock through a corridor with no room for its shield")
    _, _, router, _ = shielded_case(blocked=True)
    with pytest.raises(RoutingError, match="clk"):
        router.route(["clk", "vss"])


def test_shield_without_a_shield_pin_fails():
    router = Router(box(0, 0, 10, 6))
    router.add_pin("clk", [("Metal1", bar(1.0, 2.0, 3.0))])
    router.add_pin("clk", [("Metal1", bar(7.0, 8.0, 3.0))])
    router.shield("clk", "gnd")
    with pytest.raises(RoutingError, match="no pin to tie"):
        router.route(["clk"])


def test_shield_of_itself_and_shield_chains_fail():
    router = Router(box(0, 0, 10, 6))
    with pytest.raises(RoutingError, match="itself"):
        router.shield("vss", "vss")
    router.shield("clk", "vss")
    with pytest.raises(RoutingError, match="both shielded and a shield"):
        router.shield("vss", "gnd")


def test_shield_net_routes_after_the_nets_it_shields():
    router = Router(box(0, 0, 10, 6))
    router.shield("clk", "vss")
    assert router._in_shield_order(["vss", "a", "clk", "b"]) == ["a", "clk", "vss", "b"]
    assert router._in_shield_order(["clk", "vss"]) == ["clk", "vss"]


def test_shielded_nets_route_first(monkeypatch):
    pins = [
        ("a", [("Metal1", bar(1.0, 2.0, 1.0))]),
        ("a", [("Metal1", bar(8.0, 9.0, 1.0))]),
        ("clk", [("Metal1", bar(1.0, 2.0, 4.0))]),
        ("clk", [("Metal1", bar(8.0, 9.0, 4.0))]),
        ("vss", [("Metal1", bar(4.0, 6.0, 6.5))]),
    ]
    router = Router(box(0, 0, 10, 7))
    for net, shapes in pins:
        router.add_pin(net, shapes)
    router.shield("clk")
    seen = []
    original = Router._route_net

    def record(self, net):
        seen.append(net)
        return original(self, net)

    monkeypatch.setattr(Router, "_route_net", record)
    router.route(["a", "vss", "clk"])
    assert seen[:3] == ["clk", "vss", "a"]

"""Tests of the drawn DDA"""

import copy

import klayout.db as db
import pytest

from biaswright import cells, design
from biaswright.layout import cell, dda, placement, tech


@pytest.fixture(scope="module")
def drawn():
    print("drawing the dda")
    return dda.Generator.first_routed(design.load("designs/integrator.json"))


def units(generator, name):
    return [placed for placed in generator.placed if placed.name == name]


def centre(generator, name):
    boxes = [placed.box() for placed in units(generator, name)]
    assert boxes, f"no unit of {name} was placed"
    return (sum(b.center().x for b in boxes) / len(boxes), sum(b.center().y for b in boxes) / len(boxes))


@pytest.mark.parametrize("first, second", [("MI1", "MI2"), ("MF1", "MF2")])
def test_drawn_pairs_share_their_centroid(drawn, first, second):
    a = centre(drawn, first)
    b = centre(drawn, second)
    assert a[0] == pytest.approx(b[0], abs=0.001)
    assert a[1] == pytest.approx(b[1], abs=0.001)


@pytest.mark.parametrize("name", ["MI1", "MF1", "MP1", "MC1"])
def test_drawn_rows_end_in_dummies(drawn, name):
    unit = units(drawn, name)[0]
    y = unit.box().bottom
    row = sorted((placed for placed in drawn.placed if placed.box().bottom == y), key=lambda placed: placed.box().left)
    group = [placed for placed in row if abs(placed.box().height() - unit.box().height()) < 1e-6]
    names = [placed.name for placed in group]
    assert names[0] == placement.DUMMY and names[-1] == placement.DUMMY
    assert name in names


def test_every_instance_has_its_units(drawn):
    for name, (key, _, _, _) in cells.DDA.items():
        placed = units(drawn, name)
        assert len(placed) == drawn.sizing[key]["units"], name
        assert {unit.device.kind for unit in placed} == {drawn.sizing[key]["type"]}


@pytest.mark.parametrize("left, right", [("MSN1", "MSN2"), ("MSN4", "MSN3"), ("MSP1", "MSP2"), ("MSP4", "MSP3")])
def test_chopper_switches_mirror_about_the_axis(drawn, left, right):
    a = centre(drawn, left)
    b = centre(drawn, right)
    assert a[0] < 0 < b[0]
    assert a[0] == pytest.approx(-b[0], abs=0.001)
    assert a[1] == pytest.approx(b[1], abs=0.001)


@pytest.mark.parametrize("switch, cascode", [("MSN1", "MC1"), ("MSP1", "MP3")])
def test_switches_share_the_row_of_their_cascodes(drawn, switch, cascode):
    assert units(drawn, switch)[0].box().bottom == units(drawn, cascode)[0].box().bottom


def test_replica_sits_between_the_top_sources_in_their_unit(drawn):
    replica = units(drawn, "MB7")[0]
    left = units(drawn, "MP1")[0]
    right = units(drawn, "MP2")[0]
    assert replica.device is left.device
    assert replica.box().bottom == left.box().bottom == right.box().bottom
    assert left.box().right == pytest.approx(replica.box().left)
    assert replica.box().right == pytest.approx(right.box().left)


def test_rep_mirror_sits_with_the_nmos_mirrors(drawn):
    mirror = units(drawn, "MB8")[0]
    sinks = units(drawn, "MN1")
    assert mirror.device is sinks[0].device
    assert any(mirror.box().bottom == sink.box().bottom for sink in sinks)


def test_every_port_is_labelled_on_metal(drawn):
    layout, top = drawn.layout, drawn.top
    metal = db.Region(top.begin_shapes_rec(tech.layer(layout, "Metal3")))
    labels = {text.string: text for text in (shape.text for shape in top.shapes(tech.layer(layout, "Metal3.text")).each())}
    assert sorted(labels) == sorted(cells.DDA_PORTS)
    for name, text in labels.items():
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (metal & db.Region(point)).is_empty(), f"label {name} is not on Metal3"


def test_clocks_are_shielded_by_vss(drawn):
    assert drawn.router.shielded == {"chop": "vss", "chop_b": "vss"}


def test_generator_keeps_no_table_of_its_own():
    assert not hasattr(dda, "INSTANCES") and not hasattr(dda, "PORTS")
    assert dda.Generator.instances is cells.DDA


@pytest.mark.parametrize("key, field, value", [("replica", "units", 0), ("switch_p", "type", "nokit"), ("bias_rep", "w_um", None)])
def test_generator_refuses_a_garbled_sizing(key, field, value):
    sizing = copy.deepcopy(design.load("designs/integrator.json"))
    sizing["dda"]["devices"][key][field] = value
    with pytest.raises(cell.SizingError, match=key):
        dda.Generator(sizing)

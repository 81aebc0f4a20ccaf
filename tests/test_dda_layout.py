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


def row_axis(generator, unit):
    """Middle of the run of abutting units that holds a unit."""
    boxes = [placed.box() for placed in generator.placed if abs(placed.box().bottom - unit.box().bottom) < 1e-6]
    left = right = unit.box()
    while any(abs(box.right - left.left) < 1e-6 for box in boxes):
        left = next(box for box in boxes if abs(box.right - left.left) < 1e-6)
    while any(abs(box.left - right.right) < 1e-6 for box in boxes):
        right = next(box for box in boxes if abs(box.left - right.right) < 1e-6)
    return (left.left + right.right) / 2


def mirrored(xs, axis):
    offsets = sorted(round(x - axis, 3) for x in xs)
    return offsets == sorted(-x for x in offsets)


def test_top_sources_mirror_with_the_replica_around_them(drawn):
    left = units(drawn, "MP1")[0]
    right = units(drawn, "MP2")[0]
    replica = units(drawn, "MB7")
    assert all(unit.device is left.device for unit in replica)
    assert left.box().bottom == right.box().bottom
    axis = row_axis(drawn, left)
    assert mirrored([left.box().center().x, right.box().center().x], axis)
    for unit in replica:
        same_row = [other.box().center().x for other in replica if other.box().bottom == unit.box().bottom]
        odd = [] if len(same_row) % 2 == 0 else [row_axis(drawn, unit)]
        assert mirrored(same_row + odd, row_axis(drawn, unit)), "replica units are not mirrored in their row"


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


# Placement of other unit counts, without routing

NEXT_UNITS = {"bias_diode": 2, "bias_n": 2, "bias_nc": 2, "tail_i": 16, "tail_f": 3, "replica": 4, "bias_rep": 5}


@pytest.fixture(scope="module")
def placed_next():
    sizing = copy.deepcopy(design.load("designs/integrator.json"))
    for key, count in NEXT_UNITS.items():
        sizing["dda"]["devices"][key]["units"] = count
    print("placing the dda with " + ", ".join(f"{key} {count}" for key, count in NEXT_UNITS.items()))
    generator = dda.Generator(sizing)
    generator.place()
    return generator


def test_other_counts_place_every_unit(placed_next):
    for name, (key, _, _, _) in cells.DDA.items():
        assert len(units(placed_next, name)) == NEXT_UNITS.get(key, placed_next.sizing[key]["units"]), name


def test_odd_tail_spreads_symmetrically(placed_next):
    tails = units(placed_next, "MTF")
    assert len(tails) == 3
    # the odd unit sits on the axis of its row and the other two mirror about it
    rows = {}
    for placed in tails:
        rows.setdefault(round(placed.box().bottom, 3), []).append(placed)
    for members in rows.values():
        xs = [placed.box().center().x for placed in members]
        axis = row_axis(placed_next, members[0])
        assert mirrored(xs, axis) or mirrored(xs + [axis], axis)
    assert sum(len(members) % 2 for members in rows.values()) == 1


def test_rows_stay_within_the_widest_of_the_fixed_rows(placed_next):
    widths = {}
    for placed in placed_next.placed:
        box = placed.box()
        row = widths.setdefault(round(box.bottom, 3), [box.left, box.right])
        row[0], row[1] = min(row[0], box.left), max(row[1], box.right)
    widest = max(right - left for left, right in widths.values())
    assert widest <= dda.MAX_ROW_WIDTH + 1e-6


def test_pairs_keep_their_centroid_at_other_counts(placed_next):
    for first, second in (("MI1", "MI2"), ("MF1", "MF2")):
        assert centre(placed_next, first) == pytest.approx(centre(placed_next, second), abs=0.001)

"""Tests of the drawn DDA: pair placement and port labels in the layout itself."""

import klayout.db as db
import pytest

from biaswright import design
from biaswright.layout import dda, placement, tech


@pytest.fixture(scope="module")
def drawn():
    generator = dda.Generator(design.load("designs/integrator.json"))
    generator.place()
    generator.route()
    generator.label()
    return generator


def centre(generator, name):
    boxes = [placed.box() for placed in generator.placed if placed.name == name]
    assert boxes, f"no unit of {name} was placed"
    return (sum(b.center().x for b in boxes) / len(boxes), sum(b.center().y for b in boxes) / len(boxes))


@pytest.mark.parametrize("first, second", [("MI1", "MI2"), ("MF1", "MF2")])
def test_drawn_pairs_share_their_centroid(drawn, first, second):
    a = centre(drawn, first)
    b = centre(drawn, second)
    assert a[0] == pytest.approx(b[0], abs=0.001)
    assert a[1] == pytest.approx(b[1], abs=0.001)


@pytest.mark.parametrize("name", ["MI1", "MF1"])
def test_drawn_pair_rows_end_in_dummies(drawn, name):
    unit = [placed for placed in drawn.placed if placed.name == name][0]
    y = unit.box().bottom
    row = sorted((placed for placed in drawn.placed if placed.box().bottom == y), key=lambda placed: placed.box().left)
    group = [placed for placed in row if abs(placed.box().height() - unit.box().height()) < 1e-6]
    names = [placed.name for placed in group]
    assert names[0] == placement.DUMMY and names[-1] == placement.DUMMY
    assert name in names


def test_every_port_is_labelled_on_metal(drawn):
    layout, top = drawn.layout, drawn.top
    metal = db.Region(top.begin_shapes_rec(tech.layer(layout, "Metal3")))
    labels = {text.string: text for text in (shape.text for shape in top.shapes(tech.layer(layout, "Metal3.text")).each())}
    assert sorted(labels) == sorted(dda.PORTS)
    for name, text in labels.items():
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (metal & db.Region(point)).is_empty(), f"label {name} is not on Metal3"

"""Unit devices and guard rings."""

import math

import klayout.db as db
import pytest

from biaswright.layout import devices, tech

PITCH = 0.5
SIZES = [
    ("nmos", 2, 1, 2),
    ("nmos", 1, 0.13, 1),
    ("nmos", 3, 0.13, 3),
    ("pmos", 4, 0.5, 4),
    ("pmos", 6.3, 0.35, 3),
    ("pmos", 10.34, 0.2, 2),
]


@pytest.fixture
def layout():
    devices.load_kit()
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    return layout


def on_grid(value: float) -> bool:
    return abs(value / PITCH - round(value / PITCH)) < 1e-9


def spans_grid_line(low: float, high: float) -> bool:
    return math.ceil(low / PITCH - 1e-9) * PITCH <= high + 1e-9


def region(device: devices.Device, name: str) -> db.Region:
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(tech.layer(layout, name))).merged()


def units(layout):
    for kind, w, l, ng in SIZES:
        yield (kind, w, l, ng), devices.mos(layout, kind, w, l, ng)
        yield (kind, w, l, ng), devices.dummy(layout, kind, w, l, ng)


def test_terminals_on_grid_lines(layout):
    for size, device in units(layout):
        print(f"terminals of {size}: {sorted(device.terminals)}")
        assert set(device.terminals) in ({"g", "s", "d"}, {"x"})
        for layer, box in [shape for shapes in device.terminals.values() for shape in shapes]:
            assert on_grid(box.center().y), f"{size} {layer} {box} off a grid line"
            assert spans_grid_line(box.left, box.right), f"{size} {layer} {box} spans no grid line"
            assert 0 <= box.left and box.right <= device.width and 0 <= box.bottom and box.top <= device.height
        if "d" in device.terminals:
            (layer, strap), = device.terminals["d"]
            assert layer == "Metal2"
            assert strap.height() == pytest.approx(0.29)


def test_outline_on_pitch_and_holds_the_unit(layout):
    for size, device in units(layout):
        print(f"outline of {size}: {device.width} x {device.height} um")
        assert on_grid(device.width) and on_grid(device.height)
        assert device.cell.dbbox().enlarged(-0.001, -0.001).inside(db.DBox(0, 0, device.width, device.height))


def test_pmos_well_encloses_active(layout):
    for size, device in units(layout):
        if device.kind != "pmos":
            continue
        print(f"well of {size}")
        activ = region(device, "Activ")
        enclosure = tech.um(tech.NWELL_ACTIV_ENCLOSURE)
        assert not activ.is_empty()
        assert (activ.sized(enclosure) - region(device, "NWell")).is_empty()


def test_every_drain_strip_has_a_via(layout):
    for ng in (1, 2, 3, 4, 5):
        device = devices.mos(layout, "nmos", 1.2 * ng, 0.13, ng)
        vias = region(device, "Via1").count()
        print(f"ng = {ng}: {vias} drain vias")
        assert vias == (ng + 1) // 2


@pytest.mark.parametrize(
    "w, l, ng, reason",
    [(0.99, 0.13, 1, "below 1.0"), (1.98, 0.13, 2, "below 1.0"), (0.995, 0.13, 1, "0.01"), (1.99, 0.5, 2, "0.01"),
     (2, 0.12, 1, "0.13")],
)
def test_bad_sizes_fail(layout, w, l, ng, reason):
    for kind in ("nmos", "pmos"):
        with pytest.raises(ValueError, match=reason):
            devices.mos(layout, kind, w, l, ng)
        with pytest.raises(ValueError, match=reason):
            devices.dummy(layout, kind, w, l, ng)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed(layout, kind):
    top = layout.create_cell("ring")
    inner = db.DBox(0, 0, 17.5, 3.0)
    ring = devices.guard_ring(top, kind, inner)
    print(f"{kind} ring: {len(ring)} Metal1 boxes")
    metal = db.Region()
    for layer, box in ring:
        assert layer == "Metal1"
        assert min(box.width(), box.height()) >= 0.3 - 1e-9
        metal.insert(box.to_itype(layout.dbu))
    merged = metal.merged()
    assert merged.count() == 1
    polygon = next(merged.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox().to_dtype(layout.dbu)
    assert hole.contains(inner.p1) and hole.contains(inner.p2)

    activ = db.Region(top.begin_shapes_rec(tech.layer(layout, "Activ"))).merged()
    assert activ.count() == 1 and next(activ.each()).holes() == 1

"""MIM and rppd units from the kit's PCells."""

import klayout.db as db
import pytest

from biaswright.layout import passives, tech


def fresh_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def merged(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()


@pytest.mark.parametrize("side", [2.4, 8.11, 28.81])
def test_cmim_plates_and_outline(side):
    print(f"drawing a {side} um cap_cmim")
    layout = fresh_layout()
    unit = passives.cmim(layout, side)
    mim = merged(layout, unit.cell, "MIM")
    assert mim.count() == 1
    assert mim.bbox().width() == tech.um(side) and mim.bbox().height() == tech.um(side)
    (top_layer, top), = unit.terminals["top"]
    (bottom_layer, bottom), = unit.terminals["bottom"]
    assert (top_layer, bottom_layer) == ("TopMetal1", "Metal5")
    # the bottom plate encloses the MIM by 0.6 um and the outline leaves 0.3 um more
    assert bottom.left == pytest.approx(0.3) and bottom.right == pytest.approx(unit.width - 0.3)
    assert unit.width == pytest.approx(side + 1.8)
    assert unit.cell.dbbox().left >= 0 and unit.cell.dbbox().right <= unit.width


def test_cmim_is_drawn_once_per_size():
    layout = fresh_layout()
    first = passives.cmim(layout, 8.11)
    second = passives.cmim(layout, 8.11)
    other = passives.cmim(layout, 8.12)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert other.cell.cell_index() != first.cell.cell_index()


@pytest.mark.parametrize("side", [1.13, 75.01, 2.403])
def test_cmim_outside_the_rules_fails(side):
    with pytest.raises(ValueError):
        passives.cmim(fresh_layout(), side)


def test_cmim_just_inside_the_rules():
    layout = fresh_layout()
    assert passives.cmim(layout, 1.14).kind == "cmim"


def test_rppd_ends_cover_grid_lines():
    print("drawing a 0.5 um by 24.34 um rppd")
    layout = fresh_layout()
    unit = passives.rppd(layout, 0.5, 24.34)
    assert unit.width == pytest.approx(2.0)
    for end in ("a", "b"):
        (layer, box), = unit.terminals[end]
        assert layer == "Metal1"
        assert box.center().x == pytest.approx(1.0)
        lines = [y / 2 for y in range(0, int(2 * unit.height) + 1) if box.bottom + 0.145 <= y / 2 <= box.top - 0.145]
        assert lines, f"end {end} at {box} covers no grid line with room for a via pad"
    body = merged(layout, unit.cell, "PolyRes")
    assert body.bbox().height() == tech.um(24.34)
    assert unit.cell.dbbox().top <= unit.height


def test_rppd_lower_end_is_the_first_terminal():
    unit = passives.rppd(fresh_layout(), 0.5, 10.0)
    assert unit.terminals["a"][0][1].top < unit.terminals["b"][0][1].bottom


@pytest.mark.parametrize("width, length, pitch", [(0.49, 10.0, 2.0), (0.5, 0.45, 2.0), (0.5, 10.0, 1.5), (0.5, 10.003, 2.0), (2.0, 10.0, 2.0)])
def test_rppd_outside_the_rules_fails(width, length, pitch):
    with pytest.raises((ValueError, RuntimeError)):
        passives.rppd(fresh_layout(), width, length, pitch)


def test_packed_rppd_fits_a_one_um_pitch():
    layout = fresh_layout()
    unit = passives.rppd(layout, 0.5, 10.0, passives.PACKED_PITCH)
    assert unit.width == pytest.approx(1.0)
    assert passives.rppd_packed(unit)
    assert not passives.rppd_packed(passives.rppd(layout, 0.5, 10.0))
    for end in ("a", "b"):
        (_, box), = unit.terminals[end]
        assert box.center().x == pytest.approx(0.5)


def test_rppd_wider_than_its_pitch_fails():
    with pytest.raises(RuntimeError, match="does not fit"):
        passives.rppd(fresh_layout(), 1.0, 10.0, passives.PACKED_PITCH)


def test_joined_rppd_row_leaves_no_gap_on_the_side_layers():
    print("drawing four packed rppd side by side")
    layout = fresh_layout()
    unit = passives.rppd(layout, 0.5, 10.0, passives.PACKED_PITCH)
    row = layout.create_cell("row")
    for index in range(4):
        row.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(index * unit.width, 0.0)))
    passives.join_rppd_row(row, unit, 0.0, 4 * unit.width, 0.0)
    for number, datatype in passives.RPPD_SIDE_LAYERS.values():
        region = db.Region(row.begin_shapes_rec(layout.layer(number, datatype))).merged()
        assert region.count() == 1, f"layer {number}/{datatype} falls apart"
        assert region.bbox().width() < tech.um(4 * unit.width)


def test_via_stack_pads_meet_widths():
    layout = fresh_layout()
    cell = layout.create_cell("stack")
    pads = passives.via_stack(cell, db.DPoint(5.0, 5.0), "Metal4", "TopMetal2")
    assert set(pads) == {"Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    assert pads["TopMetal1"].width() >= 1.64
    assert pads["TopMetal2"].width() >= 2.0
    assert pads["Metal4"].width() ** 2 >= 0.144
    for cut in ("Via4", "TopVia1", "TopVia2"):
        assert merged(layout, cell, cut).count() == 1


def test_via_stack_going_down_or_unknown_fails():
    cell = fresh_layout().create_cell("stack")
    with pytest.raises(ValueError, match="does not go up"):
        passives.via_stack(cell, db.DPoint(0, 0), "Metal5", "Metal3")
    with pytest.raises(ValueError, match="one of"):
        passives.via_stack(cell, db.DPoint(0, 0), "Poly", "Metal3")


def test_unknown_layer_fails():
    with pytest.raises(ValueError, match="not known"):
        tech.layer(fresh_layout(), "Metal9")

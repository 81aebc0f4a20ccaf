"""Tests of the chopper and CMFB generators and their shared base"""

import copy

import klayout.db as db
import pytest

from biaswright import cells, design
from biaswright.layout import cell, chopper, cmfb, placement, tech
from biaswright.layout.router import RoutingError

DESIGN = "designs/integrator.json"
GENERATORS = {"chopper": chopper, "cmfb": cmfb}
TABLES = {"chopper": (cells.CHOPPER, cells.CHOPPER_PORTS), "cmfb": (cells.CMFB, cells.CMFB_PORTS)}


@pytest.fixture(scope="module")
def sizing():
    return design.load(DESIGN)


@pytest.fixture(scope="module", params=sorted(GENERATORS))
def drawn(request, sizing):
    print(f"drawing the {request.param}")
    return GENERATORS[request.param].Generator.first_routed(sizing)


def labels(generator):
    shapes = generator.top.shapes(tech.layer(generator.layout, "Metal3.text")).each()
    return {shape.text.string: shape.text for shape in shapes}


def kit_devices(generator, kind):
    """Placed instances of the kit's PCell of one kind, dummies included."""
    count = 0
    for placed in generator.placed:
        child = next(placed.device.cell.each_inst()).cell
        if child.is_pcell_variant() and child.basic_name() == kind:
            count += 1
    return count


# Ports and devices

def test_every_port_is_labelled_on_metal3(drawn):
    metal = db.Region(drawn.top.begin_shapes_rec(tech.layer(drawn.layout, "Metal3")))
    found = labels(drawn)
    assert sorted(found) == sorted(TABLES[drawn.name][1])
    for name, text in found.items():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert not (metal & spot).is_empty(), f"label {name} is not on Metal3"


def test_ports_lie_on_the_top_and_bottom_edges(drawn):
    box = drawn.top.dbbox()
    for name, point in drawn.ports_at.items():
        assert min(abs(point.y - box.top), abs(point.y - box.bottom)) < 1.0, name


def test_device_counts_by_kind(drawn):
    instances = TABLES[drawn.name][0]
    for kind in ("nmos", "pmos"):
        live = [placed for placed in drawn.placed if placed.device.kind == kind and placed.name != placement.DUMMY]
        expected = sum(drawn.units_of(name) for name, entry in instances.items() if drawn.sizing[entry[0]]["type"] == kind)
        assert len(live) == expected
        assert kit_devices(drawn, kind) == expected + sum(
            1 for placed in drawn.placed if placed.device.kind == kind and placed.name == placement.DUMMY
        )


def test_each_group_sits_in_its_own_ring(drawn):
    assert sorted(net for net, _ in drawn.rings) == ["vdd", "vss"]
    for net, ring in drawn.rings:
        kind = "pmos" if net == "vdd" else "nmos"
        outline = db.DBox()
        for _, shape in ring:
            outline += shape
        inside = [placed for placed in drawn.placed if placed.device.kind == kind]
        assert inside and all(placed.box().inside(outline) for placed in inside)


def test_pmos_units_lie_in_nwell_and_nmos_units_outside(drawn):
    well = db.Region(drawn.top.begin_shapes_rec(tech.layer(drawn.layout, "NWell"))).merged()
    for placed in drawn.placed:
        box = db.Region(placed.box().to_itype(tech.DBU))
        if placed.device.kind == "pmos":
            assert (box - well).is_empty(), placed.name
        else:
            assert (box & well).is_empty(), placed.name


def test_every_row_end_dummy_is_tied_to_its_ring(drawn):
    dummies = [placed for placed in drawn.placed if placed.name == placement.DUMMY]
    assert dummies and all(id(placed) in drawn.tied for placed in dummies)


def test_dummy_straps_run_to_the_nearer_ring_side(drawn):
    left = right = 0
    for _, strap in drawn.straps:
        units = [placed.box() for placed in drawn.placed if placed.box().bottom <= strap.center().y <= placed.box().top]
        if strap.left < min(box.left for box in units):
            left += 1
        if strap.right > max(box.right for box in units):
            right += 1
    rows = len({placed.box().bottom for placed in drawn.placed})
    assert left == right == rows


def test_clocks_are_shielded_by_vss(drawn):
    clocks = [net for net in cells.CLOCKS if any(net in entry[1:] for entry in TABLES[drawn.name][0].values())]
    assert clocks
    assert drawn.router.shielded == {net: "vss" for net in clocks}


def test_layout_has_one_top_cell(drawn):
    assert [cell.name for cell in drawn.layout.top_cells()] == [drawn.name]


def test_abutting_gates_of_one_clock_are_bridged_and_no_others(drawn):
    metal = db.Region(drawn.top.begin_shapes_rec(tech.layer(drawn.layout, "Metal1"))).merged()
    poly = db.Region(drawn.top.begin_shapes_rec(tech.layer(drawn.layout, "GatPoly"))).merged()
    clocks = set(drawn.clock_nets())
    ordered = sorted(drawn.placed, key=lambda placed: (placed.box().bottom, placed.box().left))
    bridged = 0
    for left, right in zip(ordered, ordered[1:]):
        if placement.DUMMY in (left.name, right.name) or abs(left.box().right - right.box().left) > 1e-6:
            continue
        if abs(left.box().bottom - right.box().bottom) > 1e-6:
            continue
        bars = [placed.device.terminals["g"][0][1].transformed(placed.trans) for placed in (left, right)]
        first, second = (db.Region(bar.to_itype(tech.DBU)) for bar in bars)
        joined = {name: not (region.interacting(first) & second).is_empty() for name, region in (("Metal1", metal), ("GatPoly", poly))}
        gates = {drawn.net_of(placed, "g") for placed in (left, right)}
        if len(gates) == 1 and gates <= clocks:
            bridged += 1
            assert joined["Metal1"] and joined["GatPoly"], f"{left.name} and {right.name} are not bridged"
        elif len(gates) == 2:
            assert not joined["GatPoly"], f"{left.name} and {right.name} share gate poly"
    print(f"{drawn.name}: {bridged} bridges")
    assert len(drawn.bridges) <= bridged


# Symmetry

@pytest.mark.parametrize("left, right", [("MN1", "MN2"), ("MN3", "MN4"), ("MP1", "MP2"), ("MP3", "MP4")])
def test_chopper_paths_mirror_about_the_axis(sizing, left, right):
    generator = chopper.Generator.first_routed(sizing)
    a = [placed.box().center() for placed in generator.placed if placed.name == left]
    b = [placed.box().center() for placed in generator.placed if placed.name == right]
    assert len(a) == len(b) == 1
    assert a[0].x < 0 < b[0].x
    assert a[0].x == pytest.approx(-b[0].x) and a[0].y == pytest.approx(b[0].y)


def test_chopper_rows_hold_one_clock_each(sizing):
    generator = chopper.Generator.first_routed(sizing)
    rows: dict[float, set] = {}
    for placed in generator.placed:
        if placed.name != placement.DUMMY:
            rows.setdefault(placed.box().bottom, set()).add(cells.CHOPPER[placed.name][2])
    assert len(rows) == 4 and all(len(gates) == 1 for gates in rows.values())


# Capacitors

def test_cmfb_draws_four_cmim_of_the_schematic_sides(sizing):
    generator = cmfb.Generator.first_routed(sizing)
    mim = db.Region(generator.top.begin_shapes_rec(tech.layer(generator.layout, "MIM"))).merged()
    sides = sorted(round(polygon.bbox().width() * tech.DBU, 3) for polygon in mim.each())
    expected = sorted(cells.cmim_side(sizing["integrator"][key]) for key, _, _ in cells.CMFB_CAPS.values())
    assert sides == expected


def test_cmfb_mirrors_its_capacitors(sizing):
    generator = cmfb.Generator.first_routed(sizing)
    for left, right in (("CC1", "CC2"), ("CS1", "CS2")):
        a, b = generator.caps[left][0], generator.caps[right][0]
        assert a.center().x == pytest.approx(-b.center().x, abs=0.01)
        assert a.center().y == pytest.approx(b.center().y)


@pytest.mark.parametrize("value, direction, expected", [(1.2, 1, 1.5), (1.2, -1, 1.0), (-1.2, 1, -1.0), (-1.2, -1, -1.5), (1.5, 1, 1.5)])
def test_away_rounds_in_the_given_direction(value, direction, expected):
    assert cmfb._away(value, direction) == pytest.approx(expected)


# Refusals

def garbled(sizing, section, key, field, value):
    bad = copy.deepcopy(sizing)
    bad[section]["devices"][key][field] = value
    return bad


@pytest.mark.parametrize("name", sorted(GENERATORS))
@pytest.mark.parametrize("field, value", [("units", 0), ("ng", 0), ("w_um", "1u"), ("type", "nokit"), ("units", True)])
def test_generator_refuses_a_garbled_device(sizing, name, field, value):
    with pytest.raises(cell.SizingError):
        GENERATORS[name].Generator(garbled(sizing, name, "switch_n", field, value))


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_generator_refuses_a_missing_section_or_key(sizing, name):
    with pytest.raises(cell.SizingError, match=f"sizing: {name}: missing"):
        GENERATORS[name].Generator({key: value for key, value in sizing.items() if key != name})
    bad = copy.deepcopy(sizing)
    del bad[name]["devices"]["switch_p"]
    with pytest.raises(cell.SizingError, match="switch_p"):
        GENERATORS[name].Generator(bad)
    with pytest.raises(cell.SizingError):
        GENERATORS[name].Generator([sizing])


@pytest.mark.parametrize("key, value", [("cs_f", 0), ("cc_f", None), ("cc_f", "100f")])
def test_cmfb_refuses_a_garbled_capacitor(sizing, key, value):
    bad = copy.deepcopy(sizing)
    bad["integrator"][key] = value
    with pytest.raises(cell.SizingError, match=key):
        cmfb.Generator(bad)


def test_one_unit_is_enough_and_none_is_refused(sizing):
    cell.check_sizing(garbled(sizing, "chopper", "switch_n", "units", 1), "chopper")
    with pytest.raises(cell.SizingError):
        cell.check_sizing(garbled(sizing, "chopper", "switch_n", "units", 0), "chopper")


def test_a_missing_unit_in_a_row_fails_the_placement(sizing, monkeypatch):
    monkeypatch.setattr(chopper, "ROWS_N", [[placement.DUMMY, "MN1", "MN2", placement.DUMMY]])
    with pytest.raises(placement.PlacementError, match="MN3"):
        chopper.Generator(sizing).place()


# Spacing and command line

def test_first_routed_takes_the_first_spacing_that_routes(sizing, monkeypatch):
    tries = []

    def build(self):
        tries.append(self.margin)
        if len(tries) == 1:
            raise RoutingError("net x: no path")
        return self.layout, self.top

    monkeypatch.setattr(chopper.Generator, "build", build)
    monkeypatch.setattr(chopper.Generator, "spacings", [(1.5, 1.0, 0.5), (3.0, 3.0, 2.0)])
    generator = chopper.Generator.first_routed(sizing)
    assert tries == [1.5, 3.0] and generator.margin == 3.0


def test_first_routed_fails_when_no_spacing_routes(sizing, monkeypatch):
    def build(self):
        raise RoutingError("net x: no path")

    monkeypatch.setattr(chopper.Generator, "build", build)
    with pytest.raises(RoutingError, match="no spacing routes"):
        chopper.Generator.first_routed(sizing)


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_main_writes_the_cell_and_its_size(name, tmp_path, capsys):
    out = tmp_path / f"{name}.gds"
    assert GENERATORS[name].main(["--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == name
    assert "um2" in capsys.readouterr().out


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_main_removes_an_older_layout_on_a_garbled_design(name, tmp_path):
    out = tmp_path / f"{name}.gds"
    out.write_text("an older layout")
    assert GENERATORS[name].main(["--design", "tests/cases/garbled_sizing.json", "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_main_fails_on_a_missing_design(name, tmp_path):
    out = tmp_path / f"{name}.gds"
    assert GENERATORS[name].main(["--design", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert not out.exists()

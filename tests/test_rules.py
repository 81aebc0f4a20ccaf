"""Tests of the guard-ring and clock-shield rules"""

import importlib.util
import json
import shutil
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from biaswright import cells
from biaswright.layout import chopper, rules

SOURCE = Path(__file__).parent / "cases" / "rules"
CASES = Path(tempfile.mkdtemp(prefix="rules-cases-"))


def write_cases(folder: Path) -> None:
    spec = importlib.util.spec_from_file_location("make_cases", SOURCE / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(folder)


# Write the layouts of the cases, which are not committed, with their net maps
write_cases(CASES)


def run(tmp_path, name, gds=None, nets=None):
    report = tmp_path / f"rules_{name}.txt"
    argv = [name, "--gds", str(gds or CASES / f"{name}.gds"), "--report", str(report), "--no-design"]
    if nets is not None:
        argv += ["--nets", str(nets)]
    status = rules.main(argv)
    return status, report.read_text()


# Guard rings

@pytest.mark.parametrize("name", ["ring_closed", "ring_gap_inside", "ring_pmos", "ring_nested"])
def test_a_closed_ring_of_the_right_type_passes(tmp_path, name):
    status, report = run(tmp_path, name)
    assert status == 0, report
    assert "PASS" in report and "checked groups: 1" in report


@pytest.mark.parametrize("name, expected", [
    ("ring_gap_past", "ptap ring with a gap of about 0.276 um"),
    ("ring_missing", "has no ptap ring around it"),
    ("ring_wrong_type", "lies in a ntap ring, not a ptap ring"),
    ("ring_pmos_in_ptap", "lies in a ptap ring, not a ntap ring"),
    ("ring_nested_wrong", "lies in a ntap ring, not a ptap ring"),
    ("ring_untied", "is not tied to vss on Metal1"),
])
def test_a_ring_fault_fails(tmp_path, name, expected):
    status, report = run(tmp_path, name)
    assert status == 1, report
    assert expected in report


def test_the_gap_cases_sit_either_side_of_the_limit():
    assert rules.RING_GAP == pytest.approx(0.27)
    layouts = {}
    for name in ("ring_gap_inside", "ring_gap_past"):
        layout = db.Layout()
        layout.read(str(CASES / f"{name}.gds"))
        activ = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0))).merged()
        layouts[name] = activ.notch_check(400).each().__next__().distance() * layout.dbu
    assert layouts["ring_gap_inside"] == pytest.approx(rules.RING_GAP)
    assert layouts["ring_gap_past"] == pytest.approx(rules.RING_GAP + 0.005)


def test_a_gate_left_out_of_every_group_fails(tmp_path):
    nets = json.loads((CASES / "ring_closed.nets.json").read_text())
    nets["groups"] = []
    path = tmp_path / "ring_closed.nets.json"
    path.write_text(json.dumps(nets))
    status, report = run(tmp_path, "ring_closed", nets=path)
    assert status == 1
    assert "mos device at (1.000, 0.500) is in no group" in report


# Clock shields

@pytest.mark.parametrize("name", ["shield_both", "shield_at_limit", "shield_above_below", "shield_gate_bar"])
def test_a_shielded_clock_passes(tmp_path, name):
    status, report = run(tmp_path, name)
    assert status == 0, report
    assert "checked clock nets: 1" in report


@pytest.mark.parametrize("name, stretches", [
    ("shield_one", ["facing south from (10.000, -0.100) to (0.000, -0.100), 10.000 um"]),
    ("shield_past_limit", ["facing south", "facing north"]),
    ("shield_above_only", ["facing south", "facing north"]),
    ("shield_metal1_bare", ["chop on Metal1 facing south", "chop on Metal1 facing north"]),
])
def test_an_unshielded_stretch_fails_and_is_named(tmp_path, name, stretches):
    status, report = run(tmp_path, name)
    assert status == 1, report
    assert report.count("shield: chop") == len(stretches)
    for stretch in stretches:
        assert stretch in report


def test_the_shield_cases_sit_either_side_of_the_distance():
    assert rules.SHIELD_DISTANCE == {"Metal1": 0.52, "Metal2": 0.62, "Metal3": 0.62, "Metal4": 0.62}
    for name, expected in (("shield_at_limit", 0.62), ("shield_past_limit", 0.625)):
        layout = db.Layout()
        layout.read(str(CASES / f"{name}.gds"))
        metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(10, 0))).merged()
        gaps = {round(pair.distance() * layout.dbu, 3) for pair in metal.space_check(1000).each()}
        assert gaps == {expected}


# Input that cannot be checked

def test_a_missing_layout_is_an_input_error(tmp_path):
    status, report = run(tmp_path, "shield_both", gds=tmp_path / "none.gds", nets=CASES / "shield_both.nets.json")
    assert status == 2
    assert "INPUT ERROR" in report and "is missing" in report


def test_a_missing_net_map_is_an_input_error(tmp_path):
    gds = tmp_path / "shield_both.gds"
    shutil.copy(CASES / "shield_both.gds", gds)
    status, report = run(tmp_path, "shield_both", gds=gds)
    assert status == 2
    assert "net map" in report and "is missing" in report


def test_a_garbled_net_map_is_an_input_error(tmp_path):
    status, report = run(tmp_path, "shield_both", nets=CASES / "garbled.nets.json")
    assert status == 2
    assert "is not JSON" in report


def test_a_net_that_is_not_in_the_layout_is_an_input_error(tmp_path):
    status, report = run(tmp_path, "net_not_in_gds")
    assert status == 2
    assert "puts ph1 at (20.0, 20.0) on Metal2, where there is no metal" in report


@pytest.mark.parametrize("change, expected", [
    (lambda nets: nets.update(cell="nokit"), "is of cell 'nokit'"),
    (lambda nets: nets["groups"][0].update(kind="resistor"), "has no kind"),
    (lambda nets: nets["groups"][0]["units"][0].reverse(), "bad unit box"),
    (lambda nets: nets["nets"].update(ip=[{"layer": "Metal1", "x": 0, "y": 0}]), "neither a clock nor a supply"),
    (lambda nets: nets["nets"]["vss"][0].update(layer="Poly"), "bad point"),
])
def test_a_net_map_with_a_bad_field_is_an_input_error(tmp_path, change, expected):
    nets = json.loads((CASES / "ring_closed.nets.json").read_text())
    change(nets)
    path = tmp_path / "ring_closed.nets.json"
    path.write_text(json.dumps(nets))
    status, report = run(tmp_path, "ring_closed", nets=path)
    assert status == 2
    assert expected in report


def test_a_label_on_other_metal_than_the_net_map_is_an_input_error(tmp_path):
    layout = db.Layout()
    layout.read(str(CASES / "shield_both.gds"))
    layout.top_cell().shapes(layout.layer(10, 25)).insert(db.DText("chop", db.DTrans(db.DVector(5.0, 0.5))))
    gds = tmp_path / "shield_both.gds"
    layout.write(str(gds))
    status, report = run(tmp_path, "shield_both", gds=gds, nets=CASES / "shield_both.nets.json")
    assert status == 2
    assert "label chop" in report


def test_a_cell_of_the_project_must_name_its_clocks(tmp_path):
    nets = json.loads((CASES / "shield_both.nets.json").read_text())
    nets["cell"] = "chopper"
    layout = db.Layout()
    layout.read(str(CASES / "shield_both.gds"))
    layout.top_cell().name = "chopper"
    layout.write(str(tmp_path / "chopper.gds"))
    (tmp_path / "chopper.nets.json").write_text(json.dumps(nets))
    status, report = run(tmp_path, "chopper", gds=tmp_path / "chopper.gds")
    assert status == 2
    assert "lacks net(s) chop_b, vdd" in report


# Clock names and the generators' net maps

def test_every_switch_gate_is_a_clock():
    names = rules.clock_names()
    assert set(cells.CLOCKS) <= names
    for _, instances in cells.SUBCIRCUITS.values():
        for key, _, gate, _ in instances.values():
            if key.startswith("switch"):
                assert gate in names


def test_the_integrator_must_name_the_cmfb_inner_clocks():
    expected = rules.expected_nets("integrator")
    assert {"chop", "chop_b", "ph1", "ph2", "XCM.ph1_b", "XCM.ph2_b", "vss", "vdd"} == expected


def test_the_chopper_writes_a_net_map_that_the_rules_read(tmp_path):
    gds = tmp_path / "chopper.gds"
    assert chopper.main(["--out", str(gds)]) == 0
    nets = json.loads(rules.net_map_path(gds).read_text())
    assert sorted(nets["nets"]) == ["chop", "chop_b", "vdd", "vss"]
    assert [group["kind"] for group in nets["groups"]] == ["nmos", "pmos"]
    assert sum(len(group["units"]) for group in nets["groups"]) == 16
    status, report = run(tmp_path, "chopper", gds=gds)
    print(report)
    assert status in (0, 1)
    assert "ring:" not in report and "checked units: 16" in report


def test_the_committed_net_maps_match_their_generator():
    committed = sorted(path.name for path in SOURCE.iterdir() if path.suffix == ".json")
    written = sorted(path.name for path in CASES.iterdir() if path.suffix == ".json")
    assert written == committed
    for name in written:
        assert (CASES / name).read_text() == (SOURCE / name).read_text(), name
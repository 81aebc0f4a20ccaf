"""Tests of the design records of build outputs and of failed steps"""

import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from biaswright import ROOT, area, gain_check, netlist, outputs, predict
from biaswright.layout import __main__ as layouts
from biaswright.layout import chopper, cmfb, extract, rules
from biaswright.layout.router import RoutingError
from biaswright.sizing import __main__ as sizer

DESIGN = ROOT / "designs" / "integrator.json"
BROWNOUT = ROOT / "designs" / "brownout.json"
GARBLED = ROOT / "tests" / "cases" / "garbled_sizing.json"
CELLS = ["dda", "chopper", "cmfb", "integrator"]


def another(path, folder):
    """A copy of a sizing file with two more units on the input tail, so its hash differs."""
    data = json.loads(path.read_text())
    data["dda"]["devices"]["tail_i"]["units"] += 2
    changed = folder / f"changed_{path.name}"
    changed.write_text(json.dumps(data, indent=2) + "\n")
    return changed


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The chopper and its netlists, drawn from a copy of the committed sizing, and a changed copy."""
    folder = tmp_path_factory.mktemp("drawn")
    design = folder / "integrator.json"
    shutil.copy(DESIGN, design)
    print(f"drawing the chopper from {design}")
    assert chopper.main(["--design", str(design), "--out", str(folder / "gds" / "chopper.gds")]) == 0
    netlist.render(design, folder)
    return {"folder": folder, "design": design, "gds": folder / "gds" / "chopper.gds",
            "schematic": folder / "netlist" / "integrator.spice", "changed": another(design, folder)}


def stale(paths):
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("written from an earlier design\n")


# Records

def test_a_design_inside_the_project_is_named_from_its_root(tmp_path, monkeypatch):
    assert outputs.design_name(DESIGN) == "designs/integrator.json"
    assert outputs.design_name(tmp_path / "x.json") == str((tmp_path / "x.json").resolve())

    # A planted fault rebuilds in a copy of the project, whose records must read the same
    monkeypatch.setattr(outputs, "ROOT", tmp_path)
    assert outputs.design_name(tmp_path / "designs" / "integrator.json") == "designs/integrator.json"


def test_every_netlist_and_bench_records_its_design(tmp_path):
    written = netlist.render(DESIGN, tmp_path) + netlist.render_brownout(BROWNOUT, tmp_path)
    monitor = {Path(target).stem for _, target in netlist.BROWNOUT_RENDERS}
    for path in written:
        design = BROWNOUT if path.stem in monitor else DESIGN
        found = outputs.check(path, design)
        print(f"{path.name}: {found['design']} {found['sha256'][:12]}")
        assert found["design"] == outputs.design_name(design)
        line = outputs.record_line(found)
        assert f"* {line}" in path.read_text().splitlines()[:6]


def test_a_layout_records_its_design_beside_it(drawn):
    gds = drawn["gds"]
    side = json.loads(outputs.side_path(gds).read_text())
    assert side["file"] == "chopper.gds" and side["sha256"] == outputs.digest(gds)
    assert side["made_from"] == outputs.record(drawn["design"])
    nets = json.loads(rules.net_map_path(gds).read_text())
    assert nets["made_from"] == outputs.record(drawn["design"])
    assert not list(gds.parent.glob(".*")), "a temporary file was left"


def test_a_layout_changed_after_its_record_is_refused(drawn, tmp_path):
    gds = tmp_path / "chopper.gds"
    shutil.copy(drawn["gds"], gds)
    shutil.copy(outputs.side_path(drawn["gds"]), outputs.side_path(gds))
    outputs.check(gds, drawn["design"])
    with gds.open("ab") as handle:
        handle.write(b"\0")
    with pytest.raises(outputs.OutputError, match="changed since"):
        outputs.check(gds, drawn["design"])


@pytest.mark.parametrize("first, second", [("design", "changed"), ("changed", "design")])
def test_an_output_of_another_design_is_refused_in_either_order(drawn, tmp_path, first, second):
    path = outputs.write_json(tmp_path / "out.json", {"value": 1}, outputs.record(drawn[first]))
    outputs.check(path, drawn[first])
    with pytest.raises(outputs.OutputError) as refused:
        outputs.check(path, drawn[second])
    message = str(refused.value)
    print(message)
    assert "\n" not in message and str(path) in message
    assert outputs.digest(drawn[first])[:12] in message and outputs.digest(drawn[second])[:12] in message


def test_the_same_bytes_under_another_name_are_another_design(drawn, tmp_path):
    copy = tmp_path / "other.json"
    shutil.copy(drawn["design"], copy)
    path = outputs.write_spice(tmp_path / "x.spice", "* title\n.end\n", outputs.record(drawn["design"]))
    with pytest.raises(outputs.OutputError, match="not from"):
        outputs.check(path, copy)


@pytest.mark.parametrize("name, text, message", [
    ("plain.spice", "* title\n.subckt a b\n.ends\n", "records no design"),
    ("plain.json", '{"cell": "dda"}', "records no design"),
    ("garbled.json", '{"made_from": ', "not readable as JSON"),
    ("short.json", '{"made_from": {"design": "designs/integrator.json", "sha256": "abc"}}', "must hold a design"),
    ("binary.spice", b"\xff\xfe\x00", "not readable as text"),
])
def test_a_missing_or_garbled_record_is_refused(tmp_path, name, text, message):
    path = tmp_path / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(outputs.OutputError, match=message):
        outputs.check(path, DESIGN)


def test_a_layout_without_its_side_file_or_a_missing_design_is_refused(drawn, tmp_path):
    gds = tmp_path / "chopper.gds"
    shutil.copy(drawn["gds"], gds)
    with pytest.raises(outputs.OutputError, match="records no design"):
        outputs.check(gds, drawn["design"])
    with pytest.raises(outputs.OutputError, match="no such design file"):
        outputs.check(drawn["gds"], tmp_path / "none.json")
    with pytest.raises(outputs.OutputError, match="no such file"):
        outputs.check(tmp_path / "none.gds", drawn["design"])


def test_a_write_that_fails_leaves_the_older_file_and_no_temporary(tmp_path):
    path = outputs.write_text(tmp_path / "out.spice", "first\n")
    with pytest.raises(RuntimeError):
        with outputs.replacing(path) as partial:
            partial.write_text("half")
            raise RuntimeError("stopped")
    assert path.read_text() == "first\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["out.spice"]


def test_the_predictions_record_the_design_written_with_them(tmp_path, monkeypatch):
    committed = json.loads(DESIGN.read_text())
    sizing = type("Sizing", (), {
        "limits": None, "devices": committed["dda"]["devices"], "integrator": committed["integrator"],
        "cells": {name: committed[name]["devices"] for name in ("chopper", "cmfb")},
    })()
    monkeypatch.setattr(sizer.dda, "row_failures", lambda *_: [])
    monkeypatch.setattr(sizer, "predictions", lambda _: {"generator": "biaswright.sizing", "block": "integrator",
                                                         "predictions": []})
    out, predictions = tmp_path / "integrator.json", tmp_path / "predict" / "integrator.json"
    assert sizer.write(sizing, out, predictions) == 0
    assert out.read_text() == DESIGN.read_text()
    assert json.loads(predictions.read_text())["made_from"] == outputs.record(out)


def test_a_sizing_that_does_not_load_leaves_the_committed_file(tmp_path, monkeypatch, capsys):
    committed = json.loads(DESIGN.read_text())
    committed["dda"]["devices"]["bias_diode"]["l_um"] = 0.05
    sizing = type("Sizing", (), {
        "limits": None, "devices": committed["dda"]["devices"], "integrator": committed["integrator"],
        "cells": {name: committed[name]["devices"] for name in ("chopper", "cmfb")},
    })()
    monkeypatch.setattr(sizer.dda, "row_failures", lambda *_: [])
    out, predictions = tmp_path / "integrator.json", tmp_path / "predict" / "integrator.json"
    out.write_text("older sizing\n")
    assert sizer.write(sizing, out, predictions) == 1
    assert "dda.devices.bias_diode.l_um" in capsys.readouterr().err
    assert out.read_text() == "older sizing\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["integrator.json"]


# Readers that refuse an output of another design

def test_the_rule_script_passes_a_fresh_layout_and_refuses_one_of_another_design(drawn, tmp_path, capsys):
    report = tmp_path / "rules_chopper.txt"
    argv = ["chopper", "--gds", str(drawn["gds"]), "--report", str(report)]
    assert rules.main(argv + ["--design", str(drawn["design"])]) == 0
    assert outputs.check(report, drawn["design"])

    # Refuse the layout once the sizing has changed
    assert rules.main(argv + ["--design", str(drawn["changed"])]) == 2
    text = report.read_text()
    print(text)
    assert "INPUT ERROR" in text and "made from" in text and str(drawn["changed"].name) in text
    assert "PASS" not in text
    capsys.readouterr()


def test_the_extraction_refuses_a_layout_of_another_design_and_removes_its_older_output(drawn, tmp_path, capsys):
    out = tmp_path / "pex" / "chopper.spice"
    stale([out])
    status = extract.main(["chopper", "--gds", str(drawn["gds"]), "--schematic", str(drawn["schematic"]),
                           "--out", str(out), "--design", str(drawn["changed"])])
    err = capsys.readouterr().err
    print(err)
    assert status == 1 and not out.exists()
    assert len(err.strip().splitlines()) == 1 and "chopper.gds: made from" in err


def test_the_extraction_refuses_a_stale_netlist_beside_a_fresh_layout(drawn, tmp_path, monkeypatch, capsys):
    # Write the netlists, change the sizing file in place, and give a copy of
    # the layout the record of the changed file, as a new layout step would
    design = tmp_path / "integrator.json"
    shutil.copy(drawn["design"], design)
    netlist.render(design, tmp_path / "build")
    design.write_text(drawn["changed"].read_text())
    gds = tmp_path / "build" / "gds" / "chopper.gds"
    gds.parent.mkdir(parents=True)
    shutil.copy(drawn["gds"], gds)
    outputs.write_side(gds, outputs.record(design))
    monkeypatch.chdir(tmp_path)
    status = extract.main(["chopper", "--design", str(design)])
    err = capsys.readouterr().err
    print(err)
    assert status == 1 and not (tmp_path / "build" / "pex" / "chopper.spice").exists()
    assert "build/netlist/" in err and "made from" in err and len(err.strip().splitlines()) == 1


def test_the_extraction_records_the_design_of_its_layout(drawn, tmp_path):
    out = tmp_path / "chopper.spice"
    assert extract.main(["chopper", "--gds", str(drawn["gds"]), "--schematic", str(drawn["schematic"]),
                         "--out", str(out), "--design", str(drawn["design"])]) == 0
    assert outputs.check(out, drawn["design"]) == outputs.record(drawn["design"])
    assert out.read_text().splitlines()[0].startswith("* chopper, extracted by")


def test_the_area_check_refuses_a_layout_of_another_design(drawn, tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("integrator").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 150, 150))
    gds = tmp_path / "integrator.gds"
    layout.write(str(gds))
    outputs.write_side(gds, outputs.record(drawn["design"]))
    assert area.main(["compare", "--design", str(drawn["design"]), "--gds", str(gds)]) == 0
    assert area.main(["compare", "--design", str(drawn["changed"]), "--gds", str(gds)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "integrator.gds: made from" in err


def test_predict_refuses_predictions_of_another_design(drawn, tmp_path, capsys):
    path = outputs.write_json(tmp_path / "integrator.json", {
        "generator": "biaswright.sizing", "block": "integrator",
        "predictions": [{"row": "dda_gain", "figure": "dda_ac.gain_db", "unit": "dB",
                         "where": "tt temp=27 vdd=1.2 vicm=0.2", "value": 66.0}],
    }, outputs.record(drawn["design"]))
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit\ndda_gain,tt temp=27 vdd=1.2 vicm=0.2,66.0,dB\n")
    argv = ["--predict", str(path), "--values", str(values)]
    assert predict.main(argv + ["--design", str(drawn["changed"])]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "made from" in err and len(err.strip().splitlines()) == 1


def test_the_gain_check_refuses_netlists_of_another_design(drawn, tmp_path, capsys):
    status = gain_check.main(["--design", str(drawn["changed"]), "--netlists", str(drawn["folder"] / "netlist"),
                              "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "gain_check.md")])
    err = capsys.readouterr().err
    print(err)
    assert status == 1 and "dda.spice: made from" in err
    assert not (tmp_path / "runs").exists()


# Failed steps

@pytest.mark.parametrize("bad", ["design", "brownout"])
def test_a_failed_netlist_step_removes_every_netlist_and_bench(tmp_path, capsys, bad):
    targets = [tmp_path / target for _, target in netlist.RENDERS + netlist.BROWNOUT_RENDERS]
    stale(targets)
    designs = {"design": DESIGN, "brownout": BROWNOUT, bad: GARBLED}
    status = netlist.main(["--design", str(designs["design"]), "--brownout", str(designs["brownout"]),
                           "--out", str(tmp_path)])
    err = capsys.readouterr().err
    print(err)
    assert status == 1 and len(err.strip().splitlines()) == 1
    assert [path for path in targets if path.exists()] == []


def test_a_layout_step_failing_at_the_first_cell_removes_every_cell(tmp_path, capsys):
    targets = [path for name in CELLS for path in (tmp_path / f"{name}.gds", tmp_path / f"{name}.gds.json",
                                                   tmp_path / f"{name}.nets.json")]
    stale(targets)
    assert layouts.main(["--design", str(GARBLED), "--out", str(tmp_path), *CELLS]) == 1
    err = capsys.readouterr().err
    print(err)
    assert len(err.strip().splitlines()) == 1 and "garbled_sizing.json" in err
    assert [path.name for path in targets if path.exists()] == []


def test_a_layout_step_failing_at_a_later_cell_removes_the_cells_drawn_before(tmp_path, monkeypatch, capsys):
    def unroutable(sizing):
        raise RoutingError("cmfb: no spacing routes")

    monkeypatch.setattr(cmfb, "cmfb", unroutable)
    stale([tmp_path / "cmfb.gds"])
    assert layouts.main(["--design", str(DESIGN), "--out", str(tmp_path), "chopper", "cmfb"]) == 1
    out, err = capsys.readouterr()
    print(out + err)
    assert "written to" in out and "chopper.gds" in out
    assert err.strip().startswith("cmfb: failed")
    assert sorted(path.name for path in tmp_path.iterdir()) == []


def test_the_layout_step_writes_every_cell_with_its_record(tmp_path):
    assert layouts.main(["--design", str(DESIGN), "--out", str(tmp_path), "chopper", "cmfb"]) == 0
    for name in ("chopper", "cmfb"):
        assert outputs.check(tmp_path / f"{name}.gds", DESIGN)["design"] == "designs/integrator.json"
        assert outputs.check(tmp_path / f"{name}.nets.json", DESIGN)


def test_a_failed_extraction_removes_every_cells_output(drawn, tmp_path, monkeypatch, capsys):
    # The chopper extracts, the cmfb has no layout, so the chopper's output goes as well
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    for path in (drawn["gds"], outputs.side_path(drawn["gds"])):
        shutil.copy(path, folder / "gds" / path.name)
    shutil.copytree(drawn["folder"] / "netlist", folder / "netlist")
    stale([folder / "pex" / "cmfb.spice"])
    monkeypatch.chdir(tmp_path)
    assert extract.main(["chopper", "cmfb", "--design", str(drawn["design"])]) == 1
    out, err = capsys.readouterr()
    print(out + err)
    assert "wrote build/pex/chopper.spice" in out and "cmfb.gds: no such file" in err
    assert not (folder / "pex" / "chopper.spice").exists() and not (folder / "pex" / "cmfb.spice").exists()


def test_a_failed_rule_check_keeps_only_the_failing_report(drawn, tmp_path, monkeypatch):
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    for path in (drawn["gds"], outputs.side_path(drawn["gds"]), rules.net_map_path(drawn["gds"])):
        shutil.copy(path, folder / "gds" / path.name)
    stale([folder / "reports" / "rules_cmfb.txt", folder / "reports" / "rules_dda.txt"])
    monkeypatch.chdir(tmp_path)
    assert rules.main(["chopper", "cmfb", "dda", "--design", str(drawn["design"])]) == 2
    reports = sorted(path.name for path in (folder / "reports").iterdir())
    assert reports == ["rules_cmfb.txt"]
    assert "INPUT ERROR" in (folder / "reports" / "rules_cmfb.txt").read_text()

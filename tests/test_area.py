"""Integrator area model"""

import copy
import json
import math
import subprocess
import sys
from types import SimpleNamespace

import klayout.db as db
import pytest

from biaswright import ROOT, area, outputs, read_json
from biaswright.sizing import model

DESIGN = ROOT / "designs" / "integrator.json"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"


@pytest.fixture(scope="module")
def limits():
    return model.read_limits(LIMITS)


def committed() -> dict:
    return read_json(DESIGN, ValueError, "sizing")


def test_a_mos_unit_is_priced_as_drawn():
    # 10 um by 2 fingers of 1 um: 2 + 3 * 0.35 + 0.8 across, 5 + 1.75 high
    unit = {"type": "pmos", "w_um": 10.0, "l_um": 1.0, "ng": 2, "units": 1}
    print(area.mos_unit(unit))
    assert area.mos_unit(unit) == pytest.approx(3.85 * 6.75)


def test_passives_follow_the_kit_values():
    # 1.5 pF is 1,000 um2 of plate; 52 kohm over 4 segments is 50 squares each
    assert area.cmim_unit(1.5e-12) == pytest.approx((math.sqrt(1000) + area.CMIM_BORDER_UM) ** 2)
    length = 50 * area.RPPD_WIDTH_UM
    assert area.resistor_strings(52e3, 4) == pytest.approx(10 * area.RPPD_PITCH_UM * (length + area.RPPD_HEAD_UM))


def test_a_larger_resistor_costs_more_and_a_smaller_capacitor_less():
    design = committed()
    base = area.price(design)
    larger = copy.deepcopy(design)
    larger["integrator"]["r_ohm"] *= 2
    larger["integrator"]["c_f"] /= 2
    priced = area.price(larger)
    print(base.parts, priced.parts)
    assert priced.parts["resistors"] > base.parts["resistors"]
    assert priced.parts["capacitors"] < base.parts["capacitors"]


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("cmfb"), "no section"),
    (lambda d: d["integrator"].update(r_ohm="100k"), "integrator.r_ohm"),
    (lambda d: d["integrator"].update(c_units=2.5), "whole numbers"),
    (lambda d: d["dda"]["devices"]["sink"].update(type="nokit"), "dda.sink.type"),
    (lambda d: d["dda"]["devices"].pop("tail_f"), "no sizing for tail_f"),
])
def test_a_garbled_sizing_is_refused(change, message):
    design = committed()
    change(design)
    with pytest.raises(area.AreaError, match=message):
        area.price(design)


def candidate(fs: float, resistance: float, total: float, refused=()) -> area.Candidate:
    priced = area.Price({"dda": total / area.ASSEMBLY_FACTOR})
    return area.Candidate(fs, resistance, 2e-6 / resistance, price=priced, refused=list(refused))


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_area_at_the_design_clock_is_chosen_in_either_order(order):
    points = [candidate(1e6, 200e3, 30e3), candidate(1e6, 500e3, 25e3), candidate(2e6, 500e3, 10e3),
              candidate(1e6, 1e6, 20e3, ["noise over the row"])][::order]
    chosen = area.least_area(points)
    print(chosen.r_ohm, chosen.price.total)
    assert chosen.r_ohm == 500e3 and chosen.fs_hz == 1e6


def test_no_kept_point_is_an_error():
    with pytest.raises(area.AreaError, match="no point"):
        area.least_area([candidate(1e6, 1e6, 20e3, ["refused"]), candidate(2e6, 1e6, 10e3)])


def sized(noise: float, ugf: float, halved_miss=None, unmet=()):
    figures = {"noise_nv": noise, "ugf_slow_hz": ugf, "idd_ua": 20.0, "ai_slow_db": 61.0}
    design = committed()
    return SimpleNamespace(
        figures=figures, halved_ugf_hz=0.8e6, halved_miss=halved_miss, unmet=list(unmet), results=[],
        integrator=design["integrator"], devices=design["dda"]["devices"],
        cells={"chopper": design["chopper"]["devices"], "cmfb": design["cmfb"]["devices"]},
    )


@pytest.mark.parametrize("fs, noise, ugf, halved, kept", [
    (1e6, 94.5, 1.0e6, None, True),
    (1e6, 94.6, 1.0e6, None, False),
    (1e6, 60.0, 0.999e6, None, False),
    (2e6, 60.0, 1.999e6, None, False),
    (2e6, 60.0, 2.0e6, None, True),
    (0.5e6, 60.0, 1.0e6, None, True),
    (1e6, 60.0, 1.4e6, "a halved tail still meets the row", False),
])
def test_a_point_is_kept_only_within_every_rule(limits, fs, noise, ugf, halved, kept):
    point = area.judge(area.Candidate(fs, 500e3, 4e-12), sized(noise, ugf, halved), limits)
    print(area.line(point))
    assert point.kept is kept


def test_an_unmet_flicker_corner_alone_keeps_a_point(limits):
    point = area.judge(area.Candidate(1e6, 500e3, 4e-12),
                       sized(60.0, 1.4e6, unmet=["the flicker corner is 26 kHz, over 2.5 kHz"]), limits)
    assert point.kept
    point = area.judge(area.Candidate(1e6, 500e3, 4e-12),
                       sized(60.0, 1.4e6, unmet=["Cgg,f is 40 fF, over the bound of 30 fF"]), limits)
    assert not point.kept


def test_the_passive_floor_is_the_passives_of_the_price(limits):
    design = committed()
    integrator = design["integrator"]
    parts = area.price(design).parts
    floor = area.passive_floor(limits, integrator["fs_hz"], integrator["r_ohm"])
    print(f"floor {floor:,.0f} um2, price {area.price(design).total:,.0f} um2")
    assert floor == pytest.approx(area.ASSEMBLY_FACTOR * (parts["capacitors"] + parts["resistors"]), rel=1e-12)
    assert floor < area.price(design).total


def test_a_sweep_for_the_least_only_skips_points_that_cannot_win(limits, monkeypatch):
    from biaswright.sizing import dda, switches

    sized_at = []

    def fake_size(tables, limits, pool, fs, resistance):
        sized_at.append(resistance)
        point = sized(60.0, 1.4e6)
        values = dda.integrator_values(limits, fs, resistance=resistance)
        point.integrator = dict(point.integrator, r_ohm=resistance, c_f=values["c_f"],
                                **switches.passive_units(resistance, values["c_f"]))
        return point

    monkeypatch.setattr(dda, "size", fake_size)
    every = area.sweep([1e6], area.R_OHM, None, limits, None, progress=lambda text: None)
    count = len(sized_at)
    sized_at.clear()
    least = area.sweep([1e6], area.R_OHM, None, limits, None, progress=print, least_only=True)
    chosen, found = area.least_area(every), area.least_area(least)
    print(f"sized {count} points for the front and {len(sized_at)} for the least, "
          f"both choose R {found.r_ohm / 1e3:g} kohm")
    assert (found.r_ohm, found.price.total) == (chosen.r_ohm, chosen.price.total)
    assert len(sized_at) < count
    assert [point.r_ohm for point in least] == list(area.R_OHM)
    skipped = [point for point in least if point.price is None]
    assert skipped and all(point.r_ohm not in sized_at for point in skipped)


def outline(path, width: float, height: float, name: str = "integrator"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    # Record the committed design, as the layout step does
    outputs.write_side(path, outputs.record(DESIGN))
    return path


def test_the_model_is_compared_with_the_drawn_outline(tmp_path):
    model_area = area.price(committed()).total
    side = math.sqrt(model_area)
    # 24% and 26% larger drawn outlines, and 26% smaller
    _, drawn, miss = area.compare(DESIGN, outline(tmp_path / "near.gds", side * 1.24, side))
    assert drawn == pytest.approx(model_area * 1.24, rel=1e-4) and not miss
    assert area.compare(DESIGN, outline(tmp_path / "far.gds", side * 1.40, side))[2]
    assert area.compare(DESIGN, outline(tmp_path / "small.gds", side * 0.74, side))[2]


def test_a_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no such layout"):
        area.compare(DESIGN, tmp_path / "none.gds")
    with pytest.raises(area.AreaError, match="no cell integrator"):
        area.compare(DESIGN, outline(tmp_path / "other.gds", 10, 10, "dda"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(area.AreaError, match="not readable"):
        area.compare(DESIGN, garbled)
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({"integrator": {}}))
    with pytest.raises(area.AreaError):
        area.compare(broken, outline(tmp_path / "ok.gds", 10, 10))
    assert area.main(["compare", "--design", str(DESIGN), "--gds", str(tmp_path / "none.gds")]) == 1


def compare_main(capsys, gds, *options):
    status = area.main(["compare", "--design", str(DESIGN), "--gds", str(gds), *options])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def drawn_for(tmp_path, error: float):
    # A square outline that puts the model this far from the drawing
    side = math.sqrt(area.price(committed()).total / (1 + error))
    return outline(tmp_path / f"drawn_{error:+.3f}.gds", side, side)


@pytest.mark.parametrize("error, status", [(0.249, 0), (0.251, 1), (-0.249, 0), (-0.251, 1)])
def test_a_miss_just_past_the_limit_fails(tmp_path, capsys, error, status):
    result, out, err = compare_main(capsys, drawn_for(tmp_path, error))
    assert result == status
    assert f"{100 * error:+.1f}%" in out
    if status:
        assert err == (f"area: miss: the model is more than 25% from the drawn outline, and "
                       f"{ROOT / 'signoff' / 'pending'} has no row for bias-wright:engine:area_integrator\n")
    else:
        assert err == ""


def test_a_drawing_of_9600_um2_fails(tmp_path):
    # The probe of an integrator drawn at 9,600 um2, through the module as make area-check runs it
    gds = outline(tmp_path / "integrator.gds", 120.0, 80.0)
    command = [sys.executable, "-m", "biaswright.area", "compare", "--design", str(DESIGN), "--gds", str(gds)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.returncode, result.stdout + result.stderr)
    assert result.returncode == 1
    assert "drawn 9,600 um2" in result.stdout
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("area: miss: the model is more than 25% from the drawn outline")


@pytest.mark.parametrize("key", ["bias-wright:engine:area_integrator", "bias-wright:engine:area_*"])
def test_a_listed_miss_is_printed_with_its_reason(tmp_path, capsys, key):
    pending = tmp_path / "pending"
    pending.write_text(f"# Open items\n{key}  the drawn outline is folded tighter than the model\n")
    status, out, err = compare_main(capsys, drawn_for(tmp_path, 0.4), "--pending", str(pending))
    assert status == 0
    assert err == ""
    assert out.splitlines()[-1] == (f"area: miss: the model is more than 25% from the drawn outline, listed in "
                                    f"{pending} line 2 as {key}: the drawn outline is folded tighter than the model")


def test_a_listed_area_that_lands_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("bias-wright:engine:area_integrator  the model misses\n")
    status, _, err = compare_main(capsys, drawn_for(tmp_path, 0.1), "--pending", str(pending))
    assert status == 1
    assert "is listed, but it is met, so the row must be removed" in err


@pytest.mark.parametrize("text, message", [
    (None, "no such pending file"),
    ("bias-wright:engine:area_integrator\n", "line 1: bias-wright:engine:area_integrator has no reason"),
    ("area_integrator  the model misses\n", "line 1: key 'area_integrator' is not NAME:CHECK"),
], ids=["missing", "no reason", "one part"])
def test_a_missing_or_garbled_pending_file_fails(tmp_path, capsys, text, message):
    pending = tmp_path / "pending"
    if text is not None:
        pending.write_text(text)
    status, out, err = compare_main(capsys, drawn_for(tmp_path, 0.1), "--pending", str(pending))
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith(f"area: {pending}: {message}")

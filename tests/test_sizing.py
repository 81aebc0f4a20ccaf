"""Sizing engine rules"""

import math

import pytest

from biaswright import ROOT
from biaswright.sizing import __main__ as cli
from biaswright.sizing import dda, model

LIMITS = ROOT / "signoff" / "integrator.limits.toml"


@pytest.fixture(scope="module")
def limits():
    return model.read_limits(LIMITS)


def passing() -> dict:
    return {
        "ai_tt_db": 65.0, "ai_slow_db": 61.5, "ugf_slow_hz": 1.6e6, "cggf_f": 80e-15, "cggf_bound_f": 250e-15,
        "dda_noise_nv": 50.0, "noise_nv": 80.0, "margin_v": 0.05, "flicker_corner_hz": 2.0e3,
    }


def test_a_candidate_within_every_rule_passes(limits):
    assert dda.refusals(passing(), limits) == []


@pytest.mark.parametrize("key, value, text", [
    ("ai_tt_db", 61.99, "Ai at tt is 61.99 dB, under 62 dB"),
    ("ai_slow_db", 59.99, "Ai at the slow corner is 59.99 dB, under 60 dB"),
    ("ugf_slow_hz", 1.299e6, "UGF at the slow corner is 1.299 MHz, under 1.3 times the row"),
    ("cggf_f", 251e-15, "Cgg,f is 251 fF, over the bound of 250 fF"),
    ("dda_noise_nv", 60.1, "DDA noise at 20 kHz is 60.1 nV/rtHz, over 60"),
    ("noise_nv", 94.6, "with the resistors is 94.6 nV/rtHz, over 0.9 times the row"),
    ("margin_v", 0.029, "only 29 mV above VDSAT"),
    ("flicker_corner_hz", 2501.0, "flicker corner is 2.50 kHz, over 2.5 kHz"),
])
def test_a_candidate_just_past_a_rule_is_refused(limits, key, value, text):
    figures = dict(passing(), **{key: value})
    found = dda.refusals(figures, limits)
    print(f"{key} = {value:g}: {found}")
    assert len(found) == 1 and text in found[0]


@pytest.mark.parametrize("key, value", [
    ("ai_tt_db", 62.0), ("ai_slow_db", 60.0), ("ugf_slow_hz", 1.3e6), ("flicker_corner_hz", 2500.0),
    ("noise_nv", 94.5),
])
def test_a_candidate_at_a_limit_passes(limits, key, value):
    assert dda.refusals(dict(passing(), **{key: value}), limits) == []


def test_a_faster_clock_asks_for_a_ugf_of_fs(limits):
    figures = dict(passing(), ugf_slow_hz=2.59e6)
    found = dda.refusals(figures, limits, fs=2e6)
    print(found)
    assert len(found) == 1 and "under 1.3 times fs" in found[0]
    assert dda.refusals(dict(passing(), ugf_slow_hz=2.6e6), limits, fs=2e6) == []
    assert dda.refusals(dict(passing(), ugf_slow_hz=1.3e6), limits, fs=0.5e6) == []


def test_a_faster_clock_divides_the_cmfb_refresh(limits):
    assert dda.integrator_values(limits, 1e6)["cmfb_clock_hz"] == 1e6
    assert dda.integrator_values(limits, 0.5e6)["cmfb_clock_hz"] == 0.5e6
    assert dda.integrator_values(limits, 4e6)["cmfb_clock_hz"] == 1e6
    assert dda.integrator_values(limits, 1e6, resistance=1e6)["c_f"] == pytest.approx(2e-12)


def test_a_halved_tail_that_still_meets_the_row_is_a_miss(limits):
    miss = dda.halved_tail_miss(1.0e6, limits)
    print(miss)
    assert "not below the row" in miss
    assert dda.halved_tail_miss(0.999e6, limits) is None
    assert dda.halved_tail_miss(math.nan, limits) is None


def test_feedback_gain_under_osr_is_a_miss():
    assert "under the 54.0 dB" in dda.feedback_gain_miss(53.9)
    assert dda.feedback_gain_miss(54.0) is None


class Fake:
    def __init__(self, ai, ugf, noise, corner, margin):
        self.problems = []
        self.ai_db, self.af_db, self.ugf_hz = ai, ai - 12, ugf
        self.dda_noise_nv = self.noise_nv = noise
        self.flicker_corner_hz = corner
        self.cggf = 80e-15
        self.margins = {"sink": margin, "top": 0.2}
        self.idd_ua = 16.0


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    low = Fake(61.0, 1.5e6, 55.0, 30e3, 0.04)
    high = Fake(62.0, 1.7e6, 50.0, 20e3, 0.08)
    slow = [low, high][::order]
    summary = dda.summarize(slow, [high, low][::order], 250e-15)
    print({key: value for key, value in summary.items() if key != "slow"})
    assert summary["ai_slow_db"] == 61.0 and summary["ai_tt_db"] == 61.0
    assert summary["ugf_slow_hz"] == 1.5e6
    assert summary["dda_noise_nv"] == 55.0
    assert summary["flicker_corner_hz"] == 30e3
    assert summary["margin_v"] == 0.04


def test_summary_keeps_a_point_with_no_operating_point():
    broken = Fake(61.0, 1.5e6, 55.0, 30e3, 0.04)
    broken.problems = ["no operating point: node fa does not settle"]
    summary = dda.summarize([Fake(62.0, 1.7e6, 50.0, 20e3, 0.08), broken], [], 250e-15)
    assert summary["problems"] == broken.problems


def test_device_lies_on_the_layout_grid():
    unit = dda.device("nmos", 13.37, 10.0, units=1)
    print(unit)
    assert unit["ng"] == 2 and unit["w_um"] == pytest.approx(13.4)
    short = dda.device("pmos", 68.8, 1.0, units=4)
    assert short["ng"] == 4 and short["w_um"] == pytest.approx(17.2)
    narrow = dda.device("nmos", 0.3, 10.0)
    assert narrow["w_um"] == pytest.approx(1.0)


def test_points_name_themselves_as_the_signoff_does(limits):
    wheres = {point.where() for point in limits.points}
    print(f"{len(wheres)} points, for example {sorted(wheres)[0]}")
    assert len(limits.points) == 54
    assert "tt temp=27 vdd=1.2 vicm=0.2" in wheres
    assert "ss_wcs temp=125 vdd=1.067 vicm=0.4" in wheres


def test_missing_limits_fail(tmp_path):
    with pytest.raises(model.ModelError, match="no such limits file"):
        model.read_limits(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(model.ModelError, match="not valid TOML"):
        model.read_limits(path)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text(LIMITS.read_text().replace('name = "dda_ugf"', 'name = "dda_other"'))
    with pytest.raises(model.ModelError, match="missing or malformed entry 'dda_ugf'"):
        model.read_limits(path)


def test_sizing_without_tables_fails(tmp_path, capsys):
    status = cli.main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out.json"),
                       "--predict", str(tmp_path / "predict.json")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert "no such table" in error
    assert not (tmp_path / "out.json").exists()

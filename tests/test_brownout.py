"""Brown-out monitor: trip arithmetic, sizing file and ramp figures"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from biaswright import ROOT, cells, netlist
from biaswright.design import DesignError, load_brownout
from biaswright.sizing import brownout
from biaswright.tables import DEFAULT_DIR

sys.path.insert(0, str(ROOT / "benches"))
import ramp_trips  # noqa: E402


def trip(rising, falling, temp=27):
    return brownout.Trip("typ", "typ", temp, 1.03, rising, falling)


# Worst trips, unequal values in both orders

def test_worst_rising_picks_highest_in_either_order():
    low, high = trip(1.15, 1.12, 27), trip(1.17, 1.13, 125)
    assert brownout.worst([low, high], "rising_v", True) is high
    assert brownout.worst([high, low], "rising_v", True) is high


def test_worst_falling_picks_lowest_in_either_order():
    low, high = trip(1.15, 1.10, -20), trip(1.17, 1.13, 125)
    assert brownout.worst([low, high], "falling_v", False) is low
    assert brownout.worst([high, low], "falling_v", False) is low


# Window limits, a case just inside and just past each

def test_window_just_inside_and_just_past_each_limit():
    assert brownout.window_met(1.2, 1.067)
    assert not brownout.window_met(1.2001, 1.12)
    assert not brownout.window_met(1.15, 1.0669)


def test_margins_take_each_side_of_the_window():
    rising, falling = brownout.margins(1.175, 1.092)
    assert rising == pytest.approx(0.025)
    assert falling == pytest.approx(0.025)


def test_mismatch_grows_with_temperature_and_falls_with_units():
    def sigma(units, temp, current):
        return brownout.root_sum(brownout.mismatch_terms(units, 7.6, temp, 0.9, current, DEFAULT_DIR))

    cold = sigma((8, 64), -20, 0.215e-6)
    hot = sigma((8, 64), 125, 0.348e-6)
    larger = sigma((16, 128), 125, 0.348e-6)
    assert hot > cold
    assert larger < hot


def sized(sigma_v):
    """A sizing whose mismatch column has a single term of sigma_v."""
    sizing = brownout.Sizing((8, 64), 0.257e-6, 3e4, 12, 28, 1.25e4, (2, 5, 89), 4.7)
    sizing.budget = {"one term": sigma_v}
    return sizing


def test_left_over_just_inside_and_just_past_ten_millivolts():
    edge = (brownout.PLAN_MARGIN_V - brownout.FIXED_TERMS_V - brownout.LEFT_OVER_V) / 3
    assert brownout.left_over(sized(edge - 1e-5)) >= brownout.LEFT_OVER_V
    assert brownout.left_over(sized(edge + 1e-5)) < brownout.LEFT_OVER_V


def test_core_ratio_raises_delta_vbe_above_the_unit_ratio():
    assert brownout.CORE_RATIO > 1
    thermal = brownout.thermal_voltage(27)
    ratio = brownout.CORE_RATIO * 64 / 8
    assert thermal * math.log(ratio) > thermal * math.log(8) * 1.5


def test_tap_segments_give_the_target_trips():
    switched, kept, bottom = brownout.tap_segments(1.03)
    rising = 1.03 * (switched + kept + bottom) / bottom
    falling = 1.03 * (kept + bottom) / bottom
    assert rising == pytest.approx(brownout.RISING_TARGET_V, abs=0.005)
    assert falling == pytest.approx(brownout.FALLING_TARGET_V, abs=0.005)


# Sizing file

def test_every_mirror_device_holds_40_um2_of_gate():
    for key in brownout.MIRRORS:
        kind, width, length, fingers, units = brownout.DEVICES[key]
        assert width * length >= brownout.MIRROR_AREA_UM2, key


def test_decision_ratio_is_drawn_in_w_over_l():
    def ratio(key):
        kind, width, length, fingers, units = brownout.DEVICES[key]
        return width / length * units

    assert ratio("decision") == pytest.approx(brownout.DECISION_RATIO * ratio("clamp"))
    assert ratio("decision_sense") == pytest.approx(ratio("decision") / 4)

def test_committed_design_loads():
    design = load_brownout(ROOT / "designs" / "brownout.json")
    assert design["monitor"]["q2_units"] == 8 * design["monitor"]["q1_units"]


def test_garbled_design_names_the_file(tmp_path):
    path = tmp_path / "brownout.json"
    path.write_text('{"generator": "x", "monitor": {')
    with pytest.raises(DesignError, match=str(path)):
        load_brownout(path)


def edited_design(tmp_path, edit):
    """A copy of the committed sizing file with one edit applied, and its path."""
    design = json.loads((ROOT / "designs" / "brownout.json").read_text())
    edit(design)
    path = tmp_path / "brownout.json"
    path.write_text(json.dumps(design))
    return path


def test_design_with_a_gate_below_the_kit_fails(tmp_path):
    path = edited_design(tmp_path, lambda design: design["devices"]["core_p"].update(l_um=0.05))
    with pytest.raises(DesignError, match="devices.core_p.l_um"):
        load_brownout(path)


def test_thick_oxide_gate_just_below_its_least_length_fails(tmp_path):
    path = edited_design(tmp_path, lambda design: design["devices"]["clamp"].update(l_um=0.4))
    with pytest.raises(DesignError, match="devices.clamp.l_um"):
        load_brownout(path)
    load_brownout(edited_design(tmp_path, lambda design: design["devices"]["clamp"].update(l_um=0.45)))


def test_unknown_device_type_fails(tmp_path):
    path = edited_design(tmp_path, lambda design: design["devices"]["clamp"].update(type="pmos_hv"))
    with pytest.raises(DesignError, match="devices.clamp.type"):
        load_brownout(path)


@pytest.mark.parametrize("side, fails", [(1.13, True), (1.14, False), ("8", True)])
def test_capacitor_side_is_checked(tmp_path, side, fails):
    path = edited_design(tmp_path, lambda design: design["capacitors"].update(decision_node=side))
    if fails:
        with pytest.raises(DesignError, match="capacitors.decision_node"):
            load_brownout(path)
    else:
        load_brownout(path)


def test_design_without_capacitors_fails(tmp_path):
    path = edited_design(tmp_path, lambda design: design.pop("capacitors"))
    with pytest.raises(DesignError, match="capacitors"):
        load_brownout(path)


def test_netlist_places_every_capacitor_and_the_thick_oxide_devices(tmp_path):
    written = netlist.render_brownout(ROOT / "designs" / "brownout.json", tmp_path)
    text = (tmp_path / "netlist" / "brownout.spice").read_text()
    for name, (key, top, bottom) in cells.BROWNOUT_CAPS.items():
        assert f"X{name} {top} {bottom} cap_cmim" in text
    assert "XMCL y y vss vss sg13_hv_nmos" in text
    assert "XMPL z pg vdd vdd sg13_lv_pmos" in text
    assert written


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="no such sizing file"):
        load_brownout(tmp_path / "brownout.json")


# Ramp figures

def ramp(release_up, assert_down, peak=1.3, points=2001):
    time = np.linspace(0, 3, points)
    supply = np.interp(time, [0, 1, 2, 3], [0, peak, peak, 0])
    reached = peak >= release_up
    released = np.where(time <= 1, supply >= release_up, reached & ((time <= 2) | (supply > assert_down)))
    output = np.where(released, supply, 0.0)
    zeros = np.zeros_like(time)
    return np.column_stack([time, supply, output, zeros + 0.05, supply - 0.2, 0.9 * supply])


def test_ramp_figures_name_both_trips():
    found = ramp_trips.figures(ramp(1.15, 1.12), 2e5)
    assert found["rise_v"] == pytest.approx(1.15, abs=0.002)
    assert found["fall_v"] == pytest.approx(1.12, abs=0.002)
    assert found["hysteresis_mv"] == pytest.approx(30, abs=3)
    assert found["lowest_release_v"] >= 1.12 - 0.002
    assert found["highest_assert_v"] <= 1.15 + 0.002
    assert found["core_ua"] == pytest.approx(0.25)


def test_ramp_that_never_releases_gives_no_release_figure():
    found = ramp_trips.figures(ramp(2.0, 2.0), 2e5)
    assert "lowest_release_v" not in found
    assert "rise_v" not in found
    assert found["highest_assert_v"] == pytest.approx(1.3)


def test_ramp_ignores_the_output_below_a_tenth_of_a_volt():
    data = ramp(1.15, 1.12)
    low = data[:, 1] < 0.1
    data[low, 2] = data[low, 1]
    found = ramp_trips.figures(data, 2e5)
    assert found["lowest_release_v"] >= 1.1


def test_garbled_ramp_record_fails(tmp_path):
    (tmp_path / "ramp_wave.txt").write_text("time v(vdd)\n0 0\n")
    assert ramp_trips.main(["--dir", str(tmp_path), "--design", str(ROOT / "designs" / "brownout.json")]) == 1


# Kit mismatch parameters

def test_threshold_mismatch_is_read_from_the_kit():
    assert brownout.vth_mismatch("nmos_hv") == pytest.approx(0.007)
    assert brownout.vth_mismatch("pmos") == pytest.approx(0.0022)


def test_missing_mismatch_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_pmos_delvto_mm = 0.0045\n")
    monkeypatch.setattr(brownout.kit, "models_dir", lambda: tmp_path)
    with pytest.raises(brownout.SizingError, match="no .param sg13g2_hv_nmos_delvto_mm"):
        brownout.vth_mismatch("nmos_hv")


def test_missing_mismatch_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(brownout.kit, "models_dir", lambda: tmp_path)
    with pytest.raises(brownout.SizingError, match="cannot read"):
        brownout.vth_mismatch("pmos")


# Comparator predictions

def test_long_device_is_read_at_its_w_over_l_with_its_own_gate_area():
    def design(width, length):
        return {"devices": {"clamp": {"type": "nmos_hv", "w_um": width, "l_um": length, "ng": 1, "units": 1}}}

    long = brownout.device_point(design(3.2, 12.8), "clamp", DEFAULT_DIR, 0.5, 0.5)
    short = brownout.device_point(design(2.5, 10.0), "clamp", DEFAULT_DIR, 0.5, 0.5)
    assert long.id == pytest.approx(short.id)
    assert long.gm == pytest.approx(short.gm)
    assert long.cgg / short.cgg == pytest.approx(3.2 * 12.8 / (2.5 * 10.0))


def test_engine_window_is_the_locked_table():
    from biaswright.monitor_guide import window_limits

    limits = window_limits()
    assert limits["asserted_below"] == ("min", brownout.ASSERT_BELOW_V)
    assert limits["released_above"] == ("max", brownout.RELEASE_ABOVE_V)


def test_bias_current_is_near_the_simulated_one():
    # bor_op at tt, 27 C and 1.2 V puts 49.0 mV on RB's 335 kohm, 0.146 uA
    design = json.loads((ROOT / "designs" / "brownout.json").read_text())
    assert brownout.bias_current(design, 27, DEFAULT_DIR) == pytest.approx(0.146e-6, rel=0.1)


def test_bias_current_without_an_operating_point_fails():
    design = json.loads((ROOT / "designs" / "brownout.json").read_text())
    design["monitor"]["beta_unit_ohm"] = 0.1
    with pytest.raises(brownout.SizingError, match="no operating point"):
        brownout.bias_current(design, 27, DEFAULT_DIR)

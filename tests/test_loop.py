"""Loop model of the modulator"""

import math

import numpy as np
import pytest

from biaswright import loop

FS = 1e6
TT = "tt temp=27 vdd=1.2 vicm=0.2"
HOT = "ff_bcs temp=125 vdd=1.067 vicm=0.2"
SLOW = "ss_wcs temp=125 vdd=1.067 vicm=0.2"

# Figures of a sign-off run at two points
TRANSFER = {
    "loop_sig_gain": (65.0, 61.5, "dB"),
    "loop_fb_gain": (49.5, 46.0, "dB"),
    "loop_fb_pole": (230.0, 340.0, "Hz"),
    "loop_pole2": (3e6, 3.5e6, "Hz"),
    "loop_fb_zero": (570e3, 600e3, "Hz"),
    "loop_sig_zero": (78e3, 80e3, "Hz"),
    "loop_feedthrough": (0.12, 0.11, ""),
    "loop_fit_error": (0.2, 0.3, "dB"),
}


def lines(gain_fb=(49.76, 46.44), netlist="extracted", swing=(-0.31, 0.29)):
    rows = [
        ("dda_gain", TT, 65.37, "dB"), ("dda_gain", HOT, 61.89, "dB"),
        ("dda_gain_feedback", TT, gain_fb[0], "dB"), ("dda_gain_feedback", HOT, gain_fb[1], "dB"),
        ("white_noise", TT, 47.0, "nV/rtHz"), ("white_noise", SLOW, 61.0, "nV/rtHz"),
        ("inband_noise", "tt", 0.73, "uVrms"),
        ("loop_swing_neg", SLOW, swing[0], "V"), ("loop_swing_pos", SLOW, swing[1], "V"),
    ]
    for row, (typical, hot, unit) in TRANSFER.items():
        rows += [(row, TT, typical, unit), (row, HOT, hot, unit)]
    return ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},{netlist}" for row, where, value, unit in rows]


def write(path, text_lines):
    path.write_text("\n".join(text_lines) + "\n")
    return path


# Spread and the worst and best over N

def test_spread_just_past_the_limit_fails():
    print("spread of 1.01 dB against 1 dB")
    miss = loop.check_spread({1: 100.0, 2: 101.01, 4: 100.5, 8: 100.2})
    assert miss and "1.01 dB" in miss and "N = 2" in miss and "N = 1" in miss


def test_spread_just_inside_the_limit_passes():
    assert loop.check_spread({1: 100.0, 2: 100.99, 4: 100.5, 8: 100.2}) is None


@pytest.mark.parametrize("values, low, high", [
    ({1: 3.0, 2: 5.0}, (1, 3.0), (2, 5.0)),
    ({1: 5.0, 2: 3.0}, (2, 3.0), (1, 5.0)),
    ({8: 4.0, 4: 2.0, 1: 7.0}, (4, 2.0), (1, 7.0)),
])
def test_worst_and_best_in_both_orders(values, low, high):
    assert loop.worst(values) == low
    assert loop.best(values) == high


def test_spread_of_nothing_fails():
    with pytest.raises(loop.LoopError, match="no figures"):
        loop.spread_db({})


# Overload and floor

def test_overload_is_the_level_below_the_first_large_state():
    assert loop.overload_dbfs([-6.0, -3.0, -1.0, 0.0], [1.0, 2.0, 9.0, 50.0]) == -3.0
    assert loop.overload_dbfs([0.0, -1.0, -3.0, -6.0], [50.0, 9.0, 2.0, 1.0]) == -3.0


def test_overload_just_past_the_state_limit():
    limit = loop.STATE_LIMIT
    assert loop.overload_dbfs([-2.0, -1.0], [1.0, limit]) is None
    assert loop.overload_dbfs([-2.0, -1.0], [1.0, limit * 1.001]) == -2.0


def test_overload_at_the_lowest_level_fails():
    with pytest.raises(loop.LoopError, match="lowest level"):
        loop.overload_dbfs([-6.0, -3.0], [9.0, 50.0])


def test_floor_averages_noise_power():
    pairs = [(-40.0, 80.0), (-20.0, 103.0), (-3.0, 100.0)]
    expected = -10 * math.log10(0.5 * (10 ** (-120 / 10) + 10 ** (-123 / 10)))
    assert loop.floor_db(pairs, (-40.0, -20.0)) == pytest.approx(expected)
    with pytest.raises(loop.LoopError, match="floor levels"):
        loop.floor_db([(-3.0, 110.0)], (-40.0, -20.0))


def test_sweep_runs_floor_levels_at_every_phase():
    runs = loop.sweep([loop.Variant("ideal", "ideal")], levels=(-50.0, -3.0), feedbacks=(1, 2))
    assert [(run.feedback, run.level_dbfs) for run in runs].count((1, -50.0)) == len(loop.FLOOR_PHASES)
    assert [(run.feedback, run.level_dbfs, run.phase) for run in runs].count((2, -3.0, 0.0)) == 1
    assert len(runs) == 2 * (len(loop.FLOOR_PHASES) + 1)


def test_batches_give_the_figures_of_one_batch():
    variant = loop.Variant("ideal", "ideal")
    runs = loop.sweep([variant], levels=(-20.0, -6.0, -3.0), feedbacks=(1,))
    whole = loop.run_all(runs, FS, batch=len(runs), samples=4096, settle=256)
    split = loop.run_all(runs, FS, batch=2, samples=4096, settle=256)
    assert split["ideal"][1]["levels"] == whole["ideal"][1]["levels"]
    assert split["ideal"][1]["floor"] == pytest.approx(whole["ideal"][1]["floor"])


def test_two_processes_give_the_figures_of_one():
    variant = loop.Variant("noisy", "noisy", n=6.0, noise_v_rthz=50e-9)
    runs = loop.sweep([variant], levels=(-20.0, -6.0, -3.0), feedbacks=(1, 8))
    alone = loop.run_all(runs, FS, samples=4096, settle=256)
    shared = loop.run_all(runs, FS, workers=2, samples=4096, settle=256)
    for feedback in (1, 8):
        assert shared["noisy"][feedback]["levels"] == alone["noisy"][feedback]["levels"]


def test_only_noise_or_clip_runs_at_every_n():
    transfer = loop.Transfer("t", 2000.0, 300.0, 250.0, 3e6, 570e3, 80e3)
    assert loop.feedbacks_of(loop.Variant("ideal", "ideal")) == loop.FEEDBACKS
    assert loop.feedbacks_of(loop.Variant("t", "t", transfer=transfer)) == (1,)
    assert loop.feedbacks_of(loop.Variant("t", "t", transfer=transfer, clip_v=(-0.3, 0.3))) == loop.FEEDBACKS
    assert loop.feedbacks_of(loop.Variant("t", "t", transfer=transfer, noise_v_rthz=1e-8)) == loop.FEEDBACKS


# First integrator

def test_ideal_integrator_steps_as_equation_3():
    ad, bd = loop.discrete(*loop.state_space(loop.Variant("ideal", "ideal", n=2.0), FS), FS)
    assert ad == pytest.approx(np.array([[1.0, 1 / FS], [0.0, 1.0]]))
    assert bd[0] == pytest.approx([2.0 * loop.GAIN, -loop.GAIN])
    assert bd[1] == pytest.approx([0.0, 0.0])


def test_built_integrator_matches_its_transfer():
    transfer = loop.Transfer("t", 2000.0, 300.0, 250.0, 3e6, 570e3, 80e3)
    a, b = loop.state_space(loop.Variant("t", "t", transfer=transfer), FS)
    for frequency in (10.0, 1e3, 1e5, 2e6):
        s = 2j * math.pi * frequency
        response = np.linalg.solve(s * np.eye(2) - a, b)[0]
        poles = (1 + s / (2 * math.pi * 250.0)) * (1 + s / (2 * math.pi * 3e6))
        signal = 2000.0 * (1 + s / (2 * math.pi * 80e3)) / poles
        feedback = -300.0 * (1 - s / (2 * math.pi * 570e3)) / poles
        print(f"{frequency:g} Hz: {abs(response[0]):.4g} and {abs(response[1]):.4g}")
        assert response[0] == pytest.approx(signal, rel=1e-9)
        assert response[1] == pytest.approx(feedback, rel=1e-9)


# Runs

def test_ideal_loop_gives_one_bit_stream_at_every_n():
    runs = [loop.Run(loop.Variant("ideal", "ideal"), feedback, -6.0) for feedback in loop.FEEDBACKS]
    result = loop.simulate(runs, FS, samples=4096, settle=256)
    for index in range(1, len(runs)):
        assert np.array_equal(result["bits"][0], result["bits"][index])


def test_fixed_seed_gives_the_same_figures_twice():
    variant = loop.Variant("noisy", "noisy", n=6.0, noise_v_rthz=50e-9)
    runs = [loop.Run(variant, feedback, -6.0) for feedback in (1, 8)]
    first = loop.simulate(runs, FS, samples=4096, settle=256, seed=3)
    second = loop.simulate(runs, FS, samples=4096, settle=256, seed=3)
    other = loop.simulate(runs, FS, samples=4096, settle=256, seed=4)
    assert np.array_equal(first["bits"], second["bits"])
    assert np.array_equal(first["peak"], second["peak"])
    assert not np.array_equal(first["bits"], other["bits"])


def test_floor_against_the_textbook_estimate():
    # A factor of 2 in the noise power moves the floor by 3 dB
    variant = loop.Variant("ideal", "ideal")
    runs = loop.sweep([variant], levels=loop.FLOOR_LEVELS_DBFS, feedbacks=(1,))
    table = loop.run_all(runs, FS)
    floor = table["ideal"][1]["floor"]
    estimate = loop.textbook_sqnr_db(0.0)
    print(f"floor {floor:.2f} dB, textbook {estimate:.2f} dB")
    assert abs(floor - estimate) < 1.5


def test_textbook_estimate_by_hand():
    # 1.5 x 5 x 500^5 / pi^4 = 2.406e12
    assert loop.textbook_sqnr_db(0.0) == pytest.approx(123.81, abs=0.01)
    assert loop.textbook_sqnr_db(-6.0) == pytest.approx(117.81, abs=0.01)


def test_leak_loss_by_hand():
    assert loop.leak_loss_db(0.0, 1e3) == 0.0
    assert loop.leak_loss_db(1e3, 1e3) == pytest.approx(10 * math.log10(8 / 3))


# Figures of the sign-off run

def test_inputs_take_the_least_feedback_gain(tmp_path):
    inputs = loop.read_inputs(write(tmp_path / "values.csv", lines()), 0.2)
    assert inputs["points"] == {"tt": TT, "worst": HOT}
    assert inputs["transfers"]["worst"].fb_gain == pytest.approx(10 ** (46.0 / 20))
    assert inputs["white"] == (SLOW, 61.0)
    assert inputs["swing"]["low"][1] == -0.31 and inputs["swing"]["high"][1] == 0.29


def test_least_feedback_gain_in_the_other_order(tmp_path):
    inputs = loop.read_inputs(write(tmp_path / "values.csv", lines(gain_fb=(46.0, 49.0))), 0.2)
    assert inputs["points"]["worst"] == TT


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="absent.csv"):
        loop.read_inputs(tmp_path / "absent.csv", 0.2)


def test_empty_values_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="empty.csv"):
        loop.read_inputs(write(tmp_path / "empty.csv", []), 0.2)


@pytest.mark.parametrize("line", ["dda_gain,tt temp=27 vdd=1.2 vicm=0.2,sixty,dB,extracted", "dda_gain,65.37"])
def test_garbled_values_file_fails(tmp_path, line):
    garbled = lines()
    garbled[1] = line
    path = write(tmp_path / "garbled.csv", garbled)
    with pytest.raises(loop.LoopError, match="garbled.csv"):
        loop.read_inputs(path, 0.2)


@pytest.mark.parametrize("row", ["loop_fb_zero", "inband_noise", "loop_swing_pos", "dda_gain_feedback"])
def test_values_without_a_figure_fail(tmp_path, row):
    path = write(tmp_path / "values.csv", [line for line in lines() if not line.startswith(row + ",")])
    with pytest.raises(loop.LoopError, match=f"values.csv.*{row}"):
        loop.read_inputs(path, 0.2)


def test_schematic_figures_are_refused(tmp_path):
    path = write(tmp_path / "values.csv", lines(netlist="schematic"))
    with pytest.raises(loop.LoopError, match="schematic"):
        loop.read_inputs(path, 0.2)


def test_swing_that_does_not_hold_zero_fails(tmp_path):
    path = write(tmp_path / "values.csv", lines(swing=(0.05, 0.29)))
    with pytest.raises(loop.LoopError, match="does not hold zero"):
        loop.read_inputs(path, 0.2)


def test_main_fails_clearly_without_a_run(tmp_path, capsys):
    status = loop.main(["--values", str(tmp_path / "absent.csv"), "--report", str(tmp_path / "loop.md"),
                        "--plot", str(tmp_path / "loop.png")])
    assert status == 1
    assert "absent.csv" in capsys.readouterr().err
    assert not (tmp_path / "loop.md").exists()


def test_held_range_stops_at_first_miss():
    assert loop.held_range({1: 80.0, 2: 79.5, 4: 77.0, 8: 79.9}) == 2
    assert loop.held_range({1: 80.0, 2: 81.01, 4: 80.0, 8: 80.0}) == 1


def test_held_range_holds_over_all():
    assert loop.held_range({8: 80.2, 4: 80.9, 2: 80.0, 1: 80.5}) == 8


def test_held_range_of_nothing_fails():
    with pytest.raises(loop.LoopError):
        loop.held_range({})


def test_referred_adds_gain_of_n():
    found = loop.referred({1: 80.0, 2: 74.0, 8: 62.0})
    assert found[1] == 80.0
    assert found[2] == pytest.approx(74.0 + 6.0206, abs=1e-3)
    assert found[8] == pytest.approx(62.0 + 18.0618, abs=1e-3)


# Recovery of the built transfer

BUILT = loop.Transfer("tt", 10 ** (67.0 / 20), 10 ** (51.4 / 20), 182.7, 1.79e6, 570e3, 74e3)


def test_unity_ratio_by_hand():
    assert loop.unity_ratio(BUILT, FS) == pytest.approx(10 ** (51.4 / 20) * 182.7 / (0.5e6 / (2 * math.pi)))


def test_gmf_r_from_the_feedthrough():
    feedthrough = BUILT.fb_gain * BUILT.pole_hz / BUILT.zero_hz
    assert loop.gmf_r(BUILT) == pytest.approx(1 / feedthrough - 1)


def test_gmf_r_refuses_a_feedthrough_of_one():
    flat = loop.Transfer("flat", 100.0, 10.0, 1e3, 1e6, 1e4, 1e5)
    with pytest.raises(loop.LoopError, match="feed-through"):
        loop.gmf_r(flat)


def test_recovered_transfer_restores_unity_and_scales_gmf_r():
    product = loop.gmf_r(BUILT)
    found = loop.recovered(BUILT, FS, 2.0)
    assert loop.unity_ratio(found, FS) == pytest.approx(1.0)
    assert loop.gmf_r(found) == pytest.approx(2 * product)
    assert found.n == pytest.approx(BUILT.n)


def test_recovered_transfer_raises_af_only_upward():
    assert loop.recovered(BUILT, FS, 1.0, 500.0).fb_gain == pytest.approx(500.0)
    assert loop.recovered(BUILT, FS, 1.0, 10.0).fb_gain == pytest.approx(BUILT.fb_gain)


def test_floor_error_by_hand():
    # Noise powers 1e-12 and 3e-12: mean 2e-12, standard error 1e-12, so 10 log10(1.5)
    pairs = [(-40.0, 80.0), (-40.0, 40 - 10 * math.log10(3e-12) - 80), (-3.0, 10.0)]
    assert loop.floor_error_db(pairs, (-40.0,)) == pytest.approx(10 * math.log10(1.5))


def test_floor_error_of_one_run_fails():
    with pytest.raises(loop.LoopError, match="too few"):
        loop.floor_error_db([(-40.0, 80.0)], (-40.0,))


def test_held_text_names_a_single_n_plainly():
    text = loop.held_text({"built": 1, "white": 1, "chopped": 2}, -18.0, 8)
    assert "at N = 1 only (at N = 1 only with the white noise alone, from N = 1 to N = 2 with" in text
    assert "falls by 18.0 dB from N = 1 to N = 8" in text


def test_recovered_transfer_moves_the_second_pole():
    assert loop.recovered(BUILT, FS, 2.0, 500.0, 2.0).pole2_hz == pytest.approx(2 * BUILT.pole2_hz)


def test_agreement_just_inside_and_past_two_standard_errors():
    margin = 2 * math.sqrt(2) * 0.25
    assert loop.agreement(0.5 + margin - 0.01, 0.5, 0.25).startswith("agree")
    assert loop.agreement(0.5 + margin + 0.01, 0.5, 0.25).startswith("differ")
    assert loop.agreement(0.5 - margin - 0.01, 0.5, 0.25).startswith("differ")
